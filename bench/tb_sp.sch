v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vga_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 10 0 0 {name=l37 lab=inp}
C {lab_pin.sym} -120 30 0 0 {name=l38 lab=inn}
C {lab_pin.sym} -120 50 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} -120 70 0 0 {name=l40 lab=en}
C {lab_pin.sym} 120 10 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 120 30 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 120 50 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l44 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="dc \{vdd_v\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l46 lab=0}
C {vsource.sym} 400 0 0 0 {name=Ven value="dc \{en_v\}"}
C {lab_pin.sym} 400 -30 0 1 {name=l47 lab=en}
C {lab_pin.sym} 400 30 0 1 {name=l48 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vctrl value="dc \{vctrl_v\}"}
C {lab_pin.sym} 600 -30 0 1 {name=l49 lab=vctrl}
C {lab_pin.sym} 600 30 0 1 {name=l50 lab=0}
C {capa.sym} 800 0 0 0 {name=CLP value=\{cload\} m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 800 30 0 1 {name=l52 lab=0}
C {capa.sym} 1000 0 0 0 {name=CLN value=\{cload\} m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 1000 30 0 1 {name=l54 lab=0}
C {code_shown.sym} -700 0 0 0 {name=incl only_toplevel=false value=".include bench.inc"}
C {vsource.sym} 1200 0 0 0 {name=Vp1 value="dc 0 ac 1 portnum 1 z0 \{2*rsrc\}"}
C {lab_pin.sym} 1200 -30 0 1 {name=l55 lab=inp}
C {lab_pin.sym} 1200 30 0 1 {name=l56 lab=inn}
C {vsource.sym} 1400 0 0 0 {name=Vp2 value="dc 0 ac 0 portnum 2 z0 100k"}
C {lab_pin.sym} 1400 -30 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1400 30 0 1 {name=l58 lab=outn}
T {Bench: vga_core input reflection, one 100 ohm port across the inputs} -300 -260 0 0 0.3 0.3 {}

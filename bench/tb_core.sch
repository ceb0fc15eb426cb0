v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vga_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 10 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 30 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -120 50 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} -120 70 0 0 {name=l4 lab=en}
C {lab_pin.sym} 120 10 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 120 50 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l8 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="dc \{vdd_v\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l10 lab=0}
C {vsource.sym} 400 0 0 0 {name=Ven value="dc \{en_v\}"}
C {lab_pin.sym} 400 -30 0 1 {name=l11 lab=en}
C {lab_pin.sym} 400 30 0 1 {name=l12 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vctrl value="dc \{vctrl_v\}"}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=vctrl}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=0}
C {capa.sym} 800 0 0 0 {name=CLP value=\{cload\} m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 800 30 0 1 {name=l16 lab=0}
C {capa.sym} 1000 0 0 0 {name=CLN value=\{cload\} m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 1000 30 0 1 {name=l18 lab=0}
C {code_shown.sym} -700 0 0 0 {name=incl only_toplevel=false value=".include bench.inc"}
C {vsource.sym} 1200 0 0 0 {name=Vsig value="dc 0 ac 1"}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=sig}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=0}
C {vcvs.sym} 1400 0 0 0 {name=Esp value=0.5}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=0}
C {lab_pin.sym} 1360 -20 0 0 {name=l23 lab=sig}
C {lab_pin.sym} 1360 20 0 0 {name=l24 lab=0}
C {vcvs.sym} 0 160 0 0 {name=Esn value=-0.5}
C {lab_pin.sym} 0 130 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 0 190 0 1 {name=l26 lab=0}
C {lab_pin.sym} -40 140 0 0 {name=l27 lab=sig}
C {lab_pin.sym} -40 180 0 0 {name=l28 lab=0}
C {capa.sym} 200 160 0 0 {name=CCP value=10u m=1}
C {lab_pin.sym} 200 130 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 200 190 0 1 {name=l30 lab=spc}
C {capa.sym} 400 160 0 0 {name=CCN value=10u m=1}
C {lab_pin.sym} 400 130 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 400 190 0 1 {name=l32 lab=snc}
C {res.sym} 600 160 0 0 {name=RSP value="\{rsrc\} noisy=0" m=1}
C {lab_pin.sym} 600 130 0 1 {name=l33 lab=spc}
C {lab_pin.sym} 600 190 0 1 {name=l34 lab=inp}
C {res.sym} 800 160 0 0 {name=RSN value="\{rsrc\} noisy=0" m=1}
C {lab_pin.sym} 800 130 0 1 {name=l35 lab=snc}
C {lab_pin.sym} 800 190 0 1 {name=l36 lab=inn}
T {Bench: vga_core with a 2 x 50 ohm source at the input common mode (AC, noise, op, MC)} -300 -260 0 0 0.3 0.3 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vga_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 10 0 0 {name=l59 lab=inp}
C {lab_pin.sym} -120 30 0 0 {name=l60 lab=inn}
C {lab_pin.sym} -120 50 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} -120 70 0 0 {name=l62 lab=en}
C {lab_pin.sym} 120 10 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 120 30 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 120 50 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l66 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="dc \{vdd_v\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l68 lab=0}
C {vsource.sym} 400 0 0 0 {name=Ven value="pwl 0 0 \{t_en\} 0 \{t_en+1n\} \{en_v\}"}
C {lab_pin.sym} 400 -30 0 1 {name=l69 lab=en}
C {lab_pin.sym} 400 30 0 1 {name=l70 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vctrl value="dc \{vctrl_v\}"}
C {lab_pin.sym} 600 -30 0 1 {name=l71 lab=vctrl}
C {lab_pin.sym} 600 30 0 1 {name=l72 lab=0}
C {capa.sym} 800 0 0 0 {name=CLP value=\{cload\} m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 800 30 0 1 {name=l74 lab=0}
C {capa.sym} 1000 0 0 0 {name=CLN value=\{cload\} m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1000 30 0 1 {name=l76 lab=0}
C {code_shown.sym} -700 0 0 0 {name=incl only_toplevel=false value=".include bench.inc"}
C {vsource.sym} 1200 0 0 0 {name=Vsig value="dc 0 sin(0 \{vin_wake\} \{f_wake\})"}
C {lab_pin.sym} 1200 -30 0 1 {name=l77 lab=sig}
C {lab_pin.sym} 1200 30 0 1 {name=l78 lab=0}
C {bsource.sym} 1400 0 0 0 {name=Bsp VAR=V FUNC="v(xdut.P)+0.5*v(sig)" m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l79 lab=sp}
C {lab_pin.sym} 1400 30 0 1 {name=l80 lab=0}
C {bsource.sym} 0 160 0 0 {name=Bsn VAR=V FUNC="v(xdut.P)-0.5*v(sig)" m=1}
C {lab_pin.sym} 0 130 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 0 190 0 1 {name=l82 lab=0}
C {res.sym} 200 160 0 0 {name=RSP value="\{rsrc\} noisy=0" m=1}
C {lab_pin.sym} 200 130 0 1 {name=l83 lab=sp}
C {lab_pin.sym} 200 190 0 1 {name=l84 lab=inp}
C {res.sym} 400 160 0 0 {name=RSN value="\{rsrc\} noisy=0" m=1}
C {lab_pin.sym} 400 130 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 400 190 0 1 {name=l86 lab=inn}
T {Bench: wake-up from EN rising with a small sine at the input} -300 -260 0 0 0.3 0.3 {}

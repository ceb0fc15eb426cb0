v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -300 240 0 0 {name=p7 lab=en}
C {opin.sym} -300 320 0 0 {name=p9 lab=outp}
C {opin.sym} -300 400 0 0 {name=p11 lab=outn}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 560 0 0 {name=p15 lab=VSS}
C {tas.sym} 0 0 0 0 {name=xtas}
C {lab_pin.sym} -120 10 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 30 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -120 50 0 0 {name=l3 lab=P}
C {lab_pin.sym} 120 10 0 1 {name=l4 lab=cp}
C {lab_pin.sym} 120 30 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 120 50 0 1 {name=l6 lab=et}
C {lab_pin.sym} 120 70 0 1 {name=l7 lab=VSS}
C {hcs.sym} 200 0 0 0 {name=xhcs}
C {lab_pin.sym} 80 10 0 0 {name=l8 lab=cp}
C {lab_pin.sym} 80 30 0 0 {name=l9 lab=cn}
C {lab_pin.sym} 80 50 0 0 {name=l10 lab=v1}
C {lab_pin.sym} 80 70 0 0 {name=l11 lab=v2}
C {lab_pin.sym} 320 10 0 1 {name=l12 lab=v2p}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=v2n}
C {lab_pin.sym} 320 50 0 1 {name=l14 lab=x}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=VSS}
C {tis.sym} 400 0 0 0 {name=xtis}
C {lab_pin.sym} 280 10 0 0 {name=l16 lab=v2p}
C {lab_pin.sym} 280 30 0 0 {name=l17 lab=v2n}
C {lab_pin.sym} 520 10 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 520 50 0 1 {name=l20 lab=es}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=efp}
C {lab_pin.sym} 520 90 0 1 {name=l22 lab=efn}
C {lab_pin.sym} 520 110 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 520 130 0 1 {name=l24 lab=VSS}
C {lin.sym} 600 0 0 0 {name=xlin}
C {lab_pin.sym} 480 10 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 480 30 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 480 50 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 480 70 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 720 10 0 1 {name=l29 lab=v1}
C {lab_pin.sym} 720 30 0 1 {name=l30 lab=v2}
C {lab_pin.sym} 720 50 0 1 {name=l31 lab=P}
C {lab_pin.sym} 720 70 0 1 {name=l32 lab=ps1}
C {lab_pin.sym} 720 90 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 720 110 0 1 {name=l34 lab=VSS}
C {bias.sym} 800 0 0 0 {name=xbias}
C {lab_pin.sym} 680 10 0 0 {name=l35 lab=en}
C {lab_pin.sym} 920 10 0 1 {name=l36 lab=et}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=es}
C {lab_pin.sym} 920 50 0 1 {name=l38 lab=efp}
C {lab_pin.sym} 920 70 0 1 {name=l39 lab=efn}
C {lab_pin.sym} 920 90 0 1 {name=l40 lab=v2p}
C {lab_pin.sym} 920 110 0 1 {name=l41 lab=v2n}
C {lab_pin.sym} 920 130 0 1 {name=l42 lab=it}
C {lab_pin.sym} 920 150 0 1 {name=l43 lab=eat}
C {lab_pin.sym} 920 170 0 1 {name=l44 lab=x}
C {lab_pin.sym} 680 30 0 0 {name=l45 lab=ps1}
C {lab_pin.sym} 920 190 0 1 {name=l46 lab=nb}
C {lab_pin.sym} 920 210 0 1 {name=l47 lab=pb}
C {lab_pin.sym} 920 230 0 1 {name=l48 lab=enb}
C {lab_pin.sym} 920 250 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 920 270 0 1 {name=l50 lab=VSS}
C {osloop.sym} 1000 0 0 0 {name=xos}
C {lab_pin.sym} 880 10 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 880 30 0 0 {name=l52 lab=outn}
C {lab_pin.sym} 880 50 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 880 70 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 880 90 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 1120 10 0 1 {name=l56 lab=v2p}
C {lab_pin.sym} 1120 30 0 1 {name=l57 lab=v2n}
C {lab_pin.sym} 1120 50 0 1 {name=l58 lab=it}
C {lab_pin.sym} 1120 70 0 1 {name=l59 lab=eat}
C {lab_pin.sym} 1120 90 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1120 110 0 1 {name=l61 lab=VSS}
T {vga_core: Cherry-Hooper + HCS linear-in-dB VGA core, 3.3 V (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

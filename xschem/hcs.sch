v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=v1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=v2}
C {opin.sym} -300 320 0 0 {name=p9 lab=outp}
C {opin.sym} -300 400 0 0 {name=p11 lab=outn}
C {opin.sym} -300 480 0 0 {name=p13 lab=x}
C {iopin.sym} -300 560 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1P[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=v1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2P[0:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=v2}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3P[0:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=v2}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1N[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=v1}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2N[0:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=v2}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3N[0:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=v2}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {HCS 2:1:1 cell with common-mode return of the Q2/Q3 current (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

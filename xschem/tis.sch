v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=v2p}
C {ipin.sym} -300 80 0 0 {name=p3 lab=v2n}
C {opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {opin.sym} -300 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=es}
C {iopin.sym} -300 400 0 0 {name=p11 lab=efp}
C {iopin.sym} -300 480 0 0 {name=p13 lab=efn}
C {iopin.sym} -300 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -300 640 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QSP[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=v2p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=es}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2P
w=tcleval($::sz(r2_w))
l=tcleval($::sz(r2_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=tapp}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=outp}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1P
w=tcleval($::sz(r1_w))
l=tcleval($::sz(r1_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=tapp}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QFP
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=tapp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=efp}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RFP
w=tcleval($::sz(rf_w))
l=tcleval($::sz(rf_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=efp}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=v2p}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QSN[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=v2n}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=es}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2N
w=tcleval($::sz(r2_w))
l=tcleval($::sz(r2_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=tapn}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=outn}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1N
w=tcleval($::sz(r1_w))
l=tcleval($::sz(r1_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=tapn}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QFN
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l24 lab=tapn}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=efn}
C {lab_pin.sym} 20 160 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=RFN
w=tcleval($::sz(rf_w))
l=tcleval($::sz(rf_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 130 0 1 {name=l27 lab=efn}
C {lab_pin.sym} 200 190 0 1 {name=l28 lab=v2n}
T {TIS: Cherry-Hooper transimpedance stage with emitter-follower feedback (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

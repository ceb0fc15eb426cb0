v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 240 0 0 {name=p7 lab=cp}
C {opin.sym} -300 320 0 0 {name=p9 lab=cn}
C {iopin.sym} -300 400 0 0 {name=p11 lab=et}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QTP[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=et}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QTN[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=et}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RTP
w=tcleval($::sz(rterm_w))
l=tcleval($::sz(rterm_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vcm}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RTN
w=tcleval($::sz(rterm_w))
l=tcleval($::sz(rterm_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=vcm}
T {TAS: input pair and 100 ohm termination (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

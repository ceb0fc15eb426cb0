v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=et}
C {iopin.sym} -300 160 0 0 {name=p5 lab=es}
C {iopin.sym} -300 240 0 0 {name=p7 lab=efp}
C {iopin.sym} -300 320 0 0 {name=p9 lab=efn}
C {iopin.sym} -300 400 0 0 {name=p11 lab=v2p}
C {iopin.sym} -300 480 0 0 {name=p13 lab=v2n}
C {iopin.sym} -300 560 0 0 {name=p15 lab=it}
C {iopin.sym} -300 640 0 0 {name=p17 lab=eat}
C {iopin.sym} -300 720 0 0 {name=p19 lab=x}
C {ipin.sym} -300 800 0 0 {name=p21 lab=ps1}
C {opin.sym} -300 880 0 0 {name=p23 lab=nb}
C {opin.sym} -300 960 0 0 {name=p25 lab=pb}
C {opin.sym} -300 1040 0 0 {name=p27 lab=enb}
C {iopin.sym} -300 1120 0 0 {name=p29 lab=VDD}
C {iopin.sym} -300 1200 0 0 {name=p31 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MIN
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSR
l=tcleval($::sz(swr_l))
w=tcleval($::sz(swr_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=rt}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RREF
w=tcleval($::sz(rref_w))
l=tcleval($::sz(rref_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=rt}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNR
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MPD
l=tcleval($::sz(sws_l))
w=tcleval($::sz(sws_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNP
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPR
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPU
l=tcleval($::sz(sws_l))
w=tcleval($::sz(sws_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l31 lab=pb}
C {lab_pin.sym} -20 160 0 0 {name=l32 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 160 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MTAS
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=tcleval($::sz(m_tas))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l35 lab=et}
C {lab_pin.sym} 180 160 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 220 190 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MTIS
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=tcleval($::sz(m_tis))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l39 lab=es}
C {lab_pin.sym} 380 160 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 420 190 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MEFP
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=tcleval($::sz(m_ef))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=efp}
C {lab_pin.sym} 580 160 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 620 190 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MEFN
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=tcleval($::sz(m_ef))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l47 lab=efn}
C {lab_pin.sym} 780 160 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 820 190 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=MINJ
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=tcleval($::sz(m_inj))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l51 lab=it}
C {lab_pin.sym} 980 160 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1020 190 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MEA
l=tcleval($::sz(mtea_l))
w=tcleval($::sz(mtea_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l55 lab=eat}
C {lab_pin.sym} 1180 160 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 1220 190 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MV2P
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=tcleval($::sz(m_v2))
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l59 lab=v2p}
C {lab_pin.sym} 1380 160 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 1420 130 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 160 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MV2N
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=tcleval($::sz(m_v2))
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l63 lab=v2n}
C {lab_pin.sym} -20 320 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 20 290 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MXD
l=tcleval($::sz(mxr_l))
w=tcleval($::sz(mxr_w))
ng=1
m=tcleval($::sz(mxd_m))
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l67 lab=x}
C {lab_pin.sym} 180 320 0 0 {name=l68 lab=x}
C {lab_pin.sym} 220 290 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 220 320 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MXB
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l71 lab=x}
C {lab_pin.sym} 380 320 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 420 350 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=MXO
l=tcleval($::sz(mxr_l))
w=tcleval($::sz(mxr_w))
ng=1
m=tcleval($::sz(mxo_m))
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l75 lab=xm}
C {lab_pin.sym} 580 320 0 0 {name=l76 lab=x}
C {lab_pin.sym} 620 290 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 620 320 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MXND
l=tcleval($::sz(mxn_l))
w=tcleval($::sz(mxn_w))
ng=1
m=tcleval($::sz(mxnd_m))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l79 lab=xm}
C {lab_pin.sym} 780 320 0 0 {name=l80 lab=xm}
C {lab_pin.sym} 820 350 0 1 {name=l81 lab=xsd}
C {lab_pin.sym} 820 320 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=RXD
w=tcleval($::sz(rxd_w))
l=tcleval($::sz(rxd_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 290 0 1 {name=l83 lab=xsd}
C {lab_pin.sym} 1000 350 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MXNP
l=tcleval($::sz(mxn_l))
w=tcleval($::sz(mxn_w))
ng=1
m=tcleval($::sz(mxns_m))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l85 lab=xcp}
C {lab_pin.sym} 1180 320 0 0 {name=l86 lab=xm}
C {lab_pin.sym} 1220 350 0 1 {name=l87 lab=xsp}
C {lab_pin.sym} 1220 320 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=RXP
w=tcleval($::sz(rx_w))
l=tcleval($::sz(rx_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1400 290 0 1 {name=l89 lab=xsp}
C {lab_pin.sym} 1400 350 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MXNN
l=tcleval($::sz(mxn_l))
w=tcleval($::sz(mxn_w))
ng=1
m=tcleval($::sz(mxns_m))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l91 lab=xcn}
C {lab_pin.sym} -20 480 0 0 {name=l92 lab=xm}
C {lab_pin.sym} 20 510 0 1 {name=l93 lab=xsn}
C {lab_pin.sym} 20 480 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RXN
w=tcleval($::sz(rx_w))
l=tcleval($::sz(rx_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 450 0 1 {name=l95 lab=xsn}
C {lab_pin.sym} 200 510 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 480 0 0 {name=QXP[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 450 0 1 {name=l97 lab=v2p}
C {lab_pin.sym} 380 480 0 0 {name=l98 lab=ps1}
C {lab_pin.sym} 420 510 0 1 {name=l99 lab=xcp}
C {lab_pin.sym} 420 480 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 480 0 0 {name=QXN[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 450 0 1 {name=l101 lab=v2n}
C {lab_pin.sym} 580 480 0 0 {name=l102 lab=ps1}
C {lab_pin.sym} 620 510 0 1 {name=l103 lab=xcn}
C {lab_pin.sym} 620 480 0 1 {name=l104 lab=VSS}
T {Bias and enable: reference, mirrors, TIS-input sources, EN logic (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

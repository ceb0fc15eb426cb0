v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -300 80 0 0 {name=p3 lab=nb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=pb}
C {ipin.sym} -300 240 0 0 {name=p7 lab=enb}
C {opin.sym} -300 320 0 0 {name=p9 lab=v1}
C {opin.sym} -300 400 0 0 {name=p11 lab=v2}
C {opin.sym} -300 480 0 0 {name=p13 lab=P}
C {opin.sym} -300 560 0 0 {name=p15 lab=ps1}
C {iopin.sym} -300 640 0 0 {name=p17 lab=VDD}
C {iopin.sym} -300 720 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RVT
w=tcleval($::sz(rvt_w))
l=tcleval($::sz(rvt_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vref}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RVB
w=tcleval($::sz(rvb_w))
l=tcleval($::sz(rvb_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=vref}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=vrb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSV
l=tcleval($::sz(sws_l))
w=tcleval($::sz(sws_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vrb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MEN
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=en}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MEP
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=en}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MC1
l=tcleval($::sz(mc_l))
w=tcleval($::sz(mc_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=ne}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=mc1s}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MC2
l=tcleval($::sz(mc_l))
w=tcleval($::sz(mc_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=B}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=mc2s}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RE1
w=tcleval($::sz(re_w))
l=tcleval($::sz(re_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l25 lab=mc1s}
C {lab_pin.sym} 1400 30 0 1 {name=l26 lab=ct}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RE2
w=tcleval($::sz(re_w))
l=tcleval($::sz(re_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 130 0 1 {name=l27 lab=mc2s}
C {lab_pin.sym} 0 190 0 1 {name=l28 lab=ct}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MCT
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l29 lab=ct}
C {lab_pin.sym} 180 160 0 0 {name=l30 lab=ptt}
C {lab_pin.sym} 220 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 160 0 0 {name=QPG
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 130 0 1 {name=l33 lab=ptc}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=ptc}
C {lab_pin.sym} 420 190 0 1 {name=l35 lab=ptn}
C {lab_pin.sym} 420 160 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 160 0 0 {name=QPA
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 130 0 1 {name=l37 lab=ptn}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=ptn}
C {lab_pin.sym} 620 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 160 0 0 {name=QPB[7:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 820 130 0 1 {name=l41 lab=ptb}
C {lab_pin.sym} 780 160 0 0 {name=l42 lab=ptn}
C {lab_pin.sym} 820 190 0 1 {name=l43 lab=pte}
C {lab_pin.sym} 820 160 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=RP
w=tcleval($::sz(rp_w))
l=tcleval($::sz(rp_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 130 0 1 {name=l45 lab=pte}
C {lab_pin.sym} 1000 190 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MCB
l=tcleval($::sz(mcb_l))
w=tcleval($::sz(mcb_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=ptg}
C {lab_pin.sym} 1180 160 0 0 {name=l48 lab=ptc}
C {lab_pin.sym} 1220 190 0 1 {name=l49 lab=ptb}
C {lab_pin.sym} 1220 160 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MPTB
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l51 lab=ptg}
C {lab_pin.sym} 1380 160 0 0 {name=l52 lab=ptg}
C {lab_pin.sym} 1420 130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 160 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPTA
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l55 lab=ptc}
C {lab_pin.sym} -20 320 0 0 {name=l56 lab=ptg}
C {lab_pin.sym} 20 290 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MPTO
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l59 lab=ptt}
C {lab_pin.sym} 180 320 0 0 {name=l60 lab=ptg}
C {lab_pin.sym} 220 290 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 220 320 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MNT
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l63 lab=ptt}
C {lab_pin.sym} 380 320 0 0 {name=l64 lab=ptt}
C {lab_pin.sym} 420 350 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=MPUT
l=tcleval($::sz(sws_l))
w=tcleval($::sz(sws_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l67 lab=ptg}
C {lab_pin.sym} 580 320 0 0 {name=l68 lab=en}
C {lab_pin.sym} 620 290 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 620 320 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MSU
l=tcleval($::sz(stp_l))
w=tcleval($::sz(stp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l71 lab=ptc}
C {lab_pin.sym} 780 320 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 820 290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 820 320 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=RA
w=tcleval($::sz(ra_w))
l=tcleval($::sz(ra_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 290 0 1 {name=l75 lab=B}
C {lab_pin.sym} 1000 350 0 1 {name=l76 lab=ne}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MPB
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mpb_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l77 lab=B}
C {lab_pin.sym} 1180 320 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 1220 290 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 320 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MPBT
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l81 lab=B}
C {lab_pin.sym} 1380 320 0 0 {name=l82 lab=ptg}
C {lab_pin.sym} 1420 290 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1420 320 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPG
l=tcleval($::sz(mos_l))
w=tcleval($::sz(mos_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l85 lab=bg}
C {lab_pin.sym} -20 480 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 20 450 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MDG
l=tcleval($::sz(mdg_l))
w=tcleval($::sz(mdg_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l89 lab=bg}
C {lab_pin.sym} 180 480 0 0 {name=l90 lab=bg}
C {lab_pin.sym} 220 510 0 1 {name=l91 lab=B}
C {lab_pin.sym} 220 480 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 480 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 450 0 1 {name=l93 lab=B}
C {lab_pin.sym} 380 480 0 0 {name=l94 lab=B}
C {lab_pin.sym} 420 510 0 1 {name=l95 lab=K}
C {lab_pin.sym} 420 480 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 480 0 0 {name=QE
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 450 0 1 {name=l97 lab=qc}
C {lab_pin.sym} 580 480 0 0 {name=l98 lab=ne}
C {lab_pin.sym} 620 510 0 1 {name=l99 lab=K}
C {lab_pin.sym} 620 480 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MQC
l=tcleval($::sz(mqc_l))
w=tcleval($::sz(mqc_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l101 lab=xd}
C {lab_pin.sym} 780 480 0 0 {name=l102 lab=bg}
C {lab_pin.sym} 820 510 0 1 {name=l103 lab=qc}
C {lab_pin.sym} 820 480 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=RK
w=tcleval($::sz(rk_w))
l=tcleval($::sz(rk_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 450 0 1 {name=l105 lab=K}
C {lab_pin.sym} 1000 510 0 1 {name=l106 lab=k1}
C {sg13g2_pr/npn13G2.sym} 1200 480 0 0 {name=QK1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 450 0 1 {name=l107 lab=k1}
C {lab_pin.sym} 1180 480 0 0 {name=l108 lab=k1}
C {lab_pin.sym} 1220 510 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 480 0 0 {name=MHX
l=tcleval($::sz(swr_l))
w=tcleval($::sz(swr_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l111 lab=vddx}
C {lab_pin.sym} 1380 480 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 1420 450 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1420 480 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MXO
l=tcleval($::sz(sws_l))
w=tcleval($::sz(sws_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l115 lab=xd}
C {lab_pin.sym} -20 640 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 20 670 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=MPXD
l=tcleval($::sz(mpx_l))
w=tcleval($::sz(mpx_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l119 lab=xd}
C {lab_pin.sym} 180 640 0 0 {name=l120 lab=xd}
C {lab_pin.sym} 220 610 0 1 {name=l121 lab=vddx}
C {lab_pin.sym} 220 640 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 640 0 0 {name=MPX1
l=tcleval($::sz(mpx_l))
w=tcleval($::sz(mpx_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l123 lab=v1}
C {lab_pin.sym} 380 640 0 0 {name=l124 lab=xd}
C {lab_pin.sym} 420 610 0 1 {name=l125 lab=vddx}
C {lab_pin.sym} 420 640 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 640 0 0 {name=MPX3
l=tcleval($::sz(mpx_l))
w=tcleval($::sz(mpx_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l127 lab=nx}
C {lab_pin.sym} 580 640 0 0 {name=l128 lab=xd}
C {lab_pin.sym} 620 610 0 1 {name=l129 lab=vddx}
C {lab_pin.sym} 620 640 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MNXD
l=tcleval($::sz(mx_l))
w=tcleval($::sz(mx_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l131 lab=nx}
C {lab_pin.sym} 780 640 0 0 {name=l132 lab=nx}
C {lab_pin.sym} 820 670 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 820 640 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=MNX2
l=tcleval($::sz(mx_l))
w=tcleval($::sz(mx_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l135 lab=v2}
C {lab_pin.sym} 980 640 0 0 {name=l136 lab=nx}
C {lab_pin.sym} 1020 670 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1020 640 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 640 0 0 {name=MPY
l=tcleval($::sz(mp_l))
w=tcleval($::sz(mp_w))
ng=1
m=tcleval($::sz(m_y))
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l139 lab=v2}
C {lab_pin.sym} 1180 640 0 0 {name=l140 lab=pb}
C {lab_pin.sym} 1220 610 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 640 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 1400 640 0 0 {name=QCL
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1420 610 0 1 {name=l143 lab=ps1}
C {lab_pin.sym} 1380 640 0 0 {name=l144 lab=ps1}
C {lab_pin.sym} 1420 670 0 1 {name=l145 lab=v2}
C {lab_pin.sym} 1420 640 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l147 lab=v1}
C {lab_pin.sym} -20 800 0 0 {name=l148 lab=v1}
C {lab_pin.sym} 20 830 0 1 {name=l149 lab=P}
C {lab_pin.sym} 20 800 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QD23
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 770 0 1 {name=l151 lab=v2}
C {lab_pin.sym} 180 800 0 0 {name=l152 lab=v2}
C {lab_pin.sym} 220 830 0 1 {name=l153 lab=P}
C {lab_pin.sym} 220 800 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RS
w=tcleval($::sz(rs_w))
l=tcleval($::sz(rs_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 770 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 400 830 0 1 {name=l156 lab=ps0}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QPS1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 770 0 1 {name=l157 lab=ps0}
C {lab_pin.sym} 580 800 0 0 {name=l158 lab=ps0}
C {lab_pin.sym} 620 830 0 1 {name=l159 lab=ps1}
C {lab_pin.sym} 620 800 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QPS2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 820 770 0 1 {name=l161 lab=ps1}
C {lab_pin.sym} 780 800 0 0 {name=l162 lab=ps1}
C {lab_pin.sym} 820 830 0 1 {name=l163 lab=P}
C {lab_pin.sym} 820 800 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MPS
l=tcleval($::sz(mn_l))
w=tcleval($::sz(mn_w))
ng=1
m=tcleval($::sz(m_ps))
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l165 lab=P}
C {lab_pin.sym} 980 800 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 1020 830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l168 lab=VSS}
T {Gain control: V-to-I, exponential generator, curvature-corrected replica, P stack (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

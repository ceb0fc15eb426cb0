v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=nb}
C {ipin.sym} -300 240 0 0 {name=p7 lab=pb}
C {ipin.sym} -300 320 0 0 {name=p9 lab=enb}
C {iopin.sym} -300 400 0 0 {name=p11 lab=v2p}
C {iopin.sym} -300 480 0 0 {name=p13 lab=v2n}
C {iopin.sym} -300 560 0 0 {name=p15 lab=it}
C {iopin.sym} -300 640 0 0 {name=p17 lab=eat}
C {iopin.sym} -300 720 0 0 {name=p19 lab=VDD}
C {iopin.sym} -300 800 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLPP
w=tcleval($::sz(rlp_w))
l=tcleval($::sz(rlp_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=sp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RLPN
w=tcleval($::sz(rlp_w))
l=tcleval($::sz(rlp_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CLP
model=cap_cmim
w=tcleval($::sz(clp_side))
l=tcleval($::sz(clp_side))
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=sn}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MFLP
l=tcleval($::sz(swf_l))
w=tcleval($::sz(swf_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=fsb}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MFLN
l=tcleval($::sz(swf_l))
w=tcleval($::sz(swf_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=fsb}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MEA1
l=tcleval($::sz(mea_l))
w=tcleval($::sz(mea_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=eaa}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=sp}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=eat}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MEA2
l=tcleval($::sz(mea_l))
w=tcleval($::sz(mea_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vint}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=sn}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=eat}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPE1
l=tcleval($::sz(mpe_l))
w=tcleval($::sz(mpe_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=eaa}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=eaa}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPE2
l=tcleval($::sz(mpe_l))
w=tcleval($::sz(mpe_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vint}
C {lab_pin.sym} -20 160 0 0 {name=l28 lab=eaa}
C {lab_pin.sym} 20 130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 160 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MFF1
l=tcleval($::sz(mfa_l))
w=tcleval($::sz(mfa_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l31 lab=fd}
C {lab_pin.sym} 180 160 0 0 {name=l32 lab=sp}
C {lab_pin.sym} 220 190 0 1 {name=l33 lab=fts}
C {lab_pin.sym} 220 160 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MFF2
l=tcleval($::sz(mfa_l))
w=tcleval($::sz(mfa_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l35 lab=fo}
C {lab_pin.sym} 380 160 0 0 {name=l36 lab=sn}
C {lab_pin.sym} 420 190 0 1 {name=l37 lab=fts}
C {lab_pin.sym} 420 160 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MFTS
l=tcleval($::sz(swf_l))
w=tcleval($::sz(swf_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l39 lab=fts}
C {lab_pin.sym} 580 160 0 0 {name=l40 lab=fs}
C {lab_pin.sym} 620 190 0 1 {name=l41 lab=ftb}
C {lab_pin.sym} 620 160 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MFTB
l=tcleval($::sz(mfb_l))
w=tcleval($::sz(mfb_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l43 lab=ftb}
C {lab_pin.sym} 780 160 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 820 190 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=MFD
l=tcleval($::sz(mfa_l))
w=tcleval($::sz(mfa_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l47 lab=fd}
C {lab_pin.sym} 980 160 0 0 {name=l48 lab=fd}
C {lab_pin.sym} 1020 130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 160 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 160 0 0 {name=MFO
l=tcleval($::sz(mfa_l))
w=tcleval($::sz(mfa_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l51 lab=fo}
C {lab_pin.sym} 1180 160 0 0 {name=l52 lab=fd}
C {lab_pin.sym} 1220 130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1220 160 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MFX
l=tcleval($::sz(mfx_l))
w=tcleval($::sz(mfx_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l55 lab=vint}
C {lab_pin.sym} 1380 160 0 0 {name=l56 lab=fsb}
C {lab_pin.sym} 1420 130 0 1 {name=l57 lab=fo}
C {lab_pin.sym} 1420 160 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CINT
model=cap_cmim
w=tcleval($::sz(cint_side))
l=tcleval($::sz(cint_side))
m=1
spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l59 lab=vint}
C {lab_pin.sym} 0 350 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MIJ1
l=tcleval($::sz(mni_l))
w=tcleval($::sz(mni_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l61 lab=v2n}
C {lab_pin.sym} 180 320 0 0 {name=l62 lab=vint}
C {lab_pin.sym} 220 350 0 1 {name=l63 lab=is1}
C {lab_pin.sym} 220 320 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MIJ2
l=tcleval($::sz(mni_l))
w=tcleval($::sz(mni_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l65 lab=v2p}
C {lab_pin.sym} 380 320 0 0 {name=l66 lab=eaa}
C {lab_pin.sym} 420 350 0 1 {name=l67 lab=is2}
C {lab_pin.sym} 420 320 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=RI1
w=tcleval($::sz(ri_w))
l=tcleval($::sz(ri_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 290 0 1 {name=l69 lab=is1}
C {lab_pin.sym} 600 350 0 1 {name=l70 lab=it}
C {sg13g2_pr/rppd.sym} 800 320 0 0 {name=RI2
w=tcleval($::sz(ri_w))
l=tcleval($::sz(ri_l))
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 290 0 1 {name=l71 lab=is2}
C {lab_pin.sym} 800 350 0 1 {name=l72 lab=it}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 320 0 0 {name=MOSC
l=tcleval($::sz(mos_l))
w=tcleval($::sz(mos_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l73 lab=osc}
C {lab_pin.sym} 980 320 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 1020 290 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1020 320 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=COS
model=cap_cmim
w=tcleval($::sz(cos_side))
l=tcleval($::sz(cos_side))
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 290 0 1 {name=l77 lab=osc}
C {lab_pin.sym} 1200 350 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MRS
l=tcleval($::sz(sws_l))
w=tcleval($::sz(sws_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l79 lab=osc}
C {lab_pin.sym} 1380 320 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 1420 350 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 320 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MO1P
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l83 lab=osb}
C {lab_pin.sym} -20 480 0 0 {name=l84 lab=osc}
C {lab_pin.sym} 20 450 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MO1N
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l87 lab=osb}
C {lab_pin.sym} 180 480 0 0 {name=l88 lab=osc}
C {lab_pin.sym} 220 510 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 480 0 0 {name=MO2P
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l91 lab=en}
C {lab_pin.sym} 380 480 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 420 450 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=MO2N
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l95 lab=en}
C {lab_pin.sym} 580 480 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 620 510 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 620 480 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=MNAPA
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l99 lab=fsb}
C {lab_pin.sym} 780 480 0 0 {name=l100 lab=en}
C {lab_pin.sym} 820 450 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MNAPB
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l103 lab=fsb}
C {lab_pin.sym} 980 480 0 0 {name=l104 lab=osb}
C {lab_pin.sym} 1020 450 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1020 480 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MNANA
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l107 lab=fsb}
C {lab_pin.sym} 1180 480 0 0 {name=l108 lab=en}
C {lab_pin.sym} 1220 510 0 1 {name=l109 lab=nandm}
C {lab_pin.sym} 1220 480 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=MNANB
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l111 lab=nandm}
C {lab_pin.sym} 1380 480 0 0 {name=l112 lab=osb}
C {lab_pin.sym} 1420 510 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MFIP
l=tcleval($::sz(lgp_l))
w=tcleval($::sz(lgp_w))
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l115 lab=fs}
C {lab_pin.sym} -20 640 0 0 {name=l116 lab=fsb}
C {lab_pin.sym} 20 610 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MFIN
l=tcleval($::sz(lgn_l))
w=tcleval($::sz(lgn_w))
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l119 lab=fs}
C {lab_pin.sym} 180 640 0 0 {name=l120 lab=fsb}
C {lab_pin.sym} 220 670 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 220 640 0 1 {name=l122 lab=VSS}
T {DC-offset loop with fast-settle one-shot (sizes: design/sizes.tcl)} -300 -260 0 0 0.3 0.3 {}

# lin: curvature-linearized gain control. VCTRL -> hv NMOS V-to-I (MC1/MC2, rhigh degeneration RE) -> dV across
# RA -> exponential current Ix = I0r exp(-dV/VT) of QE against the diode QR -> replica diodes: D1 carries Ix, D23
# carries the complement I0r - Ix (the curvature correction), which sets V1 - V2 so that the HCS splits its
# DC current exactly as Ix/I0r. The P stack (RS and two diodes) sets the common level P, which also biases the inputs.
xsch::begin
foreach {p d} {vctrl in nb in pb in enb in v1 out v2 out P out ps1 out VDD inout VSS inout} { xsch::pin $p $d }
global sz
set mn [list [xsch::sz mn_w] [xsch::sz mn_l]]
set mp [list [xsch::sz mp_w] [xsch::sz mp_l]]
# control reference: rppd divider, switched off by EN
xsch::dev sg13g2_pr/rppd.sym [xsch::res RVT rvt] {P VDD M vref}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RVB rvb] {P vref M vrb}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MSV nmos [xsch::sz sws_w] [xsch::sz sws_l]] {D vrb G en S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEN nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D en G enb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MEP pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D en G enb S VDD B VDD}
# V-to-I
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MC1 nmos [xsch::sz mc_w] [xsch::sz mc_l]] {D ne G vref S mc1s B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MC2 nmos [xsch::sz mc_w] [xsch::sz mc_l]] {D B G vctrl S mc2s B VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RE1 re] {P mc1s M ct}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RE2 re] {P mc2s M ct}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MCT nmos {*}$mn 1] {D ct G ptt S VSS B VSS}
# PTAT tail current I_t = VT ln(8) / RP (rppd, like RA): the control range dV_max/VT = (RA/RP) ln 8 is then the same
# at every corner and temperature. QPA (1 unit) and QPB (8 units, RP) forced to equal currents by the PMOS mirror;
# the cascode MCB (gate at 2 VBE) keeps QPB's VCE low; the weak PMOS MSU (a few uA, on while EN is high) keeps the
# zero-current state from being a solution: it lifts ptc to 2 VBE, which turns QPB and the cascode on.
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QPG] {C ptc B ptc E ptn S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QPA] {C ptn B ptn E VSS S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QPB\[7:0\]] {C ptb B ptn E pte S VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RP rp] {P pte M VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MCB nmos [xsch::sz mcb_w] [xsch::sz mcb_l]] {D ptg G ptc S ptb B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPTB pmos {*}$mp 1] {D ptg G ptg S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPTA pmos {*}$mp 1] {D ptc G ptg S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPTO pmos {*}$mp 1] {D ptt G ptg S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNT nmos {*}$mn 1] {D ptt G ptt S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPUT pmos [xsch::sz sws_w] [xsch::sz sws_l]] {D ptg G en S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MSU pmos [xsch::sz stp_w] [xsch::sz stp_l]] {D ptc G enb S VDD B VDD}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RA ra] {P B M ne}
# exponential generator
# QE's collector sits under the cascode MQC, whose gate bg is one small-current NMOS VGS (MDG, fed ~2 uA by MPG)
# above B: QE's VCE is VBE plus the difference of two VGS, about -0.25..+0.15 V over the whole gain range.
# B node source: k_b times I0r from pb (MPB, one unit widened by k_b) plus a copy of the PTAT tail It (MPBT, like
# MPTO): QR then carries k_b I0r + Ic1, and at full steering (Ic1 -> 0) Ix reaches k_b I0r > I0r at every corner,
# so the HCS reaches alpha1 = 1 (maximum gain); the excess is taken by the v2 clamp QCL (below)
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPB pmos [xsch::sz mpb_w] [xsch::sz mp_l] 1] {D B G pb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPBT pmos {*}$mp 1] {D B G ptg S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPG pmos [xsch::sz mos_w] [xsch::sz mos_l]] {D bg G pb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MDG nmos [xsch::sz mdg_w] [xsch::sz mdg_l]] {D bg G bg S B B VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QR] {C B B B E K S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QE] {C qc B ne E K S VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MQC nmos [xsch::sz mqc_w] [xsch::sz mqc_l]] {D xd G bg S qc B VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RK rk] {P K M k1}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QK1] {C k1 B k1 E VSS S VSS}
# Ix mirrors: to D1, and to the NMOS that subtracts Ix from the V2 node
# (with EN low the header MHX opens and MXO pulls the mirror gate xd low: at wake-up the mirror starts fully on and
# charges v1 and xd quickly from below, then settles onto I_x; small mirror devices keep the nA-level tail short)
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MHX pmos [xsch::sz swr_w] [xsch::sz swr_l]] {D vddx G enb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MXO nmos [xsch::sz sws_w] [xsch::sz sws_l]] {D xd G enb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPXD pmos [xsch::sz mpx_w] [xsch::sz mpx_l]] {D xd G xd S vddx B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPX1 pmos [xsch::sz mpx_w] [xsch::sz mpx_l]] {D v1 G xd S vddx B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPX3 pmos [xsch::sz mpx_w] [xsch::sz mpx_l]] {D nx G xd S vddx B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNXD nmos [xsch::sz mx_w] [xsch::sz mx_l]] {D nx G nx S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNX2 nmos [xsch::sz mx_w] [xsch::sz mx_l]] {D v2 G nx S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPY pmos {*}$mp [xsch::sz m_y]] {D v2 G pb S VDD B VDD}
# v2 clamp: with Ix above I0r (maximum gain) D23 is starved and MNX2 would pull v2 far below the HCS emitters
# (reverse VBE of Q2/Q3 over 1.2 V); the diode QCL from ps1 = P + VBE holds v2 near P (Q2/Q3 stay off); its current
# comes out of the P stack only while D23 is starved (the P node balance is unchanged)
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QCL] {C ps1 B ps1 E v2 S VSS}
# replica diodes: one unit each, as the HCS's Q1 (n_q1 units) and Q2+Q3 (n_q2+n_q3 = n_q1 units) of one side
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QD1] {C v1 B v1 E P S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QD23] {C v2 B v2 E P S VSS}
# P stack
xsch::dev sg13g2_pr/rppd.sym [xsch::res RS rs] {P VDD M ps0}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QPS1] {C ps0 B ps0 E ps1 S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QPS2] {C ps1 B ps1 E P S VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MPS nmos {*}$mn [xsch::sz m_ps]] {D P G nb S VSS B VSS}
xsch::write [file join $::xdir lin.sch] "Gain control: V-to-I, exponential generator, curvature-corrected replica, P stack (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir lin.sym]

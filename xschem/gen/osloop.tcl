# osloop: DC-offset loop. The outputs are sensed through the rppd/cap_cmim low-pass (RLP, CLP), an error
# amplifier (weak-inversion hv NMOS pair on a 1 uA tail, no degeneration) integrates on CINT, and an hv NMOS
# injection pair (RI) pulls the correction current from the TIS inputs. Fast-settle: a one-shot started by EN (COS charged by a small PMOS
# current, reset while EN is low) closes MFT (adds tail current to the error amplifier) and MFL (bypasses the
# low-pass) for its window.
xsch::begin
foreach {p d} {outp in outn in nb in pb in enb in v2p inout v2n inout it inout eat inout VDD inout VSS inout} { xsch::pin $p $d }
global sz
set mp [list [xsch::sz mp_w] [xsch::sz mp_l]]
# low-pass and its bypass switches (PMOS: the outputs sit near 2.7 V), closed during the fast-settle window
xsch::dev sg13g2_pr/rppd.sym [xsch::res RLPP rlp] {P outp M sp}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RLPN rlp] {P outn M sn}
xsch::dev sg13g2_pr/cap_cmim.sym [xsch::cap CLP clp] {c0 sp c1 sn}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MFLP pmos [xsch::sz swf_w] [xsch::sz swf_l]] {D sp G fsb S outp B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MFLN pmos [xsch::sz swf_w] [xsch::sz swf_l]] {D sn G fsb S outn B VDD}
# error amplifier: weak-inversion hv NMOS pair on a 1 uA tail (eat, from the bias block), so that its
# transconductance is small without source degeneration (whose resistor and load mismatch would appear as input
# offset); during the fast-settle window MFT adds the tail MEB (i_eb, 10 uA) and MSF1/2 the matching load MPF1/2
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEA1 nmos [xsch::sz mea_w] [xsch::sz mea_l]] {D eaa G sp S eat B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEA2 nmos [xsch::sz mea_w] [xsch::sz mea_l]] {D vint G sn S eat B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MFT nmos [xsch::sz swf_w] [xsch::sz swf_l]] {D eat G fs S ebt B VSS}
# MEB: mpf_m copies of the tail unit MEA (bias block), so that the window's tail is an exact multiple of i_ea
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEB nmos [xsch::sz mtea_w] [xsch::sz mtea_l] [xsch::sz mpf_m]] {D ebt G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPE1 pmos [xsch::sz mpe_w] [xsch::sz mpe_l]] {D eaa G eaa S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPE2 pmos [xsch::sz mpe_w] [xsch::sz mpe_l]] {D vint G eaa S VDD B VDD}
# fast-settle load: mpf_m more load units switched in with the extra tail (same current density: eaa stays put)
# (the switches sit at the drains: a switch in the source would take Vgs from the weak-inversion load)
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPF1 pmos [xsch::sz mpe_w] [xsch::sz mpe_l] [xsch::sz mpf_m]] {D pf1 G eaa S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPF2 pmos [xsch::sz mpe_w] [xsch::sz mpe_l] [xsch::sz mpf_m]] {D pf2 G eaa S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MSF1 pmos [xsch::sz swf_w] [xsch::sz swf_l]] {D eaa G fsb S pf1 B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MSF2 pmos [xsch::sz swf_w] [xsch::sz swf_l]] {D vint G fsb S pf2 B VDD}
xsch::dev sg13g2_pr/cap_cmim.sym [xsch::cap CINT cint] {c0 vint c1 VSS}
# injection pair
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MIJ1 nmos [xsch::sz mni_w] [xsch::sz mni_l]] {D v2n G vint S is1 B VSS}
# the reference side of the injection pair sits at the error amplifier's own mirror node eaa: the loop settles
# where the amplifier's output equals that node, i.e. at zero input difference (no systematic offset)
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MIJ2 nmos [xsch::sz mni_w] [xsch::sz mni_l]] {D v2p G eaa S is2 B VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RI1 ri] {P is1 M it}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RI2 ri] {P is2 M it}
# one-shot: COS charged by MOSC from pb, reset by MRS while EN is low; fsb = NAND(en, osb), fs = not fsb
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MOSC pmos [xsch::sz mos_w] [xsch::sz mos_l]] {D osc G pb S VDD B VDD}
xsch::dev sg13g2_pr/cap_cmim.sym [xsch::cap COS cos] {c0 osc c1 VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MRS nmos [xsch::sz sws_w] [xsch::sz sws_l]] {D osc G enb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MO1P pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D osb G osc S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MO1N nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D osb G osc S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MO2P pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D en G enb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MO2N nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D en G enb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MNAPA pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D fsb G en S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MNAPB pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D fsb G osb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNANA nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D fsb G en S nandm B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNANB nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D nandm G osb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MFIP pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D fs G fsb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MFIN nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D fs G fsb S VSS B VSS}
xsch::write [file join $::xdir osloop.sch] "DC-offset loop with fast-settle one-shot (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir osloop.sym]

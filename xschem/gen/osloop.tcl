# osloop: DC-offset loop. The outputs are sensed through the rppd/cap_cmim low-pass (RLP, CLP), an error
# amplifier (weak-inversion hv NMOS pair on a 1 uA tail, no degeneration) integrates on CINT, and an hv NMOS
# injection pair (RI) pulls the correction current from the TIS inputs. Fast-settle: a one-shot started by EN (COS
# charged by a small PMOS current, reset while EN is low) turns on, for its window, a second, fast transconductor
# into the integrator (tail i_f, 20 times the error amplifier's) and closes MFL (bypasses the low-pass).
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
# offset)
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEA1 nmos [xsch::sz mea_w] [xsch::sz mea_l]] {D eaa G sp S eat B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEA2 nmos [xsch::sz mea_w] [xsch::sz mea_l]] {D vint G sn S eat B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPE1 pmos [xsch::sz mpe_w] [xsch::sz mpe_l]] {D eaa G eaa S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPE2 pmos [xsch::sz mpe_w] [xsch::sz mpe_l]] {D vint G eaa S VDD B VDD}
# fast-settle transconductor: its own pair and mirror (so the precise amplifier's devices and its mirror node eaa
# never change configuration), tail switched by fs, output switched into the integrator by MFX: when the window
# closes, MFX opens at once and whatever the fast stage does while its tail dies never reaches CINT. (The first
# design added tail and load units to the precise amplifier; their switching and mismatch gave a 10-15 mV step at
# the window's end that the slow loop then took over a microsecond to remove: t_offset 2.4 us in Monte Carlo.)
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MFF1 nmos [xsch::sz mfa_w] [xsch::sz mfa_l]] {D fd G sp S fts B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MFF2 nmos [xsch::sz mfa_w] [xsch::sz mfa_l]] {D fo G sn S fts B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MFTS nmos [xsch::sz swf_w] [xsch::sz swf_l]] {D fts G fs S ftb B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MFTB nmos [xsch::sz mfb_w] [xsch::sz mfb_l]] {D ftb G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MFD pmos [xsch::sz mfa_w] [xsch::sz mfa_l]] {D fd G fd S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MFO pmos [xsch::sz mfa_w] [xsch::sz mfa_l]] {D fo G fd S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MFX pmos [xsch::sz mfx_w] [xsch::sz mfx_l]] {D vint G fsb S fo B VDD}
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

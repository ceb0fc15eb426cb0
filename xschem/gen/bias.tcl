# bias: reference current from VDD through rppd RREF into the NMOS diode MNR (switched by EN), the PMOS leg, every
# tail and sink of the core, the PMOS sources at the TIS inputs, and the enable logic (EN -> enb). With EN low the
# reference is open, nb is pulled to VSS and pb to VDD: every mirror is off.
xsch::begin
foreach {p d} {en in et inout es inout efp inout efn inout v2p inout v2n inout it inout eat inout nb out pb out enb out VDD inout VSS inout} { xsch::pin $p $d }
global sz
set mn [list [xsch::sz mn_w] [xsch::sz mn_l]]
set mp [list [xsch::sz mp_w] [xsch::sz mp_l]]
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MIP pmos [xsch::sz lgp_w] [xsch::sz lgp_l]] {D enb G en S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MIN nmos [xsch::sz lgn_w] [xsch::sz lgn_l]] {D enb G en S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MSR pmos [xsch::sz swr_w] [xsch::sz swr_l]] {D rt G enb S VDD B VDD}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RREF rref] {P rt M nb}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNR nmos {*}$mn 1] {D nb G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MPD nmos [xsch::sz sws_w] [xsch::sz sws_l]] {D nb G enb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MNP nmos {*}$mn 1] {D pb G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPR pmos {*}$mp 1] {D pb G pb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MPU pmos [xsch::sz sws_w] [xsch::sz sws_l]] {D pb G en S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MTAS nmos {*}$mn [xsch::sz m_tas]] {D et G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MTIS nmos {*}$mn [xsch::sz m_tis]] {D es G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEFP nmos {*}$mn [xsch::sz m_ef]] {D efp G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEFN nmos {*}$mn [xsch::sz m_ef]] {D efn G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MINJ nmos {*}$mn [xsch::sz m_inj]] {D it G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MEA nmos [xsch::sz mtea_w] [xsch::sz mtea_l]] {D eat G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MV2P pmos {*}$mp [xsch::sz m_v2]] {D v2p G pb S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MV2N pmos {*}$mp [xsch::sz m_v2]] {D v2n G pb S VDD B VDD}
xsch::write [file join $::xdir bias.sch] "Bias and enable: reference, mirrors, TIS-input sources, EN logic (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir bias.sym]

# bias: reference current from VDD through rppd RREF into the NMOS diode MNR (switched by EN), the PMOS leg, every
# tail and sink of the core, the PMOS sources at the TIS inputs, the HCS's common-mode return mirror, and the enable logic (EN -> enb). With EN low the
# reference is open, nb is pulled to VSS and pb to VDD: every mirror is off.
xsch::begin
foreach {p d} {en in et inout es inout efp inout efn inout v2p inout v2n inout it inout eat inout x inout ps1 in nb out pb out enb out VDD inout VSS inout} { xsch::pin $p $d }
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
# HCS common-mode return: the PMOS diode MXD supplies the node x (the Q2/Q3 collectors of both sides), MXO copies
# mxo_m/mxd_m of that current into the NMOS diode MXND (source resistor RXD); the sinks MXNP/MXNN (mxns_m units each,
# RXP/RXN) draw half of x's current each from the TIS inputs through the NPN cascodes QXP/QXN (base at ps1).
# With EN low MXD carries nothing, MXND's gate falls and the cascode emitters float with the TIS inputs.
set mxn [list [xsch::sz mxn_w] [xsch::sz mxn_l]]
set nx [expr {$sz(n_qx)-1}]
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MXD pmos [xsch::sz mxr_w] [xsch::sz mxr_l] [xsch::sz mxd_m]] {D x G x S VDD B VDD}
# bleed: one NMOS unit keeps MXD on when Q2/Q3 are off (maximum gain), so that x stays one |VGS| below VDD and the
# Q2/Q3 VCE under 1.5 V; it returns to the TIS inputs as a small common-mode current
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MXB nmos {*}$mn 1] {D x G nb S VSS B VSS}
xsch::dev sg13g2_pr/sg13_hv_pmos.sym [xsch::mos MXO pmos [xsch::sz mxr_w] [xsch::sz mxr_l] [xsch::sz mxo_m]] {D xm G x S VDD B VDD}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MXND nmos {*}$mxn [xsch::sz mxnd_m]] {D xm G xm S xsd B VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RXD rxd] {P xsd M VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MXNP nmos {*}$mxn [xsch::sz mxns_m]] {D xcp G xm S xsp B VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RXP rx] {P xsp M VSS}
xsch::dev sg13g2_pr/sg13_hv_nmos.sym [xsch::mos MXNN nmos {*}$mxn [xsch::sz mxns_m]] {D xcn G xm S xsn B VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RXN rx] {P xsn M VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QXP\[$nx:0\]] {C v2p B ps1 E xcp S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QXN\[$nx:0\]] {C v2n B ps1 E xcn S VSS}
xsch::write [file join $::xdir bias.sch] "Bias and enable: reference, mirrors, TIS-input sources, EN logic (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir bias.sym]

# tis: Cherry-Hooper transimpedance stage with emitter-follower shunt feedback (Sun & Yan, Fig. 2):
# TIS pair (n_tis units per side) with load R2 to the tap and R1 to VDD; the emitter follower at the tap drives
# Rf back to the TIS input v2. Tails and follower sinks come from the bias block.
xsch::begin
foreach {p d} {v2p in v2n in outp out outn out es inout efp inout efn inout VDD inout VSS inout} { xsch::pin $p $d }
global sz
set n [expr {$sz(n_tis)-1}]
foreach s {P N} v2 {v2p v2n} o {outp outn} ef {efp efn} {
    set sl [string tolower $s]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QS${s}\[$n:0\]] [list C $o B $v2 E es S VSS]
    xsch::dev sg13g2_pr/rppd.sym [xsch::res R2$s r2] [list P tap$sl M $o]
    xsch::dev sg13g2_pr/rppd.sym [xsch::res R1$s r1] [list P VDD M tap$sl]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QF$s] [list C VDD B tap$sl E $ef S VSS]
    xsch::dev sg13g2_pr/rppd.sym [xsch::res RF$s rf] [list P $ef M $v2]
}
xsch::write [file join $::xdir tis.sch] "TIS: Cherry-Hooper transimpedance stage with emitter-follower feedback (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir tis.sym]

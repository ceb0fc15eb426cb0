# tas: the transadmittance stage: npn13G2 input pair (n_tas unit HBTs per side) and the 100 ohm differential
# rppd termination (2 x 50 ohm) whose centre tap vcm biases the inputs.
xsch::begin
foreach {p d} {inp in inn in vcm in cp out cn out et inout VSS inout} { xsch::pin $p $d }
global sz
set n [expr {$sz(n_tas)-1}]
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QTP\[$n:0\]] {C cp B inp E et S VSS}
xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn QTN\[$n:0\]] {C cn B inn E et S VSS}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RTP rterm] {P inp M vcm}
xsch::dev sg13g2_pr/rppd.sym [xsch::res RTN rterm] {P inn M vcm}
xsch::write [file join $::xdir tas.sch] "TAS: input pair and 100 ohm termination (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir tas.sym]

# hcs: the 2:1:1 hybrid current-steering cell (Sun & Yan, Fig. 4 and eq. (11)), with emitter degeneration of the
# Q2/Q3 groups that makes their split insensitive to the kit's per-unit area mismatch (docs/milestone-1.md).
# Per side: Q1 = 2N units (base V1), Q2 = N units (base V2, same-side output), Q3 = N units (base V2, other-side
# output); N = n_q2. Every unit is a separate npn13G2 Nx=1 instance (they average the mismatch).
xsch::begin
foreach {p d} {inp in inn in v1 in v2 in outp out outn out VSS inout} { xsch::pin $p $d }
global sz
set n1 [expr {$sz(n_q1)-1}]; set n2 [expr {$sz(n_q2)-1}]; set n3 [expr {$sz(n_q3)-1}]
foreach s {P N} o {outp outn} x {outn outp} in {inp inn} {
    set sl [string tolower $s]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn Q1${s}\[$n1:0\]] [list C $o B v1 E $in S VSS]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn Q2${s}\[$n2:0\]] [list C $o B v2 E e2$sl S VSS]
    xsch::dev sg13g2_pr/rppd.sym [xsch::res RD2$s rd] [list P e2$sl M $in]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn Q3${s}\[$n3:0\]] [list C $x B v2 E e3$sl S VSS]
    xsch::dev sg13g2_pr/rppd.sym [xsch::res RD3$s rd] [list P e3$sl M $in]
}
xsch::write [file join $::xdir hcs.sch] "HCS 2:1:1 cell with degenerated Q2/Q3 groups (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir hcs.sym]

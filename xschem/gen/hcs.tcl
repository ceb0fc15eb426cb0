# hcs: the 2:1:1 hybrid current-steering cell (Sun & Yan, Fig. 4 and eqs. (8)-(11)) with a mismatch-proof
# common-mode return. Per side: Q1 = n_q1 units (base V1, same-side output), Q2 = n_q2 and Q3 = n_q3 units (base V2).
# In the paper's cell Q2 feeds the same-side and Q3 the other-side output, so alpha2 - alpha3 cancels only as far
# as Q2 and Q3 match: with the kit's 10 % area sigma per unit that residual floored the minimum gain at -40 dB
# (of the maximum) in Monte Carlo, with or without emitter degeneration (README, milestone notes). Here the
# collectors of Q2 and Q3 of both sides meet at one node x, where the signal cancels by Kirchhoff's law
# ((I0 + i) + (I0 - i)), not by matching; the return mirror in the bias block (PMOS diode at x, NMOS mirror, NPN
# cascodes at the outputs) gives each output half of that current back. Each output then carries
# I0 + alpha1 i at every gain setting: eq. (8) with alpha2 = alpha3, the constant DC output of the HCS cell, and the
# gain G_I = alpha1 of eq. (11). Mismatch of the return halves meets only the DC current and the mismatch-level
# signal left at x (second order). Every unit is a separate npn13G2 Nx=1 instance (they average the mismatch).
xsch::begin
foreach {p d} {inp in inn in v1 in v2 in outp out outn out x out VSS inout} { xsch::pin $p $d }
global sz
set n1 [expr {$sz(n_q1)-1}]; set n2 [expr {$sz(n_q2)-1}]; set n3 [expr {$sz(n_q3)-1}]
foreach s {P N} o {outp outn} in {inp inn} {
    set sl [string tolower $s]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn Q1${s}\[$n1:0\]] [list C $o B v1 E $in S VSS]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn Q2${s}\[$n2:0\]] [list C x B v2 E $in S VSS]
    xsch::dev sg13g2_pr/npn13G2.sym [xsch::npn Q3${s}\[$n3:0\]] [list C x B v2 E $in S VSS]
}
xsch::write [file join $::xdir hcs.sch] "HCS 2:1:1 cell with common-mode return of the Q2/Q3 current (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir hcs.sym]

# tas.tcl -- layout of the TAS (xschem/gen/tas.tcl), cell `tas`.
#
# Pins: inp inn vcm cp cn et VSS (VSS = guard ring).
#   QTP n_tas units: C cp B inp E et      QTN n_tas units: C cn B inn E et
#   RTP rterm: inp -- vcm                 RTN rterm: inn -- vcm
# One row of unit npn13G2, R0, common centroid (QTP/QTN interleaved ABBA...,
# blk::cc_array), one dummy at each end.  RTP/RTN side by side, mirrored about
# the row centre.  Bottom up: pin channel, resistor row, base channel, HBT
# row, collector channel.  Every size from ::sz.
# Low-resistance input path (issue 13: every via cut is 9 ohm in the kit's
# extraction values, and the input pair's base and emitter wiring adds
# thermal noise and degeneration):
#   * bases: the inp/inn pin columns go straight up to the base channel ch0
#     (Metal3 over chP and the resistor row), where the bases and the
#     termination resistors' input heads meet them: no trunk (two Via4 levels)
#     in the path; 1.5 um tracks, 1.0 um columns (via arrays), and each base
#     on a 3 x 3 cut Via1/Via2 array right under its base bar;
#   * emitters: all of the pair's emitter pads joined by one Metal2 strap
#     (the two halves' emitters meet there, not through the tail's wiring),
#     and the et pin is a 1.4 um Metal3 column from the block edge straight
#     onto that strap (3 x 3 cut Via2 array) between the two middle units:
#     no track, no trunk.


# The HBT row as drawn (without the end dummies): dict row (roles, left to right), role (role -> {device C B});
# also read by layout/check_emit.tcl (designed emitter pitch and centroids).
proc tas_plan {} {
    blk::sizes
    global sz
    set n $sz(n_tas)
    set rows [blk::cc_array [dict create a $n b $n] [expr {2*$n}]]
    if {[llength $rows] != 1} {error "tas: expected one row"}
    return [dict create row [lindex $rows 0] role {a {QTP cp inp} b {QTN cn inn}}]
}

proc build_tas {{pinside bottom}} {
    blk::sizes
    global sz
    load tas -force
    select top cell
    catch {delete}
    rt::reset
    # the input path pin -> termination / bases carries the 50 ohm
    # termination current and the base current: wide tracks and columns with
    # via arrays (a single-cut stack is ~27 ohm)
    rt::width inp 1.5 inn 1.5
    rt::colwidth inp 1.0 inn 1.0 vcm 0.8
    # the collectors (the HCS inputs) run the whole row: extra clearance
    # from each other (a differential coupling counts twice)
    rt::clear cp 0.45 cn 0.45
    set blk::dummies 0
    set n $sz(n_tas)
    set rw [blk::um $sz(rterm_w)]; set rl [blk::um $sz(rterm_l)]
    set plan [tas_plan]; dict with plan {}

    set px $blk::hbt_px; set ring 0.6
    # router pins (et: its own column, below)
    set pins {inp inn vcm cp cn}
    set pinch [dict create inp ch0 inn ch0]
    set chP [list VSS vcm cp cn]
    set ch0 [list VSS inp inn]
    set ch1 [list VSS cp cn]
    set trw [rt::trunk_width [list $chP $ch0 $ch1]]
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + $trw + 1.0 + 3.35}]
    set ncolt [expr {[llength $row] + 2}]
    set xlast [expr {$x0 + ($ncolt-1)*$px}]
    set xc [expr {($x0 + $xlast)/2.0}]
    set xr [expr {$xlast + 3.35 + 1.0 + $ring}]
    if {$ncolt % 2} {error "tas: odd number of HBT columns: no gap at the row centre for the et column"}

    set y [rt::channel chP [expr {$ring + 0.6}] $chP]
    set rh [blk::rppd_half $rl]
    set yres [expr {$y + 0.6 + $rh}]
    set y [rt::channel ch0 [expr {$yres + $rh + 0.6}] $ch0]
    set cy [expr {max($y + 2.0, $yres + $rh + 0.6 + 3.33)}]
    set y [rt::channel ch1 [expr {$cy + 2.0}] $ch1]
    set ytop [expr {max($y + 1.0, $cy + 3.78 + 1.0) + $ring}]

    # et: a 1.4 um Metal3 column at the row centre (between the two middle
    # units and between the two resistors) from the block edge onto the
    # emitter strap; no other column comes near it
    set ew 1.4
    rt::blockage [expr {$xc - $ew/2.0}] 0 [expr {$xc + $ew/2.0}] [expr {$cy + 0.6}] et

    # resistors: top head = input, next to the base channel ch0 (the pin
    # column, the termination head and the bases meet on one track); bottom
    # heads = vcm (the centre tap P), joined head to head by one Metal1 strap
    # (the differential termination current never leaves it) with a single
    # access, a column down to chP beside the et column.
    set dx [expr {$rw/2.0 + 1.2}]
    set dP [blk::rppd RTP [expr {$xc - $dx}] $yres $rw $rl inp ch0 - chP 1.8 ppolyres {2 1}]
    set dN [blk::rppd RTN [expr {$xc + $dx}] $yres $rw $rl inn ch0 - chP 1.8 ppolyres {2 1}]
    lassign [lindex [dict get $dP pads] 1] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $dN pads] 1] bx1 by1 bx2 by2
    tg::rect m1 $ax1 $ay1 $bx2 $ay2
    rt::term vcm m1 [expr {($ay1+$ay2)/2.0}] $ax1 $bx2 chP \
        xpref [expr {$xc - 2.0}] strap [list $ax1 $bx2 0.4]

    # HBT row
    foreach c [list 0 [expr {$ncolt-1}]] {
        set d [blk::hbt QD$c [expr {$x0 + $c*$px}] $cy]
        blk::hbt_dummy $d
        set ddx [dict get $d cx]
        rt::term VSS m1 [expr {$cy-1.5}] [expr {$ddx-1.5}] [expr {$ddx+1.5}] ch0 \
            xpref $ddx strap [list [expr {$ddx-0.975}] [expr {$ddx+0.975}] 0.4]
    }
    set c 1
    foreach x $row {
        lassign [dict get $role $x] grp cn bn
        set d [blk::hbt ${grp}_c$c [expr {$x0 + $c*$px}] $cy]
        blk::hbt_c $d $cn ch1
        # base: Metal1 from the base bar down onto a 3 x 3 cut Via1/Via2
        # array right under it, the column straight down from there
        set bx [dict get $d cx]
        set yb [expr {$cy - 1.75}]
        tg::rect m1 [expr {$bx-0.975}] [expr {$cy-1.7}] [expr {$bx+0.975}] [expr {$cy-1.02}]
        tg::stackrect $bx $yb m1 m3 1.3 1.1
        rt::term $bn m3 $yb $bx $bx ch0 xpref $bx
        incr c
    }
    # emitters: one Metal2 strap over every unit's emitter pad, the et
    # column onto it at the row centre (3 x 3 cut Via2 array)
    set ex1 [expr {$x0 + $px - 0.925}]; set ex2 [expr {$xlast - $px + 0.925}]
    tg::rect m2 $ex1 [expr {$cy - 0.6}] $ex2 [expr {$cy + 0.6}]
    tg::vwire m3 $xc 0 [expr {$cy + 0.6}] $ew
    tg::viarect via2 $xc $cy [expr {$ew - 0.1}] 1.1

    if {$pinside ne "bottom"} {error "tas: only pinside bottom is implemented"}
    # pins evenly over the block (>= 6.7 um apart; et at the row centre):
    # the core shields inp/inn and cp/cn (their columns carry VSS shield
    # columns)
    set k 0
    foreach p $pins {
        rt::edgepin $p 0 [expr {[dict exists $pinch $p] ? [dict get $pinch $p] : "chP"}] \
            [expr {$x0 - 2}] [expr {$xlast + 2}] xpref [expr {$x0 - 1.5 + $k*($xlast - $x0 + 3.0)/([llength $pins])}] \
            nomerge 1
        incr k
    }
    # the et pin label just inside the guard ring band, as the router's
    tg::pin et m3 [expr {$xc - $ew/2.0}] 0.7 [expr {$xc + $ew/2.0}] 1.2
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

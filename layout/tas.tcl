# tas.tcl -- layout of the TAS (xschem/gen/tas.tcl), cell `tas`.
#
# Pins: inp inn vcm cp cn et VSS (VSS = guard ring).
#   QTP n_tas units: C cp B inp E et      QTN n_tas units: C cn B inn E et
#   RTP rterm: inp -- vcm                 RTN rterm: inn -- vcm
# One row of unit npn13G2, R0, common centroid (QTP/QTN interleaved ABBA...,
# blk::cc_array), one dummy at each end.  RTP/RTN side by side, mirrored about
# the row centre.  Bottom up: pin channel, resistor row, base channel, HBT
# row, collector/emitter channel.  Every size from ::sz.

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
    rt::width et 0.6 inp 1.0 inn 1.0
    # the input path pin -> termination carries the 50 ohm termination
    # current: wide columns with via arrays (a single-cut stack is ~27 ohm)
    rt::colwidth inp 1.0 inn 1.0 vcm 0.8
    # the collectors (the HCS inputs) run the whole row: extra clearance
    # from each other (a differential coupling counts twice) and from et
    rt::clear cp 0.45 cn 0.45
    set blk::dummies 0
    set n $sz(n_tas)
    set rw [blk::um $sz(rterm_w)]; set rl [blk::um $sz(rterm_l)]
    set plan [tas_plan]; dict with plan {}

    set px $blk::hbt_px; set ring 0.6
    set pins {inp inn vcm cp cn et}
    set chP [list VSS {*}$pins]
    set ch0 [list VSS inp inn]
    set ch1 [list VSS cp cn et]
    set trw [rt::trunk_width [list $chP $ch0 $ch1]]
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + $trw + 1.0 + 3.35}]
    set ncolt [expr {[llength $row] + 2}]
    set xlast [expr {$x0 + ($ncolt-1)*$px}]
    set xc [expr {($x0 + $xlast)/2.0}]
    set xr [expr {$xlast + 3.35 + 1.0 + $ring}]

    set y [rt::channel chP [expr {$ring + 0.6}] $chP]
    set rh [blk::rppd_half $rl]
    set yres [expr {$y + 0.6 + $rh}]
    set y [rt::channel ch0 [expr {$yres + $rh + 0.6}] $ch0]
    set cy [expr {max($y + 2.0, $yres + $rh + 0.6 + 3.33)}]
    set y [rt::channel ch1 [expr {$cy + 2.0}] $ch1]
    set ytop [expr {max($y + 1.0, $cy + 3.78 + 1.0) + $ring}]

    # resistors: bottom head = input, next to the pin channel (pin column ->
    # chP track -> head: no trunk, no second channel in the termination
    # path); top heads = vcm (the centre tap P), joined head to head by one
    # Metal1 strap (the differential termination current never leaves it)
    # with a single access, a column down between the two resistors to chP.
    # The bases reach inp/inn through ch0 and the trunk.
    set dx [expr {$rw/2.0 + 1.2}]
    set dP [blk::rppd RTP [expr {$xc - $dx}] $yres $rw $rl - ch0 inp chP 1.8 ppolyres {1 2}]
    set dN [blk::rppd RTN [expr {$xc + $dx}] $yres $rw $rl - ch0 inn chP 1.8 ppolyres {1 2}]
    lassign [lindex [dict get $dP pads] 0] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $dN pads] 0] bx1 by1 bx2 by2
    tg::rect m1 $ax1 $ay1 $bx2 $ay2
    rt::term vcm m1 [expr {($ay1+$ay2)/2.0}] [expr {$xc - 1.0}] [expr {$xc + 1.0}] chP \
        xpref $xc strap [list $ax1 $bx2 0.4]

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
        blk::hbt_e $d et ch1
        blk::hbt_b $d $bn ch0
        incr c
    }

    if {$pinside ne "bottom"} {error "tas: only pinside bottom is implemented"}
    set k 0
    foreach p $pins {
        # pins evenly over the block (>= 6.7 um apart): the core shields
        # inp/inn and cp/cn (their columns carry VSS shield columns)
        rt::edgepin $p 0 chP [expr {$x0 - 2}] [expr {$xlast + 2}] xpref [expr {$x0 - 1.5 + $k*($xlast - $x0 + 3.0)/([llength $pins]-1)}] \
            ncol [expr {$p eq "et" ? 2 : 1}] nomerge 1
        incr k
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

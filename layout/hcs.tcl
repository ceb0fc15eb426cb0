# hcs.tcl -- layout of the HCS 2:1:1 cell (xschem/gen/hcs.tcl), cell `hcs`.
#
# Pins: inp inn v1 v2 outp outn x VSS (VSS = guard ring).
# Per side s (P: emitter inp, N: emitter inn):
#   Q1s       n_q1 units  C out_s  B v1  E in_s
#   Q2s, Q3s  n_q2, n_q3  C x      B v2  E in_s   (the common-mode node x of
#                                                   both sides, DC only)
# Q2s and Q3s have the same connections: one group per side here.
# All units are separate Nx=1 npn13G2, R0.  The 2*(n_q1+n_q2+n_q3) units form
# one point-symmetric (common-centroid) array of both sides' groups
# interleaved (blk::cc_array), one dummy at each row end (no full dummy rows:
# every row of the point-symmetric array holds the same mix of groups, so the
# top and bottom rows' edge effect is common to all groups).
# Routing (route.tcl): the collectors of a row go to the channel above it
# (outputs and x only), bases and emitters to the channel below (the whole
# input side: inp/inn, v1/v2); v1/v2 are shielded; the outputs (the TIS input
# nodes) keep extra clearance from neighbouring tracks (rt::clear).  The
# outputs meet no input-side track or column: every coupling from an
# input-side node to outp/outn is a feedthrough that the HCS steering does
# not control (it sets the minimum gain at high frequency).
# Pins:
#   pinside top (the core puts hcs in the bottom band, under tas/tis): outp,
#     x, outn straight up from the collector channel; inp/inn columns rise
#     left of the array (towards tas), v1/v2 right of it (towards lin), from
#     the input channel under the array, clear of the output tracks;
#   pinside bottom: inputs straight down from the input channel; outp, x,
#     outn columns right of the array down from the collector channel.
#
# Every size from ::sz (design/sizes.tcl).

# The array as drawn: dict rows (rows of roles, row 0 first, left to right, without the end dummies), names
# (role -> the device of each of its units, in the order the row fills them), role (role -> {C B E}), ncol.
# build_hcs draws exactly this; layout/check_emit.tcl takes the designed emitter pitch and centroids from it.
proc hcs_plan {} {
    blk::sizes
    global sz
    set nq1 $sz(n_q1); set nq2 $sz(n_q2); set nq3 $sz(n_q3)
    # roles: a Q1P, b Q1N, c Q2P+Q3P, e Q2N+Q3N (partners a-b, c-e)
    set counts [dict create a $nq1 b $nq1 c [expr {$nq2+$nq3}] e [expr {$nq2+$nq3}]]
    set role {
        a {outp v1 inp}  b {outn v1 inn}
        c {x    v2 inp}  e {x    v2 inn}
    }
    # unit names per role: Q2 units first, then Q3
    set names [dict create a {} b {} c {} e {}]
    for {set i 0} {$i < $nq1} {incr i} {dict lappend names a Q1P; dict lappend names b Q1N}
    for {set i 0} {$i < $nq2} {incr i} {dict lappend names c Q2P; dict lappend names e Q2N}
    for {set i 0} {$i < $nq3} {incr i} {dict lappend names c Q3P; dict lappend names e Q3N}
    set total [expr {2*($nq1+$nq2+$nq3)}]
    set ncol 8
    foreach c {8 6 10 4 12 2} { if {$total % $c == 0} {set ncol $c; break} }
    set rows [blk::cc_array $counts $ncol {a b b a c e e c}]
    return [dict create rows $rows names $names role $role ncol $ncol]
}

proc build_hcs {{pinside top}} {
    blk::sizes
    global sz
    load hcs -force
    select top cell
    catch {delete}
    rt::reset
    rt::shield v1 v2
    rt::clear outp 0.45 outn 0.45
    # the emitter nets carry each side's whole current (Q1+Q2+Q3): via arrays
    rt::colwidth inp 0.8 inn 0.8
    set blk::dummies 0
    set top [expr {$pinside eq "top"}]
    if {$pinside ni {top bottom}} {error "hcs: pinside $pinside"}

    # the array (rows of roles, unit names per role, connections): hcs_plan, also read by check_emit.tcl
    set plan [hcs_plan]; dict with plan {}
    set nrow [llength $rows]
    puts "HCS array ($nrow x $ncol):"
    foreach r $rows {puts "  [join $r { }]"}

    # ---- geometry
    set px $blk::hbt_px             ;# HBT pitch (pSD of neighbours abut)
    set pymin $blk::hbt_py          ;# min row pitch (pSD -3.33..3.78 abut)
    set ring 0.6
    # channel net lists (bottom to top): ch0 under row 0 (inputs of row 0),
    # c<i> above row i (collectors of row i; bases/emitters of row i+1)
    set enets {}
    foreach r $rows {
        set s {}
        foreach x $r {lappend s [lindex [dict get $role $x] 2]}
        lappend enets [lsort -unique $s]
    }
    set ch0 [list VSS v1 v2 {*}[lindex $enets 0]]
    set chk {}
    for {set i 0} {$i < $nrow} {incr i} {
        set n [list VSS outp outn x]
        if {$i < $nrow-1} {lappend n v1 v2 {*}[lindex $enets [expr {$i+1}]]}
        lappend chk $n
    }
    set trw [rt::trunk_width [list $ch0 {*}$chk]]
    set xl [expr {$ring + 0.3}]
    # pinside top: room left of the array for the inp/inn pin columns
    # (0.8 um, via arrays) and right of it for the shielded v1/v2 columns
    set xinl [expr {$xl + $trw + 0.6}]
    set x0 [expr {$top ? $xinl + 3.3 + 1.0 + 3.35 : $xl + $trw + 1.0 + 3.35}]
    set ncolt [expr {$ncol + 2}]
    set xlast [expr {$x0 + ($ncolt-1)*$px}]
    set xo [expr {$xlast + 3.35 + 1.0}]
    # right of the array: v1/v2 columns (top) or outp/x/outn columns (bottom)
    set xr [expr {$top ? $xo + 0.85 + 2.2 + 0.85 + 0.6 + $ring : $xo + 3.9 + $ring}]

    # ---- y stacking
    set y0 [rt::channel ch0 [expr {$ring + 0.6}] $ch0]
    set ys {}
    set ycur $y0
    set prev -1e9
    for {set i 0} {$i < $nrow} {incr i} {
        set cy [expr {max($ycur + 2.0, $prev + $pymin)}]
        lappend ys $cy
        set ycur [rt::channel c$i [expr {$cy + 2.0}] [lindex $chk $i]]
        set prev $cy
    }
    set ytop [expr {$ycur + 0.6 + $ring}]

    # ---- HBTs
    set k [dict create a 0 b 0 c 0 e 0]
    set i 0
    foreach r $rows cy $ys {
        set chB [expr {$i == 0 ? "ch0" : "c[expr {$i-1}]"}]
        set chT c$i
        # end dummies
        foreach c [list 0 [expr {$ncolt-1}]] {
            set d [blk::hbt QDr${i}c$c [expr {$x0 + $c*$px}] $cy]
            blk::hbt_dummy $d
            set dx [dict get $d cx]
            rt::term VSS m1 [expr {$cy-1.5}] [expr {$dx-1.5}] [expr {$dx+1.5}] $chB \
                xpref $dx strap [list [expr {$dx-0.975}] [expr {$dx+0.975}] 0.4]
        }
        set c 1
        foreach x $r {
            lassign [dict get $role $x] cn bn en
            set grp [lindex [dict get $names $x] [dict get $k $x]]
            dict incr k $x
            set d [blk::hbt ${grp}_r${i}c$c [expr {$x0 + $c*$px}] $cy]
            blk::hbt_c $d $cn $chT
            blk::hbt_e $d $en $chB
            blk::hbt_b $d $bn $chB
            incr c
        }
        incr i
    }

    # ---- pins
    if {$top} {
        # outputs and x straight up from the collector channel of the last
        # row, over the right half of the array (towards tis and bias): x
        # between outp and outn (its coupling, if any, is the same to both)
        set ct c[expr {$nrow-1}]
        foreach p {outp x outn} dx {-4.5 -3.0 -1.5} {
            rt::edgepin $p $ytop $ct [expr {$x0 + $px}] [expr {$xlast - 0.5}] xpref [expr {$xlast - 3.35 + $dx}] nomerge 1
        }
        # input-side pins: columns beside the array, down to ch0 (clear of
        # every output track: those end at the array's outer collectors)
        foreach p {inp inn} xx [list $xinl [expr {$xinl + 1.65}]] {
            rt::edgepin $p $ytop ch0 [expr {$xinl - 0.3}] [expr {$xinl + 3.3}] xpref $xx
        }
        foreach p {v1 v2} xx [list [expr {$xo + 0.85}] [expr {$xo + 3.05}]] {
            rt::edgepin $p $ytop ch0 [expr {$xo + 0.5}] [expr {$xo + 3.4}] xpref $xx
        }
    } else {
        # the input side straight down into ch0, the signal pins (inp/inn)
        # at the right end (towards tas/tis), the control pins left of them
        set kk 0
        set order {v1 v2 inp inn}
        foreach p $order {
            rt::edgepin $p 0 ch0 [expr {$x0 + 2}] [expr {$xlast - 2}] xpref [expr {$xlast - 4 - ([llength $order]-1-$kk)*6.5}]
            incr kk
        }
        # outputs and x straight up to the collectors' channel, right of the array
        foreach p {outp x outn} dx {0.3 1.8 3.3} {
            rt::edgepin $p 0 c0 [expr {$xo + $dx}] [expr {$xo + $dx}] xpref [expr {$xo + $dx}]
        }
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

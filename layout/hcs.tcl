# hcs.tcl -- layout of the HCS 2:1:1 cell (xschem/gen/hcs.tcl), cell `hcs`.
#
# Pins: inp inn v1 v2 outp outn VSS (VSS = guard ring).
# Per side s (P: emitter inp, N: emitter inn):
#   Q1s n_q1 units  C out_s   B v1 E in_s
#   Q2s n_q2 units  C out_s   B v2 E e2s   RD2s: e2s -- in_s
#   Q3s n_q3 units  C out_!s  B v2 E e3s   RD3s: e3s -- in_s
# All units are separate Nx=1 npn13G2, R0.  The 2*(n_q1+n_q2+n_q3) units form
# one point-symmetric (common-centroid) array of both sides' groups
# interleaved (blk::cc_array), one dummy at each row end (no full dummy rows:
# every row of the point-symmetric array holds the same mix of groups, so the
# top and bottom rows' edge effect is common to all groups).  RD resistors in one row under the array, mirrored:
# RD2P RD3P RD3N RD2N (P/N pairs symmetric about the array axis, each
# side's pair joined at its bottom heads).
# Routing (route.tcl): C and E of a row go to the channel above it, B to the
# channel below; v1/v2 are shielded; the outputs (the TIS input nodes) keep
# extra clearance from neighbouring tracks (rt::clear).  Block pins leave at the bottom edge
# (pinside bottom) or the top edge (pinside top).
#
# Every size from ::sz (design/sizes.tcl).

proc build_hcs {{pinside bottom}} {
    blk::sizes
    global sz
    load hcs -force
    select top cell
    catch {delete}
    rt::reset
    rt::shield v1 v2
    rt::clear outp 0.45 outn 0.45
    # the emitter-side nets carry the steered current through RD (1.24
    # kohm): ~25 ohm of single-cut stacks and tracks in each Q2/Q3 branch
    # shifted the control law by 3 dB at mid gain: via arrays
    rt::colwidth e2p 0.8 e3p 0.8 e2n 0.8 e3n 0.8 inp 0.8 inn 0.8
    set blk::dummies 0

    set nq1 $sz(n_q1); set nq2 $sz(n_q2); set nq3 $sz(n_q3)
    set rw [blk::um $sz(rd_w)]; set rl [blk::um $sz(rd_l)]
    # roles: a Q1P, b Q1N, c Q2P, d Q3P, e Q2N, f Q3N
    set counts [dict create a $nq1 b $nq1 c $nq2 d $nq3 e $nq2 f $nq3]
    set role {
        a {Q1P outp v1 inp}  b {Q1N outn v1 inn}
        c {Q2P outp v2 e2p}  d {Q3P outn v2 e3p}
        e {Q2N outn v2 e2n}  f {Q3N outp v2 e3n}
    }
    set total [expr {2*($nq1+$nq2+$nq3)}]
    set ncol 8
    foreach c {8 6 10 4 12 2} { if {$total % $c == 0} {set ncol $c; break} }
    set rows [blk::cc_array $counts $ncol {a b b a c e e c d f f d}]
    set nrow [llength $rows]
    puts "HCS array ($nrow x $ncol):"
    foreach r $rows {puts "  [join $r { }]"}

    # ---- geometry
    set px $blk::hbt_px             ;# HBT pitch (pSD of neighbours abut)
    set pymin $blk::hbt_py          ;# min row pitch (pSD -3.33..3.78 abut)
    set ring 0.6
    # channel net lists (bottom to top)
    set enets {}
    foreach r $rows {
        set s {}
        foreach x $r {lappend s [lindex [dict get $role $x] 3]}
        lappend enets [lsort -unique $s]
    }
    set pins {inp inn v1 v2 outp outn}
    # every terminal of a row below it (bases, emitters) goes to the channel
    # below the row, the collectors to the channel above: for one row, ch0
    # (between the RD row and the HBTs) holds the whole input side (inp/inn:
    # RD bottom straps, Q1 emitters; e2/e3: RD tops, Q2/Q3 emitters; v1/v2)
    # and c0 only the outputs.  Short local nets, no trunk for a signal net,
    # and the outputs (the TIS input nodes) meet no input-side track: every
    # coupling from an input-side node to outp/outn is a feedthrough that
    # the Q2/Q3 cancellation at minimum gain does not cancel.
    # Q2/Q3 groups of one unit each in the first row, RD right under each
    # (see the RD placement): the emitter and its RD top head are joined by
    # a direct Metal2 strap (via1 array on the head), no router column,
    # track or single-cut stack in the degeneration (every ohm there adds
    # to RD = 1.24 kohm and moves the control law: 15 ohm gave +1.5 dB at
    # mid gain); otherwise the e2/e3 nets are routed in ch0
    set direct 1
    foreach g {Q2P Q3P Q3N Q2N} {
        set cs {}; set ri 0
        foreach r $rows {
            set c 1
            foreach x $r { if {[lindex [dict get $role $x] 0] eq $g} {lappend cs [list $ri $c]}; incr c }
            incr ri
        }
        if {[llength $cs] != 1 || [lindex $cs 0 0] != 0} {set direct 0; break}
        dict set dcol $g [lindex $cs 0 1]
    }
    if {$direct} {
        set prev -1e9
        foreach g {Q2P Q3P Q3N Q2N} {
            set c [dict get $dcol $g]
            if {($c - $prev)*$blk::hbt_px < 3.6} {set direct 0}
            set prev $c
        }
    }
    set chR [list VSS]                           ;# (the pins cross it)
    set ch0 [list VSS v1 v2 inp inn {*}[expr {$direct ? {} : {e2p e3p e2n e3n}}]]
    set chk {}
    for {set i 0} {$i < $nrow} {incr i} {
        set n [list VSS outp outn]
        if {$i < $nrow-1} {lappend n v1 v2 {*}[lindex $enets [expr {$i+1}]]}
        lappend chk $n
    }
    set trw [rt::trunk_width [list $chR $ch0 {*}$chk]]
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + $trw + 1.0 + 3.35}]     ;# centre of the first column (dummy)
    set ncolt [expr {$ncol + 2}]
    set xlast [expr {$x0 + ($ncolt-1)*$px}]
    set xc [expr {($x0 + $xlast)/2.0}]
    # room right of the array for the output pin columns (they rise past
    # the HBTs to c0 away from every input-side column)
    set xo [expr {$xlast + 3.35 + 1.0}]
    set xr [expr {$xo + 2.4 + $ring}]

    # ---- y stacking
    set y [expr {$ring + 0.6}]
    set yR [expr {$y}]
    set y [rt::channel chR $y $chR]
    # resistor row
    set rh [blk::rppd_half $rl]
    set yres [expr {$y + 0.6 + $rh}]
    set y [expr {$yres + $rh}]
    set y0 [rt::channel ch0 [expr {$y + 0.6}] $ch0]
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

    # ---- resistors: RD2P RD3P | RD3N RD2N, mirrored about xc.  The two
    # degeneration resistors of one side (Q2s and Q3s, whose currents cancel
    # at minimum gain) sit side by side and their bottom heads (in_s) are
    # joined by one Metal1 strap with a single access in its middle: both
    # branches see the same wiring from the common node (an unequal series
    # resistance of ~10 ohm in 1.24 kohm spoiled the cancellation by 10 dB).
    # Each RD under the x centroid of its transistor group (short, vertical
    # emitter nets; the array centre stays free for the Q1 columns); a
    # fixed pitch about xc if two centroids come closer than 3.6 um
    set gx [dict create]
    foreach r $rows {
        set c 1
        foreach x $r {
            set g [lindex [dict get $role $x] 0]
            dict lappend gx $g [expr {$x0 + $c*$px}]
            incr c
        }
    }
    set rx {}
    foreach g {Q2P Q3P Q3N Q2N} {
        set l [dict get $gx $g]
        lappend rx [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
    }
    set ok 1
    for {set i 1} {$i < 4} {incr i} { if {[lindex $rx $i] - [lindex $rx [expr {$i-1}]] < 3.6} {set ok 0} }
    if {!$ok} { set rx {}; foreach k {0 1 2 3} { lappend rx [expr {$xc + ($k - 1.5)*3.6}] } }
    set k 0
    set bots {}
    foreach {nm tnet bnet} {RD2P e2p inp RD3P e3p inp RD3N e3n inn RD2N e2n inn} {
        set x [tg::snap [lindex $rx $k]]
        set d [blk::rppd $nm $x $yres $rw $rl [expr {$direct ? "-" : $tnet}] ch0 - chR 1.0 ppolyres {2 2}]
        lappend bots [lindex [dict get $d pads] 1]
        dict set rtop $nm [dict get $d top]
        incr k
    }
    foreach {i j} {0 1 2 3} net {inp inn} {
        lassign [lindex $bots $i] ax1 ay1 ax2 ay2
        lassign [lindex $bots $j] bx1 by1 bx2 by2
        tg::rect m1 $ax1 $ay1 $bx2 $ay2
        set xm [expr {($ax1 + $bx2)/2.0}]
        rt::term $net m1 [expr {($ay1+$ay2)/2.0}] [expr {$xm - 2.0}] [expr {$xm + 2.0}] ch0 \
            xpref [expr {$xm - 0.55}] strap [list $ax1 $bx2 0.4] ncol 2
    }

    # ---- HBTs
    # active rows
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
            lassign [dict get $role $x] grp cn bn en
            set d [blk::hbt Q${grp}_r${i}c$c [expr {$x0 + $c*$px}] $cy]
            blk::hbt_c $d $cn $chT
            if {$direct && $grp in {Q2P Q3P Q3N Q2N}} {
                # direct emitter strap to the RD top head below (Metal2)
                lassign [dict get $rtop RD[string range $grp 1 end]] hx hy
                if {abs($hx - [dict get $d cx]) > 0.01} {error "hcs: RD of $grp not under it"}
                tg::viarect via1 $hx $hy [expr {$rw - 0.1}] 0.3
                set sx1 [expr {$hx - 0.8}]; set sx2 [expr {$hx - 0.2}]
                tg::rect m2 $sx1 [expr {$hy - 0.2}] [expr {$hx + $rw/2.0}] [expr {$hy + 0.2}]
                tg::rect m2 $sx1 $hy $sx2 [expr {$cy - 0.5}]
                rt::blockage [expr {$sx1 - 0.05}] [expr {$hy - 0.3}] [expr {$hx + $rw/2.0 + 0.05}] [expr {$cy - 0.6}]
                # the net's label at the emitter end: the R+C extraction ties
                # the HBT terminal to the label node (README pitfall 7)
                tg::netlabel $en m2 [expr {($sx1 + $sx2)/2.0}] [expr {$cy - 1.0}]
            } else {
                blk::hbt_e $d $en $chB
            }
            blk::hbt_b $d $bn $chB
            incr c
        }
        incr i
    }

    # ---- pins at the bottom edge (their columns cross chR and the RD row)
    if {$pinside ne "bottom"} {error "hcs: only pinside bottom is implemented"}
    # the core puts tas and tis right of hcs: the signal pins at the right
    # end (short cp/cn and v2p/v2n tracks), the control pins left of them
    set k 0
    set order {v1 v2 inp inn}
    foreach p $order {
        rt::edgepin $p 0 ch0 [expr {$x0 + 2}] [expr {$xlast - 2}] xpref [expr {$xlast - 4 - ([llength $order]-1-$k)*6.5}]
        incr k
    }
    # outputs straight up to the collectors' channel, right of the array
    rt::edgepin outp 0 c0 [expr {$xo + 0.3}] [expr {$xo + 0.3}] xpref [expr {$xo + 0.3}]
    rt::edgepin outn 0 c0 [expr {$xo + 1.8}] [expr {$xo + 1.8}] xpref [expr {$xo + 1.8}]
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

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
# RD2P RD3N RD3P RD2N (P/N pairs symmetric about the array axis).
# Routing (route.tcl): C and E of a row go to the channel above it, B to the
# channel below; v1/v2 are shielded.  Block pins leave at the bottom edge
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
    set chR [list VSS {*}$pins]                  ;# resistor bottoms + pins
    set ch0 [list VSS v1 v2 e2p e3p e2n e3n]     ;# res tops, row-1 bases
    set chk {}
    for {set i 0} {$i < $nrow} {incr i} {
        set n [list VSS outp outn {*}[lindex $enets $i]]
        if {$i < $nrow-1} {lappend n v1 v2}
        lappend chk $n
    }
    set trw [rt::trunk_width [list $chR $ch0 {*}$chk]]
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + $trw + 1.0 + 3.35}]     ;# centre of the first column (dummy)
    set ncolt [expr {$ncol + 2}]
    set xlast [expr {$x0 + ($ncolt-1)*$px}]
    set xc [expr {($x0 + $xlast)/2.0}]
    set xr [expr {$xlast + 3.35 + 1.0 + $ring}]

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

    # ---- resistors: RD2P RD3N RD3P RD2N, mirrored about xc
    set rpx 3.0
    set k 0
    foreach {nm tnet bnet} {RD2P e2p inp RD3N e3n inn RD3P e3p inp RD2N e2n inn} {
        set x [expr {$xc + ($k - 1.5)*$rpx}]
        blk::rppd $nm $x $yres $rw $rl $tnet ch0 $bnet chR 1.0 ppolyres {2 2}
        incr k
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
            blk::hbt_e $d $en $chT
            blk::hbt_b $d $bn $chB
            incr c
        }
        incr i
    }

    # ---- pins at the bottom edge (from chR)
    if {$pinside ne "bottom"} {error "hcs: only pinside bottom is implemented"}
    set k 0
    foreach p $pins {
        rt::edgepin $p 0 chR [expr {$x0 + 2}] [expr {$xlast - 2}] xpref [expr {$x0 + 4 + $k*6.5}]
        incr k
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

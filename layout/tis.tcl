# tis.tcl -- layout of the Cherry-Hooper TIS (xschem/gen/tis.tcl), cell `tis`.
#
# Pins: v2p v2n outp outn es efp efn VDD VSS (VSS = guard ring).
# Per side s (P/N): QSs n_tis units C out_s B v2s E es; R2s r2: taps -- out_s;
# R1s r1: VDD -- taps; QFs one unit C VDD B taps E efs; RFs rf: efs -- v2s.
# One HBT row, R0: D QFP [QSP/QSN common centroid] QFN D (the followers
# mirrored about the row centre, dummies at the ends); resistors in one row,
# mirrored: RFP R1P R2P | R2N R1N RFN.  Bottom up: pin channel, resistor row,
# base channel, HBT row, collector/emitter channel.  Pins on the bottom edge
# right of x = 47 um (the core stacks tis on tas).  Every size from ::sz.

# The HBT row as drawn (without the end dummies): dict row (roles, left to right), role (role -> {device C B E});
# also read by layout/check_emit.tcl (designed emitter pitch and centroids).
proc tis_plan {} {
    blk::sizes
    global sz
    set n $sz(n_tis)
    set pair [lindex [blk::cc_array [dict create a $n b $n] [expr {2*$n}]] 0]
    # role -> {name C B E}
    set role {
        a  {QSP outp v2p es}   b  {QSN outn v2n es}
        FP {QFP VDD tapp efp}  FN {QFN VDD tapn efn}
    }
    return [dict create row [list FP {*}$pair FN] role $role]
}

proc build_tis {{pinside bottom}} {
    blk::sizes
    global sz
    load tis -force
    select top cell
    catch {delete}
    rt::reset
    rt::width VDD 1.0 es 1.0 outp 0.72 outn 0.72
    rt::colwidth es 1.0 outp 1.0 outn 1.0
    # the output collectors (issue 13: every via cut is 9 ohm): via arrays
    # on the QS collector stacks, the column-to-track Via3 (0.72 um tracks:
    # 2 x 2 cuts) and the trunk's Via4 (1.0 um trunks)
    rt::trunkwidth outp 1.0 outn 1.0
    # the input (v2) and output nodes set the TIS poles: extra clearance
    rt::clear outp 0.5 outn 0.5 v2p 0.5 v2n 0.5
    set blk::dummies 0
    set plan [tis_plan]; dict with plan {}
    set px $blk::hbt_px; set ring 0.6
    set pins {v2p v2n outp outn es efp efn VDD}
    # v2p/v2n and es pins go straight to the channel of their transistor
    # terminals (QS bases with the RF heads in ch0, QS emitters in ch1): a
    # pin column may cross the lower channels and the resistor row (Metal3
    # over Metal1/Metal4): no trunk detour in the TIS input (the RF feedback
    # resistor meets the QS bases in ch0)
    set pinch [dict create v2p ch0 v2n ch0 es ch1]
    set chP [list VSS {*}[lsearch -all -inline -not -regexp $pins {^(v2p|v2n|es)$}]]
    set ch0 [list VSS v2p v2n tapp tapn outp outn efp efn]
    set ch1 [list VSS outp outn es VDD efp efn]
    set trw [rt::trunk_width [list $chP $ch0 $ch1]]
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + $trw + 1.0 + 3.35}]
    set ncolt [expr {[llength $row] + 2}]
    set xlast [expr {$x0 + ($ncolt-1)*$px}]
    set xc [expr {($x0 + $xlast)/2.0}]
    set xr [expr {$xlast + 3.35 + 1.0 + $ring}]

    # resistors: name width length top-net bottom-net (top -> ch0, bottom -> chP)
    set res [list \
        RFP rf  v2p  efp \
        R1P r1  tapp VDD \
        R2P r2  tapp outp \
        R2N r2  tapn outn \
        R1N r1  tapn VDD \
        RFN rf  v2n  efn ]
    set rhmax 0
    foreach {nm key tn bn} $res {
        set rhmax [expr {max($rhmax, [blk::rppd_half [blk::um $sz(${key}_l)]])}]
    }
    set y [rt::channel chP [expr {$ring + 0.6}] $chP]
    set yres [expr {$y + 0.6 + $rhmax}]
    set y [rt::channel ch0 [expr {$yres + $rhmax + 0.6}] $ch0]
    set cy [expr {max($y + 2.0, $yres + $rhmax + 0.6 + 3.33)}]
    set y [rt::channel ch1 [expr {$cy + 2.0}] $ch1]
    set ytop [expr {max($y + 1.0, $cy + 3.78 + 1.0) + $ring}]

    # resistors top-aligned; R1s and R2s tops (the tap, ~1 mA) joined in
    # Metal1 (no via stack in the load path); heads carrying the load or
    # feedback current get parallel via stacks (each cut ~9 ohm)
    set rpx 3.6
    set k 0
    set ytop_h [expr {$yres + $rhmax - 0.7}]
    set tops [dict create]
    foreach {nm key tn bn} $res {
        set x [expr {$xc + ($k - 2.5)*$rpx}]
        set rw [blk::um $sz(${key}_w)]; set rl [blk::um $sz(${key}_l)]
        set nc [expr {$rw >= 2.0 ? 3 : ($rw >= 1.0 ? 2 : 1)}]
        # the tap: only R1s registers it (the QF base current)
        set tterm [expr {[string match R2* $nm] ? "-" : $tn}]
        set ntop [expr {[string match RF* $nm] ? $nc : 1}]
        set d [blk::rppd $nm $x [expr {$ytop_h - $rl/2.0}] $rw $rl $tterm ch0 $bn chP 1.2 ppolyres [list $ntop $nc]]
        dict set tops $nm [lindex [dict get $d pads] 0]
        incr k
    }
    foreach s {P N} {
        set a [dict get $tops R1$s]; set b [dict get $tops R2$s]
        tg::rect m1 [expr {min([lindex $a 0],[lindex $b 0])}] [lindex $a 1] [expr {max([lindex $a 2],[lindex $b 2])}] [lindex $a 3]
    }

    foreach c [list 0 [expr {$ncolt-1}]] {
        set d [blk::hbt QD$c [expr {$x0 + $c*$px}] $cy]
        blk::hbt_dummy $d
        set ddx [dict get $d cx]
        rt::term VSS m1 [expr {$cy-1.5}] [expr {$ddx-1.5}] [expr {$ddx+1.5}] ch0 \
            xpref $ddx strap [list [expr {$ddx-0.975}] [expr {$ddx+0.975}] 0.4]
    }
    set c 1
    foreach x $row {
        lassign [dict get $role $x] grp cn bn en
        set d [blk::hbt ${grp}_c$c [expr {$x0 + $c*$px}] $cy]
        if {[string match QS* $grp]} {
            # output collector: Metal1 from the collector bar up onto a
            # 3 x 3 cut Via1/Via2 array right over it, a 1.0 um column
            # (2 x 2 cut Via3 on the track) straight up from there
            set qx [dict get $d cx]
            set yq [expr {$cy + 1.75}]
            tg::rect m1 [expr {$qx-0.925}] [expr {$cy+1.01}] [expr {$qx+0.925}] [expr {$cy+1.7}]
            tg::stackrect $qx $yq m1 m3 1.3 1.1
            rt::term $cn m3 $yq $qx $qx ch1 xpref $qx cw 1.0
        } else {
            blk::hbt_c $d $cn ch1
        }
        if {![string match QS* $grp]} { blk::hbt_e $d $en ch1 }
        blk::hbt_b $d $bn ch0
        lappend qx_$grp [dict get $d cx]
        incr c
    }
    # QS emitters: one Metal2 strap over every QS unit's emitter pad (the
    # two halves' emitters meet there, not through the tail's wiring), es
    # columns from it at the gaps between the units (2 x 3 cut Via2 arrays)
    set qs [lsort -real [concat $qx_QSP $qx_QSN]]
    tg::rect m2 [expr {[lindex $qs 0] - 0.925}] [expr {$cy - 0.6}] [expr {[lindex $qs end] + 0.925}] [expr {$cy + 0.6}]
    foreach a [lrange $qs 0 end-1] {
        set gx [expr {$a + $px/2.0}]
        tg::viarect via2 $gx $cy 0.9 1.1
        rt::term es m3 $cy $gx $gx ch1 xpref $gx
    }

    if {$pinside ne "bottom"} {error "tis: only pinside bottom is implemented"}
    # pins only right of x = 47 um: the core stacks tis on tas (45.8 um
    # wide); their columns drop past tas into the core channel
    set xpin 47.0
    set k 0
    foreach p $pins {
        rt::edgepin $p 0 [expr {[dict exists $pinch $p] ? [dict get $pinch $p] : "chP"}] $xpin [expr {$xr - 1.4}] xpref [expr {$xpin + 0.5 + $k*($xlast + 1.5 - $xpin)/[llength $pins]}] \
            ncol [expr {$p eq "VDD" ? 3 : ($p eq "es" ? 2 : 1)}]
        incr k
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

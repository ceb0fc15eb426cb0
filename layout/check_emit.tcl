# check_emit.tcl -- layout check: the emitter pitch and the centroids of every matched npn13G2 array of the core,
# found in the GDS, against the design.  The kit's DRC deck has no emitter-to-emitter rule: a unit moved up to
# about 1.8 um towards its neighbour is DRC and LVS clean (docs/faults.md, f4 and f9/f10), and only this check
# sees it.
#
#   tclsh layout/check_emit.tcl <dump>     (dump: layout/gds_dump.py of the core GDS; `make emitcheck`)
#   tclsh layout/check_emit.tcl -plan      (print the designed arrays only)
#
# DESIGNED (never read from the layout): the arrays as the block scripts draw them, from design/sizes.tcl through
# the same procs: hcs_plan (HCS 2:1:1 array, blk::cc_array), tas_plan (TAS input pair), tis_plan (TIS pair and
# followers), lin_opts (the linearizer's HBT grid, blk::auto) and bias_opts (the return cascodes QXP/QXN, a
# segment of blk::auto's first explicit row); each row with its end dummies.  Column pitch blk::hbt_px, row
# pitch from blk::_fy at blk::hbt_py (the placement procs' own numbers).
# FOUND: the emitter windows (EmWind) of each block instance in the GDS, grouped into rows by y, ordered by x,
# paired with the designed units in that order (emitter windows carry no names: which device a unit is wired to
# is LVS's business, where it sits is this check's).
# MEASURED, per array:
#   pitch     for every two units next to each other in a row (and, in a grid, above each other): the vector
#             between their emitter-window centres against the designed vector (hbt_px, 0) / (0, row pitch);
#   centroid  for every device (the units of one schematic instance, dummies excepted): the mean of its emitter
#             centres from the array centre, against the same offset of the designed positions (common-centroid
#             devices: 0).  The array centre is the mean of the designed positions (dummies included) moved by
#             the array's position in the GDS, the median of its units' displacements (one moved unit moves its
#             own device's centroid, not the centre);
#   units     the number of emitter windows per block and per row against the designed number.
# TOLERANCE ec::tol = 0.0025 um on each component, half the 5 nm drawing grid (tg::grid): the generator puts
#   every unit on that grid at exact multiples of the pitch, so the found vectors equal the designed ones up to
#   float rounding of the um coordinates (< 1e-9 um); every move that can be drawn, 5 nm and up, fails.  No
#   larger tolerance has a basis: the kit's mismatch model knows the emitter area only, so no matching budget
#   turns a displacement into an error; the design intent is the exact arrangement.
# Output: one line per array `EMITCHECK <array> PASS|FAIL: ...` (a failure names the unit, the pitch found vs
#   designed, or the device and its centroid found vs designed), then `EMITCHECK PASS|FAIL (...)`; exit 1 on a
#   failure, 2 on bad input (one line naming what is wrong).

namespace eval ec {
    variable tol 0.0025
    variable here [file dirname [file normalize [info script]]]
    # what each array is (the messages name it)
    variable labels {
        hcs  "HCS 2:1:1 array Q1/Q2/Q3"
        tas  "TAS input pair QTP/QTN"
        tis  "TIS pair QSP/QSN and followers QFP/QFN"
        lin  "linearizer HBT grid"
        bias "return cascodes QXP/QXN"
    }
}

# the layout procs (definitions only: nothing is drawn without Magic)
proc ec::load_procs {} {
    variable here
    if {[llength [info commands ::hcs_plan]]} return
    foreach f {lib.tcl route.tcl blk.tcl auto.tcl vga_core.tcl hcs.tcl tas.tcl tis.tcl lin.tcl bias.tcl} {
        uplevel #0 [list source [file join $here $f]]
    }
    uplevel #0 blk::sizes
}

# one designed unit: {unit device row col dx dy} (device "dummy" for the end dummies; dx, dy um from row 0 col 0)
proc ec::unit {name dev row col dy} {
    list $name $dev $row $col [expr {$col * $blk::hbt_px}] $dy
}
# a designed array: dict name block label px units
proc ec::arr {name block units} {
    variable labels
    set lb [expr {[dict exists $labels $block] ? [dict get $labels $block] : $block}]
    dict create name $name block $block label $lb px $blk::hbt_px units $units
}
# one row of roles with a dummy at each end; namef: unit name of (role index k, device, column), dummyf: of a dummy
proc ec::row_units {roles devof row dy namef dummyf} {
    set n [llength $roles]
    set out [list [ec::unit [apply $dummyf $row 0] dummy $row 0 $dy]]
    set c 1
    foreach dev [lmap x $roles {apply $devof $x}] {
        lappend out [ec::unit [apply $namef $dev $row $c] $dev $row $c $dy]
        incr c
    }
    lappend out [ec::unit [apply $dummyf $row [expr {$n+1}]] dummy $row [expr {$n+1}] $dy]
    return $out
}

proc ec::plan {} {
    ec::load_procs
    set arrays {}
    # ---- hcs: rows of roles; the k-th unit of a role in fill order is its names' k-th device (build_hcs)
    set p [hcs_plan]; dict with p {}
    if {[llength $rows] != 1} {
        error "check_emit: hcs_plan gives [llength $rows] rows; the row pitch of a multi-row hcs is set by its routing channels, not designed: extend the check"
    }
    set k [dict create]
    set devs {}
    foreach x [lindex $rows 0] {
        set i [expr {[dict exists $k $x] ? [dict get $k $x] : 0}]
        lappend devs [lindex [dict get $names $x] $i]
        dict set k $x [expr {$i+1}]
    }
    lappend arrays [ec::arr hcs hcs [ec::row_units $devs {{d} {set d}} 0 0.0 \
        {{d r c} {return ${d}_r${r}c$c}} {{r c} {return QDr${r}c$c}}]]
    # ---- tas, tis: one row of roles, device = the role's first field
    foreach b {tas tis} {
        set p [${b}_plan]; dict with p {}
        set devs [lmap x $row {lindex [dict get $role $x] 0}]
        lappend arrays [ec::arr $b $b [ec::row_units $devs {{d} {set d}} 0 0.0 \
            {{d r c} {return ${d}_c$c}} {{r c} {return QD$c}}]]
    }
    # ---- blk::auto blocks: HBT segments of the explicit rows (mosrows), then the grid (or the default row)
    foreach b {bias lin} {
        lappend arrays {*}[ec::auto_arrays $b [${b}_opts]]
    }
    return $arrays
}
# the HBT arrays blk::auto draws for a block: every run of HBT units in an explicit row (blk::_xrow: one segment,
# a dummy at each end) and the grid of the rest (rows nearest the channel first, blk::_fy), as blk::auto does
proc ec::auto_arrays {block opts} {
    set g [blk::parse_gen $block]
    set hbts [dict create]
    foreach d [dict get $g devs] {
        if {[dict get $d kind] eq "npn"} {
            foreach u [dict get $d units] { dict lappend hbts [dict get $d base] [string map {[ _ ] _} $u] }
        }
    }
    set mosrows [expr {[dict exists $opts mosrows] ? [dict get $opts mosrows] : {}}]
    set grid [expr {[dict exists $opts grid] ? [dict get $opts grid] : {}}]
    set out {}
    set used [dict create]
    set nseg 0
    foreach rr $mosrows {
        set seg {}
        foreach n [concat $rr [list {}]] {
            if {$n ne "" && [dict exists $hbts $n]} {
                set i [expr {[dict exists $used $n] ? [dict get $used $n] : 0}]
                if {$i >= [llength [dict get $hbts $n]]} { error "check_emit: $block mosrows: more $n units than the netlist's" }
                lappend seg [list $n [lindex [dict get $hbts $n] $i]]
                dict set used $n [expr {$i+1}]
                continue
            }
            if {[llength $seg]} {
                set nm [expr {$nseg ? "$block.seg$nseg" : $block}]
                set units [list [ec::unit QD_s${nseg}c0 dummy 0 0 0.0]]
                set c 1
                foreach s $seg { lappend units [ec::unit [lindex $s 1] [lindex $s 0] 0 $c 0.0]; incr c }
                lappend units [ec::unit QD_s${nseg}c$c dummy 0 $c 0.0]
                lappend out [ec::arr $nm $block $units]
                incr nseg
                set seg {}
            }
        }
    }
    # the units left for the grid
    set rest [dict create]
    dict for {b l} $hbts {
        set i [expr {[dict exists $used $b] ? [dict get $used $b] : 0}]
        if {$i < [llength $l]} { dict set rest $b [lrange $l $i end] }
    }
    if {[dict size $rest]} {
        if {![llength $grid]} {
            set cnt [dict create]
            dict for {b l} $rest { dict set cnt $b [llength $l] }
            set grid [list [blk::sym_row $cnt]]
        }
        set top [expr {[core::pinside $block] eq "top"}]
        set y0 [blk::_fy $top 0.0 0.0 0.0 $blk::hbt_py]
        set k [dict create]
        set units {}
        set ri 0
        foreach r $grid {
            set dy [expr {[blk::_fy $top 0.0 0.0 [expr {$ri * $blk::hbt_py}] $blk::hbt_py] - $y0}]
            set ncolt [expr {[llength $r] + 2}]
            for {set c 0} {$c < $ncolt} {incr c} {
                if {$c == 0 || $c == $ncolt-1} { lappend units [ec::unit QD_r${ri}c$c dummy $ri $c $dy]; continue }
                set b [lindex $r [expr {$c-1}]]
                if {![dict exists $rest $b]} { error "check_emit: $block grid names $b, not an HBT of the netlist left for the grid" }
                set i [expr {[dict exists $k $b] ? [dict get $k $b] : 0}]
                if {$i >= [llength [dict get $rest $b]]} { error "check_emit: $block grid has more $b than the netlist" }
                lappend units [ec::unit [lindex [dict get $rest $b] $i] $b $ri $c $dy]
                dict set k $b [expr {$i+1}]
            }
            incr ri
        }
        dict for {b l} $rest {
            if {![dict exists $k $b] || [dict get $k $b] != [llength $l]} { error "check_emit: $block grid does not hold every $b unit" }
        }
        lappend out [ec::arr [expr {$nseg ? "$block.grid" : $block}] $block $units]
    }
    return $out
}

# ---- the dump (layout/gds_dump.py): dict emit (block -> list of {cx cy}), bbox, layers, cell
proc ec::read_dump {file} {
    if {![file readable $file]} { error "check_emit: dump $file not readable" }
    set fh [open $file]; set t [read $fh]; close $fh
    set d [dict create emit {} bbox {} layers {} cell "" n -1]
    set ne 0
    set emit [dict create]
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            DUMP  { dict set d cell [lindex $w 1] }
            BBOX  { dict set d bbox [lrange $w 1 4] }
            LAYER { dict set d layers [lindex $w 1] [lrange $w 2 5] }
            EMIT  {
                lassign $w - b x y
                if {![string is double -strict $x] || ![string is double -strict $y]} { error "check_emit: $file: bad EMIT line '$l'" }
                dict lappend emit $b [list $x $y]; incr ne
            }
            END   { dict set d n [lindex $w 1] }
        }
    }
    dict set d emit $emit
    if {[dict get $d cell] eq ""} { error "check_emit: $file is not a gds_dump.py dump (no DUMP line)" }
    if {[dict get $d n] != $ne} { error "check_emit: $file is truncated (END [dict get $d n], $ne EMIT lines)" }
    return $d
}

# ---- analysis
# %.3f without a minus sign on a rounded zero
proc ec::f3 {v} { if {abs($v) < 0.0005} { return 0.000 }; format %.3f $v }
# found positions of an array's units: the block's emitter windows grouped into rows (y gaps larger than half the
# designed row pitch, or 2 um in a single row), each row ordered by x, paired with the designed rows in y order.
# Returns {ok found msg}: found = list of {x y} in the order of the plan's units.
proc ec::match {a pts} {
    set units [dict get $a units]
    if {[llength $pts] != [llength $units]} {
        return [list 0 {} "[llength $pts] emitter windows found in [dict get $a block], [llength $units] designed"]
    }
    # designed rows: row index -> dy; order by dy
    set rdy [dict create]
    foreach u $units { dict set rdy [lindex $u 2] [lindex $u 5] }
    set rorder [lsort -real -stride 2 -index 1 $rdy]
    set gap 2.0
    set dys [lsort -real [dict values $rdy]]
    for {set i 1} {$i < [llength $dys]} {incr i} { set gap [expr {min($gap, ([lindex $dys $i] - [lindex $dys $i-1])/2.0)}] }
    set sp [lsort -real -index 1 $pts]
    set frows {}; set cur {}; set py ""
    foreach p $sp {
        if {$py ne "" && [lindex $p 1] - $py > $gap} { lappend frows $cur; set cur {} }
        lappend cur $p; set py [lindex $p 1]
    }
    lappend frows $cur
    if {[llength $frows] != [dict size $rdy]} {
        return [list 0 {} "emitter windows in [llength $frows] rows, [dict size $rdy] designed"]
    }
    set pos [dict create]
    foreach {r dy} $rorder fr $frows {
        set fr [lsort -real -index 0 $fr]
        set ru [lsearch -all -inline -index 2 -integer $units $r]
        if {[llength $fr] != [llength $ru]} {
            return [list 0 {} "row $r: [llength $fr] emitter windows found, [llength $ru] designed"]
        }
        foreach u [lsort -integer -index 3 $ru] p $fr { dict set pos [lindex $u 0] $p }
    }
    return [list 1 [lmap u $units {dict get $pos [lindex $u 0]}] ""]
}

# pitch: every neighbour pair (same row, next column; same column, next row); returns {worst msgs ranges}
# ranges: dict x|y -> {designed min max} of the pitch component along the pair
proc ec::pitch {a found tol} {
    set units [dict get $a units]
    set at [dict create]
    foreach u $units p $found { dict set at [lindex $u 2],[lindex $u 3] [list $u $p] }
    set msgs {}; set worst 0.0; set ranges [dict create]
    foreach u $units p $found {
        lassign $u name dev r c dx dy
        foreach {dir key} [list x $r,[expr {$c+1}] y [expr {$r+1}],$c] {
            if {![dict exists $at $key]} continue
            lassign [dict get $at $key] v q
            set ddx [expr {[lindex $v 4] - $dx}]; set ddy [expr {[lindex $v 5] - $dy}]
            set fdx [expr {[lindex $q 0] - [lindex $p 0]}]; set fdy [expr {[lindex $q 1] - [lindex $p 1]}]
            set ex [expr {$fdx - $ddx}]; set ey [expr {$fdy - $ddy}]
            set e [expr {max(abs($ex), abs($ey))}]
            set worst [expr {max($worst, $e)}]
            # the component along the pair is "the pitch"
            set des [expr {$dir eq "x" ? $ddx : $ddy}]; set fnd [expr {$dir eq "x" ? $fdx : $fdy}]
            if {![dict exists $ranges $dir]} { dict set ranges $dir [list $des $fnd $fnd] }
            lassign [dict get $ranges $dir] d0 lo hi
            dict set ranges $dir [list $d0 [expr {min($lo,$fnd)}] [expr {max($hi,$fnd)}]]
            if {$e > $tol} {
                # the component across the pair: named only when it is off too
                set across [expr {$dir eq "x" ? $ey : $ex}]
                lappend msgs [format "unit %s: %s pitch to %s %.3f um found vs %.3f designed%s" \
                    [lindex $v 0] [expr {$dir eq "x" ? "column" : "row"}] $name $fnd $des \
                    [expr {abs($across) > $tol ? [format " (offset across %.3f um)" $across] : ""}]]
            }
        }
    }
    return [list $worst $msgs $ranges]
}
# the array's position: the median, per component, of its units' displacements found - designed (a moved unit
# does not move it; the mean would shift every other device's centroid by d/N)
proc ec::median {l} {
    set l [lsort -real $l]; set n [llength $l]
    expr {$n % 2 ? [lindex $l [expr {$n/2}]] : ([lindex $l [expr {$n/2-1}]] + [lindex $l [expr {$n/2}]]) / 2.0}
}
# centroids: every device's mean emitter position from the array centre (the mean of the designed positions, moved
# by the array's position); returns {worst msgs table}, table: list of {device n designed_dx designed_dy found_dx found_dy}
proc ec::centroid {a found tol} {
    set units [dict get $a units]
    set n [llength $units]
    set dcx 0.0; set dcy 0.0
    foreach u $units { set dcx [expr {$dcx + [lindex $u 4]/$n}]; set dcy [expr {$dcy + [lindex $u 5]/$n}] }
    set tx [ec::median [lmap u $units p $found {expr {[lindex $p 0] - [lindex $u 4]}}]]
    set ty [ec::median [lmap u $units p $found {expr {[lindex $p 1] - [lindex $u 5]}}]]
    set devs {}
    foreach u $units { if {[lindex $u 1] ne "dummy" && [lindex $u 1] ni $devs} { lappend devs [lindex $u 1] } }
    set msgs {}; set worst 0.0; set table {}
    foreach dev $devs {
        set sdx 0.0; set sdy 0.0; set sfx 0.0; set sfy 0.0; set k 0
        foreach u $units p $found {
            if {[lindex $u 1] ne $dev} continue
            set sdx [expr {$sdx + [lindex $u 4]}]; set sdy [expr {$sdy + [lindex $u 5]}]
            set sfx [expr {$sfx + [lindex $p 0]}]; set sfy [expr {$sfy + [lindex $p 1]}]
            incr k
        }
        set ddx [expr {$sdx/$k - $dcx}]; set ddy [expr {$sdy/$k - $dcy}]
        set fdx [expr {$sfx/$k - $tx - $dcx}]; set fdy [expr {$sfy/$k - $ty - $dcy}]
        set e [expr {max(abs($fdx-$ddx), abs($fdy-$ddy))}]
        set worst [expr {max($worst, $e)}]
        lappend table [list $dev $k $ddx $ddy $fdx $fdy]
        if {$e > $tol} {
            lappend msgs [format "device %s (%d unit%s): centroid %s, %s um from the array centre found vs %s, %s designed" \
                $dev $k [expr {$k == 1 ? "" : "s"}] [ec::f3 $fdx] [ec::f3 $fdy] [ec::f3 $ddx] [ec::f3 $ddy]]
        }
    }
    return [list $worst $msgs $table]
}
# one array against the found emitter windows of its block: {ok line}
proc ec::check_array {a pts tol} {
    set nm [dict get $a name]
    set lb [dict get $a label]
    lassign [ec::match $a $pts] ok found msg
    if {!$ok} { return [list 0 "EMITCHECK $nm FAIL ($lb): $msg"] }
    lassign [ec::pitch $a $found $tol] pw pmsgs ranges
    lassign [ec::centroid $a $found $tol] cw cmsgs table
    set fig {}
    foreach dir {x y} {
        if {![dict exists $ranges $dir]} continue
        lassign [dict get $ranges $dir] d lo hi
        set fr [format %.3f $lo]
        if {[format %.3f $hi] ne $fr} { append fr "..[format %.3f $hi]" }
        lappend fig [format "%s pitch %.3f designed, %s found" [expr {$dir eq "x" ? "column" : "row"}] $d $fr]
    }
    lappend fig [format "%d devices, centroid error max %.4f um" [llength $table] $cw]
    set n [llength [dict get $a units]]
    if {![llength $pmsgs] && ![llength $cmsgs]} {
        return [list 1 "EMITCHECK $nm PASS ($lb, $n units): [join $fig {; }] (tolerance $tol um)"]
    }
    return [list 0 "EMITCHECK $nm FAIL ($lb, $n units): [join [concat $pmsgs $cmsgs] {; }] (tolerance $tol um; [join $fig {; }])"]
}
# every array against a dump's emitter windows; emitter windows outside the arrays' blocks fail.  {nfail lines}
proc ec::analyse {arrays emit tol} {
    set lines {}; set nfail 0
    set byblock [dict create]
    foreach a $arrays { dict lappend byblock [dict get $a block] $a }
    dict for {b as} $byblock {
        set pts [expr {[dict exists $emit $b] ? [dict get $emit $b] : {}}]
        if {[llength $as] == 1} {
            lassign [ec::check_array [lindex $as 0] $pts $tol] ok l
            lappend lines $l; if {!$ok} { incr nfail }
            continue
        }
        # several arrays in one block: the designed order of their units is not enough to split the found ones
        lappend lines "EMITCHECK $b FAIL: [llength $as] arrays in one block: the check cannot yet split their emitter windows"
        incr nfail
    }
    dict for {b pts} $emit {
        if {![dict exists $byblock $b]} {
            lappend lines "EMITCHECK $b FAIL: [llength $pts] emitter window(s) in [expr {$b eq "-" ? "the top cell" : "block $b"}], in no designed array"
            incr nfail
        }
    }
    return [list $nfail $lines]
}
# designed table (for -plan and the report)
proc ec::plan_text {arrays} {
    set out {}
    foreach a $arrays {
        set units [dict get $a units]
        set found [lmap u $units {list [lindex $u 4] [lindex $u 5]}]
        lassign [ec::centroid $a $found 1.0] - - table
        lappend out "[dict get $a name] ([dict get $a label]): [llength $units] units, column pitch [format %.3f [dict get $a px]] um"
        set rows {}
        foreach u $units { dict lappend rows [lindex $u 2] "[lindex $u 0]@[format %.3f [lindex $u 4]]" }
        dict for {r l} $rows { lappend out "  row $r (dy [format %.3f [lindex [lsearch -inline -index 2 -integer $units $r] 5]]): [join $l { }]" }
        foreach t $table { lassign $t dev k ddx ddy; lappend out [format "  %-5s %d unit(s), centroid %s, %s um from the array centre" $dev $k [ec::f3 $ddx] [ec::f3 $ddy]] }
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc != 1} { puts stderr "usage: tclsh layout/check_emit.tcl <dump from layout/gds_dump.py> | -plan"; exit 2 }
    if {[catch {set arrays [ec::plan]} err]} { puts stderr "error: [lindex [split $err \n] 0]"; exit 2 }
    if {[lindex $argv 0] eq "-plan"} { puts [ec::plan_text $arrays]; exit 0 }
    if {[catch {set d [ec::read_dump [lindex $argv 0]]} err]} { puts stderr "error: $err"; exit 2 }
    lassign [ec::analyse $arrays [dict get $d emit] $ec::tol] nfail lines
    foreach l $lines { puts $l }
    puts "EMITCHECK [expr {$nfail ? "FAIL" : "PASS"}] ([llength $arrays] arrays, $nfail failing; tolerance $ec::tol um, designed from design/sizes.tcl and the block plans)"
    exit [expr {$nfail ? 1 : 0}]
}

# check_ring_shield.tcl -- layout check: closed substrate guard ring, and
# grounded shields beside every control line.  FAILS (exit status 1) if the
# ring is missing, broken or does not enclose every device, or if a control
# line lacks a grounded shield on either side over its whole length.
#
# Run by Magic (it dumps the geometry itself, then analyses it in plain Tcl):
#   cd $BUILD/layout/<variant> && \
#   TG_CELL=test_diffpair TG_RING_NET=VSS TG_CONTROL_NETS="EN" \
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc <repo>/layout/check_ring_shield.tcl
# The analysis part also runs under tclsh on an existing dump:
#   tclsh layout/check_ring_shield.tcl <dumpdir> <ring_net> <control nets...>
#
# What is checked (all on a flattened copy, by connectivity, not by names of
# shapes or cells, so a drawn-but-floating ring or shield does not pass):
#   RING   the p+ tap contact area (psubdiffcont/ptapdiffcont, i.e. contacted
#          diffusion under metal1) that is electrically part of the ring net
#          must form closed loop(s) such that no device (HBT, MOSFET channel,
#          resistor body, MIM) can be reached from outside the layout without
#          crossing it.  No ring material at all -> FAIL.
#   SHIELD every straight run of a control net on a routing layer (Metal2 and
#          up, length >= 2 um and >= 3 x its width) must have metal of the
#          ring net (ground) on the SAME layer on BOTH sides, its near edge
#          more than 0 and at most 1 um from the run's edge, at least 0.3 um
#          wide across the run, along 100 % of the run (rc::minlen, maxgap,
#          minwidth; layout/README.md "Shields").  A control net without any
#          such run -> FAIL (the check could not see the line).  Not checked
#          (counted and reported): runs lying within 0.7 um of a MOS
#          transistor's active area along their whole length, i.e. the
#          transistor's own source/drain metal (a control net driven by a MOS
#          drain has its drain columns and drain bar there).
# Parameters (environment): TG_CELL, TG_RING_NET (VSS), TG_CONTROL_NETS (EN; none),
# TG_CHECK_DIR (ringcheck).  The check reads Magic's cells in the current folder
# (the GDS is written from them in the same run; Magic's GDS reader does not
# rebuild the tap-contact types the ring check needs).  The rule's numbers are not parameters.

namespace eval rc {
    # types that are ring material (p+ tap contacts, metal1 on top implied)
    variable ring_types {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    # device types that must lie inside the ring
    variable dev_types {pbase gemitterc nemitterc hvnemitterc nmos pmos hvnmos hvpmos
        ppolyres npolyres xpolyres mimcap mimcapcontact varactor pvaractor}
    # the shield rule (layout/README.md "Shields"; fixed here, not settable):
    # runs shorter than minlen um are not lines; a shield's near edge within
    # maxgap um of the run's edge; a shield at least minwidth um wide (the
    # router's narrowest VSS metal beside a control line is its 0.3 um Metal3
    # shield column; 1.5 x the kit's 0.2 um Metal2..Metal5 minimum width)
    variable minlen 2.0
    variable maxgap 1.0
    variable minwidth 0.3
    # routing layers and the types that carry them (vias belong to both metals)
    variable layer_types {
        m2 {metal2 via1 via2}
        m3 {metal3 via2 via3}
        m4 {metal4 via3 via4}
        m5 {metal5 via4 via5}
        m6 {metal6 via5 via6 mimcapcontact}
    }
}

# ---- .mag reader: returns dict type -> list of rects (um)
proc rc::readmag {file} {
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set unit 0.01
    set cur ""
    set out [dict create]
    foreach l $lines {
        if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $l -> t]} {set cur $t; continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x1 y1 x2 y2]} {
            if {$cur in {checkpaint labels properties}} continue
            dict lappend out $cur [list [expr {$x1*$unit}] [expr {$y1*$unit}] \
                                        [expr {$x2*$unit}] [expr {$y2*$unit}]]
        }
    }
    return $out
}

proc rc::rects_of {mag types} {
    set r {}
    foreach t $types {if {[dict exists $mag $t]} {lappend r {*}[dict get $mag $t]}}
    return $r
}

# index of the interval of sorted coordinate list `c` containing value v
proc rc::cell_index {c v} {
    set lo 0; set hi [expr {[llength $c] - 2}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $c $mid] <= $v} {set lo $mid} else {set hi [expr {$mid - 1}]}
    }
    return $lo
}

# ---- RING: returns list {ok message}
proc rc::check_ring {flat ringnet} {
    variable ring_types
    variable dev_types
    set ring [rc::rects_of $ringnet $ring_types]
    set devs [rc::rects_of $flat $dev_types]
    if {![llength $devs]} {return {0 "no devices found in the layout (nothing to guard?)"}}
    if {![llength $ring]} {return {0 "guard ring missing: no p+ tap contact on the ring net"}}
    # compressed grid over ring edges plus a margin around everything
    set xs {}; set ys {}
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach r [concat $ring $devs] {
        lassign $r x1 y1 x2 y2
        set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
        set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
    }
    foreach r $ring {lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2}
    lappend xs [expr {$bx1-1}] [expr {$bx2+1}]
    lappend ys [expr {$by1-1}] [expr {$by2+1}]
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    # blocked cells: centre inside a ring rectangle
    array set blk {}
    foreach r $ring {
        lassign $r x1 y1 x2 y2
        set i1 [rc::cell_index $xs $x1]; set i2 [expr {[rc::cell_index $xs $x2] - 1}]
        set j1 [rc::cell_index $ys $y1]; set j2 [expr {[rc::cell_index $ys $y2] - 1}]
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {set blk($i,$j) 1}
        }
    }
    # flood from the outer frame (4-connected)
    array set out {}
    set stack {}
    for {set i 0} {$i < $nx} {incr i} {lappend stack [list $i 0] [list $i [expr {$ny-1}]]}
    for {set j 0} {$j < $ny} {incr j} {lappend stack [list 0 $j] [list [expr {$nx-1}] $j]}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lreplace $stack end end]
        if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} continue
        if {[info exists out($i,$j)] || [info exists blk($i,$j)]} continue
        set out($i,$j) 1
        lappend stack [list [expr {$i+1}] $j] [list [expr {$i-1}] $j] \
                      [list $i [expr {$j+1}]] [list $i [expr {$j-1}]]
    }
    # every device rectangle must touch no outside cell
    set bad 0; set first ""
    foreach r $devs {
        lassign $r x1 y1 x2 y2
        set i1 [rc::cell_index $xs $x1]; set i2 [rc::cell_index $xs [expr {$x2-1e-6}]]
        set j1 [rc::cell_index $ys $y1]; set j2 [rc::cell_index $ys [expr {$y2-1e-6}]]
        set hit 0
        for {set i $i1} {$i <= $i2 && !$hit} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {if {[info exists out($i,$j)]} {set hit 1; break}}
        }
        if {$hit} {incr bad; if {$first eq ""} {set first $r}}
    }
    if {$bad} {
        return [list 0 [format "guard ring open or not enclosing: %d device shape(s) reachable from outside, first at {%.3f %.3f %.3f %.3f}" $bad {*}$first]]
    }
    return [list 1 "closed guard ring ([llength $ring] contact shapes) encloses all [llength $devs] device shapes"]
}

# merge rectangles into straight runs: horizontal (same y span, touching in x)
# and vertical (same x span, touching in y)
proc rc::runs {rects} {
    set out {}
    foreach dir {h v} {
        array unset g
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$dir eq "h"} {lappend g([list $y1 $y2]) [list $x1 $x2]} else {lappend g([list $x1 $x2]) [list $y1 $y2]}
        }
        foreach key [array names g] {
            set iv [lsort -real -index 0 $g($key)]
            set cur [lindex $iv 0]
            foreach s [lrange $iv 1 end] {
                if {[lindex $s 0] <= [lindex $cur 1] + 1e-6} {
                    lset cur 1 [expr {max([lindex $cur 1], [lindex $s 1])}]
                } else {
                    lappend out [list $dir $key $cur]; set cur $s
                }
            }
            lappend out [list $dir $key $cur]
        }
    }
    return $out
}

# is the run (direction dir, across w1..w2, along a..b) inside the union of
# rectangles `rects` grown by g?  (every point of the run covered)
proc rc::inside_union {dir w1 w2 a b rects g} {
    set cov {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set x1 [expr {$x1-$g}]; set y1 [expr {$y1-$g}]; set x2 [expr {$x2+$g}]; set y2 [expr {$y2+$g}]
        if {$dir eq "h"} {
            if {$y1 <= $w1 && $y2 >= $w2} {lappend cov [list $x1 $x2]}
        } else {
            if {$x1 <= $w1 && $x2 >= $w2} {lappend cov [list $y1 $y2]}
        }
    }
    return [expr {[rc::uncovered $a $b $cov] < 1e-6}]
}

# covered length of [a,b] by the union of intervals
proc rc::uncovered {a b ivs} {
    set ivs [lsort -real -index 0 $ivs]
    set pos $a; set gap 0.0
    foreach iv $ivs {
        lassign $iv s e
        if {$e <= $pos} continue
        if {$s > $pos} {set gap [expr {$gap + min($s,$b) - $pos}]}
        set pos [expr {max($pos,$e)}]
        if {$pos >= $b} break
    }
    if {$pos < $b} {set gap [expr {$gap + $b - $pos}]}
    return $gap
}

# ---- SHIELD: returns list {ok message}
# The rule (layout/README.md, "Shields"): every checked run of a control net
# (Metal2..TopMetal1, length >= minlen and >= 3 x its width, not inside a MOS
# device's terminal metal) has, on BOTH sides, over ALL of its length (100 %),
# metal of the ring net (VSS) on the SAME layer, whose near edge lies more than
# 0 and at most maxgap from the run's edge and which is at least minwidth wide
# across the run (width of the union of VSS shapes there, so a shield drawn as
# several touching rectangles counts as one).  A sliver narrower than minwidth
# is reported as too thin; no VSS metal within maxgap as missing.
proc rc::check_shield {ctrl ground name minlen maxgap minwidth {mosact {}}} {
    variable layer_types
    set nruns 0
    set nexempt 0
    set msgs {}
    set ok 1
    set thinnest ""
    foreach {layer types} $layer_types {
        set crects [rc::rects_of $ctrl $types]
        set grects [rc::rects_of $ground $types]
        foreach run [rc::runs $crects] {
            lassign $run dir span iv
            lassign $span w1 w2
            lassign $iv a b
            set len [expr {$b - $a}]
            set wid [expr {$w2 - $w1}]
            if {$len < $minlen || $len < 3*$wid} continue
            # transistor terminal metal (S/D columns over the contacts and the
            # bars joining them, within 0.7 um of the device's active area)
            # is part of the device, not a line: counted, not checked
            if {[llength $mosact] && [rc::inside_union $dir $w1 $w2 $a $b $mosact 0.7]} {
                incr nexempt
                continue
            }
            incr nruns
            foreach side {lo hi} {
                lassign [rc::shield_side $dir $w1 $w2 $a $b $grects $side $maxgap $minwidth] miss thin tmin wseen
                if {$wseen ne "" && ($thinnest eq "" || $wseen < $thinnest)} {set thinnest $wseen}
                set where [format "%s %s %s run %.3f..%.3f (across %.3f..%.3f)" $name $layer \
                    [expr {$dir eq "h" ? "horizontal" : "vertical"}] $a $b $w1 $w2]
                if {$miss > 1e-6} {
                    set ok 0
                    lappend msgs [format "%s: %s-side grounded shield missing over %.3f um" $where $side $miss]
                }
                if {$thin > 1e-6} {
                    set ok 0
                    lappend msgs [format "%s: %s-side shield thinner than %.3f um over %.3f um (%.3f um wide)" \
                        $where $side $minwidth $thin $tmin]
                }
            }
        }
    }
    set ex [expr {$nexempt ? ", $nexempt transistor-terminal run(s) inside MOS devices not checked" : ""}]
    if {!$nruns} {return [list 0 "control net $name: no run >= $minlen um on Metal2..TopMetal1 found$ex"]}
    if {$ok} {return [list 1 [format "control net %s: %d run(s), grounded shields on both sides over 100 %% of each, within %.3f um, narrowest %.3f um (>= %.3f)%s" \
        $name $nruns $maxgap $thinnest $minwidth $ex]]}
    return [list 0 [join $msgs "; "]]
}

# One side of a run: returns {missing thin thinnest} -- the length (um) of the
# run with no VSS metal within maxgap on that side, the length where the VSS
# metal there is narrower than minwidth, the narrowest width among those, and
# the narrowest shield width seen at all (um; "" if none).
# Along the run, the elementary intervals between the edges of the VSS shapes
# near it; in each, the VSS shapes spanning it are merged across the run.
proc rc::shield_side {dir w1 w2 a b grects side maxgap minwidth} {
    set near {}
    set cuts [list $a $b]
    foreach g $grects {
        lassign $g gx1 gy1 gx2 gy2
        if {$dir eq "h"} {set p1 $gy1; set p2 $gy2; set q1 $gx1; set q2 $gx2} \
        else             {set p1 $gx1; set p2 $gx2; set q1 $gy1; set q2 $gy2}
        if {$q2 <= $a || $q1 >= $b} continue
        # distance from the run's edge to the shape's near edge (> 0: apart)
        if {$side eq "hi"} {
            if {$p1 <= $w2 || $p1 - $w2 > $maxgap + $minwidth} continue
            set s [expr {$p1 - $w2}]; set e [expr {$p2 - $w2}]
        } else {
            if {$p2 >= $w1 || $w1 - $p2 > $maxgap + $minwidth} continue
            set s [expr {$w1 - $p2}]; set e [expr {$w1 - $p1}]
        }
        lappend near [list $q1 $q2 $s $e]
        if {$q1 > $a} {lappend cuts $q1}
        if {$q2 < $b} {lappend cuts $q2}
    }
    set cuts [lsort -real -unique $cuts]
    set miss 0.0; set thin 0.0; set tmin ""; set wseen ""
    for {set k 0} {$k < [llength $cuts] - 1} {incr k} {
        set u [lindex $cuts $k]; set v [lindex $cuts [expr {$k+1}]]
        if {$v - $u < 1e-9} continue
        set ivs {}
        foreach n $near {
            lassign $n q1 q2 s e
            if {$q1 <= $u + 1e-9 && $q2 >= $v - 1e-9} {lappend ivs [list $s $e]}
        }
        # merge touching intervals across the run (distance from the run's edge)
        set best 0.0; set found 0
        set ivs [lsort -real -index 0 $ivs]
        set cur {}
        foreach iv [concat $ivs [list {1e9 1e9}]] {
            if {[llength $cur] && [lindex $iv 0] <= [lindex $cur 1] + 1e-9} {
                lset cur 1 [expr {max([lindex $cur 1], [lindex $iv 1])}]
                continue
            }
            if {[llength $cur]} {
                lassign $cur s e
                if {$s <= $maxgap + 1e-9} {
                    set found 1
                    set best [expr {max($best, $e - $s)}]
                }
            }
            set cur $iv
        }
        if {$found && ($wseen eq "" || $best < $wseen)} {set wseen $best}
        if {!$found} {
            set miss [expr {$miss + $v - $u}]
        } elseif {$best < $minwidth - 1e-9} {
            set thin [expr {$thin + $v - $u}]
            if {$tmin eq "" || $best < $tmin} {set tmin $best}
        }
    }
    return [list $miss $thin $tmin $wseen]
}

proc rc::analyse {dir ringnet ctrls} {
    variable minlen; variable maxgap; variable minwidth
    set flat [rc::readmag [file join $dir flat.mag]]
    set fails 0
    set gnd [dict create]
    if {[file exists [file join $dir net_$ringnet.mag]]} {
        set gnd [rc::readmag [file join $dir net_$ringnet.mag]]
    }
    # MOS active areas (diffusion, contacts, channels) of the flattened cell
    set mosact [rc::rects_of $flat {hvndiff hvpdiff hvndiffc hvpdiffc hvnmos hvpmos ndiff pdiff ndiffc pdiffc nmos pmos}]
    lassign [rc::check_ring $flat $gnd] ok msg
    puts "RINGCHECK ring [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    if {!$ok} {incr fails}
    foreach c $ctrls {
        set f [file join $dir net_$c.mag]
        if {![file exists $f]} {
            puts "RINGCHECK shield FAIL: control net $c not found (no label)"
            incr fails; continue
        }
        lassign [rc::check_shield [rc::readmag $f] $gnd $c $minlen $maxgap $minwidth $mosact] ok msg
        puts "RINGCHECK shield [expr {$ok ? "PASS" : "FAIL"}]: $msg"
        if {!$ok} {incr fails}
    }
    puts "RINGCHECK [expr {$fails ? "FAIL" : "PASS"}] ($fails failure(s))"
    return $fails
}

# ---------------------------------------------------------------- main
proc rc::env {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {return $env($name)}
    return $default
}

if {[llength [info commands ::magic::*]] || [llength [info commands magic::tech]]} {
    # running inside Magic: dump geometry of the flattened cell and its nets
    set cell   [rc::env TG_CELL test_diffpair]
    set ringn  [rc::env TG_RING_NET VSS]
    set ctrls  [rc::env TG_CONTROL_NETS EN]
    # a block without control lines: TG_CONTROL_NETS=none (ring check only)
    if {$ctrls eq "none"} {set ctrls {}}
    set dir    [file normalize [rc::env TG_CHECK_DIR ringcheck]]
    file delete -force $dir
    file mkdir $dir
    load $cell
    select top cell
    flatten ${cell}_ringcheck
    load ${cell}_ringcheck
    select top cell
    save [file join $dir flat]
    foreach n [concat $ringn $ctrls] {
        select top cell
        select clear
        if {[catch {findlabel $n} e] || [box values] eq ""} continue
        # findlabel leaves the box where it was when there is no such label:
        # keep the net only if the selected net really carries label $n
        select clear
        select net
        set found 0
        foreach l [lindex [what -list] 1] {if {[lindex $l 0] eq $n} {set found 1}}
        if {!$found} {puts "ringcheck: label $n not found"; continue}
        catch {select save [file join $dir net_$n]}
    }
    set fails [rc::analyse $dir $ringn $ctrls]
    exit [expr {$fails ? 1 : 0}]
} elseif {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc < 2} {puts stderr "usage: tclsh check_ring_shield.tcl dumpdir ringnet ?ctrl ...?"; exit 2}
    set dir [lindex $argv 0]
    set fails [rc::analyse $dir [lindex $argv 1] [lrange $argv 2 end]]
    exit [expr {$fails ? 1 : 0}]
}

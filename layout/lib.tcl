# lib.tcl -- Magic Tcl layout procedures for thistle-gain (IHP SG13G2).
#
# Source from a Magic script started with the patched tech:
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc script.tcl
# and in the script:  source [file join $LAYOUT_DIR lib.tcl]
#
# Conventions
#   * All coordinates in microns (the magicrc sets `units microns`), on the
#     5 nm grid.  Rectangles are {x1 y1 x2 y2}.
#   * Layer names are Magic type names: m1..m6 (m6 = TopMetal1), via1..via5
#     (via5 = TopVia1), psd/psc (p+ tap diffusion / its contact).
#   * Device procs place the kit generator (magic::gencell) output, then
#     re-place the generated cell with getcell so that the cell ORIGIN (the
#     device centre for these generators) lands on the requested point.
#   * Every device proc returns a dict of terminal geometry, so routing code
#     never hard-codes generator internals.
#
# Fixes for generator issues (see flow-notes and layout/README.md):
#   * sg13_hv_nmos/pmos nf>1: the second (and further) drain columns are
#     neither labelled nor connected.  tg::mos joins every drain column with an
#     M2 bar above the device and every source column with an M2 bar below,
#     and draws one M1 gate strip: terminals are these bars/strip.
#   * viagate default (M2 over the gate contacts) gives M2 area/spacing errors:
#     tg::mos always generates with viagate 0 and routes the gate in M1.
#   * rppd: the default `vias 1` puts tiny M2 pads on the heads (M2.d), and the
#     head M1 is smaller than min area (M1.d) with no 0.05 um M1 enclosure of
#     the ContBar (KLayout CntB.h1).  tg::rppd generates with vias 0 and
#     paints an M1 pad enclosing each head contact by >= 0.1 um.

namespace eval tg {
    variable grid 0.005
    variable hbt_cells {}
    # via contact area (Magic contact type is drawn as the metal overlap area)
    variable via_size  {via1 0.30 via2 0.30 via3 0.30 via4 0.30 via5 0.90}
    # metal pad drawn around a via in a stack: width and height
    variable pad_size  {m1 0.40 m2 0.40 m3 0.40 m4 0.40 m5 1.10 m6 1.80}
    variable metals    {m1 m2 m3 m4 m5 m6}
    variable vias      {via1 via2 via3 via4 via5}
}

# ---------------------------------------------------------------- basics
proc tg::snap {v} {
    variable grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

proc tg::rect {layer x1 y1 x2 y2} {
    set r [list [tg::snap [expr {min($x1,$x2)}]] [tg::snap [expr {min($y1,$y2)}]] \
                [tg::snap [expr {max($x1,$x2)}]] [tg::snap [expr {max($y1,$y2)}]]]
    box values {*}$r
    paint $layer
    return $r
}

proc tg::erase_rect {layer x1 y1 x2 y2} {
    box values [tg::snap $x1] [tg::snap $y1] [tg::snap $x2] [tg::snap $y2]
    erase $layer
}

# horizontal wire centred on y, from x1 to x2, width w
proc tg::hwire {layer x1 x2 y w} {
    return [tg::rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]]
}
# vertical wire centred on x, from y1 to y2, width w
proc tg::vwire {layer x y1 y2 w} {
    return [tg::rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2]
}

# one via (contact area) of type vtype centred on cx,cy; size defaults per type.
# Both metals get a pad 0.05 um larger than the contact area on every side
# (meets the 0.05 um end-cap enclosure rules in either direction).
proc tg::via {vtype cx cy {size {}}} {
    variable via_size
    variable vias
    variable metals
    if {$size eq ""} {set size [dict get $via_size $vtype]}
    set i [lsearch $vias $vtype]
    set h [expr {$size / 2.0}]
    set p [expr {$h + 0.05}]
    foreach m [lrange $metals $i [expr {$i+1}]] {
        tg::rect $m [expr {$cx-$p}] [expr {$cy-$p}] [expr {$cx+$p}] [expr {$cy+$p}]
    }
    return [tg::rect $vtype [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]]
}

# via array: contact area wx x wy centred on cx,cy (Magic cuts it into as
# many cuts as fit: 0.3 x 0.7 gives 2, 0.7 x 0.7 gives 4), both metals padded
# 0.05 um beyond it.  Each Via1..Via4 cut is 9 ohm in the kit's extraction
# values: low-impedance signal and supply paths use arrays, not single cuts.
proc tg::viarect {vtype cx cy wx wy} {
    variable vias
    variable metals
    set i [lsearch $vias $vtype]
    set hx [expr {$wx / 2.0}]; set hy [expr {$wy / 2.0}]
    foreach m [lrange $metals $i [expr {$i+1}]] {
        tg::rect $m [expr {$cx-$hx-0.05}] [expr {$cy-$hy-0.05}] [expr {$cx+$hx+0.05}] [expr {$cy+$hy+0.05}]
    }
    return [tg::rect $vtype [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]]
}
# via-array stack from `from` to `to` (every level a wx x wy array)
proc tg::stackrect {cx cy from to wx wy} {
    variable metals
    variable vias
    set i1 [lsearch $metals $from]
    set i2 [lsearch $metals $to]
    if {$i1 < 0 || $i2 < 0 || $i1 >= $i2} {error "tg::stackrect: bad layers $from $to"}
    for {set i $i1} {$i < $i2} {incr i} {
        tg::viarect [lindex $vias $i] $cx $cy $wx $wy
    }
}

# via stack between metal layers `from` and `to` (e.g. m1 m6) centred on cx,cy,
# with a metal pad on every level (pads meet the min-area rules on their own)
proc tg::stack {cx cy from to} {
    variable metals
    variable vias
    variable pad_size
    set i1 [lsearch $metals $from]
    set i2 [lsearch $metals $to]
    if {$i1 < 0 || $i2 < 0 || $i1 >= $i2} {error "tg::stack: bad layers $from $to"}
    for {set i $i1} {$i <= $i2} {incr i} {
        set m [lindex $metals $i]
        set h [expr {[dict get $pad_size $m] / 2.0}]
        tg::rect $m [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
    }
    for {set i $i1} {$i < $i2} {incr i} {
        tg::via [lindex $vias $i] $cx $cy
    }
}

# pin: paint the rectangle, label it (port), set class/use for LEF
proc tg::pin {name layer x1 y1 x2 y2 {use signal} {class inout}} {
    set r [tg::rect $layer $x1 $y1 $x2 $y2]
    box values {*}$r
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    port use $use
    port class $class
    return $r
}

# plain net label (no port), e.g. for internal nets checked by name
proc tg::netlabel {name layer x y} {
    box values [tg::snap [expr {$x-0.1}]] [tg::snap [expr {$y-0.1}]] [tg::snap [expr {$x+0.1}]] [tg::snap [expr {$y+0.1}]]
    label $name FreeSans 0.2 0 0 0 c $layer
}

# place an existing cell definition with its origin at x,y and give the use
# the instance name `name`
proc tg::place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [tg::snap $x] [tg::snap $y]
    identify $name
    return $name
}

# run a kit generator and re-place its cell with the origin at x,y
proc tg::gen {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    tg::place $def $name $x $y
    return $def
}

# position of a terminal label inside instance `inst`: the label point for a
# point label (findlabel returns a one-grid box), else the label box centre.
# findlabel only prints a message when the label does not exist, so the box
# is first parked on a sentinel: a missing label is an error (or "" with
# `optional` 1), never a silently wrong position.
proc tg::term {inst label {optional 0}} {
    box values -9999 -9999 -9998 -9998
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -9999 && $y1 == -9999} {
        if {$optional} {return ""}
        error "tg::term: no label $label in instance $inst"
    }
    if {($x2 - $x1) <= 0.0051 && ($y2 - $y1) <= 0.0051} {return [list $x1 $y1]}
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}

# ---------------------------------------------------------------- devices
# sg13_hv_nmos / sg13_hv_pmos with nf fingers, centred on cx,cy.
# Returns dict: D (M2 bar above), S (M2 bar below), G (M1 strip above the
# fingers, between the drain bar level and the diffusion), cols (x of the
# S/D columns), and B (body label point) when the generator drew a guard ring.
# Extra generator parameters go in args (e.g. `guard 1`: the pmos needs an
# n-tap within the latch-up distance, rule LU.a).
proc tg::mos {type name cx cy w l nf args} {
    if {$type ni {sg13_hv_nmos sg13_hv_pmos}} {error "tg::mos: type $type"}
    set gp [list w $w l $l nf $nf viagate 0 conn_gates 1]
    tg::gen $type $name $cx $cy {*}$gp {*}$args
    # S/D columns: the generator alternates D S D S ... from the left
    set lab0 [expr {$nf == 1 ? "D" : "D0"}]
    set lab1 [expr {$nf == 1 ? "S" : "S1"}]
    set x0 [lindex [tg::term $name $lab0] 0]
    set x1 [lindex [tg::term $name $lab1] 0]
    set pitch [expr {$x1 - $x0}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {lappend cols [expr {$x0 + $i*$pitch}]}
    # generator M2 on each column spans +-(w/2 - 0.03)
    set hw [expr {$w/2.0}]
    set ctop [expr {$cy + $hw - 0.05}]
    set cbot [expr {$cy - $hw + 0.05}]
    set dbar [list [expr {[lindex $cols 0]-0.1}] [expr {$cy+$hw+0.23}] \
                   [expr {[lindex $cols end]+0.1}] [expr {$cy+$hw+0.63}]]
    set sbar [list [expr {[lindex $cols 0]-0.1}] [expr {$cy-$hw-0.63}] \
                   [expr {[lindex $cols end]+0.1}] [expr {$cy-$hw-0.23}]]
    set i 0
    foreach x $cols {
        if {$i % 2 == 0} {
            tg::rect m2 [expr {$x-0.1}] $ctop [expr {$x+0.1}] [lindex $dbar 3]
        } else {
            tg::rect m2 [expr {$x-0.1}] [lindex $sbar 1] [expr {$x+0.1}] $cbot
        }
        incr i
    }
    # bars only as wide as the columns they join (source bar: odd columns)
    set dcols {}; set scols {}
    set i 0
    foreach x $cols {if {$i % 2 == 0} {lappend dcols $x} else {lappend scols $x}; incr i}
    set dbar [list [expr {[lindex $dcols 0]-0.1}] [lindex $dbar 1] [expr {[lindex $dcols end]+0.1}] [lindex $dbar 3]]
    set sbar [list [expr {[lindex $scols 0]-0.1}] [lindex $sbar 1] [expr {[lindex $scols end]+0.1}] [lindex $sbar 3]]
    # a single-column bar must still meet M2 min area (0.144 um2): widen it
    foreach v {dbar sbar} {
        lassign [set $v] a b c d
        if {($c - $a) < 0.5} {
            set m [expr {($a+$c)/2.0}]
            set $v [list [expr {$m-0.25}] $b [expr {$m+0.25}] $d]
        }
    }
    tg::rect m2 {*}$dbar
    tg::rect m2 {*}$sbar
    # gate: M1 strip over the top gate contacts, across all fingers
    set g [list [lindex $cols 0] [expr {$cy+$hw+0.14}] [lindex $cols end] [expr {$cy+$hw+0.30}]]
    tg::rect m1 {*}$g
    # body tie of the generator's own guard ring (args `guard 1`), if any: the
    # caller must route it (to VSS for nmos, to the supply for pmos)
    set res [dict create D $dbar S $sbar G $g cols $cols cx $cx cy $cy w $w l $l nf $nf]
    set b [tg::term $name B 1]
    if {$b ne ""} {dict set res B $b}
    return $res
}

proc tg::nmos {name cx cy w l nf args} { return [tg::mos sg13_hv_nmos $name $cx $cy $w $l $nf {*}$args] }
proc tg::pmos {name cx cy w l nf args} { return [tg::mos sg13_hv_pmos $name $cx $cy $w $l $nf {*}$args] }

# rppd, vertical, centred on cx,cy, no own guard ring (the block guard ring and
# substrate serve as body; pass `guard 1` in args to get the generator's ring).
# Returns dict: top {x y} and bot {x y} head centres (labels R1 top, R2 bottom)
# and the M1 pads painted over the heads.
proc tg::rppd {name cx cy w l args} {
    tg::gen rppd $name $cx $cy w $w l $l vias 0 guard 0 {*}$args
    set top [tg::term $name R1]
    set bot [tg::term $name R2]
    set pads {}
    foreach t [list $top $bot] {
        lassign $t x y
        # head contact bar: w-0.14 wide, 0.16 high; pad encloses it by >=0.1
        set hx [expr {$w/2.0 + 0.05}]
        lappend pads [tg::rect m1 [expr {$x-$hx}] [expr {$y-0.2}] [expr {$x+$hx}] [expr {$y+0.2}]]
    }
    return [dict create top $top bot $bot pads $pads]
}

# cap_cmim w x l centred on cx,cy.  Returns dict: bot (Metal5 plate rect,
# label C2), top (MIM contact rect under TopMetal1, label C1).
proc tg::cmim {name cx cy w l args} {
    tg::gen cap_cmim $name $cx $cy w $w l $l {*}$args
    set bw [expr {$w/2.0 + 0.6}]; set bl [expr {$l/2.0 + 0.6}]
    set tw [expr {$w/2.0 - 0.2}]; set tl [expr {$l/2.0 - 0.2}]
    return [dict create \
        bot [list [expr {$cx-$bw}] [expr {$cy-$bl}] [expr {$cx+$bw}] [expr {$cy+$bl}]] \
        top [list [expr {$cx-$tw}] [expr {$cy-$tl}] [expr {$cx+$tw}] [expr {$cy+$tl}]]]
}

# ---------------------------------------------------------------- HBTs
# read the HBT GDS written by hbt_pcell.py (once per cell), read-only so that
# Magic writes it back verbatim
proc tg::load_hbt {gdsfile cell} {
    variable hbt_cells
    if {$cell in $hbt_cells} return
    set cur [cellname list self]
    gds readonly true
    gds read $gdsfile
    lappend hbt_cells $cell
    if {$cur ne ""} {load $cur}
}

# Terminal geometry of a unit npn13G2 (Nx=1, le=0.9u, we=0.07u) placed R0
# at cx,cy, as drawn by the SG13_dev PCell: M1 bars for C (top) and B
# (bottom), M1+M2 emitter pad in the middle.
proc tg::hbt_terms {cx cy} {
    return [dict create \
        C [list [expr {$cx-0.925}] [expr {$cy+1.01}] [expr {$cx+0.925}] [expr {$cy+1.25}]] \
        B [list [expr {$cx-0.975}] [expr {$cy-1.26}] [expr {$cx+0.975}] [expr {$cy-1.02}]] \
        E1 [list [expr {$cx-0.35}] [expr {$cy-0.785}] [expr {$cx+0.35}] [expr {$cy+0.77}]] \
        E2 [list [expr {$cx-0.925}] [expr {$cy-0.785}] [expr {$cx+0.925}] [expr {$cy+0.77}]] \
        cx $cx cy $cy]
}

# Common-centroid row of unit HBTs, all in ONE orientation (R0).
#   pattern: list of role letters, e.g. {D A B B A D}; D = dummy
#   Instances are named Q<role><k> (k counts per role from 1).
# Returns a list of dicts (hbt_terms + role + name), left to right.
proc tg::hbt_row {cell x0 y pitch pattern} {
    # sanity: every non-dummy role must have its centroid at the row centre
    set n [llength $pattern]
    set mid [expr {($n - 1) / 2.0}]
    foreach role [lsort -unique $pattern] {
        if {$role eq "D"} continue
        set s 0.0; set c 0
        set i 0
        foreach r $pattern {if {$r eq $role} {set s [expr {$s+$i}]; incr c}; incr i}
        if {abs($s/$c - $mid) > 1e-9} {error "tg::hbt_row: role $role not common-centroid in $pattern"}
    }
    if {[lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} {
        error "tg::hbt_row: pattern must start and end with a dummy D"
    }
    set out {}
    array set k {}
    set i 0
    foreach role $pattern {
        if {![info exists k($role)]} {set k($role) 0}
        incr k($role)
        set name Q$role$k($role)
        set cx [expr {$x0 + $i * $pitch}]
        tg::place $cell $name $cx $y
        set d [tg::hbt_terms $cx $y]
        dict set d role $role
        dict set d name $name
        lappend out $d
        incr i
    }
    return $out
}

# Tie all terminals of a dummy HBT together in M1 (C, B and E shorted); the
# caller connects one of them (e.g. B) to ground.
proc tg::hbt_tie_dummy {d} {
    set cx [dict get $d cx]; set cy [dict get $d cy]
    # vertical M1 right of the emitter M1, from the C bar to the B bar
    tg::rect m1 [expr {$cx+0.60}] [expr {$cy-1.10}] [expr {$cx+0.80}] [expr {$cy+1.10}]
    # emitter M1 to that strap
    tg::rect m1 [expr {$cx+0.30}] [expr {$cy-0.10}] [expr {$cx+0.80}] [expr {$cy+0.10}]
}

# ---------------------------------------------------------------- rings, shields
# Substrate guard ring: closed p+ tap ring with a continuous contact band and
# metal1 over it.  Outer rectangle x1 y1 x2 y2, band width `wid` (p+ diff),
# labelled as port `net` (use ground) on the middle of the bottom band.
# `gap` (planted-fault variants only): {side centre length} leaves the band of
# that side (left/right: centre is y; bottom/top: centre is x) open, DRC clean.
# Returns the contact band rectangles.
proc tg::guard_ring {x1 y1 x2 y2 {wid 0.6} {net VSS} {gap {}}} {
    set segs {}
    foreach {side r} [list \
        bottom [list $x1 $y1 $x2 [expr {$y1+$wid}]] \
        top    [list $x1 [expr {$y2-$wid}] $x2 $y2] \
        left   [list $x1 $y1 [expr {$x1+$wid}] $y2] \
        right  [list [expr {$x2-$wid}] $y1 $x2 $y2]] {
        lassign $r a b c d
        if {[llength $gap] && [lindex $gap 0] eq $side} {
            lassign $gap - gc gl
            set g1 [expr {$gc - $gl/2.0}]; set g2 [expr {$gc + $gl/2.0}]
            if {$side in {left right}} {
                lappend segs [list $a $b $c $g1] [list $a $g2 $c $d]
            } else {
                lappend segs [list $a $b $g1 $d] [list $g2 $b $c $d]
            }
        } else {
            lappend segs $r
        }
    }
    set bands {}
    foreach r $segs {
        lassign $r a b c d
        tg::rect psd $a $b $c $d
        # contact band inset by 0.15 (p+ enclosure of contact, Cnt.c 0.07)
        set ca [expr {$a+0.15}]; set cb [expr {$b+0.15}]
        set cc [expr {$c-0.15}]; set cd [expr {$d-0.15}]
        tg::rect psc $ca $cb $cc $cd
        # metal1 0.05 wider than the contact band on each side (M1.c1)
        tg::rect m1 [expr {$ca-0.05}] [expr {$cb-0.05}] [expr {$cc+0.05}] [expr {$cd+0.05}]
        lappend bands [list $ca $cb $cc $cd]
    }
    # port on the bottom band, at its middle
    set a [expr {$x1+0.15}]; set c [expr {$x2-0.15}]
    set b [expr {$y1+0.15}]; set d [expr {$y1+$wid-0.15}]
    set xm [expr {($a + $c) / 2.0}]
    tg::pin $net m1 [expr {$xm-0.5}] $b [expr {$xm+0.5}] $d ground
    return $bands
}

# Horizontal control line on `layer` from x1 to x2 at y, width w, with grounded
# shield lines of width sw at spacing sp above and below, over the same x span
# extended by `ext` at both ends.  Returns dict: line, shield_lo, shield_hi.
# The caller ties the shields to ground (e.g. tg::via where they cross the
# guard ring).  `sides` selects which shields are drawn (planted faults only).
proc tg::shielded_hline {layer x1 x2 y w sp sw {ext 0.3} {sides {lo hi}}} {
    set line [tg::hwire $layer $x1 $x2 $y $w]
    set off [expr {$w/2.0 + $sp + $sw/2.0}]
    set res [dict create line $line]
    foreach s {lo hi} sign {-1 1} {
        set yy [expr {$y + $sign*$off}]
        set r [list [expr {$x1-$ext}] [expr {$yy-$sw/2.0}] [expr {$x2+$ext}] [expr {$yy+$sw/2.0}]]
        if {$s in $sides} {tg::rect $layer {*}$r}
        dict set res shield_$s $r
    }
    return $res
}

proc tg::shielded_vline {layer x y1 y2 w sp sw {ext 0.3} {sides {lo hi}}} {
    set line [tg::vwire $layer $x $y1 $y2 $w]
    set off [expr {$w/2.0 + $sp + $sw/2.0}]
    set res [dict create line $line]
    foreach s {lo hi} sign {-1 1} {
        set xx [expr {$x + $sign*$off}]
        set r [list [expr {$xx-$sw/2.0}] [expr {$y1-$ext}] [expr {$xx+$sw/2.0}] [expr {$y2+$ext}]]
        if {$s in $sides} {tg::rect $layer {*}$r}
        dict set res shield_$s $r
    }
    return $res
}

# ---------------------------------------------------------------- output
# DRC the edit cell; returns the number of Magic DRC errors and prints them
proc tg::drc_report {} {
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "MAGIC-DRC: $why: [llength $boxes] ([lrange $boxes 0 2])"
    }
    puts "MAGIC-DRC total: $n"
    return $n
}

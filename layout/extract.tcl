# extract.tcl -- Magic extraction of a finished layout (run in its build dir).
#
#   cd $BUILD/layout/base && TG_CELL=test_diffpair TG_MODE=<mode> [TG_PEX_PORTS="TAIL"] \
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc <repo>/layout/extract.tcl
#
# TG_MODE
#   lvs  hierarchical netlist, no parasitics          -> <cell>_lvs.spice (netgen)
#   c    hierarchical, all coupling/ground C kept     -> <cell>_c.spice
#   rc   flattened copy <cell>_flat, R (extresist) + C -> <cell>_rc.spice
#   lef  abstract view                                  -> <cell>.lef
#
# TG_PEX_PORTS (rc mode): labelled internal nets turned into ports on the flat
# copy before extraction.  Needed for every net that touches an npn13G2
# emitter: Magic 8.3.629 anchors such a net on the emitter contact (gec) and
# extresist then fails with "Error in extracting node" (the net silently gets
# no resistor network).  A port label on metal anchors the net there.
# Magic reports extraction problems only as messages: the make rule greps the
# log for them (see layout.mk) and fails.
#
# HBT terminals in the R+C netlist (rc mode, issue 13): extresist (Magic
# 8.3.629) does not find the terminals of an npn13g2 (the device is on the
# well plane, its contacts on the active plane: "Missing terminal/gate
# connection of device"), so it leaves every HBT terminal on its net's
# origin (the label node) and the wiring from the HBT to that point is lost.
# Here each HBT's base, emitter and collector get a label on the metal1 of
# their contact (hbt_n1's geometry, checked against the extracted nets) before
# the extraction: extresist makes each of them a node of its net's resistor
# network.  Before ext2spice, the .res.ext is rewritten (tg_res_fix): every
# HBT terminal that extresist left on the net's origin is moved to its label
# node, one line `HBTTERM x y <b|e|c> <net> -> <node>` per terminal in the
# log (check_extlog.tcl judges them).  The HBT label nodes are renamed
# <net>.t<k> (extresist's naming): ext2spice merges a network node that
# carries a name of the net (a label) into the net's origin, which would tie
# the terminal to the label node again.
# TG_PEX_LABELNODES=all (not the default; layout/README.md, issue 13): every
# other label-named network node renamed <net>.n<k> as well (the block
# layouts' own labels, e.g. xbias.MV2N.S1: 381 in the core).  Magic merges
# each of them into its net's origin, which shorts the wiring up to it; kept
# apart, the supply networks' resistance grows and ngspice no longer finds the
# R+C operating point at the typical corner in the benches (VCTRL 1.45 V; a
# supply-ramp transient does reach it).

set cell $env(TG_CELL)
set mode $env(TG_MODE)
set pexports {}
if {[info exists env(TG_PEX_PORTS)]} {set pexports $env(TG_PEX_PORTS)}

# The npn13g2 terminal points of hbt_n1 (npn13G2, nx 1, le 0.9 um), in
# Magic's internal units (5 nm) from the device's point in the .ext (the
# lower left corner of its base): the middles of the emitter contact (gec),
# the base contact (pbc) and the collector contact (ndiffc).
set ::tg_hbt_pts {e {203 494} b {203 266} c {203 720}}
set ::tg_hbt_dev {npn13g2 w1=180 l1=14}

# npn13g2 devices of a flat .ext: list of {x y subs base emitter collector}
proc tg_ext_hbts {extfile} {
    set fh [open $extfile]; set t [read $fh]; close $fh
    set out {}
    foreach l [split $t \n] {
        if {![string match "device * npn13g2*" $l]} continue
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (\S+) (\S+) "([^"]*)" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+$} \
                $l -> model x y p1 p2 s b e c]} {
            error "extract.tcl: cannot read the HBT device line: $l"
        }
        if {"$model $p1 $p2" ne $::tg_hbt_dev} {
            error "extract.tcl: HBT terminal points are known for `$::tg_hbt_dev' (hbt_n1) only, not for: $model $p1 $p2 at ($x $y)"
        }
        lappend out [list $x $y $s $b $e $c]
    }
    return $out
}

# label each HBT terminal of the loaded flat cell on metal1: tghbt_<x>_<y>_<t>
proc tg_hbt_labels {hbts} {
    foreach h $hbts {
        lassign $h x y
        foreach {t d} $::tg_hbt_pts {
            lassign $d dx dy
            # units microns: internal unit 0.005 um
            set px [expr {($x + $dx) * 0.005}]; set py [expr {($y + $dy) * 0.005}]
            box values $px $py $px $py
            label tghbt_${x}_${y}_$t c metal1
        }
    }
    puts "extract.tcl: [llength $hbts] HBTs, [expr {3 * [llength $hbts]}] terminal labels"
}

# the .ext's names: canonical node names and every alias -> its node name
proc tg_ext_names {extfile} {
    set fh [open $extfile]; set t [read $fh]; close $fh
    array set up {}
    set nodes {}
    foreach l [split $t \n] {
        if {[regexp {^(?:node|substrate) "([^"]+)"} $l -> n]} {lappend nodes $n; continue}
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $l -> a b]} {lappend eq($a) $b; lappend eq($b) $a}
    }
    # every name reachable through equiv lines from a node name belongs to it
    set canon [dict create]
    foreach n $nodes { dict set canon $n $n }
    foreach n $nodes {
        set todo [expr {[info exists eq($n)] ? $eq($n) : {}}]
        while {[llength $todo]} {
            set todo [lassign $todo a]
            if {[dict exists $canon $a]} continue
            dict set canon $a $n
            if {[info exists eq($a)]} {lappend todo {*}$eq($a)}
        }
    }
    return $canon
}

# rewrite <cell>.res.ext (see the header): HBT terminals onto their label
# nodes, label-named network nodes renamed.  Returns the HBTTERM lines.
proc tg_res_fix {cell hbts} {
    set all 0
    if {[info exists ::env(TG_PEX_LABELNODES)]} {
        switch -- $::env(TG_PEX_LABELNODES) {
            hbt {} all {set all 1}
            default {error "extract.tcl: TG_PEX_LABELNODES must be hbt or all, not '$::env(TG_PEX_LABELNODES)'"}
        }
    }
    set canon [tg_ext_names $cell.ext]
    set fh [open $cell.res.ext]; set lines [split [read $fh] \n]; close $fh
    # extresist's own nodes: <net>.tK / <net>.nK (a generated net name a_x_y# loses its #); highest K per net
    proc isnet {canon n} {
        foreach c [list $n $n#] { if {[dict exists $canon $c] && [dict get $canon $c] eq $c} {return 1} }
        return 0
    }
    array set top {}
    foreach l $lines {
        if {[regexp {^rnode "([^"]+)\.([tn])(\d+)"} $l -> n k i] && [isnet $canon $n]} {
            if {![info exists top($n,$k)] || $i > $top($n,$k)} {set top($n,$k) $i}
        }
    }
    # the nodes to rename, in file order (repeatable names)
    set ren [dict create]
    foreach l $lines {
        if {![regexp {^rnode "([^"]+)"} $l -> r]} continue
        if {[dict exists $canon $r] && [dict get $canon $r] eq $r} continue
        if {[regexp {^(.+)\.[tn]\d+$} $r -> n] && [isnet $canon $n]} continue
        if {![dict exists $canon $r]} {error "extract.tcl: resistor network node $r is no name of the extraction"}
        set n [string trimright [dict get $canon $r] #]
        set k [expr {[string match tghbt_* $r] ? "t" : "n"}]
        if {$k eq "n" && !$all} continue
        set i [expr {[info exists top($n,$k)] ? $top($n,$k) + 1 : 0}]
        set top($n,$k) $i
        dict set ren $r $n.$k$i
    }
    set out {}
    set report {}
    foreach l $lines {
        if {[regexp {^(rnode|resist) } $l]} {
            set w {}
            foreach tok [split $l " "] {
                if {[regexp {^"(.*)"$} $tok -> nm] && [dict exists $ren $nm]} {set tok "\"[dict get $ren $nm]\""}
                lappend w $tok
            }
            set l [join $w " "]
        } elseif {[string match "device * npn13g2*" $l]} {
            # device <class> <model> x y x2 y2 "subs" "base" a p "emitter" a p "collector" a p
            set w [split $l " "]
            set x [lindex $w 3]; set y [lindex $w 4]
            set h [lsearch -inline -index 0 -all $hbts $x]
            set h [lsearch -inline -index 1 $h $y]
            if {$h eq ""} {error "extract.tcl: HBT at ($x $y) of the .res.ext is not in the .ext"}
            # positions of the quoted terminal names in the split line (two spaces after the coordinates)
            set q {}
            for {set i 0} {$i < [llength $w]} {incr i} { if {[string match {"*"} [lindex $w $i]]} {lappend q $i} }
            foreach t {b e c} qi [lrange $q 1 3] net [lrange $h 3 5] {
                set cur [string trim [lindex $w $qi] \"]
                set lab tghbt_${x}_${y}_$t
                if {$cur eq $net && [dict exists $ren $lab]} {
                    set new [dict get $ren $lab]
                    lset w $qi "\"$new\""
                    lappend report "HBTTERM $x $y $t $net -> $new (label)"
                } else {
                    lappend report "HBTTERM $x $y $t $net -> $cur ([expr {$cur eq $net ? {none} : {extresist}}])"
                }
            }
            set l [join $w " "]
        }
        lappend out $l
    }
    # a label must sit on its terminal's net (the label points are hbt_n1's)
    foreach h $hbts {
        lassign $h x y s b e c
        foreach t {b e c} net [list $b $e $c] {
            set lab tghbt_${x}_${y}_$t
            set on [expr {[dict exists $canon $lab] ? [dict get $canon $lab] : "(no net)"}]
            if {$on ne $net} {error "extract.tcl: label $lab lies on $on, not on the HBT's $t net $net"}
        }
    }
    set fh [open $cell.res.ext w]; puts -nonewline $fh [join $out \n]; close $fh
    puts "extract.tcl: $cell.res.ext: [dict size $ren] network node(s) renamed"
    return $report
}

load $cell
select top cell
switch $mode {
    lvs {
        extract all
        ext2spice lvs
        ext2spice -o ${cell}_lvs.spice
    }
    c {
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o ${cell}_c.spice
    }
    rc {
        # promote labels to ports on the (never saved) loaded cell, then flatten
        foreach p [expr {[string index $pexports 0] eq "@" ? {} : $pexports}] {
            select top cell
            findlabel $p
            port make
        }
        select top cell
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        # TG_PEX_PORTS=@file: the net labels listed in the file (one per
        # line, flattened names such as xhcs.e2p) become ports of the flat
        # copy: every routed net is then anchored on its track for extresist.
        # The extra ports are hidden again by a wrapper (pex_wrap.tcl).
        if {[string index $pexports 0] eq "@"} {
            set fh [open [string range $pexports 1 end]]
            set names [split [string trim [read $fh]] \n]
            close $fh
            set i [expr {[port last] + 1}]
            foreach p $names {
                select top cell
                box values -9999 -9999 -9998 -9998
                findlabel $p
                if {[lindex [box values] 0] == -9999} {puts "extract.tcl: no label $p"; continue}
                if {[catch {port make $i}]} continue
                incr i
            }
        }
        # HBT terminal labels (see the header): the devices from a first extraction
        extract all
        set hbts [tg_ext_hbts ${cell}_flat.ext]
        tg_hbt_labels $hbts
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        foreach r [tg_res_fix ${cell}_flat $hbts] {puts $r}
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o ${cell}_rc.spice
    }
    lef {
        select top cell
        # the outline the build stored (vga_core: run_core.tcl), else the bounding box of the paint
        if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} {property FIXED_BBOX [box values]}
        lef write ${cell}.lef -hide
    }
    default {puts stderr "extract.tcl: unknown TG_MODE $mode"}
}
puts "EXTRACT_DONE $cell $mode"
quit -noprompt

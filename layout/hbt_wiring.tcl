#!/usr/bin/env tclsh
# hbt_wiring.tcl -- the wiring resistance of every HBT terminal in an R+C netlist.
#
#   tclsh layout/hbt_wiring.tcl <R+C netlist> ?-nets NETS? ?-min OHM?
#
# For every npn13g2 instance (X line: collector base emitter substrate model)
# and each of its terminals C, B, E: the node it is connected to, its net
# (extresist's names: <net>, <net>.tK, <net>.nK) and the resistance between
# that node and the net's own node <net> (the origin of extresist's network:
# the net's label or anchor port), computed from the netlist's resistors
# (star-mesh elimination of the net's other nodes, exact).  One line per
# terminal:
#     HBTWIRE <instance> <C|B|E> <node> <net> <ohm>
# and a closing line.  Fails (exit 1) when a terminal of a net listed in
# -nets (default: every net) is on the net's own node or less than -min ohm
# (default 0: any resistance above zero) from it, is not connected to it by
# resistors, or when no HBT terminal is on a listed net at all.
# The substrate terminal is not judged (it stays tied to VSS).
proc usage {} { puts stderr "usage: hbt_wiring.tcl netlist ?-nets NETS? ?-min OHM?"; exit 2 }
if {$argc < 1} usage
set fin [lindex $argv 0]
set nets *; set rmin 0.0
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -nets { set nets $v }
        -min  { if {![string is double -strict $v] || $v < 0} { puts stderr "hbt_wiring: -min must be a number >= 0, not '$v'"; exit 2 }; set rmin $v }
        default usage
    }
}
if {![file readable $fin]} { puts stderr "hbt_wiring: cannot read $fin"; exit 2 }

proc netof {node} {
    if {[regexp {^(.*)\.[tn][0-9]+$} $node -> n]} {return $n}
    return $node
}
proc val {s} {
    set m 1.0
    switch -- [string index $s end] {
        f {set m 1e-15} p {set m 1e-12} a {set m 1e-18} n {set m 1e-9} u {set m 1e-6} m {set m 1e-3} k {set m 1e3} g {set m 1e9}
    }
    if {$m != 1.0} {set s [string range $s 0 end-1]}
    if {![string is double -strict $s]} { error "hbt_wiring: not a value: $s" }
    return [expr {$s * $m}]
}

# logical lines; resistors into a conductance graph per net; HBT instances
set fh [open $fin]; set text [read $fh]; close $fh
set lines {}
foreach l [split $text \n] {
    if {[string match "+*" $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
}
array set G {}   ;# G(node) = dict neighbour -> conductance
set hbts {}
foreach l $lines {
    if {[regexp -nocase {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
        if {$a eq $b} continue
        set g [expr {1.0 / [val $v]}]
        foreach {x y} [list $a $b $b $a] {
            if {![info exists G($x)]} { set G($x) [dict create] }
            dict set G($x) $y [expr {[dict exists $G($x) $y] ? [dict get $G($x) $y] + $g : $g}]
        }
    } elseif {[regexp -nocase {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(npn13g2\S*)(\s|$)} $l -> x c b e s m]} {
        lappend hbts [list $x $c $b $e]
    }
}
if {![llength $hbts]} { puts "hbt_wiring: no npn13g2 instance in $fin"; exit 1 }

# effective resistance between nodes a and b of one net: eliminate every other
# node of the net (fewest neighbours first; exact for a resistor network)
proc reff {a b} {
    global G
    if {$a eq $b} { return 0.0 }
    if {![info exists G($a)] || ![info exists G($b)]} { return inf }
    # the connected part containing a
    set seen [dict create $a 1]; set todo [list $a]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        dict for {m g} $G($n) { if {![dict exists $seen $m]} { dict set seen $m 1; lappend todo $m } }
    }
    if {![dict exists $seen $b]} { return inf }
    array set H {}
    foreach n [dict keys $seen] { set H($n) $G($n) }
    set rest [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact [dict keys $seen] $a] $b]
    while {[llength $rest]} {
        # fewest neighbours first
        set best ""; set bd 1e9
        foreach n $rest { set d [dict size $H($n)]; if {$d < $bd} { set bd $d; set best $n; if {$d <= 2} break } }
        set rest [lsearch -all -inline -not -exact $rest $best]
        set nb $H($best)
        set sum 0.0
        dict for {m g} $nb { set sum [expr {$sum + $g}] }
        set ms [dict keys $nb]
        foreach m $ms { dict unset H($m) $best }
        for {set i 0} {$i < [llength $ms]} {incr i} {
            set mi [lindex $ms $i]; set gi [dict get $nb $mi]
            for {set j [expr {$i + 1}]} {$j < [llength $ms]} {incr j} {
                set mj [lindex $ms $j]; set gij [expr {$gi * [dict get $nb $mj] / $sum}]
                dict set H($mi) $mj [expr {[dict exists $H($mi) $mj] ? [dict get $H($mi) $mj] + $gij : $gij}]
                dict set H($mj) $mi [expr {[dict exists $H($mj) $mi] ? [dict get $H($mj) $mi] + $gij : $gij}]
            }
        }
        unset H($best)
    }
    if {![dict exists $H($a) $b]} { return inf }
    return [expr {1.0 / [dict get $H($a) $b]}]
}

set bad 0; set judged 0; set rs {}
foreach h $hbts {
    lassign $h x c b e
    foreach t {C B E} node [list $c $b $e] {
        set net [netof $node]
        set r [reff $node $net]
        set on [expr {[lsearch -exact $nets $net] >= 0 || $nets eq "*"}]
        set verdict ""
        if {$on} {
            incr judged
            if {$r eq "inf"} { set verdict " FAIL (not connected to $net by resistors)" } \
            elseif {$r <= $rmin} { set verdict [expr {$node eq $net ? " FAIL (on the net's own node)" : " FAIL (<= $rmin ohm)"}] } \
            else { lappend rs $r }
            if {$verdict ne ""} { incr bad }
        }
        set shown [if {$r eq "inf"} {list inf} else {format %.3f $r}]
        puts [format "HBTWIRE %-8s %s %-16s %-12s %s%s" $x $t $node $net $shown $verdict]
    }
}
if {!$judged} { puts "hbt_wiring: no HBT terminal on the nets $nets"; exit 1 }
set lo [expr {[llength $rs] ? [format %.3f [tcl::mathfunc::min {*}$rs]] : "-"}]
set hi [expr {[llength $rs] ? [format %.3f [tcl::mathfunc::max {*}$rs]] : "-"}]
puts "hbt_wiring: [llength $hbts] HBTs, $judged terminal(s) judged (nets: $nets), $bad without wiring resistance; R $lo .. $hi ohm"
exit [expr {$bad ? 1 : 0}]

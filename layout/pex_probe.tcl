# pex_probe.tcl -- diagnostic copies of the flat R+C netlist (vga_core_pex_rc.spice)
# to rank the parasitics that cost bandwidth, gain range, linearity and S11.
#
#   tclsh layout/pex_probe.tcl in.spice out.spice ?option ...?
#     -rzero  NETS   resistors of these nets removed, their nodes merged ("*" = every net)
#     -rkeep  NETS   with -rzero "*": these nets keep their resistors
#     -czero  NETS   every capacitor touching one of these nets removed
#     -cpair  PAIRS  capacitors between the nets of each pair {a b} removed
#     -rmin   R      resistors below R ohm shorted (their nodes merged)
#     -cdedup        undo extresist's double count (Magic issue #550: every
#                    coupling capacitor of a net is also added to its
#                    capacitance to substrate): each net's capacitors to VSS
#                    scaled down by its total coupling capacitance
#     -cscale F      every remaining parasitic capacitor scaled by F
#     -sum           print, per net, the number and sum of series resistors and
#                    the total capacitance (to VSS and coupling), then exit
# NETS is a Tcl list of net names or glob patterns (xhcs.* ...); a node
# belongs to net N when it is N or N.tK / N.nK (extresist's node names).
# The output is a drop-in netlist for scripts/spec_check.tcl --dut out.spice.

proc netof {node} {
    if {[regexp {^(.*)\.[tn][0-9]+$} $node -> n]} {return $n}
    return $node
}
proc match {net pats} {
    foreach p $pats { if {[string match $p $net]} {return 1} }
    return 0
}
proc val {s} {
    set m 1.0
    switch -- [string index $s end] {
        f {set m 1e-15} p {set m 1e-12} a {set m 1e-18} n {set m 1e-9} u {set m 1e-6} k {set m 1e3}
    }
    if {$m != 1.0} {set s [string range $s 0 end-1]}
    return [expr {$s * $m}]
}

lassign $argv in out
set rzero {}; set rkeep {}; set czero {}; set cpair {}; set cscale 1.0; set sum 0; set rmin 0; set cdedup 0
for {set i 2} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -rzero  {set rzero [lindex $argv [incr i]]}
        -rkeep  {set rkeep [lindex $argv [incr i]]}
        -czero  {set czero [lindex $argv [incr i]]}
        -cpair  {set cpair [lindex $argv [incr i]]}
        -rmin   {set rmin [lindex $argv [incr i]]}
        -cdedup {set cdedup 1}
        -cscale {set cscale [lindex $argv [incr i]]}
        -sum    {set sum 1}
        default {error "pex_probe: unknown option [lindex $argv $i]"}
    }
}
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
if {$sum} {
    array set rs {}; array set rn {}; array set cg {}; array set cc {}
    foreach l $lines {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
            set n [netof $a]
            set rs($n) [expr {[info exists rs($n)] ? $rs($n) + [val $v] : [val $v]}]
            incr rn($n)
        } elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
            set na [netof $a]; set nb [netof $b]; set v [val $v]
            foreach {x y} [list $na $nb $nb $na] {
                if {$x eq "VSS"} continue
                if {$y eq "VSS"} {set cg($x) [expr {[info exists cg($x)] ? $cg($x) + $v : $v}]} \
                else {set cc($x) [expr {[info exists cc($x)] ? $cc($x) + $v : $v}]}
            }
        }
    }
    set nets [lsort -unique [concat [array names rs] [array names cg] [array names cc]]]
    set rows {}
    foreach n $nets {
        set g [expr {[info exists cg($n)] ? $cg($n) : 0}]; set c [expr {[info exists cc($n)] ? $cc($n) : 0}]
        lappend rows [list $n [expr {[info exists rn($n)] ? $rn($n) : 0}] [expr {[info exists rs($n)] ? $rs($n) : 0}] $g $c]
    }
    puts [format "%-24s %5s %10s %10s %10s" net nR sumR/ohm Cgnd/fF Ccoup/fF]
    foreach r [lsort -real -decreasing -index 3 $rows] {
        lassign $r n k s g c
        puts [format "%-24s %5d %10.1f %10.2f %10.2f" $n $k $s [expr {$g*1e15}] [expr {$c*1e15}]]
    }
    exit 0
}
set nr 0; set nc 0
set o {}
# -cdedup: per net, total coupling K (to other non-VSS nets) and total to VSS G
array set dK {}; array set dG {}
if {$cdedup} {
    foreach l $lines {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set na [netof $a]; set nb [netof $b]; set v [val $v]
        if {$na eq $nb} continue
        if {$na eq "VSS"} { set dG($nb) [expr {[info exists dG($nb)] ? $dG($nb) + $v : $v}]; continue }
        if {$nb eq "VSS"} { set dG($na) [expr {[info exists dG($na)] ? $dG($na) + $v : $v}]; continue }
        foreach n [list $na $nb] { set dK($n) [expr {[info exists dK($n)] ? $dK($n) + $v : $v}] }
    }
}
proc dedup_scale {n} {
    global dK dG
    if {![info exists dK($n)] || ![info exists dG($n)] || $dG($n) <= 0} {return 1.0}
    return [expr {max(0.0, ($dG($n) - $dK($n)) / $dG($n))}]
}
# -rzero: the nodes of a zeroed net are merged into one (its resistors
# dropped); a 1e-6 ohm resistor instead makes ngspice's operating point crawl
# union-find of the nodes joined by resistors below -rmin
array set uf {}
proc find {x} {
    global uf
    while {[info exists uf($x)] && $uf($x) ne $x} { set x $uf($x) }
    return $x
}
foreach l $lines {
    if {$rmin > 0 && [regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v] && [val $v] < $rmin} {
        set ra [find $a]; set rb [find $b]
        if {$ra eq $rb} continue
        # keep a name without a .tK/.nK suffix (a port) as the representative
        if {[netof $rb] eq $rb} { set uf($ra) $rb } else { set uf($rb) $ra }
    }
}
proc node {x} {
    global rzero rkeep
    set x [find $x]
    set n [netof $x]
    if {$n ne $x && [match $n $rzero] && ![match $n $rkeep]} {return $n}
    return $x
}
foreach l $lines {
    if {[regexp {^(R\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> nm a b v rest]} {
        set a [node $a]; set b [node $b]
        if {$a eq $b} { incr nr; continue }
        set l "$nm $a $b $v$rest"
    } elseif {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> nm a b v rest]} {
        if {[match [netof $a] $czero] || [match [netof $b] $czero]} { incr nc; continue }
        set drop 0
        foreach pr $cpair {
            lassign $pr pa pb
            if {([match [netof $a] $pa] && [match [netof $b] $pb]) || ([match [netof $a] $pb] && [match [netof $b] $pa])} {set drop 1}
        }
        if {$drop} { incr nc; continue }
        set a [node $a]; set b [node $b]
        if {$a eq $b} { incr nc; continue }
        set f $cscale
        if {$cdedup} {
            set na [netof $a]; set nb [netof $b]
            if {$na eq "VSS" && $nb ne "VSS"} {set f [expr {$f * [dedup_scale $nb]}]} \
            elseif {$nb eq "VSS" && $na ne "VSS"} {set f [expr {$f * [dedup_scale $na]}]}
        }
        if {$f != 1.0} { set v [format %.6g [expr {[val $v]*$f}]] }
        set l "$nm $a $b $v$rest"
    } elseif {[string match X* $l] || [string match +* $l]} {
        set w {}
        foreach t [split $l] { lappend w [expr {[string match *=* $t] ? $t : [node $t]}] }
        set l [join $w]
    }
    lappend o $l
}
set fh [open $out w]; puts -nonewline $fh [join $o \n]; close $fh
puts "pex_probe: $out: $nr resistor(s) removed, $nc capacitor(s) removed, others x$cscale"

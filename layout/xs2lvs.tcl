#!/usr/bin/env tclsh
# xs2lvs.tcl -- make xschem's LVS netlist (lvs_netlist 1, top_is_subckt 1)
# readable by the kit's KLayout LVS deck.
#
#   tclsh layout/xs2lvs.tcl in.spice out.spice ?dummies-file ...?
#
# Fixes:
#   * continuation lines ("+ ...") joined;
#   * rppd/rhigh value `expr_eng( <arithmetic> )` (the symbol's formula, which
#     xschem leaves unevaluated) replaced by its number;
#   * `m=@Nx` (npn symbol multiplier left unexpanded by some xschem versions)
#     replaced by m=1: every HBT of the project is a unit (Nx=1) instance and
#     the generators emit one card per unit; any other @ token is an error;
#   * series resistors: files with lines "<cell> <res> <n>" (written by the
#     layout, blk::rfold): resistor <res> of subcircuit <cell> is drawn as n
#     rppd segments in series.  Only the count comes from the layout: the
#     length of each reference segment is computed from the SCHEMATIC card's
#     own w and l by the fold plan of design/sizes.tcl (::sz::rfold_len, the
#     proc the layout draws with), so that n segments give the schematic's
#     value within 0.1 %.  Its card is replaced by n cards <res>_s1.._sn,
#     joined by internal nodes <res>_n1...; the kit's LVS merges series
#     segments on both sides (lengths summed), so the layout's total drawn
#     length is compared with the one the schematic asks for: a length
#     changed in the schematic alone is a parameter mismatch on that device;
#   * dummy HBTs: each dummies file holds lines "<cell> <n>"; n unit npn13G2
#     with every terminal on VSS are added to subcircuit <cell> (the layout
#     draws them at the array ends; KLayout combines them into one device).
# Device sizes (le/we of the dummies) come from design/sizes.tcl.

if {$argc < 2} {puts stderr "usage: tclsh xs2lvs.tcl in out ?dummies ...?"; exit 2}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizes.tcl]
lassign $argv fin fout
set dum [dict create]
set ser [dict create]
foreach f [lrange $argv 2 end] {
    set fh [open $f]; foreach l [split [read $fh] \n] {
        if {[llength $l] == 2} {dict set dum [lindex $l 0] [lindex $l 1]}
        if {[llength $l] == 3} {dict set ser [lindex $l 0],[lindex $l 1] [lindex $l 2]}
        if {[llength $l] ni {0 2 3}} {puts stderr "xs2lvs: $f: line not '<cell> <n>' (dummies) or '<cell> <res> <n>' (series): $l"; exit 2}
    }; close $fh
}

set fh [open $fin]; set lines [split [read $fh] \n]; close $fh
set joined {}
foreach l $lines {
    if {[string match "+*" $l] && [llength $joined]} {
        lset joined end "[lindex $joined end] [string range $l 1 end]"
    } else {
        lappend joined $l
    }
}

# replace every expr_eng( ... ) (balanced parentheses) by its value
proc fix_expr {l} {
    while {[set i [string first "expr_eng(" $l]] >= 0} {
        set j [expr {$i + 8}]
        set depth 0
        set n [string length $l]
        for {set k $j} {$k < $n} {incr k} {
            set ch [string index $l $k]
            if {$ch eq "("} {incr depth} elseif {$ch eq ")"} {incr depth -1; if {$depth == 0} break}
        }
        if {$depth != 0} {error "unbalanced expr_eng in: $l"}
        set e [string range $l [expr {$j+1}] [expr {$k-1}]]
        set v [expr $e]
        set l "[string range $l 0 [expr {$i-1}]][format %.6g $v][string range $l [expr {$k+1}] end]"
    }
    return $l
}

set le [format %.4gn [expr {$::sz(hbt_le)*1e9}]]
set we [format %.4gn [expr {$::sz(hbt_we)*1e9}]]
set out {}
set cur ""
foreach l $joined {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> c]} {set cur $c}
    if {[regexp -nocase {^\.ends} $l] && [dict exists $dum $cur]} {
        for {set i 0} {$i < [dict get $dum $cur]} {incr i} {
            lappend out "QDUMMY$i VSS VSS VSS VSS npn13G2 le=$le we=$we m=1"
        }
        dict unset dum $cur
    }
    set l [fix_expr $l]
    if {[regexp {^[Qq]} $l]} { regsub {\ym=@Nx\y} $l {m=1} l }
    if {[regexp {^[Rr](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> rn p m val rest] && [dict exists $ser $cur,$rn]} {
        set n [dict get $ser $cur,$rn]
        regexp {\$\[(\w+)\]} $rest -> kind
        if {![regexp {\yw=(\S+)} $rest -> w]} {error "xs2lvs: no w in: $l"}
        if {![regexp {\yl=(\S+)} $rest -> lsch]} {error "xs2lvs: no l in: $l"}
        # the schematic's length, the segment length of the fold plan for it
        if {[catch {set ls [::sz::rfold_len $kind [expr {$w*1e6}] [expr {$lsch*1e6}] $n]} e]} {
            puts stderr "xs2lvs: $cur $rn (w=$w l=$lsch, $n segments in the layout): $e"; exit 1
        }
        set rv [::sz::res_r $kind $w [expr {$ls*1e-6}]]
        set nodes [list $p]
        for {set i 1} {$i < $n} {incr i} {lappend nodes "${rn}_n$i"}
        lappend nodes $m
        for {set i 0} {$i < $n} {incr i} {
            set r2 [regsub {\yl=\S+} $rest "l=[format %.3f $ls]e-6"]
            lappend out "R${rn}_s[expr {$i+1}] [lindex $nodes $i] [lindex $nodes [expr {$i+1}]] [format %.6g $rv] $r2"
        }
        dict unset ser $cur,$rn
        continue
    }
    if {![string match "*@*" $l] || [string match "\**" $l]} {
        lappend out $l
    } else {
        error "xs2lvs: unresolved attribute in: $l"
    }
}
if {[dict size $dum]} {error "xs2lvs: no subcircuit for dummies of [dict keys $dum]"}
if {[dict size $ser]} {error "xs2lvs: series resistors not found: [dict keys $ser]"}
set fh [open $fout w]; puts $fh [join $out \n]; close $fh

#!/usr/bin/env tclsh
# check_extlog.tcl -- judge a Magic extraction log.
#
#   tclsh layout/check_extlog.tcl <magic log> <flat .ext file>
#
# Fails (exit 1) on any extraction error message and on any device terminal
# that extresist left without its wiring.  extresist (Magic 8.3.629) prints
# "Missing terminal connection", "Missing gate connection" and "Missing
# substrate connection of device at (x y) on net N" for every terminal of an
# npn13g2: the device (npn, well plane) and its contacts (active plane) sit on
# different planes, so it ties the terminal to the net's origin (its label
# node) and the wiring from the HBT to that point would be lost.  extract.tcl
# (rc mode) labels every HBT terminal and moves it onto its own node of the
# resistor network, one log line per terminal:
#     HBTTERM <x> <y> <b|e|c> <net> -> <node> (label|extresist|none)
# The judge, per message (each checked against the .ext device list):
#   * not an npn13g2 device: error;
#   * npn13g2 substrate: known, counted (the substrate stays tied to VSS);
#   * npn13g2 terminal/gate: there must be an HBTTERM line for that device on
#     that net (base for gate, emitter or collector for terminal) that moved
#     the terminal to another node than the net's own; otherwise error
#     ("HBT terminal without its wiring").
# In rc mode (EXTRACT_DONE <cell> rc) every npn13g2 of the .ext needs its
# three HBTTERM lines, none of them left on the net's node ("none").
if {$argc != 2} {puts stderr "usage: check_extlog.tcl log ext"; exit 2}
lassign $argv logf extf
foreach f [list $logf $extf] {
    if {![file readable $f]} {puts "check_extlog: cannot read $f"; exit 2}
}
set fh [open $logf r]; set log [read $fh]; close $fh
set fh [open $extf r]; set ext [read $fh]; close $fh
set npn {}
foreach l [split $ext \n] {
    if {[regexp {^device \S+ (\S+) (-?\d+) (-?\d+)} $l -> model x y]} {
        if {[string match -nocase npn13g2* $model]} {lappend npn "$x $y"}
    }
}
# HBTTERM records: moved(x,y,t,net) = node
array set moved {}
set nterm 0; set nlabel 0; set nres 0; set errs 0
foreach l [split $log \n] {
    if {![string match HBTTERM* $l]} continue
    if {![regexp {^HBTTERM (-?\d+) (-?\d+) ([bec]) (\S+) -> (\S+) \((label|extresist|none)\)$} $l -> x y t net node how]} {
        puts "check_extlog: unreadable line: $l"; incr errs; continue
    }
    incr nterm
    if {"$x $y" ni $npn} {puts "check_extlog: $l (not an npn13g2 of the .ext)"; incr errs; continue}
    if {$how eq "none" || $node eq $net} {
        puts "check_extlog: HBT terminal without its wiring: $t of the HBT at ($x $y) on $net's own node"; incr errs; continue
    }
    set moved($x,$y,$t,$net) $node
    if {$how eq "label"} {incr nlabel} else {incr nres}
}
set known 0
set fatal {Error in extracting node|Couldn.t find|Orphaned node|not extracted as network|Error:}
foreach l [split $log \n] {
    if {[regexp {^Missing (\S+) connection of device at \((-?\d+) (-?\d+)\) on net (\S+)} $l -> kind x y net]} {
        if {"$x $y" ni $npn} {puts "check_extlog: $l (not an npn13g2)"; incr errs; continue}
        switch -- $kind {
            substrate { incr known; continue }
            gate      { set ts {b} }
            terminal  { set ts {e c} }
            default   { puts "check_extlog: $l (unexpected for an npn13g2)"; incr errs; continue }
        }
        set ok 0
        foreach t $ts { if {[info exists moved($x,$y,$t,$net)]} {set ok 1} }
        if {!$ok} {puts "check_extlog: HBT terminal without its wiring: $l"; incr errs}
        continue
    }
    if {[regexp $fatal $l]} {puts "check_extlog: $l"; incr errs}
}
if {![regexp -line {^EXTRACT_DONE \S+ (\S+)} $log -> mode]} {
    puts "check_extlog: extraction did not finish"; incr errs; set mode ""
}
if {$mode eq "rc" && $nterm != 3 * [llength $npn]} {
    puts "check_extlog: $nterm HBTTERM line(s) for [llength $npn] npn13g2 (3 each expected)"; incr errs
}
set what [expr {$mode eq "rc" ? "; HBT terminals: $nlabel on their label nodes, $nres on extresist's own, [expr {$nterm - $nlabel - $nres}] other" : ""}]
puts "check_extlog: [file tail $logf]: $errs error(s)$what; $known npn13g2 substrate message(s) (substrate tied)"
exit [expr {$errs ? 1 : 0}]

#!/usr/bin/env tclsh
# check_extlog.tcl -- judge a Magic extraction log.
#
#   tclsh layout/check_extlog.tcl <magic log> <flat .ext file>
#
# Fails (exit 1) on any extraction error message, with ONE known, counted
# exception: extresist (Magic 8.3.629) prints "Missing terminal connection of
# device at (x y)" for every terminal of an npn13g2, because the device
# (npn, well plane) and its terminals (gec/ndiff, active plane) sit on
# different planes.  The HBT terminal is then tied to the net's anchor node
# (the port label) instead of its own point of the R network: the wire
# resistance between an HBT and its net's label is missing from the R+C
# netlist (a few ohms here), everything else is extracted.  Each such message
# is checked against the .ext device list: it must be an npn13g2 device,
# otherwise it is an error.
if {$argc != 2} {puts stderr "usage: check_extlog.tcl log ext"; exit 2}
lassign $argv logf extf
set fh [open $logf r]; set log [read $fh]; close $fh
set fh [open $extf r]; set ext [read $fh]; close $fh
set npn {}
foreach l [split $ext \n] {
    if {[regexp {^device \S+ (\S+) (-?\d+) (-?\d+)} $l -> model x y]} {
        if {[string match -nocase npn13g2* $model]} {lappend npn "$x $y"}
    }
}
set errs 0; set known 0
set fatal {Error in extracting node|Couldn.t find|Orphaned node|not extracted as network|Error:}
foreach l [split $log \n] {
    if {[regexp {^Missing terminal connection of device at \((-?\d+) (-?\d+)\) on net (\S+)} $l -> x y net]} {
        if {"$x $y" in $npn} {incr known; continue}
        puts "check_extlog: $l (not an npn13g2)"; incr errs; continue
    }
    if {[regexp $fatal $l]} {puts "check_extlog: $l"; incr errs}
}
if {![regexp {EXTRACT_DONE} $log]} {puts "check_extlog: extraction did not finish"; incr errs}
puts "check_extlog: [file tail $logf]: $errs error(s), $known known npn13g2 terminal message(s) (HBT-to-net wire R not modelled)"
exit [expr {$errs ? 1 : 0}]

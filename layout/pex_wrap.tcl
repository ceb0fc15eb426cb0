#!/usr/bin/env tclsh
# pex_wrap.tcl -- make Magic's extracted netlists of the core drop-in
# replacements of xschem's `vga_core` subcircuit.
#
#   tclsh layout/pex_wrap.tcl c  <magic C netlist>   <xschem ref> <out>
#   tclsh layout/pex_wrap.tcl rc <magic R+C netlist> <xschem ref> <out>
#
# The port list (names and order) is taken from the `.subckt vga_core` line
# of the reference netlist (xschem: inp inn vctrl en outp outn VDD VSS).
#   c:  the netlist's own `.subckt vga_core` must have exactly these ports;
#       its header is written in the reference order (ports are names, the
#       body is unchanged).
#   rc: the flattened `vga_core_flat` (with the extra ports extract.tcl made
#       to anchor nets for extresist) is renamed vga_core_rcflat and wrapped
#       in `.subckt vga_core <ref ports>`, the extra ports left internal.
# Fails if a reference port is missing.
if {$argc != 4} {puts stderr "usage: pex_wrap.tcl c|rc in ref out"; exit 2}
lassign $argv mode fin fref fout
proc readlines {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set out {}
    foreach l [split $t \n] {
        if {[string match "+*" $l] && [llength $out]} {lset out end "[lindex $out end] [string range $l 1 end]"} else {lappend out $l}
    }
    return $out
}
set ref {}
foreach l [readlines $fref] {
    if {[regexp -nocase {^\.subckt\s+vga_core\s+(.*)$} $l -> ps]} {set ref $ps; break}
}
if {![llength $ref]} {puts stderr "pex_wrap: no .subckt vga_core in $fref"; exit 1}
set lines [readlines $fin]
set out {}
set top [expr {$mode eq "rc" ? "vga_core_flat" : "vga_core"}]
set found 0
foreach l $lines {
    if {[regexp -nocase "^\\.subckt\\s+$top\\s+(.*)\$" $l -> ps]} {
        set found 1
        foreach p $ref {
            if {$p ni $ps} {puts stderr "pex_wrap: port $p missing in $top of $fin"; exit 1}
        }
        if {$mode eq "c"} {
            if {[llength $ps] != [llength $ref]} {puts stderr "pex_wrap: $top has extra ports: $ps"; exit 1}
            lappend out ".subckt vga_core $ref"
        } else {
            set flatports $ps
            lappend out ".subckt vga_core_rcflat $ps"
        }
        continue
    }
    if {$mode eq "rc"} {regsub -nocase {^\.ends\s+vga_core_flat} $l {.ends vga_core_rcflat} l}
    lappend out $l
}
if {!$found} {puts stderr "pex_wrap: no .subckt $top in $fin"; exit 1}
if {$mode eq "rc"} {
    lappend out "" "* drop-in wrapper: xschem's port order, the extresist anchor ports internal"
    lappend out ".subckt vga_core $ref"
    set conn {}
    # the input common-mode node P (the termination's centre tap, which the benches read as xdut.P) keeps its name
    foreach p $flatports { lappend conn [expr {$p in $ref || $p eq "P" ? $p : "int_[string map {. _ / _} $p]"}] }
    lappend out "Xrcflat $conn vga_core_rcflat"
    lappend out ".ends vga_core"
}
set fh [open $fout w]; puts $fh [join $out \n]; close $fh
puts "pex_wrap: $mode: $fout (.subckt vga_core $ref)"

#!/usr/bin/env tclsh
# Regenerate xschem/*.sch and *.sym from xschem/gen/<block>.tcl. Usage: tclsh xschem/gen/all.tcl [outdir]
set gen [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $gen]]
set ::xdir [expr {[llength $argv] ? [lindex $argv 0] : [file join $root xschem]}]
file mkdir $::xdir
source [file join $root design sizes.tcl]
source [file join $gen xsch.tcl]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]
set xsch::libpath [list $kit /usr/local/share/xschem/xschem_library/devices $::xdir [file join $root xschem]]
set ::xsch::nl 0
foreach b {tas hcs tis lin bias osloop vga_core} {
    set ::xsch::nl 0
    source [file join $gen $b.tcl]
}
# test benches go to bench/ (or to the same scratch folder when one is given)
set ::bdir [expr {[llength $argv] ? [lindex $argv 0] : [file join $root bench]}]
file mkdir $::bdir
set ::xsch::nl 0
source [file join $gen tb.tcl]

#!/usr/bin/env tclsh
# spec_get.tcl -- print values of spec/ for callers that are not Tcl (the Makefile passes them to scripts/plots.py).
# Usage: tclsh scripts/spec_get.tcl cond NAME   (the condition in its table unit, e.g. lin_span -> 35)
#        tclsh scripts/spec_get.tcl typical     (the first CI corner's run name, e.g. typ_tt_typ_typ_27, and its temperature)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib env.tcl]
source [file join $root scripts lib spec.tcl]
env::main {
    spec::load
    switch -- [lindex $argv 0] {
        cond {
            set n [lindex $argv 1]
            spec::cond $n   ;# a one-line error naming an unknown condition
            set f $::spec::units($::spec::condunit($n))
            puts [format %g [expr {[spec::cond $n] / $f}]]
        }
        typical { set c [lindex [spec::corners] 0]; puts "[env::corner_name $c] [lindex $c 4]" }
        default { env::die "usage: spec_get.tcl cond NAME | typical" }
    }
}

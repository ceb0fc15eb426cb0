#!/usr/bin/env tclsh
# tests/run.tcl -- `make check`: every test compares a computed figure or message with what it must be.
# Prints one line per test and a closing line "N passed, N failed"; exits 1 on any failure.
# Usage: tclsh tests/run.tcl [pattern]   (pattern: glob on test names)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib env.tcl]
source [file join $root scripts lib spec.tcl]

set ::pass 0; set ::fail 0; set ::failed {}
set ::pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set ::tests {}

proc test {name body} { lappend ::tests $name $body }

proc run_all {} {
    foreach {name body} $::tests {
        if {![string match $::pattern $name]} continue
        set t0 [clock milliseconds]
        # each body runs in a scope of its own (a lambda in the global namespace): a variable of one test cannot
        # break another, and `return [list ok msg]` returns the test's result; shared state is named ::x
        if {[catch {apply [list {} $body ::]} res opts]} {
            set ok 0; set msg "error: [lindex [split $res \n] 0]"
        } else {
            lassign $res ok msg
        }
        set dt [expr {([clock milliseconds]-$t0)/1000.0}]
        if {$ok} { incr ::pass; set tag PASS } else { incr ::fail; set tag FAIL; lappend ::failed $name }
        puts [format "%-4s %-34s %6.1fs  %s" $tag $name $dt $msg]
        flush stdout
    }
}

# Run a Tcl script of the project in a child tclsh; returns {exitcode stdout+stderr}.
proc runscript {script args} {
    set rc [catch {exec tclsh [file join $::root $script] {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 99 }
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out]
}
proc with_env {changes body} {
    set saved {}
    foreach {k v} $changes {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        if {$v eq "<unset>"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {uplevel 1 $body} res]
    foreach {k s} $saved { lassign $s had v; if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) } }
    if {$rc} { error $res }
    return $res
}

source [file join $root scripts lib unmet.tcl]

foreach f [lsort [glob -nocomplain [file join $root tests t_*.tcl]]] { source $f }
run_all
# The one list of what is not met (scripts/lib/unmet.tcl): spec rows of this run that failed or have no number, and
# the open items of spec/brief_items.md. Printed whatever the outcome; a list that cannot be made is a failure.
if {[catch {
    spec::load
    set rowsets [dict create]
    foreach tag $::unmet::tags { if {[info exists ::spec_rows($tag)]} { dict set rowsets $tag $::spec_rows($tag) } }
    set ::unmet_text [unmet::text [unmet::lines $rowsets [unmet::items]]]
} msg]} {
    incr ::fail; lappend ::failed unmet_list
    set ::unmet_text "UNMET: the list could not be made: $msg"
}
puts "$::pass passed, $::fail failed"
puts $::unmet_text
if {$::fail} { puts "failed: [join $::failed {, }]"; exit 1 }
exit 0

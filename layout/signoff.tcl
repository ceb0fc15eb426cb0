# signoff.tcl -- the one judge of the layout sign-off runs: KLayout DRC (the kit's run_drc.py), KLayout LVS
# (run_lvs.py), netgen LVS and the core's bounding-box area.  Every rule of layout.mk that passes or fails one of
# these calls this file; tests/t_35_signoff_gates.tcl tests the procs on synthetic runs.
#
# A run counts only when it finished: its exit status was recorded and its reports exist and parse.  An unfinished
# run (the runner stopped without a report, a deck crashed, the log is empty) fails with a one-line reason; it is
# never read as "0 markers".
#
# What the kit's runners do (found by running them, KLayout 0.30, kit run_drc.py / run_lvs.py):
#   run_drc.py (default --mp 1) runs its decks one after another: "main" (the rule tables), then "antenna" with
#     --antenna, "density" without --no_density, "sg13g2_maximal" without --disable_extra_rules.  Each deck is one
#     `klayout -b` run that writes <layout>_<top>_<deck>.log and .lyrdb in the run folder; the runner logs
#     "Running IHP-SG13G2 <deck> checks" before each.  With more than one deck it merges the reports into
#     <layout>_<top>_full.lyrdb and deletes the per-deck ones.  Then it reads the merged report and ends with
#     "KLayout DRC Check Passed" (exit 0) or "KLayout DRC Check Failed: Violations were detected" (exit 1): a run
#     WITH markers exits 1 too, so the exit status alone does not tell a crash from markers.  A deck whose klayout
#     run fails stops the runner with a traceback (exit 1, no verdict line, no merged report); in --mp N>1 mode the
#     runner only logs "<deck> generated an exception" and goes on with the other decks' reports (layout.mk runs
#     --mp 1; a parallel run, whose decks are the single tables, fails here as "deck main never ran").
#   run_lvs.py exits 0 on a mismatch as on a match; the deck logs "Congratulations! Netlists match." or
#     "ERROR : Netlists don't match", and the runner ends with its "Important Summary" table (Status PASS/FAIL).
#   netgen -batch lvs exits 0 either way; its report ends with "Final result: Circuits match uniquely." on a match
#     and adds "Property errors were found." when a device parameter differs; the log ends with "LVS Done.".
#
# Command line (layout.mk):
#   tclsh signoff.tcl drc LABEL RUNDIR LOG EXITFILE [--expect markers] -- RUN_DRC_OPTIONS...
#   tclsh signoff.tcl lvs LABEL LOG EXITFILE [--expect mismatch]
#   tclsh signoff.tcl netgen LABEL REPORT LOG EXITFILE [--expect mismatch]
#   tclsh signoff.tcl area LABEL MAGICLOG
# Prints one line "<TAG> LABEL: PASS|FAIL <reason>" and exits 0 on PASS, 1 on FAIL.  With --expect (planted
# faults) the line says whether the fault was caught: a finished run with markers / an explicit mismatch; a run
# that did not finish does not catch a fault.
namespace eval signoff {
    variable here [file dirname [file normalize [info script]]]
}

proc signoff::readf {f} {
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
# the runner's exit status as recorded by layout.mk (a file holding one integer); "" if not recorded
proc signoff::exitfile {f} {
    if {![file readable $f]} { return "" }
    return [string trim [signoff::readf $f]]
}
# what a log says last about why it stopped: its last error line, else its last line (shortened)
proc signoff::lastline {t} {
    set ls [lmap l [split $t \n] { expr {[string trim $l] eq "" ? [continue] : [string trim $l]} }]
    set es [lsearch -all -inline -regexp $ls {ERROR|[Ee]rror}]
    set l [lindex [expr {[llength $es] ? $es : $ls}] end]
    if {[string length $l] > 120} { set l "[string range $l 0 116]..." }
    return $l
}

# Decks run_drc.py runs (single-processor mode) for its command-line options, in its order.
proc signoff::drc_decks {opts} {
    if {"--antenna_only" in $opts} { return {antenna} }
    if {"--density_only" in $opts} { return {density} }
    set d {main}
    if {[lsearch -glob $opts --table*] >= 0} { return $d }
    if {"--antenna" in $opts} { lappend d antenna }
    if {"--no_density" ni $opts} { lappend d density }
    if {"--disable_extra_rules" ni $opts} { lappend d sg13g2_maximal }
    return $d
}

# Parse a KLayout report database (.lyrdb, XML).  Returns the categories of its items (one per marker), or an
# error when the text is not a well-formed report database (unbalanced or crossed tags, no <items>, another root).
proc signoff::lyrdb_items {text} {
    regsub -all {<!--.*?-->} $text {} text
    regsub -all {<\?.*?\?>} $text {} text
    set stack {}; set root ""; set items 0; set cats {}; set istart -1
    foreach pos [regexp -all -indices -inline {<[^<>]*>} $text] {
        lassign $pos a b
        set tag [string range $text $a $b]
        if {![regexp {^<(/?)([A-Za-z_][-A-Za-z0-9_.:]*)[^>]*?(/?)>$} $tag -> close name self]} {
            error "malformed tag '[string range $tag 0 40]'"
        }
        if {$close ne ""} {
            if {![llength $stack]} { error "closing </$name> without an open element" }
            if {[lindex $stack end] ne $name} { error "</$name> closes <[lindex $stack end]>" }
            if {$name eq "item" && $stack eq {report-database items item}} {
                set body [string range $text $istart $a]
                set c ?
                regexp {<category>\s*'?([^<']*)'?\s*</category>} $body -> c
                lappend cats $c
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {![llength $stack]} {
            if {$root ne ""} { error "second root element <$name>" }
            set root $name
        }
        if {$self ne ""} {
            if {$name eq "items" && $stack eq {report-database}} { incr items }
            if {$name eq "item" && $stack eq {report-database items}} { lappend cats ? }
            continue
        }
        lappend stack $name
        if {$stack eq {report-database items}} { incr items }
        if {$stack eq {report-database items item}} { set istart $b }
    }
    if {$root ne "report-database"} { error "root element is '$root', not report-database" }
    if {[llength $stack]} { error "unclosed <[lindex $stack end]> (truncated file)" }
    if {$items != 1} { error "$items <items> sections" }
    return $cats
}

# KLayout DRC run through run_drc.py: {done N {cat ...}} when the run finished (N markers), {unfinished reason}
# otherwise.  log: the runner's output (stdout+stderr); exitcode: its exit status ("" = not recorded);
# rundir: its --run_dir; decks: the decks its options ask for (signoff::drc_decks).
proc signoff::drc_run {log exitcode rundir decks} {
    if {![string is integer -strict $exitcode]} { return [list unfinished "runner exit status not recorded"] }
    if {![file readable $log]} { return [list unfinished "runner log $log missing (exit $exitcode)"] }
    set t [signoff::readf $log]
    if {[string trim $t] eq ""} { return [list unfinished "runner log empty (exit $exitcode)"] }
    set passed [regexp {KLayout DRC Check Passed} $t]
    set failed [regexp {KLayout DRC Check Failed: Violations were detected} $t]
    if {!$passed && !$failed} {
        return [list unfinished "runner exited $exitcode without a verdict: [signoff::lastline $t]"]
    }
    if {($exitcode == 0 && !$passed) || ($exitcode == 1 && !$failed) || $exitcode ni {0 1}} {
        return [list unfinished "runner exit $exitcode does not agree with its verdict ([expr {$passed ? "passed" : "violations"}])"]
    }
    # every deck the options ask for ran, left its log and was not dropped; no other deck ran
    set ran [lmap {- d} [regexp -all -inline -line {Running IHP-SG13G2 (\S+) checks} $t] {set d}]
    foreach d $decks {
        if {$d ni $ran} { return [list unfinished "deck $d never ran (decks run: [expr {$ran eq {} ? "none" : [join $ran { }]}])"] }
        if {[regexp -line "^.*\\m$d generated an exception" $t]} { return [list unfinished "deck $d crashed: its report is missing"] }
        if {![llength [glob -nocomplain -directory $rundir *_$d.log]]} { return [list unfinished "deck $d left no log in $rundir"] }
    }
    foreach d $ran { if {$d ni $decks} { return [list unfinished "deck $d ran but was not asked for (options differ)"] } }
    # the report: the single deck's own, or the merged one
    set want [expr {[llength $decks] == 1 ? "*_[lindex $decks 0].lyrdb" : "*_full.lyrdb"}]
    set rep [glob -nocomplain -directory $rundir $want]
    if {[llength $rep] != 1} {
        set have [lmap f [glob -nocomplain -directory $rundir *.lyrdb] {file tail $f}]
        return [list unfinished "[llength $rep] report(s) $want in $rundir (found: [expr {$have eq {} ? "none" : [join $have { }]}])"]
    }
    if {[catch {signoff::lyrdb_items [signoff::readf [lindex $rep 0]]} cats]} {
        return [list unfinished "report [file tail [lindex $rep 0]] does not parse: $cats"]
    }
    set n [llength $cats]
    if {$failed && $n == 0} { return [list unfinished "runner reports violations, its report holds no marker"] }
    return [list done $n $cats]
}

proc signoff::catsum {cats} {
    array set k {}
    foreach c $cats { incr k($c) }
    join [lmap c [lsort [array names k]] {format "%s x%d" $c $k($c)}] ", "
}

# {PASS|FAIL message}: PASS only for a finished run with 0 markers.
proc signoff::drc {log exitcode rundir decks} {
    set r [signoff::drc_run $log $exitcode $rundir $decks]
    if {[lindex $r 0] ne "done"} { return [list FAIL "unfinished run: [lindex $r 1]"] }
    lassign $r - n cats
    if {$n == 0} { return [list PASS "0 marker(s) (decks [join $decks { }])"] }
    return [list FAIL "$n marker(s): [signoff::catsum $cats]"]
}

# KLayout LVS through run_lvs.py: {PASS|FAIL message}; PASS only on the deck's explicit match from a finished run.
# Returns the reason as the second element; signoff::lvs_state gives match|mismatch|unfinished.
proc signoff::lvs_state {log exitcode} {
    if {![string is integer -strict $exitcode]} { return [list unfinished "runner exit status not recorded"] }
    if {![file readable $log]} { return [list unfinished "LVS log $log missing (exit $exitcode)"] }
    set t [signoff::readf $log]
    if {[string trim $t] eq ""} { return [list unfinished "LVS log empty (exit $exitcode)"] }
    if {$exitcode != 0} { return [list unfinished "runner exited $exitcode: [signoff::lastline $t]"] }
    set summary [regexp -line {\|\s*Status\s*\|\s*(PASS|FAIL)\s*\|} $t -> st]
    if {!$summary} { return [list unfinished "runner did not finish (no summary): [signoff::lastline $t]"] }
    set yes [regexp {Congratulations! Netlists match\.} $t]
    set no [regexp {Netlists don't match} $t]
    if {$no} { return [list mismatch "netlists don't match"] }
    if {$yes && $st eq "PASS"} { return [list match "netlists match"] }
    return [list unfinished "no explicit match verdict (summary status $st)"]
}
proc signoff::lvs {log exitcode} {
    lassign [signoff::lvs_state $log $exitcode] s m
    if {$s eq "match"} { return [list PASS $m] }
    return [list FAIL [expr {$s eq "unfinished" ? "unfinished run: $m" : $m}]]
}

# netgen LVS: report (the .out file), log (stdout), exit status.
proc signoff::netgen_state {report log exitcode} {
    if {![string is integer -strict $exitcode]} { return [list unfinished "netgen exit status not recorded"] }
    if {$exitcode != 0} { return [list unfinished "netgen exited $exitcode"] }
    if {![file readable $log] || ![regexp {LVS Done\.} [signoff::readf $log]]} { return [list unfinished "netgen did not finish (no 'LVS Done.' in its log)"] }
    if {![file readable $report]} { return [list unfinished "netgen report $report missing"] }
    set t [signoff::readf $report]
    if {![regexp {Final result:\s*([^\n]*)} $t -> fr]} { return [list unfinished "netgen report has no final result"] }
    if {[regexp {Property errors were found} $t]} { return [list mismatch "property errors ($fr)"] }
    if {[string trim $fr] eq "Circuits match uniquely."} { return [list match "circuits match uniquely"] }
    return [list mismatch "final result: [string trim $fr]"]
}
proc signoff::netgen {report log exitcode} {
    lassign [signoff::netgen_state $report $log $exitcode] s m
    if {$s eq "match"} { return [list PASS $m] }
    return [list FAIL [expr {$s eq "unfinished" ? "unfinished run: $m" : $m}]]
}

# Core area: the bounding box Magic printed ("CORE-AREA <cell> W x H um ...") against spec row `area`.
proc signoff::area {magiclog} {
    if {![file readable $magiclog]} { return [list FAIL "Magic log $magiclog missing"] }
    if {![regexp -line {^CORE-AREA (\S+) ([0-9.]+) x ([0-9.]+) um} [signoff::readf $magiclog] -> cell w h]} {
        return [list FAIL "no CORE-AREA line in $magiclog"]
    }
    if {![namespace exists ::spec] || ![llength $::spec::rows]} {
        uplevel #0 [list source [file join [file dirname $signoff::here] scripts lib spec.tcl]]
        ::spec::load
    }
    set a [expr {$w*$h*1e-12}]
    lassign [spec::judge area $a] v m inunit
    list $v [format "%s x %s um = %.6g %s (spec area %s %s, margin %.3g)" $w $h $inunit [spec::get area unit] \
        [spec::get area limit] [spec::get area unit] $m]
}

# ---------------------------------------------------------------- command line
proc signoff::main {argv} {
    set expect ""
    if {[set i [lsearch -exact $argv --expect]] >= 0} {
        set expect [lindex $argv $i+1]; set argv [lreplace $argv $i $i+1]
    }
    set argv [lassign $argv what label]
    switch -- $what {
        drc {
            set k [lsearch -exact $argv --]
            set opts [expr {$k < 0 ? {} : [lrange $argv $k+1 end]}]
            lassign [expr {$k < 0 ? $argv : [lrange $argv 0 $k-1]}] rundir log efile
            set decks [signoff::drc_decks $opts]
            set ec [signoff::exitfile $efile]
            if {$expect eq "markers"} {
                set r [signoff::drc_run $log $ec $rundir $decks]
                if {[lindex $r 0] eq "done" && [lindex $r 1] > 0} {
                    puts "KLAYOUT-DRC $label: FAIL [lindex $r 1] marker(s): [signoff::catsum [lindex $r 2]] (planted fault caught)"
                    return 0
                }
                puts "KLAYOUT-DRC $label: planted fault NOT caught: [expr {[lindex $r 0] eq "done" ? "0 markers" : "unfinished run: [lindex $r 1]"}]"
                return 1
            }
            lassign [signoff::drc $log $ec $rundir $decks] v m
            puts "KLAYOUT-DRC $label: $v $m"
        }
        lvs - netgen {
            set tag [expr {$what eq "lvs" ? "KLAYOUT-LVS" : "NETGEN-LVS"}]
            if {$what eq "lvs"} {
                lassign $argv log efile
                set st [signoff::lvs_state $log [signoff::exitfile $efile]]
            } else {
                lassign $argv report log efile
                set st [signoff::netgen_state $report $log [signoff::exitfile $efile]]
            }
            lassign $st s m
            if {$expect eq "mismatch"} {
                if {$s eq "mismatch"} { puts "$tag $label: FAIL $m (planted fault caught)"; return 0 }
                puts "$tag $label: planted fault NOT caught: [expr {$s eq "match" ? $m : "unfinished run: $m"}]"
                return 1
            }
            set v [expr {$s eq "match" ? "PASS" : "FAIL"}]
            puts "$tag $label: $v [expr {$s eq "unfinished" ? "unfinished run: $m" : $m}]"
        }
        area {
            lassign [signoff::area [lindex $argv 0]] v m
            puts "AREA $label: $v $m"
        }
        default {
            puts "usage: signoff.tcl drc|lvs|netgen|area LABEL ... (see the header of layout/signoff.tcl)"
            return 2
        }
    }
    expr {$v eq "PASS" ? 0 : 1}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [signoff::main $argv]
}

# Planted faults (issue 7): scripts/faults.tcl plants each fault in a copy under build/faults/ and runs the check
# that must catch it; the clean design goes through the same checks in the same run. Passes only if every fault is
# caught for its stated reason, the clean design passes and no job wrote into a tree it only reads. (About 2 minutes
# with 2 jobs; FAULT_JOBS sets the jobs.)

set ::faults_min 14
test faults_all_caught {
    lassign [runscript scripts/faults.tcl] code out
    faults_judge $code $out
}
# The fault table of scripts/faults.tcl judged: every fault caught, all 14 of them (f1-f14, docs/faults.md), the clean design passing,
# the jobs isolated and the runner's exit 0.
proc faults_judge {code out} {
    set caught {}; set missed {}; set clean ""
    foreach line [split $out \n] {
        if {[regexp {^(f\d+_\S+)\s+.+?\s+(yes|no)\s{2,}(.*)$} $line -> f c msg]} {
            if {$c eq "yes"} { lappend caught $f } else { lappend missed "$f ($msg)" }
        }
        if {[regexp {^clean\s+all above\s+(pass|FAIL)\s{2,}(.*)$} $line -> st msg]} { set clean $st; set cmsg $msg }
        if {[regexp {wall time (\S+ s)} $line -> wt]} { set wall $wt }
        if {[regexp {jobs isolated: (yes|NO)} $line -> iso]} { set isolated $iso }
    }
    set n [expr {[llength $caught] + [llength $missed]}]
    set isolated [expr {[info exists isolated] ? $isolated : "no result"}]
    set ok [expr {$code == 0 && $n >= $::faults_min && $missed eq {} && $clean eq "pass" && $isolated eq "yes"}]
    set msg "[llength $caught]/$n caught: [join $caught { }]"
    if {$missed ne {}} { append msg "; NOT caught: [join $missed {; }]" }
    append msg "; clean design: [expr {$clean eq {} ? "no result" : $clean}]"
    if {$clean eq "FAIL"} { append msg " ($cmsg)" }
    append msg "; jobs isolated: $isolated"
    if {[info exists wall]} { append msg "; $wall" }
    if {$n == 0} { append msg "; exit $code: [lindex [split [string trim $out] \n] end]" }
    list $ok $msg
}

test gate_faults_table {
    # the judge of the fault table on synthetic tables: each kind of miss just past the gate must fail
    set good {}
    for {set k 1} {$k <= $::faults_min} {incr k} { lappend good [format "f%d_fault%d   check   what it plants   yes   caught: reason" $k $k] }
    set tail [list "clean       all above   pass   every check passes" "jobs isolated: yes" "wall time 80 s"]
    set T(all) [list 0 [join [concat $good $tail] \n]]
    set T(one_missed) [list 0 [join [concat [lreplace $good 3 3 "f4_fault4   check   what it plants   no   not caught: DRC 0"] $tail] \n]]
    set T(one_short) [list 0 [join [concat [lrange $good 0 end-1] $tail] \n]]
    set T(clean_fails) [list 0 [join [concat $good [lreplace $tail 0 0 "clean       all above   FAIL   spec f_hpf"]] \n]]
    set T(not_isolated) [list 0 [join [concat $good [lreplace $tail 1 1 "jobs isolated: NO"]] \n]]
    set T(no_isolation_line) [list 0 [join [concat $good [lreplace $tail 1 1]] \n]]
    set T(exit1) [list 1 [join [concat $good $tail] \n]]
    set got {}
    foreach k [lsort [array names T]] { lappend got $k [lindex [faults_judge {*}$T($k)] 0] }
    set want {all 1 clean_fails 0 exit1 0 no_isolation_line 0 not_isolated 0 one_missed 0 one_short 0}
    list [expr {$got eq $want}] "judged: $got"
}

# Planted faults (issue 7): scripts/faults.tcl plants each fault in a copy under build/faults/ and runs the check
# that must catch it; the clean design goes through the same checks in the same run. Passes only if every fault is
# caught for its stated reason, the clean design passes and no job wrote into a tree it only reads. (About 2 minutes
# with 2 jobs; FAULT_JOBS sets the jobs.)

test faults_all_caught {
    lassign [runscript scripts/faults.tcl] code out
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
    set ok [expr {$code == 0 && $n >= 8 && $missed eq {} && $clean eq "pass" && $isolated eq "yes"}]
    set msg "[llength $caught]/$n caught: [join $caught { }]"
    if {$missed ne {}} { append msg "; NOT caught: [join $missed {; }]" }
    append msg "; clean design: [expr {$clean eq {} ? "no result" : $clean}]"
    if {$clean eq "FAIL"} { append msg " ($cmsg)" }
    append msg "; jobs isolated: $isolated"
    if {[info exists wall]} { append msg "; $wall" }
    if {$n == 0} { append msg "; exit $code: [lindex [split [string trim $out] \n] end]" }
    list $ok $msg
}

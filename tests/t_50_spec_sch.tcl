# Specification check of the schematic: every bench (short form) at the CI corners (typical, slow-hot, fast-cold),
# the 30-sample seeded Monte Carlo (offset; gain range, linearity, bandwidth per sample on the table's 25 VCTRL
# settings; wake-up of four samples), and the layout's area; scripts/spec_check.tcl holds each figure against spec/ and writes build/spec/rows_<tag>.tsv.
# One test per spec row, so that a failing row is named.

# Run spec_check.tcl; remember its output and rows by tag.
proc spec_run {tag args} {
    set f [file join $::root build spec rows_$tag.tsv]
    file delete -force $f
    lassign [runscript scripts/spec_check.tcl {*}$args] code out
    set ::spec_out($tag) $out
    set ::spec_rows($tag) {}
    if {[file exists $f]} {
        set fh [open $f]
        foreach l [split [string trim [read $fh]] \n] { dict set ::spec_rows($tag) [lindex [split $l \t] 0] [lrange [split $l \t] 1 end] }
        close $fh
    }
    return $code
}

# One test per row of the spec table; rows listed in `skip` are measured elsewhere.
proc spec_row_tests {tag label {skip {}}} {
    spec::load
    foreach row $::spec::rows {
        if {$row in $skip} continue
        test ${label}_$row [list apply {{tag row} {
            if {![info exists ::spec_rows($tag)] || ![dict exists $::spec_rows($tag) $row]} {
                return [list 0 "no result (spec_check did not finish: [lindex [split [string trim [expr {[info exists ::spec_out($tag)] ? $::spec_out($tag) : {}}]] \n] end])"]
            }
            lassign [dict get $::spec_rows($tag) $row] st v c
            set u [spec::get $row unit]
            set shown [expr {[string is double -strict $v] ? "[format %.4g [expr {$v/$::spec::units($u)}]] $u" : ""}]
            list [expr {$st eq "PASS"}] "$st $shown (brief [spec::get $row brief_op][spec::get $row brief_value], limit [spec::get $row op][spec::get $row value] $u) at $c"
        }} $tag $row]
    }
}

spec::load
set ::mc_n [expr {int([spec::cond mc_samples_ci])}]
test spec_sch_run {
    set code [spec_run sch {*}$::spec_args(sch) --area [file join $::root build layout core magic.log]]
    set wall [lindex [regexp -line -inline {^wall time.*$} $::spec_out(sch)] 0]
    set mc [lindex [regexp -line -inline {^Monte Carlo: \d+ samples.*$} $::spec_out(sch)] 0]
    puts $::spec_out(sch)
    list [expr {$code == 0 && [dict size $::spec_rows(sch)] > 0}] "exit $code; $wall; $mc"
}
test spec_sch_mc_mismatch_active {
    # two seeds must give different offsets: a Monte Carlo whose samples are all alike proves nothing
    if {![regexp -line {^Monte Carlo: (\d+) samples, (\d+) distinct offsets} $::spec_out(sch) -> n d]} { return [list 0 "no Monte Carlo summary"] }
    list [expr {$n == $::mc_n && $d >= $n - 1}] "$d distinct offsets in $n samples"
}
spec_row_tests sch spec_sch

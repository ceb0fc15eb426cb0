# CACE datasheet flow (cace/README.md): the yaml is generated from spec/ and the templates are the project's benches
# (consistency, no simulation); a changed limit in spec/ reaches the yaml or fails the check; the short CACE pass
# (`make cace-short`: typical corner, 7 VCTRL points, 3 Monte Carlo samples on the schematic, and CACE's layout
# parameters area/DRC/LVS) runs every parameter to a number; the LVS count the flow reports sees a mismatch.

proc cace_make {args} {
    set rc [catch {exec make -C $::root --no-print-directory {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# a copy of the spec table with one limit changed, in build/ (written by the test, not an input of it)
proc cace_spec_copy {row from to} {
    set fh [open [file join $::root spec vga_core_spec.md]]; set t [read $fh]; close $fh
    # the limit cell, and a reason (a limit that differs from the brief's figure needs one)
    set n [regsub -line "^(\\| $row \\|(\[^|\]*\\|){2}) $from (\\|(\[^|\]*\\|){3}) \\|\$" $t "\\1 $to \\3 test copy of tests/t_60_cace.tcl |" t]
    if {$n != 1} { error "row $row with limit '$from' not found in spec/vga_core_spec.md" }
    set f [file join [env::build tests] spec_[string map {" " _ "<" l ">" g "=" e} $row].md]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}

test cace_consistency {
    lassign [runscript scripts/cace_gen.tcl --check] code out
    list [expr {$code == 0 && [string match "*cace consistency: ok*" $out]}] [lindex [split [string trim $out] \n] end]
}

test cace_limit_change_reaches_yaml {
    # g_max >= 25 dB changed to >= 26.5 dB in a copy of the spec: the generated yaml carries 26.5 without any edit
    set f [cace_spec_copy g_max ">= 25" ">= 26.5"]
    lassign [with_env [list SPEC_FILE $f] { runscript scripts/cace_gen.tcl --stdout full }] code out
    set ok [regexp {\n      g_max:\n(?:        [^\n]*\n)*?        minimum:\n          value: ([-0-9.eE]+)\n} $out -> v]
    list [expr {$code == 0 && $ok && $v == 26.5}] "yaml from the changed spec: g_max minimum [expr {$ok ? $v : {not found}}] (spec copy $f)"
}

test cace_consistency_catches_limit_change {
    # the committed yaml against a spec whose limit changed: the check must fail and name the row
    set f [cace_spec_copy noise_in "<= 4" "<= 3.5"]
    lassign [with_env [list SPEC_FILE $f] { runscript scripts/cace_gen.tcl --check }] code out
    list [expr {$code == 1 && [string match "*spec row noise_in*" $out]}] [string map {\n { / }} [string trim $out]]
}

test cace_short_pass {
    set t0 [clock seconds]
    lassign [cace_make cace-short] code out
    set dt [expr {[clock seconds] - $t0}]
    lassign [cace_judge $code $out] ok msg
    list $ok "exit $code in $dt s; $msg"
}
# CACE's summary tables judged: every spec row (the area among them) and CACE's DRC and LVS counts must Pass, no
# Fail, no Error, and the flow's exit 0
proc cace_judge {code out} {
    set n_pass [llength [regexp -all -inline {Pass ✅} $out]]
    set n_fail [llength [regexp -all -inline {Fail ❌} $out]]
    set n_err [llength [regexp -all -inline {Error ❗} $out]]
    set lvsline [lindex [regexp -line -inline {^LVS \(CACE.*$} $out] 0]
    spec::load
    set want [expr {[llength $::spec::rows] + 2}]
    set msg "CACE rows: $n_pass Pass (of $want), $n_fail Fail, $n_err Error; $lvsline"
    if {$code != 0} { append msg "; [lindex [regexp -line -inline {^error: .*$} $out] 0]" }
    list [expr {$code == 0 && $n_err == 0 && $n_fail == 0 && $n_pass >= $want}] $msg
}

test gate_cace_judge {
    # synthetic CACE summaries: all rows Pass passes; one Fail, one Error, one row short, or exit 2 each fail
    spec::load
    set n [expr {[llength $::spec::rows] + 2}]
    set row "| x | ngspice | x | 1 | 2 | | | | |   Pass ✅    |"
    set all [join [lrepeat $n $row] \n]
    set T(all_pass) [list 0 $all]
    set T(one_fail) [list 0 [join [concat [lrepeat [expr {$n-1}] $row] [list [string map {"Pass ✅" "Fail ❌"} $row]]] \n]]
    set T(one_error) [list 0 [join [concat [lrepeat [expr {$n-1}] $row] [list [string map {"Pass ✅" "Error ❗"} $row]]] \n]]
    set T(one_short) [list 0 [join [lrepeat [expr {$n-1}] $row] \n]]
    set T(exit2) [list 2 $all]
    set got {}
    foreach k [lsort [array names T]] { lappend got $k [lindex [cace_judge {*}$T($k)] 0] }
    list [expr {$got eq {all_pass 1 exit2 0 one_error 0 one_fail 0 one_short 0}}] "judged: $got"
}

test cace_lvs_count_sees_mismatch {
    # CACE's klayout_lvs run against a reference whose first rppd has another length: KLayout says the netlists do
    # not match; CACE 2.13 counts 0 there, the flow's own count (scripts/cace_run.tcl lvs_check) must not
    if {![file exists [file join $::root build cace vga_core_short.yaml]] || ![file exists [file join $::root build cace netlist rcx vga_core.spice]]} {
        list 0 "needs the short pass's yaml and rcx netlist (cace_short_pass)"
    } else { cace_lvs_fault }
}
proc cace_lvs_fault {} {
    set ref [file join $::root build layout core vga_core_ref.spice]
    set fh [open $ref]; set t [read $fh]; close $fh
    set n [regsub -line {^(R\S+ .* l=)\S+} $t {\13e-6} t]
    set dir [env::build tests lvsfault]
    set fref [file join $dir vga_core_ref_fault.spice]
    set fh [open $fref w]; puts -nonewline $fh $t; close $fh
    set fh [open [file join $::root build cace vga_core_short.yaml]]; set y [read $fh]; close $fh
    set y [string map [list "schematic=vga_core_ref.spice" "schematic=$fref"] $y]
    set yf [file join $::root build cace vga_core_lvsfault.yaml]
    set fh [open $yf w]; puts -nonewline $fh $y; close $fh
    set runs [file join $dir runs]
    file delete -force $runs
    catch {exec [file join $::root .venv bin cace] $yf -s rcx -p lvs --no-progress-bar --run-path $runs --max-runs 1 > [file join $dir cace.log] 2>@1}
    file delete $yf
    set rd [lindex [glob -nocomplain -directory $runs -types d RUN_*] 0]
    if {$rd eq ""} { return [list 0 "CACE wrote no run folder (see [file join $dir cace.log])"] }   ;# a proc: return is fine
    set ::cace_run_lib 1
    uplevel #0 [list source [file join $::root scripts cace_run.tcl]]
    lassign [lvs_check $rd] cnt cc verdict
    list [expr {$n >= 1 && $cnt ne "" && $cnt > 0 && $verdict eq "netlists don't match"}] "rppd length changed in the reference: KLayout: $verdict; flow count $cnt, CACE's own count $cc"
}

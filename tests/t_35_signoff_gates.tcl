# Sign-off gates (layout/signoff.tcl) on synthetic runs, no layout run needed: each gate passes at its limit and
# fails just past it, and a run that did not finish fails instead of counting as clean.  The synthetic runner logs
# and reports copy the lines of the kit's run_drc.py / run_lvs.py and netgen that the judge reads (layout/signoff.tcl
# says which); they are written under build/tests/signoff/.
source [file join $root layout signoff.tcl]

namespace eval sg_t {
    variable dir [file join $::root build tests signoff]
    variable decks {main antenna sg13g2_maximal}
    variable opts {--no_density --antenna}
}
proc sg_t::write {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
# A KLayout report database holding one item per category in `cats`.
proc sg_t::lyrdb {cats} {
    set t "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>Main DRC Run Report at</description>\n"
    append t " <top-cell>cell</top-cell>\n <tags>\n </tags>\n <categories>\n"
    foreach c {M1.a M1.b Ant.a LBE.f} { append t "  <category>\n   <name>$c</name>\n   <description>$c rule</description>\n   <categories>\n   </categories>\n  </category>\n" }
    append t " </categories>\n <cells>\n  <cell>\n   <name>cell</name>\n   <variant />\n   <references>\n   </references>\n  </cell>\n </cells>\n <items>\n"
    foreach c $cats {
        append t " <item>\n   <tags />\n   <category>'$c'</category>\n   <cell>cell</cell>\n   <visited>false</visited>\n"
        append t "   <multiplicity>1</multiplicity>\n   <comment />\n   <image />\n   <values>\n    <value>edge-pair: (0,0;0,1)|(0.1,1;0.1,0)</value>\n   </values>\n  </item>\n"
    }
    append t " </items>\n</report-database>\n"
}
# A run of run_drc.py in folder `name`: decks that ran (with their klayout logs), per-deck reports left behind,
# the merged report (or none), the runner's log lines after the decks.  Returns {log exitcode rundir}.
proc sg_t::drcrun {name exitcode ran {merged {}} {left {}} {tail ""}} {
    variable dir
    set d [file join $dir $name]
    file delete -force $d
    set rd [file join $d drc]
    file mkdir $rd
    set log "17-Dec-2026 00:16:41 | INFO    | Your Klayout version is: 0.30.8\n"
    foreach deck $ran {
        append log "17-Dec-2026 00:16:41 | INFO    | Running IHP-SG13G2 $deck checks on design $d/cell.gds, topcell: cell\n"
        sg_t::write [file join $rd cell_cell_$deck.log] "IHP-SG13G2 KLayout DRC runset output at: $rd/cell_cell_$deck.lyrdb\n"
    }
    foreach deck $left { sg_t::write [file join $rd cell_cell_$deck.lyrdb] [sg_t::lyrdb {}] }
    if {$merged ne "none"} { sg_t::write [file join $rd cell_cell_full.lyrdb] [sg_t::lyrdb $merged] }
    append log $tail
    list [sg_t::write [file join $d drc.log] $log] $exitcode $rd
}
set sg_t::passed "17-Dec-2026 00:17:22 | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅\n"
set sg_t::failed "17-Dec-2026 00:17:22 | ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌\n"
proc sg_t::drc {run} { lassign $run log ec rd; signoff::drc $log $ec $rd $sg_t::decks }
# {ok message}: the verdict must be `want` and its message must match `pat`
proc sg_t::expect {want pat verdict} {
    lassign $verdict v m
    list [expr {$v eq $want && [string match $pat $m]}] "$v: $m"
}

test gate_signoff_drc_decks_from_options {
    # the decks the judge requires follow the options given to run_drc.py (a deck dropped from the run is noticed)
    set a [signoff::drc_decks $sg_t::opts]
    set b [signoff::drc_decks {--antenna}]
    set c [signoff::drc_decks {--no_density --disable_extra_rules}]
    list [expr {$a eq $sg_t::decks && $b eq {main antenna density sg13g2_maximal} && $c eq {main}}] "$sg_t::opts: $a; --antenna: $b; --no_density --disable_extra_rules: $c"
}

test gate_signoff_drc_zero_markers_passes {
    sg_t::expect PASS "0 marker(s)*" [sg_t::drc [sg_t::drcrun zero 0 $sg_t::decks {} {} $sg_t::passed]]
}

test gate_signoff_drc_one_marker_fails {
    # one marker is counted (exit 1 is what run_drc.py returns for violations: a counted failure, not a crash)
    sg_t::expect FAIL "1 marker(s): M1.b x1" [sg_t::drc [sg_t::drcrun one 1 $sg_t::decks {M1.b} {} \
        "$sg_t::failed 17-Dec-2026 00:17:22 | ERROR   | Violated rules are : {'M1.b'}\n"]]
}

test gate_signoff_drc_no_report_fails {
    # the runner stopped before any deck (bad --path): exit 1, no report; the old rule `|| true` ran on to "no result
    # database", a run that left an old report behind would have been counted
    sg_t::expect FAIL "unfinished run: runner exited 1 without a verdict*" [sg_t::drc [sg_t::drcrun noreport 1 {} none {} \
        "17-Dec-2026 00:16:41 | ERROR   | The input GDS file path 'nope.gds' does not exist. Please recheck.\n"]]
}

test gate_signoff_drc_deck_crashed_fails {
    # a deck's klayout run failed: run_drc.py stops with a traceback after the first two decks' reports; no merged
    # report, exit 1 (the exit a run with markers has too)
    sg_t::expect FAIL "unfinished run: runner exited 1 without a verdict*" [sg_t::drc [sg_t::drcrun crashed 1 $sg_t::decks none {main antenna} \
        "Traceback (most recent call last):\nsubprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 139.\n"]]
}

test gate_signoff_drc_deck_report_missing_fails {
    # --mp N: a crashed deck is only logged, the merged report holds the others' (0 markers) and the runner exits 0
    # with "Check Passed": counted as 0 markers before, a failure now
    sg_t::expect FAIL "unfinished run: deck sg13g2_maximal crashed: its report is missing" [sg_t::drc [sg_t::drcrun mpcrash 0 $sg_t::decks {} {} \
        "17-Dec-2026 00:17:00 | ERROR   | sg13g2_maximal generated an exception: Command returned non-zero exit status 1.\n$sg_t::passed"]]
}

test gate_signoff_drc_deck_not_run_fails {
    # the antenna deck never ran (options differ from the ones judged)
    sg_t::expect FAIL "unfinished run: deck antenna never ran*" [sg_t::drc [sg_t::drcrun noantenna 0 {main sg13g2_maximal} {} {} $sg_t::passed]]
}

test gate_signoff_drc_truncated_report_fails {
    # a report cut short (disk full, killed while writing) does not parse: not 0 markers
    set run [sg_t::drcrun truncated 0 $sg_t::decks {} {} $sg_t::passed]
    set f [file join [lindex $run 2] cell_cell_full.lyrdb]
    set t [read [set fh [open $f]]][close $fh]
    sg_t::write $f [string range $t 0 [string first "<items>" $t]+6]
    sg_t::expect FAIL "unfinished run: report cell_cell_full.lyrdb does not parse: unclosed*" [sg_t::drc $run]
}

test gate_signoff_drc_exit_not_recorded_fails {
    lassign [sg_t::drcrun noexit 0 $sg_t::decks {} {} $sg_t::passed] log - rd
    sg_t::expect FAIL "unfinished run: runner exit status not recorded" [signoff::drc $log "" $rd $sg_t::decks]
}

# ---- KLayout LVS (run_lvs.py log: the deck's verdict line, then the runner's summary table)
proc sg_t::lvslog {name verdict status} {
    set t "17-Dec-2026 00:18:01 | INFO    | Running SG13G2 LVS checks on design cell.gds on cell cell\n"
    if {$verdict ne ""} { append t "2026-12-17 00:18:05 +0000: Memory Usage (415484K) : $verdict\n" }
    if {$status ne ""} {
        append t "17-Dec-2026 00:18:05 | INFO    | Important Summary\n17-Dec-2026 00:18:05 | INFO    | | Status           | $status |\n"
    }
    sg_t::write [file join $sg_t::dir lvs $name.log] $t
}
test gate_signoff_lvs_match_passes {
    sg_t::expect PASS "netlists match" [signoff::lvs [sg_t::lvslog match "INFO : Congratulations! Netlists match." PASS] 0]
}
test gate_signoff_lvs_mismatch_fails {
    # the deck's "Netlists don't match" with the runner's FAIL summary; and a summary FAIL without any verdict line
    set a [signoff::lvs [sg_t::lvslog mismatch "ERROR : Netlists don't match" FAIL] 0]
    set b [signoff::lvs [sg_t::lvslog summaryfail "" FAIL] 0]
    list [expr {[lindex $a 0] eq "FAIL" && [lindex $a 1] eq "netlists don't match" && [lindex $b 0] eq "FAIL"}] "[join $a {: }]; without a verdict line: [join $b {: }]"
}
test gate_signoff_lvs_empty_or_missing_fails {
    set e [signoff::lvs [sg_t::write [file join $sg_t::dir lvs empty.log] ""] 0]
    set m [signoff::lvs [file join $sg_t::dir lvs none.log] 0]
    # a match line but the runner exited 1 (stopped before its summary), and a match line without the summary
    set x [signoff::lvs [sg_t::lvslog crashed "INFO : Congratulations! Netlists match." ""] 1]
    set u [signoff::lvs [sg_t::lvslog nosummary "INFO : Congratulations! Netlists match." ""] 0]
    set ok [expr {[lindex $e 0] eq "FAIL" && [lindex $m 0] eq "FAIL" && [lindex $x 0] eq "FAIL" && [lindex $u 0] eq "FAIL"}]
    list $ok "empty: [lindex $e 1]; missing: [lindex $m 1]; exit 1: [lindex $x 1]; no summary: [lindex $u 1]"
}

# ---- netgen
proc sg_t::netgen {name final extra} {
    set r [sg_t::write [file join $sg_t::dir netgen $name.out] "Circuit 1 contains 11 devices.\n\nFinal result: $final\n$extra"]
    set l [sg_t::write [file join $sg_t::dir netgen $name.log] "Final result: \n$final\nLVS Done.\n"]
    list $r $l
}
test gate_signoff_netgen_match_passes {
    lassign [sg_t::netgen match "Circuits match uniquely." ""] r l
    sg_t::expect PASS "circuits match uniquely" [signoff::netgen $r $l 0]
}
test gate_signoff_netgen_mismatch_fails {
    lassign [sg_t::netgen prop "Circuits match uniquely." "Property errors were found.\n"] r l
    lassign [sg_t::netgen topo "Netlists do not match." ""] r2 l2
    set a [signoff::netgen $r $l 0]; set b [signoff::netgen $r2 $l2 0]
    set c [signoff::netgen [file join $sg_t::dir netgen none.out] $l 0]
    list [expr {[lindex $a 0] eq "FAIL" && [lindex $b 0] eq "FAIL" && [lindex $c 0] eq "FAIL"}] "property errors: [lindex $a 1]; topology: [lindex $b 1]; no report: [lindex $c 1]"
}

# ---- area: the Magic log's bounding box against spec row `area`, 1 % either side of the limit
proc sg_t::arealog {name scale} {
    spec::load
    lassign [list [spec::get area op] [spec::get area value] [spec::get area unit]] op lim u
    set um2 [expr {$lim * $spec::units($u) * $scale * 1e12}]
    set w 250.00
    set h [expr {$um2 / $w}]
    sg_t::write [file join $sg_t::dir area $name.log] [format "CORE-BLOCK hcs 79.40x15.40 dummies=2\nCORE-AREA vga_core %.2f x %.2f um = %.1f um2 = %.5f mm2\nCORE-DONE magic_drc=0\n" $w $h [expr {$w*$h}] [expr {$w*$h*1e-6}]]
}
test gate_signoff_area_over_limit_fails {
    sg_t::expect FAIL "*spec area <= *" [signoff::area [sg_t::arealog over 1.01]]
}
test gate_signoff_area_under_limit_passes {
    sg_t::expect PASS "*spec area <= *" [signoff::area [sg_t::arealog under 0.99]]
}
test gate_signoff_area_no_line_fails {
    sg_t::expect FAIL "no CORE-AREA line*" [signoff::area [sg_t::write [file join $sg_t::dir area none.log] "CORE-DONE magic_drc=0\n"]]
}

# ---- the Python that runs the kit's runners: $(PYTHON_EXE) with the klayout module, else one line and a failure
test gate_signoff_python_exe {
    set res {}; set ok 1
    foreach {what val want} [list unset "" 2 {stand-in exiting 0} /bin/true 2 {without klayout} /nonexistent/python 2 \
                                 {$PYTHON_EXE} [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}] 0] {
        set rc [catch {exec make -C $::root --no-print-directory -s klayout-python PYTHON_EXE=$val 2>@1} out opts]
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
        regsub {\n?child process exited abnormally$} $out {} out
        set lines [lmap l [split [string trim $out] \n] {expr {[regexp {^make(\[\d+\])?:} $l] ? [continue] : $l}}]
        if {$code != $want || ($want != 0 && [llength $lines] != 1)} { set ok 0 }
        lappend res "$what: exit $code[expr {$want ? ", [llength $lines] line" : ""}]"
    }
    list $ok [join $res {; }]
}

# ---- the R+C extraction's HBT terminals (layout/check_extlog.tcl, layout/hbt_wiring.tcl; issue 13)
# A synthetic R+C extraction log of one npn13g2 at (100 200): base b1, emitter e1, collector c1, substrate VSS.
# extresist's messages as Magic 8.3.629 prints them; extract.tcl's HBTTERM lines for the terminals it moved.
proc sg_t::extlog {name hbtterm {extra ""}} {
    set d [file join $sg_t::dir extlog]
    set ext [sg_t::write [file join $d $name.ext] \
        "device msubckt npn13g2 100 200 101 201 w1=180 l1=14 \"VSS\" \"b1\" 0 0 \"e1\" 0 2520,388 \"c1\" 0 0\ndevice msubckt sg13_hv_nmos 500 600 501 601 l=1 w=2 \"VSS\" \"g\" 0 0 \"s\" 0 0 \"d\" 0 0\n"]
    set log "Extracting vga_core_flat into vga_core_flat.ext:\n"
    append log "Missing gate connection of device at (100 200) on net b1\nMissing substrate connection of device at (100 200) on net VSS\n"
    append log "Missing terminal connection of device at (100 200) on net e1\nMissing terminal connection of device at (100 200) on net c1\n"
    append log $hbtterm $extra "EXTRACT_DONE vga_core rc\n"
    list [sg_t::write [file join $d $name.log] $log] $ext
}
proc sg_t::extlog_run {name hbtterm {extra ""}} {
    runscript layout/check_extlog.tcl {*}[sg_t::extlog $name $hbtterm $extra]
}
set sg_t::wired "HBTTERM 100 200 b b1 -> b1.t3 (label)\nHBTTERM 100 200 e e1 -> e1.t0 (label)\nHBTTERM 100 200 c c1 -> c1.t1 (extresist)\n"
test gate_extlog_hbt_wired_passes {
    # every terminal moved off its net's own node: passes, the substrate message counted as known
    lassign [sg_t::extlog_run wired $sg_t::wired] code out
    list [expr {$code == 0 && [string match "*0 error(s); HBT terminals: 2 on their label nodes, 1 on extresist's own, 0 other; 1 npn13g2 substrate*" $out]}] "exit $code: [lindex [split [string trim $out] \n] end]"
}
test gate_extlog_hbt_unwired_fails {
    # one terminal left on its net's own node (the old extraction's state), or its HBTTERM line missing, or the
    # old log without any HBTTERM line: each fails
    set res {}; set ok 1
    foreach {what tt} [list "base on its net's node" [string map {"b1.t3 (label)" "b1 (none)"} $sg_t::wired] \
                            "emitter line missing" [string map {"HBTTERM 100 200 e e1 -> e1.t0 (label)\n" ""} $sg_t::wired] \
                            "old log (no HBTTERM)" ""] {
        lassign [sg_t::extlog_run unwired $tt] code out
        if {$code != 1 || ![string match "*HBT terminal*" $out]} { set ok 0 }
        lappend res "$what: exit $code"
    }
    list $ok [join $res {; }]
}
test gate_extlog_not_hbt_fails {
    # a missing terminal of any other device is an error, whatever its kind
    lassign [sg_t::extlog_run nmos $sg_t::wired "Missing substrate connection of device at (500 600) on net VSS\n"] code out
    list [expr {$code == 1 && [string match "*(not an npn13g2)*" $out]}] "exit $code: [lindex [split [string trim $out] \n] 0]"
}
# A synthetic R+C netlist: one HBT, base wired to the net's own node `inb` through `r` ohm (0: the same node).
proc sg_t::hbtnet {name r} {
    set b [expr {$r == 0 ? "inb" : "inb.t1"}]
    set t ".subckt vga_core_rcflat inb c e VSS\n"
    if {$r != 0} { append t "R1 inb inb.n0 [expr {$r / 2.0}]\nR2 inb.n0 inb.t1 [expr {$r / 2.0}]\n" }
    append t "R3 c c.t0 2\nR4 e e.t0 3\nC1 inb VSS 1f\nX1 c.t0 $b e.t0 VSS npn13g2 we=70n le=0.9u\n.ends vga_core_rcflat\n"
    sg_t::write [file join $sg_t::dir hbtwire $name.spice] $t
}
test gate_hbt_wiring_base_on_label_fails {
    # the old netlist's state (base on the net's own node) fails; 2 ohm through two resistors in series passes
    lassign [runscript layout/hbt_wiring.tcl [sg_t::hbtnet old 0] -nets inb] c0 o0
    lassign [runscript layout/hbt_wiring.tcl [sg_t::hbtnet new 2] -nets inb] c1 o1
    set r [lindex [regexp -inline -line {^HBTWIRE X1\s+B inb\.t1\s+inb\s+(\S+)} $o1] 1]
    list [expr {$c0 == 1 && [string match "*on the net's own node*" $o0] && $c1 == 0 && $r eq "2.000"}] "on the label node: exit $c0; 2 ohm: exit $c1 (computed $r ohm)"
}
test gate_hbt_wiring_limit {
    # at the limit fails, just past it passes (-min), and a bad -min is one line
    lassign [runscript layout/hbt_wiring.tcl [sg_t::hbtnet at 1] -nets inb -min 1] c0 o0
    lassign [runscript layout/hbt_wiring.tcl [sg_t::hbtnet past 1.001] -nets inb -min 1] c1 o1
    lassign [runscript layout/hbt_wiring.tcl [sg_t::hbtnet past 1.001] -nets inb -min x] c2 o2
    lassign [runscript layout/hbt_wiring.tcl [sg_t::hbtnet past 1.001] -nets nosuchnet] c3 o3
    list [expr {$c0 == 1 && $c1 == 0 && $c2 == 2 && [llength [split [string trim $o2] \n]] == 1 && $c3 == 1}] \
        "1 ohm at -min 1: exit $c0; 1.001 ohm: exit $c1; -min x: exit $c2 ([string trim $o2]); no HBT on the nets: exit $c3"
}

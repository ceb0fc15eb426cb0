# Layout of the whole core (layout/layout.mk): Magic build, KLayout DRC (full deck minus density/fill), KLayout
# LVS with device parameters, guard ring and shields (on the core and on variants that must fail), extraction.

# Run make targets of this project; returns {exitcode output}.
proc make_out {args} {
    set rc [catch {exec make -C $::root --no-print-directory {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# The verdict lines come from layout/signoff.tcl (its gates are tested on synthetic runs in t_35).
test layout_core_magic_drc_area {
    lassign [make_out layout] code out
    set ::layout_built [expr {$code == 0}]
    set ok [expr {$code == 0 && [regexp -line {^AREA vga_core: PASS (.*)$} $out -> m]}]
    if {!$ok} { return [list 0 "exit $code: [lindex [split [string trim $out] \n] end]"] }
    list 1 "Magic DRC 0; area $m"
}

test layout_core_klayout_drc {
    lassign [make_out drc] code out
    set ok [regexp -line {^KLAYOUT-DRC vga_core: (PASS|FAIL) (.*)$} $out -> v m]
    list [expr {$code == 0 && $ok && $v eq "PASS"}] [expr {$ok ? "KLayout DRC (no density/fill, antenna on): $v $m" : "exit $code: [lindex [split [string trim $out] \n] end]"}]
}

test layout_core_klayout_lvs {
    lassign [make_out lvs] code out
    list [expr {$code == 0 && [regexp -line {^KLAYOUT-LVS vga_core: PASS} $out]}] [lindex [regexp -line -inline {^KLAYOUT-LVS.*$} $out] 0]
}

test layout_core_ring_and_shields {
    lassign [make_out ringcheck] code out
    set p [llength [regexp -all -line -inline {RINGCHECK .*PASS} $out]]
    list [expr {$code == 0 && $p >= 5}] "[lindex [regexp -line -inline {RINGCHECK PASS.*$} $out] 0]; $p passing lines (ring, vctrl, en, v1, v2)"
}

test layout_ringcheck_variants_fail {
    # the check itself must fail on a broken or missing ring and on a removed or floating shield (test cell)
    lassign [make_out ringcheck-test] code out
    list [expr {$code == 0 && [string match "*ringcheck-test: PASS*" $out]}] [lindex [regexp -line -inline {^ringcheck-test.*$} $out] 0]
}

test layout_core_extraction {
    lassign [make_out pex] code out
    set ok [regexp -line {^pex: (\d+) R, (\d+) C in R\+C; (\d+) C in C-only} $out -> nr nc ncc]
    list [expr {$code == 0 && $ok && $nr > 100 && $ncc > 100}] [expr {$ok ? "R+C: $nr R, $nc C; C-only: $ncc C" : "exit $code: [lindex [split [string trim $out] \n] end]"}]
}

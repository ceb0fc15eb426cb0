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

# The HBTs' own wiring in the R+C netlist (issue 13): every npn13g2 terminal (C, B, E) sits on its own node of its
# net's resistor network, at a resistance above zero from the net's label node, computed from the netlist
# (layout/hbt_wiring.tcl); the input pair's bases (inp, inn) and emitters (et) named.  The extraction before issue 13
# tied every HBT terminal to the label node: this test fails on it (R = 0, t_35 gate_hbt_wiring_*).
test layout_pex_hbt_wiring {
    set core [file join $::root build layout core]
    set net [file join $core vga_core_pex_rc.spice]
    if {![file isfile $net]} { return [list 0 "no $net: run make pex first"] }
    lassign [runscript layout/check_extlog.tcl [file join $core ext_rc.log] [file join $core vga_core_flat.ext]] cl ol
    lassign [runscript layout/hbt_wiring.tcl $net] code out
    lassign [runscript layout/hbt_wiring.tcl $net -nets {inp inn et}] cp op
    set pair {}
    foreach {t n k} {B inp 2 B inn 2 E et 4} {
        set rs [lmap {- r} [regexp -all -line -inline [format {^HBTWIRE \S+\s+%s \S+\s+%s\s+(\S+)$} $t $n] $op] {set r}]
        lappend pair "$t/$n [join $rs {, }] ohm"
        if {[llength $rs] != $k} { set cp 1 }
    }
    set last [lindex [split [string trim $out] \n] end]
    list [expr {$cl == 0 && $code == 0 && $cp == 0}] "check_extlog: [lindex [split [string trim $ol] \n] end]; $last; input pair [join $pair {; }]"
}

# Two extractions of the built core in folders whose paths differ in length (Magic orders its netlists by heap
# address; layout/magic_run.tcl makes that repeatable): the C-only and the final R+C pass (same anchor list) must
# give the bytes of the build's vga_core_c.spice / vga_core_rc.spice in both.
test layout_pex_repeatable {
    set core [file join $::root build layout core]
    foreach f {vga_core_c.spice vga_core_rc.spice rc_anchor.txt} {
        if {![file isfile $core/$f]} { return [list 0 "no $f: run make pex first"] }
    }
    set top [file join $::root build layout repeat]
    file delete -force $top
    set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set read {{f} {set fh [open $f rb]; set d [read $fh]; close $fh; return $d}}
    set bad {}
    foreach d [list $top/a $top/a_much_longer_folder_name] {
        file mkdir $d
        foreach f [glob -directory $core *.mag] { file copy $f $d }
        file copy $core/rc_anchor.txt $d
        foreach mode {c rc} {
            # the job variables exactly as the pex rule sets them (any other variable moves Magic's heap too)
            set ports [expr {$mode eq "rc" ? "TG_PEX_PORTS=@rc_anchor.txt" : ""}]
            set rc [catch {exec sh -c "cd '$d' && exec env PDK_ROOT='$pdkroot' PDK=ihp-sg13g2 TG_CELL=vga_core TG_MODE=$mode \
                $ports tclsh '$::root/layout/magic_run.tcl' magic '$::root/build/tech/ihp-sg13g2.magicrc' \
                '$::root/layout/extract.tcl' > ext_$mode.log 2>&1"} err]
            set out $d/vga_core_$mode.spice
            if {$rc || ![file isfile $out]} { lappend bad "[file tail $d] $mode: no netlist ($err)"; continue }
            if {[apply $read $out] ne [apply $read $core/vga_core_$mode.spice]} { lappend bad "[file tail $d] $mode differs" }
        }
    }
    file delete -force $top
    if {[llength $bad]} { return [list 0 [join $bad "; "]] }
    list 1 "C-only and R+C netlists byte-identical to the build's in 2 folders (path lengths [string length $top/a] and [string length $top/a_much_longer_folder_name])"
}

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
    # the core and each of its six block cells on its own (its own ring; its own control nets shielded)
    lassign [make_out ringcheck] code out
    set want {vga_core {ring vctrl en v1 v2} hcs {ring v1 v2} tas {ring} tis {ring} bias {ring en} lin {ring vctrl v1 v2} osloop {ring}}
    set bad {}; set n 0
    dict for {c items} $want {
        if {![regexp -line "^\\\[$c\\\] RINGCHECK PASS \\(0 failure" $out]} { lappend bad "$c: no PASS" }
        foreach it $items {
            set re [expr {$it eq "ring" ? "^\\\[$c\\\] RINGCHECK ring PASS" : "^\\\[$c\\\] RINGCHECK shield PASS: control net $it: "}]
            if {[regexp -line $re $out]} { incr n } else { lappend bad "$c $it" }
        }
    }
    set all [regexp -line {^RINGCHECK-ALL 7 of 7 cells pass} $out]
    list [expr {$code == 0 && $bad eq {} && $all}] [expr {$bad eq {} ? "7 cells, $n ring/shield verdicts PASS (core: ring, vctrl, en, v1, v2; each block its own ring and control nets)" : "exit $code; missing: [join $bad {, }]"}]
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

# ---- issue 13: emitter pitch and centroids of the matched HBT arrays (layout/check_emit.tcl), outline
# (layout/check_outline.tcl).  The make targets on the built core, then the gates of both analyses on synthetic
# inputs: just under the tolerance passes, just over fails, on each side.
test layout_core_emitcheck {
    lassign [make_out emitcheck] code out
    set arrays [regexp -all -line -inline {^EMITCHECK \S+ PASS.*$} $out]
    set ok [expr {$code == 0 && [regexp -line {^EMITCHECK PASS \((\d+) arrays} $out -> n] && $n == 5 && [llength $arrays] == 5}]
    list $ok [expr {$ok ? "5 arrays PASS: [join [lmap l $arrays {regsub {^EMITCHECK (\S+) PASS \(([^,]*), (\d+) units\): (column pitch [0-9.]+ designed, [0-9.]+ found).*centroid error max ([0-9.]+) um.*$} $l {\1 \3 units \4, centroid err \5}}] {; }]" : "exit $code: [lindex [split [string trim $out] \n] end]"}]
}

test layout_core_outline {
    lassign [make_out outlinecheck] code out
    set ok [expr {$code == 0 && [regexp -line {^OUTLINE vga_core PASS: (.*)$} $out -> m]}]
    list $ok [expr {$ok ? $m : "exit $code: [lindex [regexp -line -inline {^OUTLINE.*$} $out] 0][lindex [split [string trim $out] \n] end]"}]
}

namespace eval emit_t {}
# a child interpreter with a check script's procs (its command-line part does not run there)
proc emit_t::child {script} {
    set i [interp create]
    $i eval [list set argv0 none]
    $i eval [list source [file join $::root layout $script]]
    return $i
}
# the designed hcs and lin arrays, their units placed as designed at an arbitrary offset; unit `who` moved by dx dy
proc emit_t::found {i arr who dx dy} {
    set a [lsearch -inline -index 0 [lmap a [$i eval ec::plan] {list [dict get $a name] $a}] $arr]
    set a [lindex $a 1]
    set pts {}
    foreach u [dict get $a units] {
        set x [expr {123.456 + [lindex $u 4]}]; set y [expr {78.9 + [lindex $u 5]}]
        if {[lindex $u 0] eq $who} { set x [expr {$x + $dx}]; set y [expr {$y + $dy}] }
        lappend pts [list $x $y]
    }
    list $a $pts
}
# check_array of `arr` with unit `who` moved by each of the moves: {list of {ok line}}
proc emit_t::moves {arr who moves} {
    set i [emit_t::child check_emit.tcl]
    set out {}
    foreach {dx dy} $moves {
        lassign [emit_t::found $i $arr $who $dx $dy] a pts
        lappend out [$i eval [list ec::check_array $a $pts [$i eval set ec::tol]]]
    }
    interp delete $i
    return $out
}
test gate_emitcheck_move_under_tol_passes {
    # 0.002 um (tolerance 0.0025) left, right, down, up: one HCS unit and one unit of lin's two-row grid
    set bad {}
    foreach {arr who} {hcs Q1P_r0c1 lin QPA} {
        foreach r [emit_t::moves $arr $who {-0.002 0 0.002 0 0 -0.002 0 0.002}] {
            if {![lindex $r 0]} { lappend bad [lindex $r 1] }
        }
    }
    list [expr {$bad eq {}}] [expr {$bad eq {} ? "hcs Q1P_r0c1 and lin QPA moved 0.002 um each way: 8 of 8 PASS" : [join $bad "; "]}]
}
test gate_emitcheck_move_over_tol_fails {
    # 0.003 um each way: FAIL naming the array, the unit and the pitch found vs designed
    set bad {}; set n 0
    foreach {arr who} {hcs Q1P_r0c1 lin QPA} {
        foreach {dx dy} {-0.003 0 0.003 0 0 -0.003 0 0.003} r [emit_t::moves $arr $who {-0.003 0 0.003 0 0 -0.003 0 0.003}] {
            lassign $r ok line
            set want [expr {$dx != 0 ? "column pitch" : ($arr eq "lin" ? "row pitch" : "column pitch")}]
            if {!$ok && [string match "EMITCHECK $arr FAIL*unit *$who*$want*found vs*designed*" $line]} { incr n } else { lappend bad "$arr $who $dx,$dy: $line" }
        }
    }
    list [expr {$bad eq {}}] [expr {$bad eq {} ? "$n of 8 moves of 0.003 um FAIL naming array, unit and pitch found vs designed" : [join $bad "; "]}]
}
test gate_emitcheck_centroid_gate {
    # the centroid analysis alone (ec::centroid): the single-unit device Q2P 0.002 um off passes, 0.003 fails, each way
    set i [emit_t::child check_emit.tcl]
    set tol [$i eval set ec::tol]
    set res {}
    foreach {dx dy want} {0.002 0 1 -0.002 0 1 0 0.002 1 0 -0.002 1 0.003 0 0 -0.003 0 0 0 0.003 0 0 -0.003 0} {
        lassign [emit_t::found $i hcs Q2P_r0c3 $dx $dy] a pts
        lassign [$i eval [list ec::centroid $a $pts $tol]] worst msgs
        set ok [expr {![llength $msgs]}]
        if {$ok != $want || (!$ok && ![string match "device Q2P (1 unit): centroid*found vs*designed" [lindex $msgs 0]])} { lappend res "$dx,$dy: [expr {$ok ? "pass" : [lindex $msgs 0]}]" }
    }
    interp delete $i
    list [expr {$res eq {}}] [expr {$res eq {} ? "Q2P centroid 0.002 um off: PASS x4; 0.003 um off: FAIL x4 (tolerance $tol)" : [join $res "; "]}]
}
test gate_emitcheck_stretch_count {
    # every column pitch 0.002 um long (each under the tolerance): the pitches pass, the accumulated offset of the
    # outer single-unit devices (Q2P, Q3P: 0.003 um from where the array's position puts them) fails on the
    # centroid; a missing emitter window fails on the count.  (Emitter windows carry no names: units are matched
    # to the design by position; which device a unit is wired to is LVS's business.)
    set i [emit_t::child check_emit.tcl]
    set tol [$i eval set ec::tol]
    lassign [emit_t::found $i hcs none 0 0] a pts
    set st [lmap u [dict get $a units] p $pts {list [expr {[lindex $p 0] + 0.002*[lindex $u 3]}] [lindex $p 1]}]
    lassign [$i eval [list ec::check_array $a $st $tol]] ok1 l1
    lassign [$i eval [list ec::check_array $a [lrange $pts 1 end] $tol]] ok2 l2
    lassign [$i eval [list ec::check_array $a $pts $tol]] ok3 l3
    interp delete $i
    set good [expr {!$ok1 && [string match "*device Q2P*device Q3P*" $l1] && ![string match "*pitch to*" $l1] && ![string match "*device Q1P*" $l1] &&
                    !$ok2 && [string match "*9 emitter windows found in hcs, 10 designed*" $l2] && $ok3}]
    list $good [expr {$good ? "pitch 6.702 everywhere: pitches pass, centroids of Q2P/Q3P FAIL; 9 of 10 windows: FAIL; as designed: PASS" : "$l1 | $l2 | $l3"}]
}
test gate_emitcheck_bad_input {
    # a truncated dump and a file that is not a dump: one line naming what is wrong, exit 2
    set d [env::build emit_t]
    file mkdir $d
    set f1 [file join $d trunc.dump]; set fh [open $f1 w]; puts $fh "DUMP vga_core x.gds\nEMIT hcs 1.0 2.0 0.07 0.9\nEND 2"; close $fh
    set f2 [file join $d other.txt]; set fh [open $f2 w]; puts $fh "hello"; close $fh
    lassign [runscript layout/check_emit.tcl $f1] c1 o1
    lassign [runscript layout/check_emit.tcl $f2] c2 o2
    lassign [runscript layout/check_emit.tcl [file join $d missing.dump]] c3 o3
    set ok [expr {$c1 == 2 && [string match "error: *truncated*" $o1] && [llength [split [string trim $o1] \n]] == 1 &&
                  $c2 == 2 && [string match "error: *not a gds_dump.py dump*" $o2] && $c3 == 2 && [string match "error: *not readable*" $o3]}]
    list $ok [expr {$ok ? "truncated: '$o1'; not a dump: '$o2'; missing: exit 2" : "$c1 '$o1' | $c2 '$o2' | $c3 '$o3'"}]
}

# outline: the three agree within one database unit (0.005 um); 0.01 um off on any of them fails, each side
test gate_outline_tolerance {
    set i [emit_t::child check_outline.tcl]
    set tol [$i eval set ol::tol]
    set bb {0.0 0.0 265.13 179.36}
    set layers {14/0 {0.0 0.0 265.13 179.36}}
    set lef {0.0 0.0 265.13 179.36}
    set bad {}; set n 0
    # {what dw} cases: area width, LEF width, LEF origin x, GDS right edge; one grid step passes, 0.01 fails
    foreach {what d want} {area 0.005 1 area -0.005 1 area 0.01 0 area -0.01 0
                           lefw 0.005 1 lefw 0.01 0 lefw -0.01 0 lefx 0.01 0 lefx -0.01 0
                           gds 0.005 1 gds 0.01 0 gds -0.01 0 gdsy -0.01 0 none 0 1} {
        set A {265.13 179.36}; set L $lef; set B $bb
        switch $what {
            area { lset A 0 [expr {265.13 + $d}] }
            lefw { lset L 2 [expr {265.13 + $d}] }
            lefx { lset L 0 $d; lset L 2 [expr {265.13 + $d}] }
            gds  { lset B 2 [expr {265.13 + $d}] }
            gdsy { lset B 1 $d }
        }
        lassign [$i eval [list ol::compare $A [list views/vga_core.lef $L] $B $layers $tol]] ok msg
        if {$ok != $want} { lappend bad "$what $d: [expr {$ok ? "PASS" : $msg}]" } else { incr n }
    }
    interp delete $i
    list [expr {$bad eq {}}] [expr {$bad eq {} ? "$n of 14 cases as required: 0.005 um off passes, 0.01 um off (area row, LEF SIZE, LEF ORIGIN, GDS bbox; both signs) fails" : [join $bad "; "]}]
}

#!/usr/bin/env tclsh
# hcs_check.tcl -- the 2:1:1 HCS cell alone (xschem/hcs.sch, kit npn13G2, ideal sources only here in the bench):
# small-signal current gain G_I = (alpha1 + alpha2 - alpha3) versus V2 - V1, printed beside the hand analysis
# (analysis/model.tcl, model::hcs) and the paper's eq. (11) at the same points. Fails if simulation and hand
# analysis differ by more than TOL_DB wherever the gain is above FLOOR_DB (see the note printed with the table).
# The cell's common-mode node x (the Q2/Q3 collectors of both sides) is returned to the two outputs in equal halves
# by ideal current-controlled sources here (in the core: the return mirror of the bias block), so that each output
# carries the paper's eq. (8): I_in0 + G_I i_in. The bench also checks that DC output current stays I_in0 at every
# setting (the HCS cell's constant DC output) within DC_TOL.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib env.tcl]
source [file join $root scripts lib spec.tcl]
source [file join $root scripts lib netlist.tcl]
source [file join $root design sizes.tcl]
source [file join $root analysis char.tcl]
source [file join $root analysis model.tcl]

set DC_TOL 1e-3
env::main {
    env::kit
    spec::load
    # tolerance and judging floor from spec/ (hcs_tol, hcs_floor)
    set TOL_DB [spec::cond hcs_tol]
    set FLOOR_DB [spec::cond hcs_floor]
    set net [netlist::spice hcs]
    # own run folder per process (two checks at once must not share a deck or log); removed after a good run
    set dir [env::build hcs p[pid]]
    file delete -force $dir; file mkdir $dir
    set i0 [expr {$sz(i_tas)/2.0}]
    # V2 - V1 points (V): from full gain to deep attenuation
    set pts {}
    for {set k -4} {$k <= 24} {incr k} { lappend pts [expr {$k * 0.025}] }
    set d "* HCS cell bench: current gain versus V2-V1\n"
    # the typical corner (spec/: the first CI corner)
    lassign [lindex [spec::corners] 0] th - tr - tt
    append d ".lib cornerHBT.lib $th\n.lib cornerRES.lib $tr\n.option rshunt=1e12\n.temp $tt\n"
    append d ".include $net\n"
    append d "Xh inp inn v1 v2 outp outn x 0 hcs\n"
    append d "* ideal bench sources: the TAS currents (I0 + i, I0 - i), the bases, the TIS inputs, the return of x\n"
    append d "Vx vx x dc 0\nVxs vx 0 dc 2.4\nFxp outp 0 Vx 0.5\nFxn outn 0 Vx 0.5\n"
    append d "Iinp inp 0 dc $i0 ac 1\nIinn inn 0 dc $i0 ac 1 180\n"
    append d "Vv2 v2 0 dc 2.3\nVv1 v1 0 dc 2.3\n"
    append d "Voutp outp 0 dc 2.4\nVoutn outn 0 dc 2.4\n"
    append d ".control\nset noaskquit\nset num_threads=1\n"
    foreach dv $pts {
        append d "alter vv1 dc=[expr {2.3 - $dv}]\nop\nlet idc = (i(voutp) + i(voutn))/2\nlet idd = i(voutp) - i(voutn)\necho \"HCSDC $dv \$&idc \$&idd\"\nac lin 1 10e6 10e6\n"
        append d "let g = real((i(voutn) - i(voutp))/2)\nlet gq = imag((i(voutn) - i(voutp))/2)\n"
        append d "echo \"HCS $dv \$&g \$&gq\"\n"
    }
    append d ".endc\n.end\n"
    set fh [open [file join $dir hcs_cell.spice] w]; puts -nonewline $fh $d; close $fh
    set out [env::ngspice $dir hcs_cell.spice hcs_cell]
    # hand analysis at the same points (characterised re included through the external gm)
    set C [char::run [list [spec::cond temp_typ]]]
    set ::model::C $C
    array unset ::model::lawcache
    set fails 0; set n 0; set worst 0.0
    puts [format "%8s %12s %12s %12s %9s  %s" "V2-V1/mV" "G_I sim" "G_I hand" "G_I eq(11)" "diff/dB" ""]
    foreach row [env::rows $out HCS] {
        lassign $row dv gs gq
        if {![string is double -strict $gs]} { env::die "bench hcs_cell: no gain at V2-V1 = $dv" }
        set gh [lindex [model::hcs [spec::cond temp_typ] [expr {-$dv}]] 2]
        set g11 [model::eq11 [spec::cond temp_typ] $dv]
        set gsm [expr {hypot($gs,$gq)}]
        set diff [expr {[model::db $gsm] - [model::db $gh]}]
        set judged [expr {[model::db $gh] > $FLOOR_DB}]
        set tag ""
        if {$judged} {
            incr n
            set worst [expr {max($worst, abs($diff))}]
            if {abs($diff) > $TOL_DB} { incr fails; set tag FAIL }
        } else { set tag "(below floor, not judged)" }
        puts [format "%8.1f %12.5g %12.5g %12.5g %9.3f  %s" [expr {$dv*1e3}] $gsm $gh $g11 $diff $tag]
    }
    # constant DC output: each output's DC current equals I0 (the input's) at every setting
    # (its level is alpha_F I0: the base currents of the cell's HBTs, about 1/beta, leave through the bases)
    set dcs {}; set ddw 0.0
    foreach row [env::rows $out HCSDC] {
        lassign $row dv idc idd
        if {![string is double -strict $idc] || ![string is double -strict $idd]} { env::die "bench hcs_cell: no DC output current at V2-V1 = $dv" }
        lappend dcs [expr {abs($idc)}]
        set ddw [expr {max($ddw, abs($idd)/$i0)}]
    }
    if {[llength $dcs] < 10} { env::die "bench hcs_cell: DC output current at [llength $dcs] points only" }
    set lo [tcl::mathfunc::min {*}$dcs]; set hi [tcl::mathfunc::max {*}$dcs]
    set dcw [expr {max(($hi - $lo)/$i0, $ddw)}]
    puts [format "HCS check: DC output current per side %.2f..%.2f uA over every setting (I0 = %.0f uA): variation %.2e of I0, side difference %.1e (limit %.0e)" \
        [expr {$lo*1e6}] [expr {$hi*1e6}] [expr {$i0*1e6}] [expr {($hi - $lo)/$i0}] $ddw $DC_TOL]
    if {$dcw > $DC_TOL} { puts "HCS check: FAIL (the DC output current is not constant)"; incr fails }
    puts "HCS check: $n points judged, worst |sim - hand| = [format %.3f $worst] dB, tolerance $TOL_DB dB above $FLOOR_DB dB"
    if {$n < 10} { env::die "HCS check judged only $n points" }
    if {$fails} { puts "HCS check: FAIL ($fails points outside tolerance; run folder $dir)"; exit 1 }
    file delete -force $dir
    puts "HCS check: PASS"
}

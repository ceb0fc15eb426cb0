# Issue 13: the rules of our own layout checks on synthetic inputs, no layout run needed.
#  * the shield rule (layout/check_ring_shield.tcl, rc::check_shield): width, gap, coverage, same layer, a shield
#    drawn as touching strips, each just inside and just past its limit;
#  * the fold plan shared by the layout and the LVS reference (design/sizes.tcl ::sz::rfold, ::sz::rfold_len) and
#    layout/xs2lvs.tcl: a segment length from the schematic's card, never from the layout; bad input a one-line error.

namespace eval rule_t {}
# a child interpreter with check_ring_shield.tcl's procs (its command-line part does not run there)
proc rule_t::rc {} {
    set i [interp create]
    $i eval [list set argv0 none]
    $i eval [list source [file join $::root layout check_ring_shield.tcl]]
    return $i
}
# One horizontal control run on metal3, 0.3 um wide (y 10.0..10.3) from x 0 to 20, and VSS on metal3 as listed:
# `shields` = list of {x1 y1 x2 y2}. Returns {ok message} of rc::check_shield with the rule's own numbers.
proc rule_t::shield {shields {layer metal3}} {
    set i [rule_t::rc]
    set ctrl [dict create metal3 [list {0.0 10.0 20.0 10.3}]]
    set gnd [dict create $layer $shields]
    lassign [$i eval {list $rc::minlen $rc::maxgap $rc::minwidth}] ml mg mw
    set r [$i eval [list rc::check_shield $ctrl $gnd ctl $ml $mg $mw]]
    interp delete $i
    return $r
}
# a shield pair below and above the run: gap g (um), width w, covering x a..b
proc rule_t::pair {g w {a 0.0} {b 20.0}} {
    list [list $a [expr {10.0 - $g - $w}] $b [expr {10.0 - $g}]] [list $a [expr {10.3 + $g}] $b [expr {10.3 + $g + $w}]]
}

test gate_shield_rule_numbers {
    # the rule's numbers are the ones written in layout/README.md ("Shields") and not settable from outside
    set i [rule_t::rc]
    set got [$i eval {list $rc::minlen $rc::maxgap $rc::minwidth}]
    interp delete $i
    set fh [open [file join $::root layout README.md]]; set doc [read $fh]; close $fh
    set docok [expr {[regexp {\| shield \|[^\n]*at most 1 um from the run's edge, minimum width 0\.3 um} $doc] && [regexp {\| coverage \| 100 % of every checked run} $doc]}]
    set src [open [file join $::root layout check_ring_shield.tcl]]; set s [read $src]; close $src
    set envfree [expr {![string match *TG_SHIELD_* $s]}]
    list [expr {$got eq {2.0 1.0 0.3} && $docok && $envfree}] "minlen/maxgap/minwidth $got; in README: [expr {$docok ? yes : no}]; no TG_SHIELD_* override: [expr {$envfree ? yes : no}]"
}

test gate_shield_width {
    # 0.300 um wide passes, 0.295 fails as "thinner than"; two touching 0.15 um strips make one 0.3 um shield
    set r1 [rule_t::shield [rule_t::pair 0.4 0.300]]
    set r2 [rule_t::shield [rule_t::pair 0.4 0.295]]
    set strips [list {0 9.30 20 9.45} {0 9.45 20 9.60} {0 10.70 20 10.85} {0 10.85 20 11.00}]
    set r3 [rule_t::shield $strips]
    set ok [expr {[lindex $r1 0] && ![lindex $r2 0] && [string match "*thinner than 0.300 um over 20.000 um (0.295 um wide)*" [lindex $r2 1]] && [lindex $r3 0]}]
    list $ok "0.300: [lindex $r1 0]; 0.295: [lindex $r2 0] ([string range [lindex $r2 1] 0 110]); strips 2x0.15: [lindex $r3 0]"
}

test gate_shield_gap {
    # near edge 1.000 um away passes, 1.005 fails as "missing"; touching metal (gap 0) is no shield
    set r1 [rule_t::shield [rule_t::pair 1.000 0.4]]
    set r2 [rule_t::shield [rule_t::pair 1.005 0.4]]
    set r3 [rule_t::shield [rule_t::pair 0.0 0.4]]
    set ok [expr {[lindex $r1 0] && ![lindex $r2 0] && [string match "*shield missing over 20.000 um*" [lindex $r2 1]] && ![lindex $r3 0]}]
    list $ok "gap 1.000: [lindex $r1 0]; 1.005: [lindex $r2 0]; 0 (touching): [lindex $r3 0]"
}

test gate_shield_coverage {
    # 100 % of the run: a shield ending 0.005 um short fails, over 0.005 um; one ending exactly at the run's end passes
    set r1 [rule_t::shield [rule_t::pair 0.4 0.4 0.0 20.0]]
    set sh [rule_t::pair 0.4 0.4 0.0 20.0]
    lset sh 1 [list 0.0 10.7 19.995 11.1]
    set r2 [rule_t::shield $sh]
    # a 1 um hole in the middle of one side
    set sh3 [list [lindex $sh 0] {0 10.7 9.5 11.1} {10.5 10.7 20 11.1}]
    set r3 [rule_t::shield $sh3]
    set ok [expr {[lindex $r1 0] && ![lindex $r2 0] && [string match "*hi-side grounded shield missing over 0.005 um*" [lindex $r2 1]] \
        && ![lindex $r3 0] && [string match "*hi-side grounded shield missing over 1.000 um*" [lindex $r3 1]]}]
    list $ok "full: [lindex $r1 0]; 0.005 um short: [lindex $r2 0]; 1 um hole: [lindex $r3 0]"
}

test gate_shield_same_layer {
    # the same shields on metal2 (the run is on metal3) do not count; a run shorter than 2 um is not a line
    set r1 [rule_t::shield [rule_t::pair 0.4 0.4] metal2]
    set i [rule_t::rc]
    lassign [$i eval {list $rc::minlen $rc::maxgap $rc::minwidth}] ml mg mw
    set r2 [$i eval [list rc::check_shield [dict create metal3 [list {0 10 1.995 10.3}]] [dict create] ctl $ml $mg $mw]]
    interp delete $i
    set ok [expr {![lindex $r1 0] && ![lindex $r2 0] && [string match "*no run >= 2.0 um*" [lindex $r2 1]]}]
    list $ok "shields on another layer: [lindex $r1 0]; only a 1.995 um run: [lindex $r2 0] ([lindex $r2 1])"
}

# ---- the fold plan and the LVS reference
proc rule_t::sz {} {
    set i [interp create]
    $i eval [list source [file join $::root design sizes.tcl]]
    return $i
}
test gate_rfold_plan {
    # every folded resistor of the layout report (layout/README.md) as the plan gives it; n x ls within 0.1 % of the
    # single device (kit formula); a count that cannot meet 0.1 % and a count of 0 are errors
    set i [rule_t::sz]
    set bad {}
    foreach {kind w l lmax n ls} {rppd 0.5 103.115 12.5 10 10.065  rppd 0.5 97.035 12.5 8 11.890  rppd 0.5 91.195 18 6 14.970
                                  rppd 2.0 5.900 20 2 2.815} {
        set got [$i eval [list ::sz::rfold $kind $w $l $lmax]]
        if {$got ne [list $n $ls]} { lappend bad "$w x $l: $got (want $n $ls)" }
        set r1 [$i eval [list ::sz::res_r $kind [expr {$w*1e-6}] [expr {$l*1e-6}]]]
        set rn [expr {$n * [$i eval [list ::sz::res_r $kind [expr {$w*1e-6}] [expr {$ls*1e-6}]]]}]
        if {abs($rn - $r1) / $r1 > 1e-3} { lappend bad "$w x $l: value off [expr {($rn/$r1-1)*100}] %" }
    }
    # 400 ohm at w 2 um (bias RXP): 0.65 ohm per 5 nm step, an even count misses 0.1 %: one device
    set e1 [catch {$i eval {::sz::rfold_len rppd 2.0 [expr {[::sz::res_l rppd 400 2e-6]*1e6}] 2}} m1]
    set e0 [catch {$i eval {::sz::rfold_len rppd 0.5 50 0}} m0]
    interp delete $i
    set ok [expr {$bad eq {} && $e1 && [string match "*> 0.1 %*" $m1] && $e0 && [string match "*not a positive integer*" $m0]}]
    list $ok [expr {$ok ? "4 plans as laid out; a misfit count and a count of 0 refused" : "[join $bad {; }] | $m1 | $m0"}]
}

proc rule_t::xs2lvs {card series} {
    set d [file join $::root build tests xs2lvs]
    file delete -force $d; file mkdir $d
    set fh [open $d/in.spice w]
    puts $fh ".subckt lin P M VSS\n$card\n.ends"
    close $fh
    set fh [open $d/lin.series w]; puts $fh $series; close $fh
    lassign [runscript layout/xs2lvs.tcl $d/in.spice $d/out.spice $d/lin.series] code out
    set txt ""
    if {[file exists $d/out.spice]} { set fh [open $d/out.spice]; set txt [read $fh]; close $fh }
    list $code $out $txt
}
test gate_xs2lvs_from_schematic {
    # RVT in 10 segments: 103.115 um in the schematic gives 10 x 10.065 um; the same layout count with 50 um in the
    # schematic gives 10 x 4.755 um (a mismatch with the layout's 10.065 um segments); the layout's .series says no length
    set card {RRVT P M 5000 $SUB=VSS $[rppd] w=0.5e-6 l=LL b=0 m=1}
    lassign [rule_t::xs2lvs [string map {LL 103.115e-6} $card] "lin RVT 10"] c1 o1 t1
    lassign [rule_t::xs2lvs [string map {LL 50e-6} $card] "lin RVT 10"] c2 o2 t2
    set l1 [lsort -unique [regexp -all -inline {l=[0-9.]+e-6} $t1]]
    set l2 [lsort -unique [regexp -all -inline {l=[0-9.]+e-6} $t2]]
    set n1 [regexp -all -line {^RRVT_s\d+ } $t1]
    # bad input: the old 4-field line (a length from the layout) and a count the schematic cannot be folded into
    lassign [rule_t::xs2lvs [string map {LL 103.115e-6} $card] "lin RVT 10 10.065"] c3 o3
    lassign [rule_t::xs2lvs [string map {LL 0.6e-6} $card] "lin RVT 10"] c4 o4
    set ok [expr {$c1 == 0 && $n1 == 10 && $l1 eq "l=10.065e-6" && $c2 == 0 && $l2 eq "l=4.755e-6" \
        && $c3 == 2 && [llength [split [string trim $o3] \n]] == 1 && $c4 != 0 && [string match "*RVT*" $o4]}]
    list $ok "103.115 um: $n1 x [string range $l1 2 end]; 50 um: [string range $l2 2 end]; 4-field line: exit $c3 ([string trim $o3]); 0.6 um in 10: exit $c4"
}

#!/usr/bin/env tclsh
# spec_check.tcl -- run the benches over corners and hold every measured figure against spec/.
# Usage: tclsh scripts/spec_check.tcl ?--corners ci|typ|all? ?--report? ?--short?
#   ci:  typical, slow-hot and fast-cold (see below); all: the 405-corner cross product (make corners)
# Prints per row: brief figure, our limit, measured worst, its corner, margin, PASS/FAIL; rows whose bench does not
# exist yet print "not measured". A bench that does not converge is a FAIL with its name.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {env spec bench flat measure} { source [file join $root scripts lib $f.tcl] }
source [file join $root design sizes.tcl]
source [file join $root analysis model.tcl]

# The CI corners. Slow-hot: slow HBTs and MOS, high sheet resistance and capacitance at 125 C: the lowest fT and
# highest VT, so the least bandwidth and gain range, the highest VCE of the linearizer. Fast-cold: fast devices,
# low resistance at -40 C: the highest currents and VBE, the most forward-biased collectors.
set CORNERS(typ) {{hbt_typ mos_tt res_typ cap_typ 27}}
set CORNERS(ci)  {{hbt_typ mos_tt res_typ cap_typ 27} {hbt_wcs mos_ss res_wcs cap_wcs 125} {hbt_bcs mos_ff res_bcs cap_bcs -40}}
proc all_corners {} {
    set l {}
    foreach h $::env::corners(hbt) { foreach m $::env::corners(mos) { foreach r $::env::corners(res) {
        foreach c $::env::corners(cap) { foreach t {-40 27 125} { lappend l [list $h $m $r $c $t] } } } } }
    return $l
}

namespace eval chk {
    variable meas      ;# meas(row) -> list of {value corner}
    variable errors {}
}
proc chk::add {row v corner} { variable meas; lappend meas($row) [list $v $corner] }
proc chk::err {row msg} { variable errors; lappend errors [list $row $msg] }

# ---------------------------------------------------------------- figures from bench outputs
namespace eval fig {}
proc fig::nodes {out tag} {
    set d [dict create]
    set in 0
    foreach line [split $out \n] {
        if {[string match "BEGIN_NODES $tag*" $line]} { set in 1; continue }
        if {!$in} continue
        if {[string match "END_NODES*" $line]} break
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> k v]} { dict set d [string tolower $k] $v }
    }
    return $d
}
proc fig::hbt_extremes {nodes leaves} {
    set vce 0; set vcen ""; set vbc -9; set vbcn ""
    foreach lf $leaves {
        lassign $lf path n
        lassign $n c b e
        foreach x {c b e} { set v$x [expr {[set $x] eq "0" ? 0.0 : ([dict exists $nodes [set $x]] ? [dict get $nodes [set $x]] : "")}] }
        if {$vc eq "" || $vb eq "" || $ve eq ""} { error "node voltage missing for $path ($c $b $e)" }
        if {$vc - $ve > $vce} { set vce [expr {$vc-$ve}]; set vcen $path }
        if {$vb - $vc > $vbc} { set vbc [expr {$vb-$vc}]; set vbcn $path }
    }
    return [list $vce $vcen $vbc $vbcn]
}

proc run_corners {corners short} {
    set npts [expr {int([spec::cond vctrl_points])}]
    set cs [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts $npts f_mid 20e6]
    set jobs {}
    set ten 0.5e-6
    foreach c $corners {
        foreach {b tb} {op core ac_vctrl core noise core sparam sp ac_hpf core} {
            lappend jobs [list $b $c [bench::prepare $b $tb $c {} $cs]]
        }
        foreach {tag vc vin} [list max [spec::cond vctrl_max] [spec::cond vin_wake] min [spec::cond vctrl_min] [spec::cond vin_wake_min]] {
            set over [dict create t_en $ten vin_wake [expr {$vin/2.0}]]
            set cs2 [dict merge $cs [dict create vctrl_w $vc t_stop [expr {$ten + 3.5e-6}]]]
            lappend jobs [list tran_wake $c [bench::prepare tran_wake wake $c $over $cs2 $tag] $tag]
        }
    }
    set res [bench::run [lmap j $jobs {lindex $j 2}]]
    set leaves [flat::leaves [flat::parse [bench::netlist core]] npn13g2]
    if {[llength $leaves] < 30} { env::die "found only [llength $leaves] npn13G2 in the netlist" }
    foreach j $jobs {
        lassign $j b c dir tag
        set cn [env::corner_name $c]
        if {$tag ne ""} { append cn " [expr {$tag eq "max" ? "max gain" : "min gain"}]" }
        lassign [dict get $res $dir] st out note
        if {$note ne ""} { set cn "$cn ($note)" }
        if {$st ne "ok"} {
            foreach r [dict get {op {i_on i_off vce_max vbc_max} ac_vctrl {gain_range lin_err bw_min} noise noise_in sparam s11 ac_hpf f_hpf tran_wake {t_gain t_offset}} $b] {
                chk::err $r $out
            }
            continue
        }
        set v [env::values $out]
        switch $b {
            op {
                foreach {k r} {idd_on_max i_on idd_on_min i_on idd_off i_off} {
                    if {[dict exists $v res]} {}
                }
                foreach line [split $out \n] {
                    if {[regexp {^RES (\S+) (\S+)} $line -> k x]} { set R($k) $x }
                }
                foreach k {idd_on_max idd_on_min idd_off} {
                    if {![info exists R($k)] || ![string is double -strict $R($k)]} { chk::err i_on "bench op at $cn: no $k"; continue }
                }
                if {[info exists R(idd_on_max)] && [info exists R(idd_on_min)]} { chk::add i_on [expr {max($R(idd_on_max),$R(idd_on_min))}] $cn }
                if {[info exists R(idd_off)]} { chk::add i_off $R(idd_off) $cn }
                foreach tag {on_max on_mid on_min off} {
                    set nd [fig::nodes $out $tag]
                    if {[dict size $nd] == 0} { chk::err vce_max "bench op at $cn: no node voltages ($tag)"; continue }
                    lassign [fig::hbt_extremes $nd $leaves] vce vcen vbc vbcn
                    chk::add vce_max $vce "$cn $tag $vcen"
                    if {$tag ne "off"} { chk::add vbc_max $vbc "$cn $tag $vbcn" }
                }
                array unset R
            }
            ac_vctrl {
                set g {}; set bwmin 1e99; set nan 0
                foreach row [env::rows $out ROW] {
                    lassign $row vc gd bw
                    if {![env::num $gd]} { continue }
                    lappend g [list $vc $gd]
                    if {[env::num $bw] && $bw > 0} { set bwmin [expr {min($bwmin,$bw)}] } else { incr nan }
                }
                if {[llength $g] < 21} { chk::err gain_range "bench ac_vctrl at $cn: [llength $g] settings (< 21)"; continue }
                set gs [lmap p $g {lindex $p 1}]
                chk::add gain_range [expr {[tcl::mathfunc::max {*}$gs] - [tcl::mathfunc::min {*}$gs]}] $cn
                lassign [model::linwin $g 35.0] e lo hi
                if {$e > 1e8} { chk::err lin_err "bench ac_vctrl at $cn: no 35 dB window" } else { chk::add lin_err $e "$cn (VCTRL $lo..$hi)" }
                if {$nan} { chk::err bw_min "bench ac_vctrl at $cn: $nan settings without a -3 dB point below 10 GHz" } else { chk::add bw_min $bwmin $cn }
                set ::CURVES($cn) $g
            }
            noise {
                set en 0
                foreach row [env::rows $out ROW] {
                    lassign $row f e
                    if {![env::num $f] || ![env::num $e]} continue
                    if {$f >= 10e6 && $f <= 1e9} { set en [expr {max($en,$e)}] }
                }
                if {$en == 0} { chk::err noise_in "bench noise at $cn: no points" } else { chk::add noise_in $en $cn }
            }
            sparam {
                foreach line [split $out \n] { if {[regexp {^RES (\S+) (\S+)} $line -> k x]} { set R($k) $x } }
                if {![info exists R(s11_maxgain)] || ![info exists R(s11_mingain)]} { chk::err s11 "bench sparam at $cn: no S11" } else {
                    chk::add s11 [expr {max($R(s11_maxgain),$R(s11_mingain))}] $cn }
                array unset R
            }
            tran_wake {
                if {[catch {measure::wake [file join $dir wake.txt] $ten [spec::cond f_wake]} m]} { chk::err t_gain "bench tran_wake at $cn: $m"; chk::err t_offset "bench tran_wake at $cn: $m"; continue }
                lassign $m tg to af of
                chk::add t_gain $tg "$cn (final amplitude [format %.3g $af] V)"
                chk::add t_offset $to "$cn (final offset [format %.2g $of] V)"
            }
            ac_hpf {
                foreach line [split $out \n] { if {[regexp {^RES (\S+) (\S+)} $line -> k x]} { set R($k) $x } }
                if {![info exists R(fhp)] || ![env::num $R(fhp)]} { chk::err f_hpf "bench ac_hpf at $cn: no corner" } else { chk::add f_hpf $R(fhp) $cn }
                array unset R
            }
        }
    }
}

# worst value of a row: the one with the least margin
proc worst {row} {
    set best ""
    foreach p $::chk::meas($row) {
        lassign $p v c
        lassign [spec::judge $row $v] st m
        if {$best eq "" || $m < [lindex $best 2]} { set best [list $v $c $m $st] }
    }
    return $best
}

proc report {corners fname} {
    set lines {}
    set hdr [format "%-10s %-10s %-10s %-14s %-10s %-6s %s" row brief limit "measured" margin result "worst corner"]
    lappend lines $hdr
    set npass 0; set nfail 0; set nnot 0
    array set errs {}
    foreach e $::chk::errors { lappend errs([lindex $e 0]) [lindex $e 1] }
    foreach row $::spec::rows {
        set u [spec::get $row unit]; set f $::spec::units($u)
        set br "[spec::get $row brief_op][spec::get $row brief_value]"
        set li "[spec::get $row op][spec::get $row value]"
        if {[info exists errs($row)]} {
            lappend lines [format "%-10s %-10s %-10s %-14s %-10s %-6s %s" $row $br $li "no number" "" FAIL [lindex $errs($row) 0]]
            incr nfail; continue
        }
        if {![info exists ::chk::meas($row)]} {
            lappend lines [format "%-10s %-10s %-10s %-14s %-10s %-6s %s" $row $br $li "not measured" "" "--" "bench [spec::get $row bench] not run here"]
            incr nnot; continue
        }
        lassign [worst $row] v c m st
        lappend lines [format "%-10s %-10s %-10s %-14s %-10s %-6s %s" $row $br $li "[format %.4g [expr {$v/$f}]] $u" [format %+.3g $m] $st $c]
        if {$st eq "PASS"} { incr npass } else { incr nfail }
    }
    lappend lines "corners: [join [lmap c $corners {env::corner_name $c}] {, }]"
    lappend lines "rows: $npass pass, $nfail fail, $nnot not measured"
    return [list [join $lines \n] $nfail]
}

env::main {
    env::kit
    spec::load
    set mode ci; set write 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --corners { set mode [lindex $argv [incr i]] }
            --report { set write 1 }
            default { env::die "unknown option '[lindex $argv $i]'" }
        }
    }
    if {$mode eq "all"} { set corners [all_corners] } elseif {[info exists CORNERS($mode)]} { set corners $CORNERS($mode) } else {
        env::die "unknown corner set '$mode' (ci, typ, all)" }
    set t0 [clock seconds]
    run_corners $corners 0
    lassign [report $corners ""] txt nfail
    puts $txt
    puts "wall time [expr {[clock seconds]-$t0}] s"
    # gain curves for the plot and the hand-analysis comparison
    set fh [open [file join [env::build spec] curves.tsv] w]
    foreach cn [lsort [array names ::CURVES]] { foreach p $::CURVES($cn) { puts $fh "$cn\t[join $p \t]" } }
    close $fh
    if {$write} {
        set fh [open [file join $::env::root docs spec-report.md] w]
        puts $fh "# Specification report (generated by `make report`; do not edit)\n\n```\n$txt\n```"
        close $fh
    }
    exit [expr {$nfail ? 1 : 0}]
}

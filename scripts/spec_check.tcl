#!/usr/bin/env tclsh
# spec_check.tcl -- run the benches over corners and hold every measured figure against spec/.
# Usage: tclsh scripts/spec_check.tcl ?--corners ci|typ|<CI corner name>|all|none? ?--mc N|ci|long? ?--mc-wake N|ci|rc?
#        ?--area LOG? ?--benches LIST --partial? ?--plan? ?--report? (README.md lists every option)
#   ci:  spec/'s CI corner table (typical, slow-hot, fast-cold); all: the 405-corner cross product (make corners)
#   --plan: prepare every run folder (netlist, bench.inc with corner, temperature, parameters) and print
#           "PLAN <bench> <folder>" instead of simulating: tests/t_12_config.tcl holds what is prepared against spec/
#   A row not measured fails the run (exit 1) unless --partial says that part of the table is asked for.
# Prints per row: brief figure, our limit, measured worst, its corner, margin, PASS/FAIL; rows whose bench does not
# exist yet print "not measured". A bench that does not converge is a FAIL with its name.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {env spec bench flat measure} { source [file join $root scripts lib $f.tcl] }
source [file join $root design sizes.tcl]
source [file join $root analysis char.tcl]
source [file join $root analysis model.tcl]

# The CI corners are spec/'s table (spec::corners): typical, slow-hot and fast-cold. Slow-hot: slow HBTs and MOS,
# high sheet resistance and capacitance at 125 C: the lowest fT and highest VT, so the least bandwidth and gain
# range, the highest VCE of the linearizer. Fast-cold: fast devices, low resistance at -40 C: the highest currents
# and VBE, the most forward-biased collectors. The sets below are filled from spec/ once it is loaded (env::main).
proc corner_sets {} {
    set ::CORNERS(ci) [spec::corners]
    foreach n [spec::corner_names] { set ::CORNERS($n) [spec::corners $n] }
    set ::CORNERS(typ) [list [lindex [spec::corners] 0]]
}
# the brief's temperatures (spec/: temp_min, temp_typ, temp_max)
proc temps {} { lmap k {temp_min temp_typ temp_max} { expr {[spec::cond $k] == int([spec::cond $k]) ? int([spec::cond $k]) : [spec::cond $k]} } }
proc all_corners {} {
    set l {}
    foreach h $::env::corners(hbt) { foreach m $::env::corners(mos) { foreach r $::env::corners(res) {
        foreach c $::env::corners(cap) { foreach t [temps] { lappend l [list $h $m $r $c $t] } } } } }
    return $l
}

namespace eval chk {
    variable meas      ;# meas(row) -> list of {value corner}
    variable errors {}
}
# a figure that is not a finite number (nan, inf, text, nothing) is an error of its row, never a value that could
# be compared (spec::judge fails it too; the report prints the reason)
proc chk::add {row v corner} {
    variable meas
    if {![measure::finite $v]} { chk::err $row "no number ('$v') at $corner"; return }
    lappend meas($row) [list $v $corner]
}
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
# node voltages (not branch currents) outside lo..hi: "name=value ..." of the first few, or ""
proc fig::outside {nodes lo hi} {
    set bad {}
    dict for {k v} $nodes {
        if {[string match *#branch $k]} continue
        if {![string is double -strict $v]} { lappend bad "$k=$v"; continue }
        if {$v < $lo || $v > $hi} { lappend bad "$k=[format %.3g $v]" }
    }
    if {[llength $bad] > 3} { set bad [concat [lrange $bad 0 2] "... ([llength $bad] nodes)"] }
    return [join $bad " "]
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
# The gain curve of one run (corner or Monte Carlo sample): settings {{vctrl gmid} ...} (ngspice's gain at f_mid,
# in VCTRL order) and each setting's gain-versus-frequency curve (dict vctrl -> {{f g} ...}). The 3-dB bandwidth
# and the peaking of every setting come from measure::bw3 (the first falling crossing of gmid - 3 dB above f_mid).
# Returns {bwmin bw_vctrl peakmax peak_vctrl missing}: missing lists the settings without a bandwidth (no crossing
# below f_ac_stop, or no curve); bwmin is "" when any setting has none.
proc fig::bandwidths {g curves} {
    set fmid [spec::cond f_mid]
    set bwmin ""; set bwv ""; set pk ""; set pkv ""; set miss {}
    foreach p $g {
        set vc [lindex $p 0]
        set c [expr {[dict exists $curves $vc] ? [dict get $curves $vc] : {}}]
        lassign [measure::bw3 $c $fmid] bw peak
        if {$peak ne "" && ($pk eq "" || $peak > $pk)} { set pk $peak; set pkv $vc }
        if {$bw eq ""} { lappend miss $vc; continue }
        if {$bwmin eq "" || $bw < $bwmin} { set bwmin $bw; set bwv $vc }
    }
    if {[llength $miss]} { set bwmin "" }
    return [list $bwmin $bwv $pk $pkv $miss]
}

set BENCHES {op ac_vctrl noise sparam ac_hpf tran_wake}
proc run_corners {corners short} {
    set npts [expr {int([spec::cond vctrl_points])}]
    if {[info exists ::NPTS]} { set npts $::NPTS }
    set cs [dict merge [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts $npts] [measure::sweep_cs]]
    set jobs {}
    set ten [spec::cond t_en]
    foreach c $corners {
        foreach {b tb} {op core ac_vctrl core noise core sparam sp ac_hpf core} {
            if {$b ni $::BENCHES} continue
            lappend jobs [list $b $c [bench::prepare $b $tb $c {} $cs]]
        }
        if {"tran_wake" ni $::BENCHES} continue
        foreach {tag vc vin} [list max [spec::cond vctrl_max] [spec::cond vin_wake] min [spec::cond vctrl_min] [spec::cond vin_wake_min]] {
            set over [dict create t_en $ten vin_wake [expr {$vin/2.0}]]
            set cs2 [dict merge $cs [dict create vctrl_w $vc t_stop [expr {$ten + [spec::cond wake_span]}]]]
            lappend jobs [list tran_wake $c [bench::prepare tran_wake wake $c $over $cs2 $tag] $tag]
        }
    }
    if {$::PLAN} { foreach j $jobs { puts "PLAN [lindex $j 0] [lindex $j 2]" }; return }
    set res [bench::run [lmap j $jobs {lindex $j 2}]]
    # the HBTs of the netlist simulated: the schematic's, or those of the DUT netlist put in its place
    set src [bench::netlist core]
    if {$bench::dut ne ""} { foreach j $jobs { if {[lindex $j 0] eq "op"} { set src [file join [lindex $j 2] deck.spice]; break } } }
    set leaves [flat::leaves [flat::parse $src] npn13g2]
    if {[llength $leaves] < 30} { env::die "found only [llength $leaves] npn13G2 in the netlist" }
    foreach j $jobs {
        lassign $j b c dir tag
        set cn [env::corner_name $c]
        if {$tag ne ""} { append cn " [expr {$tag eq "max" ? "max gain" : "min gain"}]" }
        lassign [dict get $res $dir] st out note
        if {$note ne ""} { set cn "$cn ($note)" }
        if {$st ne "ok"} {
            foreach r [dict get {op {i_on i_off vce_max vbc_max} ac_vctrl {gain_range g_max lin_err bw_min} noise noise_in sparam s11 ac_hpf f_hpf tran_wake {t_gain t_offset}} $b] {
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
                foreach tag {on_max on_mid on_min off} {
                    set nd [fig::nodes $out $tag]
                    if {[dict size $nd] == 0} { chk::err vce_max "bench op at $cn: no node voltages ($tag)"; continue }
                    # a point ngspice calls converged can still be non-physical (a transient-op fallback that
                    # ended on nodes above VDD): every node voltage must lie within the rails +-0.5 V
                    set bad [fig::outside $nd -0.5 [expr {[spec::cond vdd] + 0.5}]]
                    if {$bad ne ""} {
                        set row [expr {$tag eq "off" ? "i_off" : "i_on"}]
                        chk::err $row "bench op at $cn: non-physical operating point ($tag): $bad"
                        chk::err vce_max "bench op at $cn: non-physical operating point ($tag): $bad"
                        if {$tag eq "off"} { unset -nocomplain R(idd_off) } else { unset -nocomplain R(idd_on_max) R(idd_on_min) }
                        continue
                    }
                    lassign [fig::hbt_extremes $nd $leaves] vce vcen vbc vbcn
                    chk::add vce_max $vce "$cn $tag $vcen"
                    if {$tag ne "off"} { chk::add vbc_max $vbc "$cn $tag $vbcn" }
                }
                if {[info exists R(idd_on_max)] && [info exists R(idd_on_min)]} { chk::add i_on [expr {max($R(idd_on_max),$R(idd_on_min))}] $cn }
                if {[info exists R(idd_off)]} { chk::add i_off $R(idd_off) $cn }
                array unset R
            }
            ac_vctrl {
                set g {}
                foreach row [env::rows $out ROW] {
                    lassign $row vc gd
                    if {![env::num $gd]} { continue }
                    lappend g [list $vc $gd]
                }
                if {[llength $g] != $npts} {
                    set m "bench ac_vctrl at $cn: [llength $g] of $npts VCTRL settings gave a gain (operating point not found at the others)"
                    foreach r {gain_range g_max lin_err bw_min} { chk::err $r $m }
                    continue
                }
                set gs [lmap p $g {lindex $p 1}]
                chk::add gain_range [expr {[tcl::mathfunc::max {*}$gs] - [tcl::mathfunc::min {*}$gs]}] $cn
                chk::add g_max [tcl::mathfunc::max {*}$gs] $cn
                set span [spec::cond lin_span]
                lassign [model::linwin $g $span] e lo hi
                if {$e > 1e8} { chk::err lin_err "bench ac_vctrl at $cn: no [format %g $span] dB window" } else { chk::add lin_err $e "$cn (VCTRL $lo..$hi)" }
                lassign [fig::bandwidths $g [measure::curves $out CURVE]] bwmin bwv pk pkv miss
                if {[llength $miss]} { chk::err bw_min "bench ac_vctrl at $cn: [llength $miss] settings without a -3 dB point below [format %g [spec::cond f_ac_stop]] Hz (VCTRL [join $miss {, }])" } else {
                    chk::add bw_min $bwmin "$cn (VCTRL $bwv; peaking [format %.2f $pk] dB at VCTRL $pkv)" }
                set ::CURVES($cn) $g
            }
            noise {
                lassign [measure::noise_max [env::rows $out ROW]] en why
                if {$en eq ""} { chk::err noise_in "bench noise at $cn: $why" } else { chk::add noise_in $en $cn }
            }
            sparam {
                foreach line [split $out \n] { if {[regexp {^RES (\S+) (\S+)} $line -> k x]} { set R($k) $x } }
                if {![info exists R(s11_maxgain)] || ![info exists R(s11_mingain)] || ![env::num $R(s11_maxgain)] || ![env::num $R(s11_mingain)]} { chk::err s11 "bench sparam at $cn: no S11 (operating point not found at min or max gain)" } else {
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
                set c [expr {[dict exists [set cv [measure::curves $out CURVE]] hpf] ? [dict get $cv hpf] : {}}]
                lassign [measure::hpf $c [spec::cond f_mid]] fhp
                if {$fhp eq ""} { chk::err f_hpf "bench ac_hpf at $cn: no corner (the gain does not fall 3 dB below its value at f_mid down to [format %g [spec::cond hpf_fmin]] Hz)" } else { chk::add f_hpf $fhp $cn }
            }
        }
    }
}

# ---------------------------------------------------------------- Monte Carlo (mismatch), typical corner, 27 C
# Seeds mc_seed0 .. mc_seed0+n-1 (spec condition) in chunks, one ngspice process per chunk. Figures per sample; the
# spec rows take the worst sample.
proc run_mc {n wake_n} {
    # the typical corner (first of spec/'s CI corners) with the kit's mismatch sections
    set c [concat [lindex [spec::corners] 0] mc]
    set sd0 [expr {int([spec::cond mc_seed0])}]
    set npts [expr {int([spec::cond vctrl_points])}]
    if {[info exists ::MC_NPTS]} { set npts $::MC_NPTS }
    set jobsn [expr {[info exists ::env(BENCH_JOBS)] ? $::env(BENCH_JOBS) : [exec nproc]}]
    set chunks [expr {min($n, 2*$jobsn)}]
    set dirs {}
    for {set k 0} {$k < $chunks} {incr k} {
        set s0 [expr {$sd0 + $k*$n/$chunks}]; set s1 [expr {$sd0 - 1 + ($k+1)*$n/$chunks}]
        if {$s1 < $s0} continue
        set cs [dict merge [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts $npts seed0 $s0 seed1 $s1] [measure::sweep_cs]]
        lappend dirs [bench::prepare mc core $c {} $cs "s$s0"]
    }
    set wdirs {}
    set ten [spec::cond t_en]
    if {$wake_n > 0} {
        set wchunks [expr {min($wake_n, 2*$jobsn)}]
        for {set k 0} {$k < $wchunks} {incr k} {
            set s0 [expr {$sd0 + $k*$wake_n/$wchunks}]; set s1 [expr {$sd0 - 1 + ($k+1)*$wake_n/$wchunks}]
            if {$s1 < $s0} continue
            set cs [dict create vctrl_w [spec::cond vctrl_max] t_stop [expr {$ten + [spec::cond wake_span]}] seed0 $s0 seed1 $s1]
            lappend wdirs [bench::prepare mc_wake wake $c [dict create t_en $ten vin_wake [expr {[spec::cond vin_wake]/2.0}]] $cs "s$s0"]
        }
    }
    if {$::PLAN} { foreach d $dirs { puts "PLAN mc $d" }; foreach d $wdirs { puts "PLAN mc_wake $d" }; return }
    set res [bench::run [concat $dirs $wdirs]]
    set vos {}; set seeds {}
    array set curve {}
    set fcurves [dict create]
    foreach d $dirs {
        lassign [dict get $res $d] st out
        if {$st ne "ok"} { foreach r {vos_out gain_range lin_err bw_min} { chk::err $r "MC: $out" }; return }
        foreach line [split $out \n] {
            if {[regexp {^MCOS (\S+) (\S+)} $line -> sd v] && [env::num $v]} { lappend vos [list [expr {int($sd)}] $v] }
            if {[regexp {^MCROW (\S+) (\S+) (\S+)\s*$} $line -> sd vc g]} { lappend curve([expr {int($sd)}]) [list $vc $g] }
        }
        # each sample's gain-versus-frequency curves: dict "seed vctrl" -> {{f g} ...}
        dict for {k v} [measure::curves $out MCCURVE 2] { dict set fcurves "[expr {int([lindex $k 0])}] [lindex $k 1]" $v }
    }
    if {$npts > 0 && [llength [array names curve]] != $n} { foreach r {gain_range g_max lin_err bw_min} { chk::err $r "MC: [llength [array names curve]] of $n samples produced a gain curve" } }
    if {[llength $vos] != $n} { chk::err vos_out "MC: [llength $vos] of $n samples produced an offset"; return }
    # mismatch must be active: the samples must differ
    set distinct [llength [lsort -unique -real [lmap p $vos {format %.6g [lindex $p 1]}]]]
    set ::MC(distinct) $distinct
    if {$distinct < $n/2} { chk::err vos_out "MC: only $distinct distinct offsets in $n samples: mismatch not active" }
    # vos_out: the largest absolute offset over the samples (measure::vos)
    lassign [measure::vos $vos] vmax smax mean sig
    set ::MC(vos) [list $mean $sig $vmax $smax]
    chk::add vos_out $vmax "MC $n samples, seed $smax (mean [format %.2f [expr {$mean*1e3}]] mV, sigma [format %.2f [expr {$sig*1e3}]] mV, mean+3sigma [format %.2f [expr {(abs($mean)+3*$sig)*1e3}]] mV)"
    set mid {}
    foreach sd [lsort -integer [array names curve]] {
        set g {}
        foreach r $curve($sd) { lassign $r vc gd; if {![env::num $gd]} continue; lappend g [list $vc $gd] }
        if {[llength $g] != $npts} {
            foreach r {gain_range g_max lin_err bw_min} { chk::err $r "MC seed $sd: [llength $g] of $npts VCTRL settings gave a gain (operating point not found at the others)" }
            continue
        }
        set gs [lmap p $g {lindex $p 1}]
        chk::add gain_range [expr {[tcl::mathfunc::max {*}$gs] - [tcl::mathfunc::min {*}$gs]}] "MC seed $sd"
        chk::add g_max [tcl::mathfunc::max {*}$gs] "MC seed $sd"
        set span [spec::cond lin_span]
        lassign [model::linwin $g $span] e lo hi
        if {$e > 1e8} { chk::err lin_err "MC seed $sd: no [format %g $span] dB window" } else { chk::add lin_err $e "MC seed $sd (VCTRL $lo..$hi)" }
        set cv [dict create]
        foreach p $g { set key "$sd [lindex $p 0]"; if {[dict exists $fcurves $key]} { dict set cv [lindex $p 0] [dict get $fcurves $key] } }
        lassign [fig::bandwidths $g $cv] bwmin bwv pk pkv miss
        if {[llength $miss]} { chk::err bw_min "MC seed $sd: [llength $miss] settings without a -3 dB point below [format %g [spec::cond f_ac_stop]] Hz (VCTRL [join $miss {, }])" } else {
            chk::add bw_min $bwmin "MC seed $sd (VCTRL $bwv; peaking [format %.2f $pk] dB at VCTRL $pkv)" }
        lappend mid [lindex $g [expr {[llength $g]/2}] 1]
        set ::MCCURVES($sd) $g
        lappend ::MC(samples) [list $sd [expr {[tcl::mathfunc::max {*}$gs] - [tcl::mathfunc::min {*}$gs]}] $e $bwmin]
    }
    if {[llength $mid] > 1} {
        set m [expr {[tcl::mathfunc::max {*}$mid] - [tcl::mathfunc::min {*}$mid]}]
        set ::MC(midspread) $m
    }
    set nwake 0
    foreach d $wdirs {
        lassign [dict get $res $d] st out
        if {$st ne "ok"} { chk::err t_gain "MC wake: $out"; chk::err t_offset "MC wake: $out"; continue }
        foreach f [glob -nocomplain -directory $d wake_*] {
            if {![regexp {wake_([0-9]+)$} $f -> sd]} continue
            incr nwake
            if {[catch {measure::wake $f $ten [spec::cond f_wake]} m]} { chk::err t_gain "MC wake seed $sd: $m"; continue }
            lassign $m tg to af of
            chk::add t_gain $tg "MC seed [expr {int($sd)}] max gain"
            chk::add t_offset $to "MC seed [expr {int($sd)}] max gain (final offset [format %.2g $of] V)"
            lappend ::MC(wake) [list $sd $tg $to]
        }
    }
    # every wake-up sample must have left its waveform: a missing file is a failure, not a skipped sample
    if {$wake_n > 0 && $nwake != $wake_n} {
        chk::err t_gain "MC wake: $nwake of $wake_n samples wrote a waveform"; chk::err t_offset "MC wake: $nwake of $wake_n samples wrote a waveform"
    }
}

# The hand analysis (analysis/model.tcl, device data characterised from the kit at the same run) beside the
# simulated gain curves at the same VCTRL settings: typical corner against 27 C, slow-hot against 125 C and
# fast-cold against -40 C (the hand analysis takes the typical models at every temperature: the corners' process
# part is the simulation's alone). Empty when no gain curve was run.
proc hand_table {} {
    set cs {}
    foreach c [spec::corners] { lappend cs [env::corner_name $c] [lindex $c 4] }
    set have {}
    foreach {cn t} $cs { if {[info exists ::CURVES($cn)]} { lappend have $cn $t } }
    if {![llength $have]} { return "" }
    # (27 C always: the model scales the resistors from their 27 C values)
    set temps [lsort -unique -integer [concat 27 [dict values $have]]]
    if {[catch {char::run $temps} C]} { return "hand analysis beside simulation: characterisation failed: [lindex [split $C \n] 0]" }
    set ::model::C $C
    array unset ::model::lawcache
    set hdr "VCTRL/V "
    dict for {cn t} $have { append hdr [format " | %-22s" "hand $t C / sim $cn"] }
    set lines [list "Gain (dB) at f_mid, hand analysis beside simulation (the same VCTRL settings):" $hdr]
    set first [lindex [dict keys $have] 0]
    set worst [dict create]
    foreach p $::CURVES($first) {
        set v [lindex $p 0]
        set line [format "%-7.3f " $v]
        dict for {cn t} $have {
            set gs ""
            foreach q $::CURVES($cn) { if {abs([lindex $q 0] - $v) < 1e-6} { set gs [lindex $q 1] } }
            set gh [dict get [model::point $C $t $v] gdb]
            append line [format " | %7.2f %7s %6s" $gh [expr {$gs eq "" ? "-" : [format %.2f $gs]}] [expr {$gs eq "" ? "" : [format %+.1f [expr {$gs - $gh}]]}]]
        }
        lappend lines $line
    }
    lappend lines "(columns per corner: hand, simulated, simulated minus hand; the hand's knee at maximum gain is sharper than the circuit's: the control pair's tail is taken as linear with rounded corners)"
    return [join $lines \n]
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
    return [list [join $lines \n] $nfail $nnot]
}

env::main {
    env::kit
    spec::load
    corner_sets
    set mode ci; set write 0; set mcn 0; set mcw 0; set partial 0; set ::PLAN 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --corners { set mode [lindex $argv [incr i]] }
            --report { set write 1 }
            --partial { set partial 1 }
            --plan { set ::PLAN 1 }
            --benches { set ::BENCHES [lindex $argv [incr i]]; set ::BENCHES_SET 1
                foreach b $::BENCHES { if {$b ni {op ac_vctrl noise sparam ac_hpf tran_wake}} { env::die "unknown bench '$b' (op ac_vctrl noise sparam ac_hpf tran_wake)" } } }
            --mc-npts { set ::MC_NPTS [lindex $argv [incr i]]; if {![string is integer -strict $::MC_NPTS] || ($::MC_NPTS != 0 && $::MC_NPTS < 5)} { env::die "--mc-npts needs 0 (offset only) or an integer >= 5" } }
            --npts { set ::NPTS [lindex $argv [incr i]]; if {![string is integer -strict $::NPTS] || $::NPTS < 5} { env::die "--npts needs an integer >= 5" } }
            --dut { set d [lindex $argv [incr i]]
                switch -- $d {
                    sch {}
                    c  { set bench::dut [file join $::env::root build layout core vga_core_pex_c.spice]; set bench::tag pex_c }
                    rc { set bench::dut [file join $::env::root build layout core vga_core_pex_rc.spice]; set bench::tag pex_rc }
                    default { set bench::dut [file normalize $d]; set bench::tag dut_[file rootname [file tail $d]] }
                }
                if {$bench::dut ne "" && ![file readable $bench::dut]} { env::die "DUT netlist $bench::dut not found (make pex first)" } }
            --tag { set bench::tag [lindex $argv [incr i]] }
            --mc-classes { set bench::mc_classes [lindex $argv [incr i]]
                foreach cl $bench::mc_classes { if {$cl ni {hbt mos res cap}} { env::die "--mc-classes: unknown device class '$cl' (hbt mos res cap)" } }
                if {![llength $bench::mc_classes]} { env::die "--mc-classes needs at least one of hbt mos res cap" } }
            --area { set areafile [lindex $argv [incr i]] }
            --mc { set mcn [lindex $argv [incr i]]
                if {$mcn eq "ci"} { set mcn [expr {int([spec::cond mc_samples_ci])}] } elseif {$mcn eq "long"} { set mcn [expr {int([spec::cond mc_samples_long])}] }
                if {![string is integer -strict $mcn] || $mcn < 2} { env::die "--mc needs a sample count >= 2" } }
            --mc-wake { set mcw [lindex $argv [incr i]]
                if {$mcw in {ci rc long}} { set mcw [expr {int([spec::cond mc_wake_$mcw])}] }
                if {![string is integer -strict $mcw] || $mcw < 0} { env::die "--mc-wake needs a sample count (or ci, rc: spec/'s mc_wake_ci, mc_wake_rc)" } }
            default { env::die "unknown option '[lindex $argv $i]'" }
        }
    }
    if {$mode eq "all"} { set corners [all_corners] } elseif {$mode eq "none"} { set corners {} } elseif {[info exists CORNERS($mode)]} { set corners $CORNERS($mode) } else {
        env::die "unknown corner set '$mode' (ci, typ, [join [spec::corner_names] {, }], all, none)" }
    if {$partial == 0 && [info exists ::BENCHES_SET]} { env::die "--benches runs part of the table: add --partial (the rows of the other benches are then not measured, and not a failure)" }
    set t0 [clock seconds]
    if {$mode ne "none"} { run_corners $corners 0 }
    if {$mcn > 0} { run_mc $mcn $mcw }
    if {$::PLAN} { exit 0 }
    # core area from the layout's bounding box (Magic's log of the core build: "CORE-AREA ... mm2=X")
    if {[info exists areafile]} {
        if {![file readable $areafile]} { chk::err area "layout log $areafile not found" } else {
            set fh [open $areafile]; set t [read $fh]; close $fh
            if {[regexp -line {^CORE-AREA .* = ([0-9.]+) mm2} $t -> a]} {
                chk::add area [expr {$a*1e-6}] "layout bounding box"
            } else { chk::err area "no CORE-AREA line in $areafile" }
        }
    }
    lassign [report $corners ""] txt nfail nnot
    if {[catch {hand_table} ht]} { set ht "hand analysis beside simulation: failed: [lindex [split $ht \n] 0]" }
    if {$ht ne ""} { append txt "\n\n$ht" }
    puts $txt
    if {[info exists ::MC(vos)]} {
        lassign $::MC(vos) mean sig vmax smax
        puts [format "Monte Carlo: %d samples, %d distinct offsets; offset mean %.2f mV sigma %.2f mV max|Vos| %.2f mV (seed %s), mean+3sigma %.2f mV" \
            $mcn $::MC(distinct) [expr {$mean*1e3}] [expr {$sig*1e3}] [expr {$vmax*1e3}] $smax [expr {(abs($mean)+3*$sig)*1e3}]]
        if {[info exists ::MC(midspread)]} { puts [format "Monte Carlo: gain spread at mid control (max - min over samples): %.2f dB" $::MC(midspread)] }
        # yield per row over the samples
        set ok_r 0; set ok_l 0; set ok_b 0; set ns 0
        foreach smp [expr {[info exists ::MC(samples)] ? $::MC(samples) : {}}] { lassign $smp sd r e b; incr ns; if {[lindex [spec::judge gain_range $r] 0] eq "PASS"} {incr ok_r}; if {[lindex [spec::judge lin_err $e] 0] eq "PASS"} {incr ok_l}; if {[lindex [spec::judge bw_min $b] 0] eq "PASS"} {incr ok_b} }
        if {$ns} { puts "Monte Carlo yield: gain_range $ok_r/$ns, lin_err $ok_l/$ns, bw_min $ok_b/$ns" }
    }
    puts "wall time [expr {[clock seconds]-$t0}] s"
    # machine-readable rows: row status value(SI) corner
    set tg [expr {$bench::tag eq "" ? "sch" : $bench::tag}]
    set fh [open [file join [env::build spec] rows_$tg.tsv] w]
    array set errs {}
    foreach e $::chk::errors { lappend errs([lindex $e 0]) [lindex $e 1] }
    foreach row $::spec::rows {
        if {[info exists errs($row)]} { puts $fh "$row\tFAIL\t\t[lindex $errs($row) 0]"; continue }
        if {![info exists ::chk::meas($row)]} { puts $fh "$row\tNOTMEASURED\t\t"; continue }
        lassign [worst $row] v c m st
        puts $fh "$row\t$st\t$v\t$c"
    }
    close $fh
    # gain curves for the plot and the hand-analysis comparison
    set fh [open [file join [env::build spec] curves_[expr {$bench::tag eq "" ? "sch" : $bench::tag}].tsv] w]
    foreach cn [lsort [array names ::CURVES]] { foreach p $::CURVES($cn) { puts $fh "$cn\t[join $p \t]" } }
    close $fh
    set fh [open [file join [env::build spec] mccurves_$tg.tsv] w]
    foreach sd [lsort -integer [array names ::MCCURVES]] { foreach p $::MCCURVES($sd) { puts $fh "$sd\t[join $p \t]" } }
    close $fh
    if {$write} {
        set fh [open [file join $::env::root docs spec-report.md] w]
        puts $fh "# Specification report (generated by `make report`; do not edit)\n\n```\n$txt\n```"
        close $fh
    }
    # a row without a number fails the run unless --partial asked for part of the table
    if {$nnot && !$partial} { puts "error: $nnot row(s) not measured (give the benches, --mc and --area that measure them, or --partial)" }
    exit [expr {($nfail || ($nnot && !$partial)) ? 1 : 0}]
}

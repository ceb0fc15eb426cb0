#!/usr/bin/env tclsh
# cace_post.tcl -- figures of one CACE run from the ROW/RES/CURVE lines that the project's control scripts
# (bench/*.ctl) print, computed as scripts/spec_check.tcl computes them, by the same procs (linear-in-dB error:
# analysis/model.tcl model::linwin over the spec's lin_span; 3-dB bandwidth, high-pass corner and noise band:
# scripts/lib/measure.tcl), with the spec's test conditions.
# Called by cace/scripts/thistle_post.py (CACE's script hook) once per condition set.
#
#   tclsh scripts/cace_post.tcl BENCH RUNDIR ?RUNDIR...? ?name=value ...?
#     RUNDIR   a CACE run folder (holds ngspice_stdout.out and the run's netlist); several for collated MC runs
#     name=value  the run's CACE conditions (vctrl_points is used to check that every setting gave a number)
# Output, one line per result, values in SI units: `RESULT name v1 ?v2 ...?`. A missing or non-numeric figure is
# an error (exit 1, the reason on stderr), never a number that could pass.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {env flat measure} { source [file join $root scripts lib $f.tcl] }
source [file join $root analysis model.tcl]
# the generator's procs (spec reader, selft=0 edit of a DUT netlist); its command line runs only when it is the script
source [file join $root scripts cace_gen.tcl]

proc die {msg} { puts stderr "cace_post: $msg"; exit 1 }
set ::lines {}
proc out {name args} { puts "RESULT $name [join $args { }]"; lappend ::lines "RESULT $name [join $args { }]" }
proc num {x} { string is double -strict $x }
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# RES name value lines -> dict
proc res {txt} {
    set d [dict create]
    foreach line [split $txt \n] { if {[regexp {^RES (\S+) (\S+)} $line -> k v]} { dict set d $k $v } }
    return $d
}
proc need {d k bench} {
    if {![dict exists $d $k] || ![num [dict get $d $k]]} { die "bench $bench: no number for $k" }
    return [dict get $d $k]
}

# node voltages printed between BEGIN_NODES tag / END_NODES (as scripts/spec_check.tcl fig::nodes)
proc nodes {txt tag} {
    set d [dict create]; set in 0
    foreach line [split $txt \n] {
        if {[string match "BEGIN_NODES $tag*" $line]} { set in 1; continue }
        if {!$in} continue
        if {[string match "END_NODES*" $line]} break
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> k v]} { dict set d [string tolower $k] $v }
    }
    return $d
}
proc hbt_extremes {nd leaves} {
    set vce 0; set vbc -9
    foreach lf $leaves {
        lassign $lf path n
        foreach x {c b e} t $n {
            if {$t eq "0"} { set v$x 0.0 } elseif {[dict exists $nd $t]} { set v$x [dict get $nd $t] } else { die "node voltage missing for $path ($t)" }
        }
        set vce [expr {max($vce, $vc - $ve)}]
        set vbc [expr {max($vbc, $vb - $vc)}]
    }
    return [list $vce $vbc]
}

# the npn13G2 of the run's netlist: the run netlist (top-level xdut) plus the DUT netlist it includes
proc leaves {dir} {
    set net [lindex [glob -nocomplain -directory $dir cace_*.spice] 0]
    if {$net eq ""} { die "no netlist in $dir" }
    set t [readf $net]
    set all $t
    foreach line [split $t \n] {
        if {[regexp -nocase {^\.include\s+(\S+\.spice)\s*$} $line -> f] && [file exists $f]} { append all \n [readf $f] }
    }
    set tmp [file join $dir flat_all.spice]
    set fh [open $tmp w]; puts $fh $all; close $fh
    set l [flat::leaves [flat::parse $tmp] npn13g2]
    file delete $tmp
    # the same floor as scripts/spec_check.tcl: a netlist without its HBTs cannot give VCE/VBC figures
    if {[llength $l] < 30} { die "found only [llength $l] npn13G2 in the netlist of $dir" }
    return $l
}

set bench [lindex $argv 0]
set dirs {}; set cond [dict create]
foreach a [lrange $argv 1 end] {
    if {[regexp {^([A-Za-z_]+)=(.*)$} $a -> k v]} { dict set cond $k $v } else { lappend dirs [file normalize $a] }
}
if {$bench eq "" || [llength $dirs] == 0} { die "usage: cace_post.tcl BENCH RUNDIR ?RUNDIR...? ?name=value ...?" }
# ngspice's output of one run folder. Like bench::run (scripts/lib/bench.tcl), a run that did not converge or whose
# ROW/RES lines carry nan is run once more with the npn13G2 self-heating network off (selft=0 on every instance of
# the DUT netlist, a copy in the run folder); its result carries the note "self-heating off" on stderr.
# The patterns are bench::run's (scripts/lib/bench.tcl): a failed gmin or source stepping that ngspice then rescues
# with its transient operating point ("Transient op finished successfully") is a converged run.
set fails {{Unable to find definition of model} {Timestep too small} {no convergence} {simulation\(s\) aborted}
           {Could not find include file} {Error on line} {Transient op failed}}
proc failed {out err} {
    # a control script that retries failed points itself (SELFCHECK, bench/*.ctl) leaves its first attempts'
    # convergence errors in stderr; its figures decide (a point that failed every attempt prints nan)
    set pats $::fails
    if {[regexp -line {^SELFCHECK} $out]} { set pats {{Unable to find definition of model} {Could not find include file} {Error on line}} }
    foreach pat $pats { if {[regexp -line -- $pat "$out\n$err"]} { return 1 } }
    regexp -line {^(ROW|RES) .*\mnan\M} $out
}
proc write_nosh {d} {
    set net [lindex [glob -nocomplain -directory $d cace_*.spice] 0]
    set t [readf $net]
    if {![regexp -line -nocase {^\.include\s+(\S+/netlist/\S+\.spice)\s*$} $t -> dut]} { die "no DUT .include in $net" }
    set dt [readf $dut]
    regsub -all -line {^(X\S+ .* npn13G2 Nx=\S+)} $dt {\1 selft=0} dt
    set fh [open [file join $d dut_nosh.spice] w]; puts -nonewline $fh $dt; close $fh
    set t [string map [list $dut [file join $d dut_nosh.spice]] $t]
    set fh [open [file join $d deck_nosh.spice] w]; puts -nonewline $fh $t; close $fh
}
proc run_nosh {d} {
    if {![file exists [file join $d deck_nosh.log]]} {
        write_nosh $d
        set here [pwd]; cd $d
        catch {exec env OMP_NUM_THREADS=1 ngspice -b deck_nosh.spice > deck_nosh.log 2> deck_nosh.err}
        cd $here
    }
    return [list [readf [file join $d deck_nosh.log]] [readf [file join $d deck_nosh.err]]]
}
# a run whose deck already includes the selft=0 copy of the DUT (scripts/cace_gen.tcl cacegen::selft0) is not
# rerun; the copy must be CACE's own capture with selft=0 added, nothing else
proc selft0_deck {d} {
    set net [lindex [glob -nocomplain -directory $d cace_*.spice] 0]
    set t [readf $net]
    if {![regexp -line {^\.include\s+(\S+/vga_core_selft0\.spice)\s*$} $t -> copy]} { return 0 }
    if {![regexp -line {^\* DUT netlist captured by CACE: (\S+);} $t -> dut]} { die "$net: no CACE DUT path beside the selft=0 copy" }
    set a [cacegen::selft0_text [readf $dut]]
    set b [readf $copy]
    # xschem writes the file name into its header comment: compare the circuit lines only
    set a [lsearch -all -inline -not [split $a \n] {\*\**}]; set b [lsearch -all -inline -not [split $b \n] {\*\**}]
    if {$a ne $b} { die "$copy is not CACE's capture $dut with selft=0 (stale copy? rerun scripts/cace_run.tcl)" }
    return 1
}
proc outputs {d} {
    set o [readf [file join $d ngspice_stdout.out]]
    set ef [file join $d ngspice_stderr.out]
    return [list $o [expr {[file exists $ef] ? [readf $ef] : ""}]]
}
# --retry PARAMDIR: before the figures of a parameter are read (the hook calls it once per parameter), rerun every
# failed run folder of it without self-heating, in parallel (CACE calls the hook for one condition set at a time)
if {[lindex $argv 0] eq "--retry"} {
    set pd [file normalize [lindex $argv 1]]
    set todo {}
    foreach f [split [string trim [exec find $pd -name ngspice_stdout.out]] \n] {
        if {$f eq ""} continue
        set d [file dirname $f]
        if {[file exists [file join $d deck_nosh.log]]} continue
        lassign [outputs $d] o e
        if {[failed $o $e] && ![selft0_deck $d]} { write_nosh $d; lappend todo $d }
    }
    if {[llength $todo]} {
        set n [expr {[info exists ::env(CACE_JOBS)] && $::env(CACE_JOBS) ne "" ? $::env(CACE_JOBS) : [exec nproc]}]
        set list [file join $pd retry_list.txt]
        set fh [open $list w]; puts $fh [join $todo \n]; close $fh
        catch {exec xargs -a $list -P $n -I@ sh -c "cd @ && OMP_NUM_THREADS=1 ngspice -b deck_nosh.spice > deck_nosh.log 2> deck_nosh.err" 2>@1}
    }
    puts "RETRIED [llength $todo]"
    exit 0
}
set txt ""; set outs {}
foreach d $dirs {
    set f [file join $d ngspice_stdout.out]
    if {![file exists $f]} { die "bench $bench: $f missing (ngspice printed nothing)" }
    lassign [outputs $d] o e
    if {[selft0_deck $d]} {
        if {[failed $o $e]} {
            foreach pat $fails { if {[regexp -line -- "^.*$pat.*\$" "$o\n$e" line]} { die "bench $bench at [file tail $d]: ngspice: [string trim $line]" } }
            die "bench $bench at [file tail $d]: nan in the results"
        }
    } elseif {[failed $o $e]} {
        lassign [run_nosh $d] o e
        if {[failed $o $e]} {
            foreach pat $fails { if {[regexp -line -- "^.*$pat.*\$" "$o\n$e" line]} { die "bench $bench at [file tail $d]: ngspice: [string trim $line] (self-heating on and off)" } }
            die "bench $bench at [file tail $d]: nan in the results (self-heating on and off)"
        }
        puts stderr "cace_post: bench $bench at [file tail $d]: self-heating off (did not converge with it)"
        set ::nosh 1
    }
    append txt $o \n
    lappend outs $o
}

spec::load
switch -- $bench {
    ac_vctrl {
        set g {}; set vcl {}; set gl {}; set bwl {}; set miss {}
        set curves [measure::curves $txt CURVE]
        foreach row [env::rows $txt ROW] {
            lassign $row vc gd
            if {![measure::finite $vc] || ![measure::finite $gd]} { die "bench ac_vctrl: bad row '$row'" }
            lappend g [list $vc $gd]
            # the 3-dB bandwidth: first falling crossing of gmid - 3 dB above f_mid (measure::bw3)
            lassign [measure::bw3 [expr {[dict exists $curves $vc] ? [dict get $curves $vc] : {}}] [spec::cond f_mid]] bw
            if {$bw ne ""} { lappend vcl $vc; lappend gl $gd; lappend bwl $bw } else { lappend miss $vc }
        }
        if {![dict exists $cond vctrl_points]} { die "bench ac_vctrl: CACE passed no vctrl_points condition" }
        set want [expr {int([dict get $cond vctrl_points])}]
        if {[llength $g] < $want} { die "bench ac_vctrl: [llength $g] settings, expected $want" }
        if {[llength $miss]} { die "bench ac_vctrl: [llength $miss] settings without a -3 dB point below [format %g [spec::cond f_ac_stop]] Hz (VCTRL [join $miss {, }])" }
        set gs [lmap p $g {lindex $p 1}]
        out gain_range [expr {[tcl::mathfunc::max {*}$gs] - [tcl::mathfunc::min {*}$gs]}]
        out g_max [tcl::mathfunc::max {*}$gs]
        set span [spec::cond lin_span]
        lassign [model::linwin $g $span] e lo hi
        if {$e > 1e8} { die "bench ac_vctrl: no [format %g $span] dB window in the gain curve" }
        out lin_err $e
        out bw_min [tcl::mathfunc::min {*}$bwl]
        out vctrl {*}$vcl
        out gain {*}$gl
        out bw {*}$bwl
    }
    noise {
        set fl {}; set el {}
        foreach row [env::rows $txt ROW] {
            lassign $row f e
            if {![measure::finite $f] || ![measure::finite $e]} { die "bench noise: bad row '$row'" }
            lappend fl $f; lappend el $e
        }
        # the largest over the noise_in band (noise_fmin .. noise_fmax), which the sweep must cover
        lassign [measure::noise_max [env::rows $txt ROW]] en why
        if {$en eq ""} { die "bench noise: $why" }
        out noise_in $en
        out freq {*}$fl
        out en {*}$el
    }
    sparam {
        set r [res $txt]
        set a [need $r s11_maxgain sparam]; set b [need $r s11_mingain sparam]
        out s11 [expr {max($a,$b)}]
        out s11_maxgain $a
        out s11_mingain $b
    }
    op {
        set r [res $txt]
        set a [need $r idd_on_max op]; set b [need $r idd_on_min op]; set c [need $r idd_off op]
        out i_on [expr {max($a,$b)}]
        out i_off $c
        set lv [leaves [lindex $dirs 0]]
        set vce 0; set vbc -9
        foreach tag {on_max on_min off} {
            set nd [nodes $txt $tag]
            if {[dict size $nd] == 0} { die "bench op: no node voltages ($tag)" }
            lassign [hbt_extremes $nd $lv] x y
            set vce [expr {max($vce,$x)}]
            if {$tag ne "off"} { set vbc [expr {max($vbc,$y)}] }
        }
        out vce_max $vce
        out vbc_max $vbc
        out idd_on_max $a
        out idd_on_min $b
    }
    ac_hpf {
        # scanning down from f_mid, the first point 3 dB below the gain there (measure::hpf)
        set cv [measure::curves $txt CURVE]
        lassign [measure::hpf [expr {[dict exists $cv hpf] ? [dict get $cv hpf] : {}}] [spec::cond f_mid]] fhp gmid
        if {$fhp eq ""} { die "bench ac_hpf: no corner (the gain does not fall 3 dB below its value at f_mid down to the sweep's start)" }
        out f_hpf $fhp
        out gmid $gmid
    }
    tran_wake {
        # the project's measurement (scripts/lib/measure.tcl, as scripts/spec_check.tcl uses it) on the waveform the
        # ctl wrote into the run folder; EN rises at the condition t_en, the input sine is the spec's f_wake
        if {[llength $dirs] != 1} { die "bench tran_wake: one run folder expected" }
        set f [file join [lindex $dirs 0] wake.txt]
        if {![file exists $f]} { die "bench tran_wake: no wake.txt in [lindex $dirs 0]" }
        if {![dict exists $cond t_en] || ![num [dict get $cond t_en]]} { die "bench tran_wake: no t_en condition" }
        if {[catch {measure::wake $f [dict get $cond t_en] [spec::cond f_wake]} m]} { die "bench tran_wake: $m" }
        lassign $m tg to af of
        foreach v $m { if {![num $v]} { die "bench tran_wake: non-numeric result '$m'" } }
        out t_gain $tg
        out t_offset $to
        out amp_final $af
        out vos_final $of
    }
    mc_offset {
        # one folder per iteration (seed); every one must give a number, and the samples must differ (mismatch
        # really active: the *_mismatch sections and `.options seed` did their work)
        set v {}
        foreach d $dirs o $outs {
            set r [res $o]
            if {![dict exists $r vos] || ![num [dict get $r vos]]} { die "bench mc_offset: no offset in [file tail $d]" }
            lappend v [dict get $r vos]
        }
        set n [llength $v]
        set want [expr {[dict exists $cond iterations] ? [llength [split [dict get $cond iterations] ,]] : 0}]
        if {$want > 0 && $n != $want} { die "bench mc_offset: $n run folders for $want iterations" }
        set distinct [llength [lsort -unique -real [lmap x $v {format %.6g $x}]]]
        if {$n >= 2 && $distinct < max(2, $n/2)} { die "bench mc_offset: only $distinct distinct offsets in $n samples: mismatch not active" }
        out vos_out [lindex [measure::vos [lmap x $v {list - $x}]] 0]
        out vos {*}$v
    }
    default { die "no post-processing for bench '$bench' yet (placeholder: add it here when bench/$bench.ctl exists)" }
}

# keep the figures beside the run for the datasheet writer (scripts/cace_run.tcl): conditions, then results
set fh [open [file join [lindex $dirs end] cace_post.out] w]
dict for {k v} $cond { puts $fh "COND $k $v" }
puts $fh "COND bench $bench"
if {[info exists ::nosh]} { puts $fh "NOTE self-heating off" }
puts $fh [join $::lines \n]
close $fh

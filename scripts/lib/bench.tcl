# bench.tcl -- run the project's benches: bench/tb_<tb>.sch (netlisted by xschem, the core included through its
# symbol) + bench/<name>.ctl (the control script) + bench.inc (corner, parameters), written here per run.
namespace eval bench {
    variable netcache
    array set netcache {}
    # dut: "" simulates xschem's schematic netlist of the core; a file path puts that netlist (a drop-in
    # `.subckt vga_core` such as the Magic extraction, layout/pex_wrap.tcl) in its place: every subcircuit the
    # file defines is removed from the bench netlist and the file is included instead.
    variable dut ""
    # tag: a name for this DUT; run folders go to build/bench/<tag>/... when it is set
    variable tag ""
}

# Put the netlist `file` in place of the schematic's subcircuits of the same names.
proc bench::swap_dut {text file} {
    if {![file readable $file]} { env::die "DUT netlist $file not found (run the layout and extraction first)" }
    set fh [open $file]; set d [read $fh]; close $fh
    set names {}
    foreach {- n} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $d] { lappend names [string tolower $n] }
    if {"vga_core" ni $names} { env::die "DUT netlist $file defines no .subckt vga_core" }
    set out {}; set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n] && [string tolower $n] in $names} { set skip 1; continue }
        if {$skip} { if {[regexp -nocase {^\.ends} $line]} { set skip 0 }; continue }
        if {[regexp -nocase {^\.end\s*$} $line]} { lappend out ".include $file" }
        lappend out $line
    }
    return [join $out \n]
}

proc bench::netlist {tb} {
    variable netcache
    if {[info exists netcache($tb)]} { return $netcache($tb) }
    set root $::env::root
    env::kit
    # one folder per process: runs in parallel (faults, views, CACE) must not read a netlist another one writes
    set out [env::build net tb.[pid]]
    set sch [file join $root bench tb_$tb.sch]
    if {![file exists $sch]} { env::die "test bench $sch not found" }
    set here [pwd]; cd [file join $root bench]
    set rc [catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] -o $out $sch 2>@1} msg]
    cd $here
    set f [file join $out tb_$tb.spice]
    if {$rc || ![file exists $f]} { env::die "xschem could not netlist tb_$tb: [string range $msg 0 200]" }
    set netcache($tb) $f
    return $f
}

# Common bench parameters from the spec's test conditions; `over` overrides.
proc bench::params {over} {
    set p [dict create vdd_v [spec::cond vdd] en_v [spec::cond en_high] vctrl_v [spec::cond vctrl_max] \
        cload [spec::cond cload] rsrc [spec::cond rsrc] t_en [spec::cond t_en] vin_wake [expr {[spec::cond vin_wake]/2.0}] \
        f_wake [spec::cond f_wake]]
    return [dict merge $p $over]
}

# corner {hbt mos res cap temp} or with "mc" as 6th element for the mismatch sections; the mismatch is drawn for
# the device classes in bench::mc_classes (default all four; spec_check.tcl --mc-classes narrows it, to find which
# class a Monte Carlo spread comes from)
namespace eval bench { variable mc_classes {hbt mos res cap} }
proc bench::inc {name corner params csparams {nodeset {}}} {
    variable mc_classes
    set root $::env::root
    set s "* bench.inc for $name at [env::corner_name [lrange $corner 0 4]] (written by scripts/lib/bench.tcl)\n"
    if {[lindex $corner 5] eq "mc"} {
        lassign $corner h m r c t
        foreach {cl lib v} [list hbt cornerHBT.lib $h mos cornerMOShv.lib $m res cornerRES.lib $r cap cornerCAP.lib $c] {
            append s ".lib $lib $v[expr {$cl in $mc_classes ? {_mismatch} : {}}]\n"
        }
        append s ".temp $t\n"
        env::corner_libs [lrange $corner 0 4] ;# validates the names
    } else {
        append s [env::corner_libs $corner] \n
    }
    # 1 Tohm from every node to ground: without it the operating point fails on a knife edge at some control
    # settings (NaN in the first Newton steps); it adds about 1 nA over all nodes (the disabled-current figure is
    # 1000 times larger)
    # gmin 1e-10 S (ngspice's default is 1e-12) across every junction: the offset loop's logic has nodes held
    # only by sub-threshold currents at -40 C (the NAND stack's middle node, the error amplifier's fast-settle
    # tail), on which Newton's direct iteration and gmin stepping fail at the fast-cold corners. 1e-10 S changes
    # the mid-band gain by < 0.2 dB at minimum gain and < 0.01 dB at maximum gain (checked at typical, 27 C).
    set gmin [expr {[info exists ::env(THISTLE_GMIN)] ? $::env(THISTLE_GMIN) : 1e-10}]
    append s ".option rshunt=1e12 gmin=$gmin\n"
    dict for {k v} $params { append s ".param $k=$v\n" }
    dict for {k v} $csparams { append s ".csparam $k=$v\n" }
    append s ".include [file join $root bench $name.ctl]\n"
    return $s
}

# The process that owns a run-folder tree: "pid start-time" of a live process (the start time, field 22 of
# /proc/<pid>/stat, tells a reused pid from the process that wrote the owner file), "" when it has ended.
proc bench::_procid {pid} {
    if {![string is integer -strict $pid] || [catch {open /proc/$pid/stat} fh]} { return "" }
    set t [read $fh]; close $fh
    set f [split [string trim [string range $t [string last ")" $t]+1 end]]]
    return "$pid [lindex $f 19]"
}
# Claim the run-folder tree base (build/bench, or build/bench/<tag>) for this process: the benches' folder names
# are fixed (readers such as scripts/plots.py and va_fit.tcl --reuse find them by name), so two processes that
# want the same tree at once (two untagged spec checks in one checkout) would write the same files. The first
# makes base/.owner (a hard link to its own written file: the link is made whole or not at all, so no one reads a
# half-written owner); a second one stops with an error naming the first while that one runs. An owner file of an
# ended process is replaced; two attempts, a count.
namespace eval bench { variable claimed; array set claimed {} }
proc bench::claim {base} {
    variable claimed
    if {[info exists claimed($base)]} return
    set me [bench::_procid [pid]]
    set f [file join $base .owner]
    set mine [file join $base .owner.[pid]]
    set fh [open $mine w]; puts $fh $me; close $fh
    for {set try 0} {$try < 2} {incr try} {
        if {![catch {file link -hard $f $mine}]} { file delete $mine; set claimed($base) 1; return }
        set other ""; catch { set h [open $f]; set other [string trim [read $h]]; close $h }
        if {$other eq $me} { file delete $mine; set claimed($base) 1; return }
        if {$other eq $me} { set claimed($base) 1; return }
        if {$other ne "" && [bench::_procid [lindex $other 0]] eq $other} {
            file delete $mine
            env::die "run folders $base are in use by process [lindex $other 0]; give this run its own folders (spec_check.tcl --tag NAME) or wait for it"
        }
        file delete -force $f
    }
    file delete $mine
    env::die "could not claim the run folders $base (owner file [file join $base .owner])"
}

# Prepare one run: returns its folder, under build/bench[/<tag>], which this process claims (bench::claim).
proc bench::prepare {name tb corner {over {}} {csparams {}} {tag ""} {nodeset {}}} {
    set net [bench::netlist $tb]
    set cn [env::corner_name [lrange $corner 0 4]]
    if {[lindex $corner 5] eq "mc"} { append cn _mc }
    set base [env::build bench {*}[expr {$bench::tag eq "" ? {} : [list $bench::tag]}]]
    bench::claim $base
    set dir [env::build bench {*}[expr {$bench::tag eq "" ? {} : [list $bench::tag]}] $name [expr {$tag eq "" ? $cn : "${cn}_$tag"}]]
    # The kit's npn13G2 carries a self-heating network (selft=1). With it, ngspice's operating point of this core
    # fails or crawls (NaN in the model's temperature limiting function, gmin and source stepping failing) at
    # several corners, so the benches run with selft=0 on every npn13G2 instance. The rise it leaves out is small:
    # at most 0.31 mW per unit (1.25 V x 0.25 mA) times the model's Rth of 11 K/mW, about 3.4 K; the
    # electrothermal bench (scripts/thermal_check.tcl) runs the typical corner with it on and compares.
    set fh [open $net]; set t [read $fh]; close $fh
    if {$bench::dut ne ""} { set bench::dut [file normalize $bench::dut]; set t [bench::swap_dut $t $bench::dut] }
    if {[info exists ::env(THISTLE_SELFHEAT)] && $::env(THISTLE_SELFHEAT)} {} else {
        regsub -all -line {^(X\S+ .* npn13G2 Nx=\S+)$} $t {\1 selft=0} t
        if {$bench::dut ne ""} {
            # the extracted HBTs (`npn13g2 we=... le=...`) live in the included file: copy it beside the deck
            set fh [open $bench::dut]; set d [read $fh]; close $fh
            regsub -all -line -nocase {^(X\S+ .* npn13g2 .*)$} $d {\1 selft=0} d
            set fh [open [file join $dir dut.spice] w]; puts -nonewline $fh $d; close $fh
            set t [string map [list ".include $bench::dut" ".include [file join $dir dut.spice]"] $t]
        }
    }
    set fh [open [file join $dir deck.spice] w]; puts -nonewline $fh $t; close $fh
    set fh [open [file join $dir bench.inc] w]
    puts -nonewline $fh [bench::inc $name $corner [bench::params $over] $csparams $nodeset]
    close $fh
    file copy -force [file join [env::kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    # one OpenMP thread per ngspice (see bench/*.ctl): the kit's .spiceinit leaves ngspice's default of 2
    set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
    return $dir
}

# Run many prepared folders in parallel (nproc jobs); returns dict dir -> {ok stdout} or {error msg}.
# A run whose operating point does not converge (the offset loop's weak-inversion nodes put ngspice's Newton
# iteration on a knife edge: the same circuit converges or not with the iteration limits) is run once more with
# source stepping in place of gmin stepping, then with more DC iterations (source stepping alone is not the
# default: under Monte Carlo mismatch it failed on 1 operating point in 5 where gmin stepping converged), and last
# with ngspice's default gmin of 1e-12 S in place of the benches' 1e-10 S (the wake-up transient starts from the
# disabled core, whose nodes are held by leakage alone: one Monte Carlo sample found that initial point only so,
# as the op bench's disabled point does); the circuit is the same, and the run's
# result carries a note naming the setting. A run that still fails stays an error.
namespace eval bench {
    variable retries {
        {.option gminsteps=0}
        {.option itl1=400 itl2=400}
        {.option gmin=1e-12}
    }
}
proc bench::run {dirs {bench ""}} {
    variable retries
    set res [bench::run_once $dirs deck.spice $bench]
    foreach opt $retries {
        set again {}
        dict for {d r} $res {
            if {[lindex $r 0] eq "error" && [regexp {Timestep too small|no convergence|simulation\(s\) aborted|Transient op failed} [lindex $r 1]]} { lappend again $d }
        }
        if {![llength $again]} break
        foreach d $again {
            set fh [open [file join $d bench.inc]]; set t [read $fh]; close $fh
            regsub -line {^\.include .*\.ctl$} $t "$opt\n&" t
            set fh [open [file join $d retry.inc] w]; puts -nonewline $fh $t; close $fh
            set fh [open [file join $d deck.spice]]; set t [read $fh]; close $fh
            set fh [open [file join $d retry.spice] w]; puts -nonewline $fh [string map {".include bench.inc" ".include retry.inc"} $t]; close $fh
        }
        set r2 [bench::run_once $again retry.spice $bench]
        dict for {d r} $r2 {
            if {[lindex $r 0] eq "ok"} { dict set res $d [list ok [lindex $r 1] "rerun with [string range $opt 8 end]"] } else { dict set res $d $r }
        }
    }
    return $res
}

proc bench::run_once {dirs deck bench} {
    set n [exec nproc]
    if {[info exists ::env(BENCH_JOBS)]} { set n $::env(BENCH_JOBS) }
    set list [env::build tmp]/jobs.[pid].txt
    set fh [open $list w]; puts $fh [join $dirs \n]; close $fh
    set log [file rootname $deck]
    # the outputs of an earlier run in the same folder are not this run's: a run that leaves none is an error
    foreach d $dirs { file delete -force $d/$log.log $d/$log.err $d/$log.rc }
    # one thread per ngspice process (its default is two): the parallelism is the jobs'; each run has its own folder
    # and its own TMPDIR in it (.tmp). No wall-clock limit: each run ends by ngspice's own counts (see
    # env::ngspice), and a non-converging one is rerun by the fixed list bench::retries, one pass per entry.
    catch {exec env OMP_NUM_THREADS=1 xargs -a $list -P $n -I@ sh -c "cd @ && mkdir -p .tmp && TMPDIR=@/.tmp ngspice -b $deck > $log.log 2> $log.err; echo \$? > $log.rc" 2>@1}
    file delete $list
    set res [dict create]
    foreach d $dirs {
        set out ""; set err ""
        if {[file exists $d/$log.log]} { set fh [open $d/$log.log]; set out [read $fh]; close $fh }
        if {[file exists $d/$log.err]} { set fh [open $d/$log.err]; set err [read $fh]; close $fh }
        set rc [expr {[file exists $d/$log.rc] ? [string trim [read [set f [open $d/$log.rc]]][close $f]] : 99}]
        set name [expr {$bench eq "" ? [file tail [file dirname $d]] : $bench}]
        set all "$out\n$err"
        # a control script that retries failed points itself (SELFCHECK) leaves its first attempts' convergence
        # errors in stderr; its runner checks that every point has its figures instead
        set pats {{Unable to find definition of model} {Could not find include file} {Error on line}}
        if {![regexp -line {^SELFCHECK} $out]} { lappend pats {Timestep too small} {no convergence} {simulation\(s\) aborted} {Transient op failed} }
        foreach pat $pats {
            if {[regexp -line -- "^.*$pat.*\$" $all line]} {
                dict set res $d [list error "bench $name at [file tail $d]: ngspice: [string trim $line]"]
                break
            }
        }
        if {[dict exists $res $d]} continue
        if {$rc != 0} { dict set res $d [list error "bench $name at [file tail $d]: ngspice exit $rc (see $d/$log.err)"]; continue }
        dict set res $d [list ok $out]
    }
    return $res
}

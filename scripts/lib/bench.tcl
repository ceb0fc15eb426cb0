# bench.tcl -- run the project's benches: bench/tb_<tb>.sch (netlisted by xschem, the core included through its
# symbol) + bench/<name>.ctl (the control script) + bench.inc (corner, parameters), written here per run.
namespace eval bench {
    variable netcache
    array set netcache {}
}

proc bench::netlist {tb} {
    variable netcache
    if {[info exists netcache($tb)]} { return $netcache($tb) }
    set root $::env::root
    env::kit
    set out [env::build net tb]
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
        cload [spec::cond cload] rsrc [spec::cond rsrc] t_en 0.5e-6 vin_wake [expr {[spec::cond vin_wake]/2.0}] \
        f_wake [spec::cond f_wake]]
    return [dict merge $p $over]
}

# corner {hbt mos res cap temp} or with "mc" as 6th element for the mismatch sections
proc bench::inc {name corner params csparams {nodeset {}}} {
    set root $::env::root
    set s "* bench.inc for $name at [env::corner_name [lrange $corner 0 4]] (written by scripts/lib/bench.tcl)\n"
    if {[lindex $corner 5] eq "mc"} {
        lassign $corner h m r c t
        append s ".lib cornerHBT.lib ${h}_mismatch\n.lib cornerMOShv.lib ${m}_mismatch\n"
        append s ".lib cornerRES.lib ${r}_mismatch\n.lib cornerCAP.lib ${c}_mismatch\n.temp $t\n"
        env::corner_libs [lrange $corner 0 4] ;# validates the names
    } else {
        append s [env::corner_libs $corner] \n
    }
    # 1 Tohm from every node to ground: without it the operating point fails on a knife edge at some control
    # settings (NaN in the first Newton steps); it adds about 1 nA over all nodes (the disabled-current figure is
    # 1000 times larger)
    append s ".option rshunt=1e12\n"
    dict for {k v} $params { append s ".param $k=$v\n" }
    dict for {k v} $csparams { append s ".csparam $k=$v\n" }
    append s ".include [file join $root bench $name.ctl]\n"
    return $s
}

# Prepare one run: returns its folder.
proc bench::prepare {name tb corner {over {}} {csparams {}} {tag ""} {nodeset {}}} {
    set net [bench::netlist $tb]
    set cn [env::corner_name [lrange $corner 0 4]]
    if {[lindex $corner 5] eq "mc"} { append cn _mc }
    set dir [env::build bench $name [expr {$tag eq "" ? $cn : "${cn}_$tag"}]]
    # The kit's npn13G2 carries a self-heating network (selft=1). With it, ngspice's operating point of this core
    # fails or crawls (NaN in the model's temperature limiting function, gmin and source stepping failing) at
    # several corners, so the benches run with selft=0 on every npn13G2 instance. The rise it leaves out is small:
    # at most 0.31 mW per unit (1.25 V x 0.25 mA) times the model's Rth of 11 K/mW, about 3.4 K; the
    # electrothermal bench (scripts/thermal_check.tcl) runs the typical corner with it on and compares.
    set fh [open $net]; set t [read $fh]; close $fh
    if {[info exists ::env(THISTLE_SELFHEAT)] && $::env(THISTLE_SELFHEAT)} {} else {
        regsub -all -line {^(X\S+ .* npn13G2 Nx=\S+)$} $t {\1 selft=0} t
    }
    set fh [open [file join $dir deck.spice] w]; puts -nonewline $fh $t; close $fh
    set fh [open [file join $dir bench.inc] w]
    puts -nonewline $fh [bench::inc $name $corner [bench::params $over] $csparams $nodeset]
    close $fh
    file copy -force [file join [env::kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    return $dir
}

# Run many prepared folders in parallel (nproc jobs); returns dict dir -> {ok stdout} or {error msg}.
proc bench::run {dirs {bench ""}} {
    return [bench::run_once $dirs deck.spice $bench]
}

proc bench::run_once {dirs deck bench} {
    set n [exec nproc]
    if {[info exists ::env(BENCH_JOBS)]} { set n $::env(BENCH_JOBS) }
    set list [env::build tmp]/jobs.[pid].txt
    set fh [open $list w]; puts $fh [join $dirs \n]; close $fh
    set log [file rootname $deck]
    catch {exec xargs -a $list -P $n -I@ sh -c "cd @ && timeout 3000 ngspice -b $deck > $log.log 2> $log.err; echo \$? > $log.rc" 2>@1}
    file delete $list
    set res [dict create]
    foreach d $dirs {
        set out ""; set err ""
        if {[file exists $d/$log.log]} { set fh [open $d/$log.log]; set out [read $fh]; close $fh }
        if {[file exists $d/$log.err]} { set fh [open $d/$log.err]; set err [read $fh]; close $fh }
        set rc [expr {[file exists $d/$log.rc] ? [string trim [read [set f [open $d/$log.rc]]][close $f]] : 99}]
        set name [expr {$bench eq "" ? [file tail [file dirname $d]] : $bench}]
        set all "$out\n$err"
        foreach pat {{Unable to find definition of model} {Timestep too small} {no convergence} {simulation\(s\) aborted}
                     {Could not find include file} {Error on line} {Transient op failed}} {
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

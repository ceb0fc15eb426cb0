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
proc bench::inc {name corner params csparams} {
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
    # the kit's npn13G2 self-heating network can run into NaN in the first direct Newton iteration at 125 C
    # ("temperature limiting function received NaN"); starting with gmin stepping converges
    append s ".option noopiter\n"
    dict for {k v} $params { append s ".param $k=$v\n" }
    dict for {k v} $csparams { append s ".csparam $k=$v\n" }
    append s ".include [file join $root bench $name.ctl]\n"
    return $s
}

# Prepare one run: returns its folder.
proc bench::prepare {name tb corner {over {}} {csparams {}} {tag ""}} {
    set net [bench::netlist $tb]
    set cn [env::corner_name [lrange $corner 0 4]]
    if {[lindex $corner 5] eq "mc"} { append cn _mc }
    set dir [env::build bench $name [expr {$tag eq "" ? $cn : "${cn}_$tag"}]]
    file copy -force $net [file join $dir deck.spice]
    set fh [open [file join $dir bench.inc] w]
    puts -nonewline $fh [bench::inc $name $corner [bench::params $over] $csparams]
    close $fh
    file copy -force [file join [env::kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    return $dir
}

# Run many prepared folders in parallel (nproc jobs); returns dict dir -> {ok stdout ?note?} or {error msg}.
# A run that fails to converge, or whose rows carry "nan", is run once more with the npn13G2 self-heating network
# switched off (selft=0 on every instance): the kit's thermal limiting function turns NaN at 125 C in some
# operating points. Such results carry the note "self-heating off" so that the report shows it.
proc bench::run {dirs {bench ""}} {
    set res [bench::run_once $dirs deck.spice $bench]
    set retry {}
    dict for {d r} $res {
        if {[lindex $r 0] ne "ok" || [regexp -line {^(ROW|RES) .*\mnan\M} [lindex $r 1]]} { lappend retry $d }
    }
    if {[llength $retry]} {
        foreach d $retry {
            set fh [open $d/deck.spice]; set t [read $fh]; close $fh
            regsub -all -line {^(X\S+ .* npn13G2 Nx=\S+)} $t {\1 selft=0} t
            set fh [open $d/deck_nosh.spice w]; puts -nonewline $fh $t; close $fh
        }
        set res2 [bench::run_once $retry deck_nosh.spice $bench]
        dict for {d r} $res2 {
            if {[lindex $r 0] eq "ok"} { dict set res $d [list ok [lindex $r 1] "self-heating off"] } else { dict set res $d $r }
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
                     {Could not find include file} {Error on line} {source stepping failed}} {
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

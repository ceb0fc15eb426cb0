# env.tcl -- project paths, kit checks and the ngspice runner shared by every script.
namespace eval env {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# One-line, named error for the caller's top level to print (see env::main).
proc env::die {msg} {
    return -code error -errorcode {THISTLE USER} $msg
}

# Wrap a script body: a user error prints one line "error: ..." and exits 2; nothing else is written.
proc env::main {script} {
    if {[catch {uplevel #0 $script} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] in {THISTLE SPEC}} {
            puts stderr "error: $msg"
        } else {
            puts stderr "error: internal: $msg"
            if {[info exists ::env(THISTLE_DEBUG)]} { puts stderr [dict get $opts -errorinfo] }
        }
        exit 2
    }
}

# The kit must be where PDK_ROOT says and PDK must name ihp-sg13g2.
proc env::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        env::die "PDK_ROOT is not set (expected the folder holding ihp-sg13g2, e.g. /opt/pdk)"
    }
    if {![info exists ::env(PDK)] || $::env(PDK) ne "ihp-sg13g2"} {
        set p [expr {[info exists ::env(PDK)] ? $::env(PDK) : "(unset)"}]
        env::die "PDK is '$p'; this project needs PDK=ihp-sg13g2 (run through make, which sets it)"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} { env::die "kit not found: $kit does not exist (check PDK_ROOT)" }
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} { env::die "kit incomplete: $init missing" }
    return $kit
}

proc env::build {args} {
    variable root
    set d [file join $root build {*}$args]
    file mkdir $d
    return $d
}

# Corner names of the four kit libraries.
namespace eval env {
    variable corners
    array set corners {
        hbt {hbt_typ hbt_bcs hbt_wcs}
        mos {mos_tt mos_ss mos_ff mos_sf mos_fs}
        res {res_typ res_bcs res_wcs}
        cap {cap_typ cap_bcs cap_wcs}
    }
}

# A corner is "hbt mos res cap temp", e.g. {hbt_typ mos_tt res_typ cap_typ 27}. Returns .lib lines.
proc env::corner_libs {corner} {
    variable corners
    if {[llength $corner] != 5} { env::die "corner '$corner' must have 5 fields: hbt mos res cap temp" }
    lassign $corner h m r c t
    foreach {kind v} [list hbt $h mos $m res $r cap $c] {
        if {$v ni $corners($kind)} { env::die "unknown $kind corner '$v' (known: $corners($kind))" }
    }
    if {![string is double -strict $t] || $t < -55 || $t > 175} { env::die "bad temperature '$t' in corner '$corner'" }
    return [join [list ".lib cornerHBT.lib $h" ".lib cornerMOShv.lib $m" ".lib cornerRES.lib $r" ".lib cornerCAP.lib $c" ".temp $t"] \n]
}

proc env::corner_name {corner} {
    lassign $corner h m r c t
    return [format %s_%s_%s_%s_%s [string map {hbt_ ""} $h] [string map {mos_ ""} $m] [string map {res_ ""} $r] [string map {cap_ ""} $c] [string map {- m} $t]]
}

# Run ngspice on a deck in directory dir (the kit .spiceinit is copied beside it).
# Returns the stdout text. A run that fails, does not converge, or prints a model error is an error
# naming the bench.
# No wall-clock limit: a run ends by ngspice's own counts (DC: itl1 Newton iterations, then the gmin and source
# steps; transient: itl4 iterations per time point, and the time-step floor that stops it with "Timestep too
# small"), each of which is one of the failures below. One OpenMP thread (the decks also set num_threads=1) and
# a TMPDIR of its own in dir.
proc env::ngspice {dir deck bench} {
    set kit [env::kit]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set log [file join $dir [file rootname [file tail $deck]].log]
    set elog [file join $dir [file rootname [file tail $deck]].err]
    file mkdir [file join $dir .tmp]
    set cmd [list env OMP_NUM_THREADS=1 TMPDIR=[file join $dir .tmp] ngspice -b [file tail $deck]]
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$cmd > $log 2> $elog} err]
    cd $here
    set fh [open $log]; set out [read $fh]; close $fh
    set fh [open $elog]; set eout [read $fh]; close $fh
    set all "$out\n$eout"
    foreach pat {
        {Unable to find definition of model}
        {doAnalyses: TRAN:  Timestep too small}
        {Error: no such vector}
        {^Error:}
        {Error on line}
        {no convergence}
        {simulation\(s\) aborted}
        {gmin stepping failed}
        {source stepping failed}
        {Could not find include file}
        {Unable to open}
    } {
        if {[regexp -line -- "^.*$pat.*\$" $all line]} {
            env::die "bench $bench: ngspice: [string trim $line] (see $log)"
        }
    }
    if {$rc} {
        env::die "bench $bench: ngspice failed ([string trim [lindex [split $err \n] 0]]); see $log"
    }
    return $out
}

# Values printed as "name = value" lines (meas/print output).
proc env::values {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.\[\]@:]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} {
            dict set d [string tolower $k] $v
        }
    }
    return $d
}

# Require a value from a result dict; missing means the bench produced no number.
proc env::need {d key bench} {
    set k [string tolower $key]
    if {![dict exists $d $k]} { env::die "bench $bench produced no value '$key' (did not converge or measure failed)" }
    return [dict get $d $k]
}

# Lines of the form "TAG v1 v2 ..." -> list of lists of numbers
proc env::rows {out tag} {
    set r {}
    foreach line [split $out \n] {
        if {[regexp "^$tag\\s+(.*)\$" $line -> rest]} { lappend r [string trim $rest] }
    }
    return $r
}

# a finite number as ngspice prints it (rejects nan, inf and text)
proc env::num {x} { expr {[regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $x] ? 1 : 0} }

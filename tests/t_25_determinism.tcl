# Determinism gate (issue 12, item 5): no run of the project is bounded by the wall clock. Every limit is a count
# (ngspice's iteration limits and time-step floor, bench::retries, the fault runner's one turn per ended job), so
# a run gives the same result on a loaded machine as on an idle one. The gate reads the tracked scripts and fails
# naming file:line for
#   - a `timeout <n>` command or a `timeout` argument/option with a number (Tcl, shell, Make, Python),
#   - Tcl `after <ms>` as a command (a poll or a wait; `after idle` and `after cancel` are not timers),
#   - `sleep <n>` in a shell line (a poll), Python's sleep and alarm calls,
#   - the clock read in an if/while condition with < or > (an end time: a limit), or an end time from the clock.
# Timing printouts (`expr {[clock seconds] - $t0}` in a message) are not limits and pass.
# Files: tracked text files under scripts/ layout/ views/ cace/ bench/ analysis/ tests/, the Makefile and every
# *.mk, without the Markdown documents (prose may name what the scripts no longer do).

namespace eval det {}

# The offending lines of one text: list of {line_number message}.
proc det::scan {text} {
    set hits {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set why ""
        if {[regexp {\mtimeout(\s+-{1,2}[A-Za-z][-A-Za-z]*(=\S+|\s+[A-Z]+)?)*\s+(\$[(\{]?\w+|\d)} $line]} {
            set why "timeout command or argument with a time"
        } elseif {[regexp {\mtimeout\s*[=:]\s*(\$[(\{]?\w+|\d)} $line]} {
            set why "timeout option with a time"
        } elseif {[regexp {(^|[;\[\{])\s*after\s+(\d|\$|\[)} $line]} {
            set why "after <ms> (a timer: poll or wait)"
        } elseif {[regexp {(^|[;&|(\{]|\mthen|\mdo)\s*sleep\s+(\d|\$)} $line]} {
            set why "sleep in a shell line (a poll)"
        } elseif {[regexp {\mtime\.sleep\s*\(|\msignal\.alarm\s*\(} $line]} {
            set why "Python sleep/alarm"
        } elseif {[regexp {\m(if|while|for|elseif)\M.*(\[clock\s+(seconds|milliseconds|microseconds|clicks)\]|\mtime\.(time|monotonic)\(\))} $line]
                  && [regexp {[<>]} $line]} {
            set why "the clock compared in a condition (a wall-clock limit)"
        } elseif {[regexp {\mdead[l]ine\M} $line] && [regexp {clock|time\.} $line]} {
            set why "an end time from the clock"
        }
        if {$why ne ""} { lappend hits [list $n $why] }
    }
    return $hits
}

# The files the gate reads, relative to root.
proc det::files {root} {
    set fs [split [exec git -C $root ls-files -- scripts layout views cace bench analysis tests Makefile *.mk] \n]
    set out {}
    foreach f [lsort -unique $fs] {
        if {$f eq "" || [string match *.md $f] || ![file isfile [file join $root $f]]} continue
        set fh [open [file join $root $f] rb]; set head [read $fh 8192]; close $fh
        if {[string first \x00 $head] >= 0} continue   ;# binary (GDS, pictures)
        lappend out $f
    }
    return $out
}

# "file:line: text (why)" for every hit under root.
proc det::scan_tree {root} {
    set out {}
    foreach f [det::files $root] {
        set fh [open [file join $root $f]]; set t [read $fh]; close $fh
        set lines [split $t \n]
        foreach h [det::scan $t] {
            lassign $h n why
            lappend out "$f:$n: [string trim [lindex $lines [expr {$n - 1}]]] ($why)"
        }
    }
    return $out
}

# The gate's own cases: each synthetic line must be flagged, each harmless one must pass. The literal texts are
# put together here so that this file itself holds no flagged line.
proc det::cases {} {
    set T [string cat time out]
    set A [string cat af ter]
    set S [string cat sl eep]
    set D [string cat dead line]
    set P [string cat time . sl eep]
    set Q [string cat time . time()]
    set bad [list \
        "$T 10 ngspice -b deck.spice" \
        "    catch \{exec $T --foreground 3000 ngspice -b x.spice\}" \
        "proc run \{dir deck \{$T 1800\}\} \{" \
        "sh -c \"cd @ && $T -s KILL 60 ngspice -b deck.spice\"" \
        "\t$T \$(LIMIT) make drc" \
        "subprocess.run(cmd, $T=30)" \
        "        $A 300" \
        "    while \{1\} \{ if \{\[file exists x.done\]\} break; $A \$ms \}" \
        "while \[ ! -f x.done \]; do $S 1; done" \
        "    ${P}(0.5)" \
        "    if \{\[clock seconds\] > \$$D\} \{ error late \}" \
        "while \{\[clock milliseconds\] - \$t0 < 5000\} \{ update \}" \
        "    if $Q > t_end: raise SystemExit(1)" \
        "set $D \[expr \{\[clock seconds\] + 600\}\]" \
    ]
    set good [list \
        "puts \"wall time \[expr \{\[clock seconds\]-\$t0\}\] s\"" \
        "set t0 \[clock milliseconds\]" \
        "file mtime \$f \[clock seconds\]" \
        "$A idle \[list update\]" \
        "# the run is stopped $A 33 min of the old limit" \
        "set dt \[expr \{(\[clock milliseconds\] - \$T0) / 1000.0\}\]" \
        "option gminsteps=1 itl1=400 itl2=400" \
        "        vwait RUN(ended)" \
    ]
    return [list $bad $good]
}

# the gate can fail: every synthetic limit is flagged, and no harmless line is
test gate_det_synthetic {
    lassign [det::cases] bad good
    set missed {}; set false {}
    foreach l $bad { if {![llength [det::scan $l]]} { lappend missed $l } }
    foreach l $good { if {[llength [det::scan $l]]} { lappend false $l } }
    # the same through the file reader: a tree holding one flagged line gives exactly that file:line
    set d [file join [env::build tests] det_[pid]]
    file delete -force $d
    file mkdir [file join $d scripts]
    set fh [open [file join $d scripts x.tcl] w]; puts $fh "set a 1\n[lindex $bad 0]\nset b 2"; close $fh
    exec git -C $d init -q
    exec git -C $d add scripts/x.tcl
    set tree [det::scan_tree $d]
    file delete -force $d
    set ok [expr {![llength $missed] && ![llength $false] && [llength $tree] == 1 && [string match "scripts/x.tcl:2: *" [lindex $tree 0]]}]
    list $ok "[expr {[llength $bad] - [llength $missed]}]/[llength $bad] limits flagged, [expr {[llength $good] - [llength $false]}]/[llength $good] harmless lines pass; planted tree: [expr {[llength $tree] ? [lindex $tree 0] : {nothing found}}][expr {[llength $missed] ? "; NOT flagged: [join $missed { | }]" : ""}][expr {[llength $false] ? "; flagged wrongly: [join $false { | }]" : ""}]"
}

# the project's scripts hold no wall-clock limit
test gate_det_no_wallclock {
    set fs [det::files $::root]
    set hits [det::scan_tree $::root]
    list [expr {[llength $fs] > 50 && ![llength $hits]}] \
        "[llength $fs] files read[expr {[llength $hits] ? "; wall-clock limits: [join $hits {; }]" : ", no wall-clock limit"}]"
}

# the runners' bounds are counts: bench::retries is a fixed, non-empty list of ngspice options, and the fault
# runner waits on events (vwait), one turn per job
test gate_det_counts {
    namespace eval ::bench {}
    source [file join $::root scripts lib bench.tcl]
    set r $::bench::retries
    set fh [open [file join $::root scripts faults.tcl]]; set ft [read $fh]; close $fh
    set ev [expr {[regexp {vwait RUN\(ended\)} $ft] && [regexp {fileevent \$ch readable} $ft] && [regexp {for \{set turn 0\} \{\$turn <= \$total\}} $ft]}]
    set opt [expr {[llength $r] > 0 && [llength [lmap o $r {expr {[string match ".option *" $o] ? [continue] : $o}}]] == 0}]
    list [expr {$opt && $ev}] "bench::retries: [llength $r] entries ([join $r {; }]); fault runner event-driven with a turn count: [expr {$ev ? yes : no}]"
}

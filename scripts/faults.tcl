#!/usr/bin/env tclsh
# faults.tcl -- planted faults (issue 7), run by `make faults` (and by `make check` through tests/t_70_faults.tcl).
#
# Every case works on its own copy of the project's files under build/faults/<case>/src (tracked and untracked,
# not ignored: `git ls-files -co --exclude-standard`); the source tree is never written.  A fault mutates its copy
# (a value appended to design/sizes.tcl, one line of a layout Tcl script or of a schematic, or a GDS edit by
# KLayout), then runs the project's own check in that copy (make targets of layout/layout.mk, or
# scripts/spec_check.tcl) and is "caught" only if that check fails FOR THE STATED REASON (see the judges below; a
# check that crashes or fails for another reason counts as not caught).  The unmutated design (case "clean") goes
# through the same checks in the same run and must pass them.  One table line per fault; exit 1 unless every fault
# is caught and the clean design passes.
#
# Usage: tclsh scripts/faults.tcl ?-only f1,f3,...? ?-jobs N?
#   -jobs: concurrent jobs (default $FAULT_JOBS, else 2).  Each spec job runs one ngspice process.
# Needs PDK_ROOT (default /opt/pdk) and PDK=ihp-sg13g2 (the Makefile exports both).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spec.tcl]
spec::load
set F [file join $root build faults]
set T0 [clock milliseconds]

set jobs [expr {[info exists env(FAULT_JOBS)] ? $env(FAULT_JOBS) : 2}]
set only {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -only { set only [split [lindex $argv [incr i]] ,] }
        -jobs { set jobs [lindex $argv [incr i]] }
        default { puts stderr "usage: tclsh scripts/faults.tcl ?-only f1,f2,...? ?-jobs N?"; exit 2 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "error: FAULT_JOBS / -jobs must be a positive integer (got '$jobs')"; exit 2 }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
    puts stderr "error: PDK is '[expr {[info exists env(PDK)] ? $env(PDK) : {(unset)}}]'; run through make (PDK=ihp-sg13g2)"
    exit 2
}
if {![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} { puts stderr "error: kit not found: $env(PDK_ROOT)/ihp-sg13g2"; exit 2 }
# the child makes are independent builds: no jobserver or flags of a calling make
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES GNUMAKEFLAGS} { unset -nocomplain env($v) }
if {![info exists env(BENCH_JOBS)]} { set env(BENCH_JOBS) 1 }

# ------------------------------------------------------------------ the faults
# name  check  what (one line)
set FAULTS {
    f1_cint_tenth   {spec f_hpf}       "offset-loop integrator cap_cmim CINT cut to a tenth (sizes.tcl)"
    f2_rf_half      {spec g_max}  "TIS feedback resistor RF halved (sizes.tcl: w doubled, l for half the value)"
    f3_en_gate_open {LVS}              "enable gate of MIN (EN inverter) left unconnected in the layout (layout/blk.tcl)"
    f4_hbt_spacing  {KLayout DRC}      "one npn13G2 unit of the HCS array moved 2 um onto its neighbour (GDS)"
    f5_sch_missized {LVS property}     "input termination rppd RTP/RTN w 3 um in the schematic only (layout 4 um) (tas.sch)"
    f6_short_vctrl  {LVS}              "vctrl pin track shorted to its Metal4 neighbour (GDS)"
    f7_open_outp    {LVS}              "outp pin track cut (0.6 um gap in Metal4) (GDS)"
    f8_ring_removed {ring check}       "guard-ring p+ tap and contacts removed (Metal1 bus kept) (layout/lib.tcl)"
    f9_emit_cut05   {emitter check}    "one npn13G2 unit of the HCS array moved 0.5 um onto its neighbour (GDS; kit DRC and LVS clean)"
    f10_emit_cut10  {emitter check}    "one npn13G2 unit of the HCS array moved 1.0 um onto its neighbour (GDS; kit DRC clean)"
    f11_rfold_sch   {LVS property}     "lin's folded RVT 103.115 -> 50 um long in the schematic only (lin.sch; layout from sizes.tcl)"
    f12_block_ring  {ring check}       "tis's own guard-ring p+ tap and contacts removed (core ring kept) (layout/run_core.tcl, lib.tcl)"
    f13_thin_shield {shield check}     "VSS Metal4 shield beside the vctrl pin track narrowed to 0.2 um over 5 um (core cell)"
    f14_shield_gap  {shield check}     "VSS Metal4 shield beside the vctrl pin track cut over 1 um (core cell)"
}
set SPEC_NPTS [expr {int([spec::cond vctrl_points_fault])}]   ;# (spec/) short VCTRL sweep: enough for the lin_span linearity window, so the clean bench passes whole

# ------------------------------------------------------------------ helpers
proc readf {f} { if {![file readable $f]} { return "" }; set h [open $f]; set t [read $h]; close $h; return $t }
proc writef {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }

# copy the project's files (not build/, not ignored files) to $dst
proc copy_src {dst} {
    global root
    file delete -force $dst
    file mkdir $dst
    if {[catch {exec git -C $root ls-files -co --exclude-standard} files]} {
        # no git: the folders the checks need
        set files {}
        foreach d {Makefile analysis bench cace design layout scripts spec xschem tests} {
            if {[file isfile [file join $root $d]]} { lappend files $d; continue }
            foreach f [exec find [file join $root $d] -type f] { lappend files [string range $f [string length $root/] end] }
        }
    }
    foreach f [split $files \n] {
        set f [string trim $f]
        if {$f eq "" || [string match build/* $f] || ![file isfile [file join $root $f]]} continue
        file mkdir [file join $dst [file dirname $f]]
        file copy -force [file join $root $f] [file join $dst $f]
    }
}

# replace exactly one occurrence of `old` by `new` in file f (else the fault cannot be planted)
proc mutate {f old new} {
    set t [readf $f]
    set n 0; set i -1
    while {[set i [string first $old $t [expr {$i + 1}]]] >= 0} { incr n; set at $i }
    if {$n != 1} { error "mutation of [file tail $f]: the text to change occurs $n times (expected 1)" }
    writef $f [string replace $t $at [expr {$at + [string length $old] - 1}] $new]
}
proc append_to {f text} { writef $f "[readf $f]$text" }

# ------------------------------------------------------------------ GDS edits (KLayout, run by klayout -zz -r)
set GDS_EDIT {
# planted-fault GDS edits for scripts/faults.tcl; -rd: mode (short|open|move), gds, out, net, blk, dx
import klayout.db as db
ly = db.Layout(); ly.read(gds)
top = ly.top_cell()
dbu = ly.dbu
M4 = ly.find_layer(50, 0); M4L = ly.find_layer(50, 25)
def fail(msg):
    print("FAULT-ERROR " + msg); raise SystemExit(1)
def label(name):
    for s in top.shapes(M4L).each():
        if s.is_text() and s.text_string == name:
            return s.text.trans.disp
    fail("no Metal4 label %s in %s" % (name, top.name))
def pinpoly(flat, p):
    probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    for q in flat.each():
        if not (db.Region(q) & probe).is_empty(): return q
    fail("no Metal4 under the label")
if mode in ("short", "open"):
    p = label(net)
    flat = db.Region(top.begin_shapes_rec(M4)); flat.merge()
    q = pinpoly(flat, p); bb = q.bbox()
    inward = 1 if p.x < top.bbox().center().x else -1
if mode == "short":
    # a 0.4 um Metal4 bridge, 1.5 um inside the pin, from the pin track to the nearest Metal4 above or below it
    x = p.x + inward * int(round(1.5 / dbu)); w = int(round(0.2 / dbu))
    col = db.Region(db.Box(x - w, top.bbox().bottom, x + w, top.bbox().top))
    best = None
    for r in flat.each():
        if r == q: continue
        cut = col & db.Region(r)
        if cut.is_empty(): continue
        lb = cut.bbox()
        if lb.width() < 2 * w: continue
        if lb.bottom >= bb.top: d = lb.bottom - bb.top
        elif lb.top <= bb.bottom: d = bb.bottom - lb.top
        else: continue
        if best is None or d < best[0]: best = (d, lb)
    if best is None: fail("no Metal4 neighbour of the %s pin track" % net)
    d, lb = best
    e = int(round(0.1 / dbu))
    box = db.Box(x - w, bb.top - e, x + w, lb.bottom + e) if lb.bottom >= bb.top else db.Box(x - w, lb.top - e, x + w, bb.bottom + e)
    top.shapes(M4).insert(box)
    print("FAULT-EDIT short: Metal4 bridge %s joins the %s pin track to the Metal4 %.2f um away" % (box.to_dtype(dbu), net, d * dbu))
elif mode == "open":
    # a 0.6 um gap across the pin track, dx um inside the pin label
    x = p.x + inward * int(round(float(dx) / dbu))
    cut = db.Region(db.Box(x - int(round(0.3 / dbu)), bb.bottom - 10, x + int(round(0.3 / dbu)), bb.top + 10))
    n = 0
    for s in list(top.shapes(M4).each()):
        if not (s.is_box() or s.is_polygon() or s.is_path()): continue
        r = db.Region(s.polygon)
        if (r & cut).is_empty(): continue
        rest = r - cut
        top.shapes(M4).erase(s); n += 1
        for pp in rest.each(): top.shapes(M4).insert(pp)
    if n == 0: fail("the %s pin track is not drawn in the top cell" % net)
    flat2 = db.Region(top.begin_shapes_rec(M4)); flat2.merge()
    if not (flat2 & cut & db.Region(bb)).is_empty(): fail("Metal4 of a sub cell crosses the cut")
    print("FAULT-EDIT open: %d Metal4 shape(s) of the %s pin track cut by a 0.6 um gap at x=%.2f um" % (n, net, x * dbu))
elif mode == "move":
    c = ly.cell(blk)
    if c is None: fail("no cell %s" % blk)
    ins = [i for i in c.each_inst() if i.cell.name == "hbt_n1"]
    ins.sort(key=lambda i: (i.dtrans.disp.y, i.dtrans.disp.x))
    pick = None
    for a, b in zip(ins, ins[1:]):
        if abs(a.dtrans.disp.y - b.dtrans.disp.y) < 1e-3 and abs(a.dbbox().right - b.dbbox().left) < 1e-3:
            pick = (a, b); break
    if pick is None: fail("no two abutting npn13G2 units in %s" % blk)
    a, b = pick
    x0 = b.dtrans.disp.x
    b.transform(db.DTrans(-float(dx), 0))
    bb = b.dbbox()
    print("FAULT-EDIT move: %s unit at x=%.3f moved %.2f um onto its neighbour: emitter windows %.2f -> %.2f um apart"
          % (blk, x0, float(dx), x0 - a.dtrans.disp.x, b.dtrans.disp.x - a.dtrans.disp.x))
    print("FAULT-REGION %s %.3f %.3f %.3f %.3f" % (blk, bb.left, bb.bottom, bb.right, bb.top))
    print("FAULT-UNIT %s %s" % (blk, b.property(61)))
else:
    fail("unknown mode " + mode)
ly.write(out)
print("FAULT-WROTE " + out)
}

# ------------------------------------------------------------------ core-cell edits (the shield faults)
# tclsh edit_mag.tcl mode net mag: in Magic's core cell (the cells the ring/shield check reads; the GDS is written
# from them), the Metal4 VSS shield beside the pin track of `net` (the nearest Metal4 shape above or below it, its
# near edge within 1 um), from 2 um inside the pin on: mode thin: narrowed to 0.2 um (kept next to the track) over
# 5 um; mode gap: removed over 1 um.  Prints FAULT-EDIT and FAULT-SHIELD <side> <x1> <x2> <width before> <width
# after> (um).
set MAG_EDIT {
lassign $argv mode net mag
proc fail {m} { puts "FAULT-ERROR $m"; exit 1 }
set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
# Metal4 and the vias that the check counts as Metal4
set m4types {metal4 via3 via4}
set unit 0.01; set cur ""; set pin {}; set rects {}; set xs {}
set k 0
foreach l $lines {
    if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} { set unit [expr {0.01 * $a / $b}] }
    if {[regexp {^<< (\S+) >>} $l -> cur]} { incr k; continue }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x1 y1 x2 y2]} {
        lappend xs $x1 $x2
        if {$cur in $m4types} { lappend rects [list $k $cur $x1 $y1 $x2 $y2] }
    }
    if {[regexp {^[fr]label metal4 (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> x1 y1 x2 y2 txt] && $txt eq $net} {
        set pin [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
    }
    incr k
}
if {$pin eq ""} { fail "no Metal4 label $net in $mag" }
lassign $pin px py
set m4 [lmap r $rects {expr {[lindex $r 1] eq "metal4" ? $r : [continue]}}]
set q ""
foreach r $m4 { lassign $r i - x1 y1 x2 y2; if {$x1 <= $px && $px <= $x2 && $y1 <= $py && $py <= $y2} { set q $r } }
if {$q eq ""} { fail "no Metal4 under the $net label" }
lassign $q - - qx1 qy1 qx2 qy2
set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
set in [expr {$px < $mid ? 1 : -1}]
set g [expr {round(1.0 / $unit)}]
set c1 [expr {$px + $in * round(2.0 / $unit)}]
set c2 [expr {$c1 + $in * round(($mode eq "thin" ? 5.0 : 1.0) / $unit)}]
if {$c1 > $c2} { lassign [list $c2 $c1] c1 c2 }
# the shield: the nearest Metal4 above or below the track over c1..c2, and the Metal4 stacked onto it there
# (Magic stores a track as strips): its extent across the track, ys1..ys2
set best ""
foreach r $m4 {
    lassign $r i - x1 y1 x2 y2
    if {$x1 > $c1 || $x2 < $c2} continue
    if {$y1 >= $qy2 && $y1 - $qy2 <= $g} { set d [expr {$y1 - $qy2}]; set side above } \
    elseif {$y2 <= $qy1 && $qy1 - $y2 <= $g} { set d [expr {$qy1 - $y2}]; set side below } else continue
    if {$d <= 0} continue
    if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $side $r] }
}
if {$best eq ""} { fail "no Metal4 shield within 1 um beside the $net pin track over x [expr {$c1*$unit}]..[expr {$c2*$unit}]" }
lassign $best d side r
lassign $r - - - ys1 - ys2
set grown 1
while {$grown} {
    set grown 0
    foreach r $m4 {
        lassign $r i - x1 y1 x2 y2
        if {$x1 > $c1 || $x2 < $c2} continue
        if {$side eq "above" && $y1 == $ys2 && $y2 > $ys2} { set ys2 $y2; set grown 1 }
        if {$side eq "below" && $y2 == $ys1 && $y1 < $ys1} { set ys1 $y1; set grown 1 }
    }
}
# clip every Metal4/via shape out of the box c1..c2 x ys1..ys2 (the pieces outside it stay)
set del {}; set add [dict create]
foreach r $rects {
    lassign $r i ty x1 y1 x2 y2
    if {$x2 <= $c1 || $x1 >= $c2 || $y2 <= $ys1 || $y1 >= $ys2} continue
    lappend del $i
    if {$x1 < $c1} { dict lappend add $i "rect $x1 $y1 $c1 $y2" }
    if {$x2 > $c2} { dict lappend add $i "rect $c2 $y1 $x2 $y2" }
    set xa [expr {max($x1,$c1)}]; set xb [expr {min($x2,$c2)}]
    if {$y1 < $ys1} { dict lappend add $i "rect $xa $y1 $xb $ys1" }
    if {$y2 > $ys2} { dict lappend add $i "rect $xa $ys2 $xb $y2" }
}
set w0 [expr {($ys2 - $ys1) * $unit}]
set w1 0.0
set s [expr {round(0.2 / $unit)}]
if {$mode eq "thin"} {
    set nr [lindex $best 2 0]
    set sl [expr {$side eq "above" ? "rect $c1 $ys1 $c2 [expr {$ys1 + $s}]" : "rect $c1 [expr {$ys2 - $s}] $c2 $ys2"}]
    if {[lsearch -exact $del $nr] < 0} { fail "internal: the shield strip was not clipped" }
    dict lappend add $nr $sl
    set w1 0.2
} elseif {$mode ne "gap"} { fail "unknown mode $mode" }
foreach i [lsort -integer -decreasing $del] {
    set lines [lreplace $lines $i $i {*}[expr {[dict exists $add $i] ? [dict get $add $i] : {}}]]
}
set fh [open $mag w]; puts -nonewline $fh [join $lines \n]; close $fh
puts [format "FAULT-EDIT %s: the VSS Metal4 shield %s the %s pin track (%.3f um away, %.3f um wide, %d shapes clipped) %s over x %.3f..%.3f um" \
    $mode $side $net [expr {$d*$unit}] $w0 [llength $del] [expr {$mode eq "thin" ? "narrowed to 0.200 um" : "removed"}] [expr {$c1*$unit}] [expr {$c2*$unit}]]
puts [format "FAULT-SHIELD %s %.3f %.3f %.3f %.3f" $side [expr {$c1*$unit}] [expr {$c2*$unit}] $w0 $w1]
}

# ------------------------------------------------------------------ jobs
# A job is a bash script: steps run in order, each with its own log and exit status (<case>/<step>.log,
# <case>/<step>.rc; step names are unique within a case); a step marked `prep` that fails stops the job.
#
# Isolation. A job named <case>.<kind> runs in its own tree <case>/<kind>/src, with its own TMPDIR
# <case>/<kind>/tmp and HOME <case>/<kind>/home; its script and output are <case>/<kind>/job.{sh,out}, its steps'
# logs are named by step (unique within a case), and a spec step copies its rows to <case>/rows_<bench>.tsv, written
# by that one job. The tree is a copy (cp -a: the build's time stamps kept, so make rebuilds nothing) made by the job
# itself when it starts: of the tree of its prerequisite in the same case (clean.drc, clean.lvs and clean.ring each
# copy the finished clean.layout tree), else of the case's planted source copy <case>/src. So no two jobs,
# concurrent or not, write one path: each writes its own tree, TMPDIR, HOME and logs, and only reads the trees it
# copies (or, for the GDS faults, takes the clean build from: TAKE_CLEAN). Those read trees are written by no job once
# they are complete (the planted sources before any job starts, a job's tree when it ends); the runner records each
# one's file list (path, size, time stamp) then and again after the last job, and a difference (a job that wrote
# into a tree not its own, e.g. through an absolute path kept in a built file) is reported and fails the run.
# How this was checked (2026-12-17): every job run under `strace -f -y` (file-creating and -writing calls); across
# the 13 jobs no path was written by two jobs. Outside build/faults the only writes are /tmp files with no name
# (ngspice's tmpfile(), O_TMPFILE) and xschem's randomly named /tmp/xschem_{undo,web}_* folders, removed at exit;
# ~/.xschem/recent_files, written by every xschem run, is what the per-job HOME keeps apart.
array set JOB {}      ;# name -> {deps case steps}
set JOBORDER {}
array set STEPS {}    ;# case,step -> job
proc job {name case deps steps} {
    global JOB JOBORDER STEPS
    if {![regexp "^[string map {. \\.} $case]\\.(\[A-Za-z0-9_]+)\$" $name]} { error "job $name: not named <case>.<kind>" }
    foreach st $steps {
        set sn [lindex $st 0]
        if {[info exists STEPS($case,$sn)]} { error "job $name: step $sn of case $case is also a step of $STEPS($case,$sn) (its log would be shared)" }
        set STEPS($case,$sn) $name
    }
    set JOB($name) [list $deps $case $steps]; lappend JOBORDER $name
}
# the folder of a job (<case>/<kind>) and the tree a job of that kind ran in
proc jobdir {name} { global F JOB; set case [lindex $JOB($name) 1]; file join $F $case [string range $name [string length $case.] end] }
proc tree {case kind} { global F; file join $F $case $kind src }
# the tree a job copies: its prerequisite's in the same case, else the planted sources
proc job_from {name} {
    global JOB F
    lassign $JOB($name) deps case
    foreach dp $deps { if {[lindex $JOB($dp) 1] eq $case} { return [file join [jobdir $dp] src] } }
    return [file join $F $case src]
}

proc write_job {name} {
    global JOB F env
    lassign $JOB($name) deps case steps
    set d [file join $F $case]
    set J [jobdir $name]
    set s "#!/bin/bash\n# job $name (written by scripts/faults.tcl)\nexport PDK_ROOT='$env(PDK_ROOT)' PDK=ihp-sg13g2\n"
    # own temp folder: the kit's PCell library writes fixed names in $TMPDIR (/tmp/<module>_pre.py), so two
    # KLayout processes loading it at once (HBT cell builds in two copies) break each other
    append s "export TMPDIR='$J/tmp'; rm -rf \"\$TMPDIR\"; mkdir -p \"\$TMPDIR\"\n"
    # own home folder: xschem writes ~/.xschem/recent_files on every netlist, KLayout creates ~/.klayout
    append s "export HOME='$J/home'; mkdir -p \"\$HOME\"\n"
    append s "export CASE_DIR='$d'\n"
    append s "rm -rf '$J/src' && cp -a '[job_from $name]' '$J/src' || exit 1\n"
    append s "cd '$J/src' || exit 1\n"
    foreach st $steps {
        lassign $st sname kind cmd
        append s "t0=\$(date +%s.%N)\n( $cmd ) > '$d/$sname.log' 2>&1; st=\$?\n"
        append s "echo \"\$st \$(echo \"\$(date +%s.%N) - \$t0\" | bc)\" > '$d/$sname.rc'\n"
        if {$kind eq "prep"} { append s "if \[ \$st -ne 0 \]; then exit \$st; fi\n" }
    }
    append s "exit 0\n"
    file mkdir $J
    writef [file join $J job.sh] $s
}

# file list of a tree: sorted "path size mtime" lines
proc manifest {dir} {
    if {![file isdirectory $dir]} { return "(missing)" }
    lsort [split [string trim [exec find $dir -printf {%P %s %T@\n}]] \n]
}

# Event-driven runner: no polling and no wall-clock. Each job is a pipe (`open |bash job.sh`) read without
# blocking; its output goes to <case>/<kind>/job.out as it comes, and when the pipe reaches EOF it is closed in
# blocking mode, which gives the job's exit status. `vwait` sleeps until a job ends; each wake-up is one ended job,
# so the loop turns once per job (a count), starting the next jobs whose prerequisites have ended, in JOBORDER and
# never more than n at a time. A job whose prerequisite failed still runs: its own steps find the missing inputs
# and fail visibly.
proc run_jobs {n} {
    global JOB JOBORDER RUN SRCTREES
    set RUN(todo) $JOBORDER; set RUN(running) {}; set RUN(done) {}; set RUN(ended) 0
    foreach j $JOBORDER { foreach dp [lindex $JOB($j) 0] { if {![info exists JOB($dp)]} { error "job $j: unknown prerequisite $dp" } } }
    set total [llength $JOBORDER]
    for {set turn 0} {$turn <= $total} {incr turn} {
        start_ready $n
        if {![llength $RUN(running)]} {
            if {[llength $RUN(todo)]} { error "jobs [join $RUN(todo) {, }] wait for prerequisites that never run" }
            break
        }
        vwait RUN(ended)
    }
    if {[llength $RUN(todo)] || [llength $RUN(running)]} { error "runner: jobs left when all $total turns were used" }
}
proc start_ready {n} {
    global JOB RUN
    foreach j $RUN(todo) {
        if {[llength $RUN(running)] >= $n} break
        set ok 1
        foreach dp [lindex $JOB($j) 0] { if {$dp ni $RUN(done)} { set ok 0 } }
        if {!$ok} continue
        write_job $j
        set J [jobdir $j]
        set out [open [file join $J job.out] w]
        set ch [open "|bash [list [file join $J job.sh]] 2>@1" r]
        fconfigure $ch -blocking 0 -translation binary
        fconfigure $out -translation binary
        fileevent $ch readable [list job_output $j $ch $out]
        lappend RUN(running) $j
        set RUN(todo) [lsearch -all -inline -not -exact $RUN(todo) $j]
    }
}
proc job_output {j ch out} {
    global RUN SRCTREES
    puts -nonewline $out [read $ch]
    if {![eof $ch]} return
    fileevent $ch readable {}
    fconfigure $ch -blocking 1
    set st 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $msg"}]
    }
    puts $out "job $j exit $st"
    close $out
    set RUN(status,$j) $st
    set RUN(running) [lsearch -all -inline -not -exact $RUN(running) $j]
    lappend RUN(done) $j
    # a finished tree that other jobs copy or read from: record its file list (checked after the last job)
    set t [file join [jobdir $j] src]
    if {[dict exists $SRCTREES $t]} { dict set SRCTREES $t [manifest $t] }
    incr RUN(ended)
}

proc rc_of {case step} {
    global F
    set t [string trim [readf [file join $F $case $step.rc]]]
    if {$t eq ""} { return [list 99 0] }
    return $t
}
proc log_of {case step} { global F; readf [file join $F $case $step.log] }

# ------------------------------------------------------------------ set-up of the cases
file delete -force $F
file mkdir $F
writef [file join $F edit_gds.py] $GDS_EDIT
writef [file join $F edit_mag.tcl] $MAG_EDIT
set EDIT [file join $F edit_gds.py]
set GDS_REL build/layout/core/vga_core.gds
set SPEC "tclsh scripts/spec_check.tcl --corners typ --partial"
# the gain rows are held at the slow-hot corner, where their worst case lies (lowest maximum gain)
set SPECH "tclsh scripts/spec_check.tcl --corners slowhot --partial"
set KL "klayout -zz -r $EDIT"

proc want {f} { global only; expr {$only eq {} || $f in $only || [lindex [split $f _] 0] in $only} }

# the clean copy: core layout built once (job clean.layout, in its own tree); every GDS fault starts from this GDS
copy_src [file join $F clean src]
set CLEAN [tree clean layout]
job clean.layout clean {} {
    {layout prep {make layout}}
    {ref prep {make -o $PWD/build/layout/core/vga_core.gds $PWD/build/layout/core/vga_core_ref.spice}}
}
job clean.drc clean {clean.layout} {{drc check {make -o $PWD/build/layout/core/vga_core.gds drc}}}
job clean.lvs clean {clean.layout} {{lvs check {make -o $PWD/build/layout/core/vga_core.gds lvs}}}
job clean.ring clean {clean.layout} {{ring check {make -o $PWD/build/layout/core/vga_core.gds ringcheck}}}
job clean.emit clean {clean.layout} {{emit check {make -o $PWD/build/layout/core/vga_core.gds emitcheck}}}
job clean.spec clean {} [list \
    [list hpf check "$SPEC --benches ac_hpf; st=\$?; cp build/spec/rows_sch.tsv \"\$CASE_DIR/rows_ac_hpf.tsv\"; exit \$st"] \
    [list vctrl check "$SPECH --benches ac_vctrl --npts $SPEC_NPTS; st=\$?; cp build/spec/rows_sch.tsv \"\$CASE_DIR/rows_ac_vctrl.tsv\"; exit \$st"]]

# a GDS-fault copy takes the clean build (tech, HBT cell, core layout, LVS reference), copied after the sources so
# that make sees nothing to rebuild; -o keeps make from rebuilding the (edited) GDS in any case
set TAKE_CLEAN "mkdir -p build/layout/core && cd '$CLEAN/build/layout' && cp core/vga_core.gds core/vga_core.dummies core/vga_core.series core/vga_core_ref.spice \$OLDPWD/build/layout/core/ && cp -r ref \$OLDPWD/build/layout/ && cd \$OLDPWD"
set MO "-o \$PWD/$GDS_REL"
# the whole built core (Magic's cells, which the ring/shield check reads) and the Magic tech
set TAKE_CORE "mkdir -p build/layout && cp -r '$CLEAN/build/tech' build/ && cp -r '$CLEAN/build/layout/core' '$CLEAN/build/layout/ref' build/layout/"

set cases {}
foreach {f check what} $FAULTS {
    if {![want $f]} continue
    lappend cases $f
    set src [file join $F $f src]
    copy_src $src
    if {[catch {
        switch $f {
            f1_cint_tenth {
                append_to [file join $src design sizes.tcl] "\n# planted fault f1 (scripts/faults.tcl): CINT cut to a tenth\nset ::sz(cint_target) \[expr {\$::sz(cint_target)/10.0}\]\nset ::sz(cint_side) \[::sz::cmim_side \$::sz(cint_target)\]\nset ::sz(cint) \$::sz(cint_target)\n"
                job $f.spec $f {} [list [list spec check "$SPEC --benches ac_hpf; st=\$?; cp build/spec/rows_sch.tsv \"\$CASE_DIR/rows_ac_hpf.tsv\"; exit \$st"]]
            }
            f2_rf_half {
                # rppd of half the value at the same width would be shorter than 0.5 um: width doubled, l for R/2
                append_to [file join $src design sizes.tcl] "\n# planted fault f2 (scripts/faults.tcl): RF halved\nset ::sz(rf_w) \[expr {2.0*\$::sz(rf_w)}\]\nset ::sz(rf_l) \[::sz::res_l \$::sz(rf_dev) \[expr {\$::sz(rf)/2.0}\] \$::sz(rf_w)\]\nset ::sz(rf) \[::sz::res_r \$::sz(rf_dev) \$::sz(rf_w) \$::sz(rf_l)\]\n"
                job $f.spec $f {} [list [list spec check "$SPECH --benches ac_vctrl --npts $SPEC_NPTS; st=\$?; cp build/spec/rows_sch.tsv \"\$CASE_DIR/rows_ac_vctrl.tsv\"; exit \$st"]]
            }
            f3_en_gate_open {
                mutate [file join $src layout blk.tcl] \
                    "            G \{ rt::term \$net m1 \$yg \$sx1 \$sx2 \$chan \\\n" \
                    "            G \{ if \{\$name eq \"MIN\" && \$net eq \"en\"\} continue ;# planted fault f3: enable gate opened\n                rt::term \$net m1 \$yg \$sx1 \$sx2 \$chan \\\n"
                job $f.lvs $f {} {{layout prep {make layout}} {lvs check {make -o $PWD/build/layout/core/vga_core.gds lvs}}}
            }
            f4_hbt_spacing {
                job $f.drc $f {clean.layout} [list [list take prep $TAKE_CLEAN] \
                    [list edit prep "$KL -rd mode=move -rd blk=hcs -rd dx=2.0 -rd gds=$GDS_REL -rd out=edited.gds && mv edited.gds $GDS_REL"] \
                    [list drc check "make $MO drc"]]
            }
            f5_sch_missized {
                set sch [file join $src xschem tas.sch]
                set t [readf $sch]
                foreach r {RTP RTN} {
                    set re "(name=$r\nw=)tcleval\\(\\\$::sz\\(rterm_w\\)\\)\n"
                    if {[regsub -- $re $t "\\13e-6\n" t] != 1} { error "tas.sch: no w=tcleval(\$::sz(rterm_w)) line after name=$r" }
                }
                writef $sch $t
                # the LVS reference is rebuilt from the edited schematic (xschem), the layout is the clean one
                job $f.lvs $f {clean.layout} [list [list take prep "$TAKE_CLEAN && rm -rf build/layout/ref build/layout/core/vga_core_ref.spice"] [list lvs check "make $MO lvs"]]
            }
            f6_short_vctrl {
                job $f.lvs $f {clean.layout} [list [list take prep $TAKE_CLEAN] \
                    [list edit prep "$KL -rd mode=short -rd net=vctrl -rd gds=$GDS_REL -rd out=edited.gds && mv edited.gds $GDS_REL"] \
                    [list lvs check "make $MO lvs"]]
            }
            f7_open_outp {
                job $f.lvs $f {clean.layout} [list [list take prep $TAKE_CLEAN] \
                    [list edit prep "$KL -rd mode=open -rd net=outp -rd dx=3.0 -rd gds=$GDS_REL -rd out=edited.gds && mv edited.gds $GDS_REL"] \
                    [list lvs check "make $MO lvs"]]
            }
            f8_ring_removed {
                set lib [file join $src layout lib.tcl]
                mutate $lib "        tg::rect psd \$a \$b \$c \$d\n" "        # planted fault f8: guard-ring p+ tap removed\n"
                mutate $lib "        tg::rect psc \$ca \$cb \$cc \$cd\n" "        # planted fault f8: guard-ring contacts removed\n"
                job $f.ring $f {} {{layout prep {make layout}} {ring check {make -o $PWD/build/layout/core/vga_core.gds ringcheck}}}
            }
            f11_rfold_sch {
                # lin's RVT (10 folded segments in the layout, drawn from sizes.tcl) 50 um long in the schematic only
                set sch [file join $src xschem lin.sch]
                mutate $sch "name=RVT\nw=tcleval(\$::sz(rvt_w))\nl=tcleval(\$::sz(rvt_l))\n" "name=RVT\nw=tcleval(\$::sz(rvt_w))\nl=50e-6\n"
                job $f.lvs $f {clean.layout} [list [list take prep "$TAKE_CLEAN && rm -rf build/layout/ref build/layout/core/vga_core_ref.spice"] [list lvs check "make $MO lvs"]]
            }
            f12_block_ring {
                # tis's own ring without its p+ tap and contacts (Metal1 bus kept); the core ring around it stays
                mutate [file join $src layout run_core.tcl] "    load \$b\n    tg::guard_ring \{*\}\$ring 0.6 VSS\n" \
                    "    load \$b\n    set ::tg_noring \[expr {\$b eq \"tis\"}\] ;# planted fault f12\n    tg::guard_ring {*}\$ring 0.6 VSS\n    set ::tg_noring 0\n"
                set lib [file join $src layout lib.tcl]
                mutate $lib "        tg::rect psd \$a \$b \$c \$d\n" "        if {!\[info exists ::tg_noring\] || !\$::tg_noring} { tg::rect psd \$a \$b \$c \$d }\n"
                mutate $lib "        tg::rect psc \$ca \$cb \$cc \$cd\n" "        if {!\[info exists ::tg_noring\] || !\$::tg_noring} { tg::rect psc \$ca \$cb \$cc \$cd }\n"
                job $f.ring $f {} {{layout prep {make layout}} {ring check {make -o $PWD/build/layout/core/vga_core.gds ringcheck}}}
            }
            f13_thin_shield - f14_shield_gap {
                set mode [expr {$f eq "f13_thin_shield" ? "thin" : "gap"}]
                job $f.ring $f {clean.layout} [list [list take prep $TAKE_CORE] \
                    [list edit prep "tclsh [file join $F edit_mag.tcl] $mode vctrl build/layout/core/vga_core.mag"] \
                    [list ring check "make $MO ringcheck"]]
            }
            f9_emit_cut05 - f10_emit_cut10 {
                # f4's edit with a cut the kit's DRC deck does not see (it has no emitter-to-emitter rule); f9's
                # edited GDS also goes through the kit DRC (job .drc copies the .emit tree): it must stay clean there
                set dx [expr {$f eq "f9_emit_cut05" ? 0.5 : 1.0}]
                job $f.emit $f {clean.layout} [list [list take prep $TAKE_CLEAN] \
                    [list edit prep "$KL -rd mode=move -rd blk=hcs -rd dx=$dx -rd gds=$GDS_REL -rd out=edited.gds && mv edited.gds $GDS_REL"] \
                    [list emit check "make $MO emitcheck"]]
                if {$f eq "f9_emit_cut05"} { job $f.drc $f [list $f.emit] [list [list drc check "make $MO drc"]] }
            }
        }
    } err]} {
        set PLANT_ERR($f) $err
    }
}
# long jobs first (the two KLayout DRC runs), layout rebuilds while the clean core is built
set order {clean.layout f3_en_gate_open.lvs clean.drc f4_hbt_spacing.drc f9_emit_cut05.emit f9_emit_cut05.drc f8_ring_removed.ring clean.lvs clean.ring
           clean.emit f10_emit_cut10.emit f12_block_ring.ring f11_rfold_sch.lvs f13_thin_shield.ring f14_shield_gap.ring f5_sch_missized.lvs f6_short_vctrl.lvs f7_open_outp.lvs clean.spec f1_cint_tenth.spec f2_rf_half.spec}
set JOBORDER [concat [lmap j $order {expr {$j in $JOBORDER ? $j : [continue]}}] [lmap j $JOBORDER {expr {$j ni $order ? $j : [continue]}}]]
puts "faults: [llength $cases] fault(s) + clean design, $jobs job(s) at a time, under [file join build faults]"
flush stdout
# the trees that jobs copy or read (see "Isolation" above): the planted sources now, a job's tree when it ends
set SRCTREES [dict create]
foreach j $JOBORDER { dict set SRCTREES [job_from $j] {} }
if {[info exists JOB(clean.layout)]} { dict set SRCTREES $CLEAN {} }
dict for {t -} $SRCTREES { if {[file dirname [file dirname $t]] eq $F} { dict set SRCTREES $t [manifest $t] } }
run_jobs $jobs
set ISOLATION {}
dict for {t m} $SRCTREES {
    set now [manifest $t]
    if {$now ne $m} {
        set a [lmap l $now {expr {$l in $m ? [continue] : [lindex $l 0]}}]
        set b [lmap l $m {expr {$l in $now ? [continue] : [lindex $l 0]}}]
        lappend ISOLATION "[string range $t [string length $F/] end] changed after it was complete: [join [lsort -unique [concat $a $b]] {, }]"
    }
}

# ------------------------------------------------------------------ judges
proc tsv_row {f row} {
    foreach l [split [readf $f] \n] {
        set c [split $l \t]
        if {[lindex $c 0] eq $row} { return [lrange $c 1 end] }
    }
    return {}
}
proc fmt_si {v unit} {
    switch $unit { MHz { format "%.3g MHz" [expr {$v/1e6}] } dB { format "%.2f dB" $v } default { format %.4g $v } }
}
# the limit of a spec row from spec/ (the project's reader)
namespace eval ::env {}
source [file join $root scripts lib env.tcl]
source [file join $root scripts lib spec.tcl]
spec::load
proc limit {row} {
    set u [spec::get $row unit]
    list [spec::get $row op] [expr {[spec::get $row value] * $::spec::units($u)}] $u
}

# the extracted layout netlist: circuits -> list of joined device/instance lines
proc ext_netlist {case} {
    global F
    set t [readf [file join [tree $case lvs] build layout core lvs vga_core_extracted.cir]]
    regsub -all {\n\+} $t { } t
    set d [dict create]; set cur ""
    foreach l [split $t \n] {
        if {[regexp {^\.SUBCKT (\S+) (.*)$} $l -> cur ports]} { dict set d $cur [list "PORTS $ports"]; continue }
        if {[string match .ENDS* $l]} { set cur ""; continue }
        if {$cur ne ""} { dict lappend d $cur $l }
    }
    return $d
}
proc lvs_state {case step} {
    # match | mismatch | crash (no comparison result); the KLayout log, not make's summary
    set log [readf [file join [tree $case lvs] build layout core lvs.log]]
    if {[string match "*Congratulations! Netlists match*" $log]} { return match }
    if {[string match "*Netlists don't match*" $log] && [file exists [file join [tree $case lvs] build layout core lvs vga_core_extracted.cir]]} { return mismatch }
    return crash
}
proc lvs_crashmsg {case step} {
    set log "[log_of $case $step]\n[readf [file join [tree $case lvs] build layout core lvs.log]]"
    set m [lindex [regexp -all -inline -line {^.*(?:rror|FAIL|No rule).*$} $log] end]
    string range [string trim $m] 0 150
}
# device pairs that the LVS matched by topology but with different parameters (status W in the lvsdb cross
# reference): list of "<schematic circuit> <schematic device name> <its parameters>"
proc lvs_param_mismatches {case} {
    set db [readf [file join [tree $case lvs] build layout core lvs vga_core.lvsdb]]
    set h [string first "\nH(" $db]; set z [string first "\nZ(" $db]
    if {$h < 0 || $z < 0} { return {} }
    # the reference netlist: circuit -> device id -> name and parameters
    set cur ""; set dev ""
    foreach l [split [string range $db $h $z] \n] {
        if {[regexp {^ X\((\S+)} $l -> cur]} { continue }
        if {[regexp {^  D\((\d+) } $l -> dev]} { set P($cur,$dev) {}; continue }
        if {$dev ne "" && [regexp {^   I\((\S+)\)} $l -> nm]} { set N($cur,$dev) $nm }
        if {$dev ne "" && [regexp {^   E\((\S+) (\S+)\)} $l -> k v]} { lappend P($cur,$dev) $k=$v }
    }
    set out {}; set sc ""
    foreach l [split [string range $db $z end] \n] {
        if {[regexp {^ X\((\S+) (\S+) } $l -> - sc]} { continue }
        if {[regexp {^\s+D\((\S*) (\S*) W\)} $l -> - sd]} {
            set nm [expr {[info exists N($sc,$sd)] ? $N($sc,$sd) : "device$sd"}]
            lappend out "$sc $nm [expr {[info exists P($sc,$sd)] ? [join $P($sc,$sd) { }] : {}}]"
        }
    }
    return $out
}
# MOS devices whose gate is net $net, per circuit of the extracted netlist: dict circuit -> count
proc gates_on {d net} {
    set r [dict create]
    dict for {c ls} $d {
        dict set r $c 0
        foreach l $ls { if {[regexp {^M\S* \S+ (\S+) } $l -> g] && $g eq $net} { dict incr r $c } }
    }
    return $r
}
proc top_x_lines {d} { lmap l [dict get $d vga_core] { expr {[string match X* $l] ? $l : [continue]} } }

# DRC markers: list of {category cell {x1 y1 x2 y2}}
proc drc_markers {case} {
    global F
    set out {}
    foreach f [glob -nocomplain [file join [tree $case drc] build layout core drc *.lyrdb]] {
        set t [readf $f]
        foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $t] {
            regexp {<category>'?([^<']*)'?</category>} $body -> cat
            regexp {<cell>([^<]*)</cell>} $body -> cell
            set xs {}; set ys {}
            if {[regexp {<value>[^:]*: ?([^<]*)</value>} $body -> geo]} {
                foreach {- x y} [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} $geo] { lappend xs $x; lappend ys $y }
            }
            set bb [expr {[llength $xs] ? [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] : {}}]
            lappend out [list $cat $cell $bb]
        }
    }
    return $out
}
proc cat_summary {ms} {
    array set n {}
    foreach m $ms { incr n([lindex $m 0]) }
    join [lmap c [lsort [array names n]] {format "%s x%d" $c $n($c)}] ", "
}
proc ok_step {case step} { expr {[lindex [rc_of $case $step] 0] == 0} }
proc secs {case step} { lindex [rc_of $case $step] 1 }

# ---- the clean design
set clean_ok 1; set clean_msg {}
if {![ok_step clean layout]} {
    set clean_ok 0; lappend clean_msg "core layout FAILED ([string trim [lindex [split [log_of clean layout] \n] end-1]])"
} else {
    regexp -line {^CORE-AREA .* = ([0-9.]+) mm2} [log_of clean layout] -> area
    lappend clean_msg "layout Magic DRC 0[expr {[info exists area] ? ", $area mm2" : ""}]"
}
set cm [drc_markers clean]
if {[ok_step clean drc] && [llength $cm] == 0} { lappend clean_msg "KLayout DRC 0 markers" } else {
    set clean_ok 0; lappend clean_msg "KLayout DRC FAILED ([llength $cm] markers: [cat_summary $cm])" }
if {[lvs_state clean lvs] eq "match" && [ok_step clean lvs]} { lappend clean_msg "LVS match" } else {
    set clean_ok 0; lappend clean_msg "LVS FAILED ([lvs_state clean lvs])" }
if {[ok_step clean ring] && [regexp -line {^RINGCHECK-ALL (\d+) of \1 cells pass} [log_of clean ring] -> nrc]} { lappend clean_msg "ring/shield PASS ($nrc cells)" } else {
    set clean_ok 0; lappend clean_msg "ring/shield FAILED" }
if {[ok_step clean emit] && [regexp -line {^EMITCHECK PASS \((\d+) arrays} [log_of clean emit] -> na]} { lappend clean_msg "emitter check PASS ($na arrays)" } else {
    set clean_ok 0; lappend clean_msg "emitter check FAILED ([string trim [lindex [regexp -all -line -inline {^EMITCHECK.*FAIL.*$} [log_of clean emit]] 0]])" }
foreach {step bench rows} {hpf ac_hpf f_hpf vctrl ac_vctrl {gain_range g_max lin_err bw_min}} {
    set f [file join $F clean rows_$bench.tsv]
    set parts {}
    foreach row $rows {
        lassign [tsv_row $f $row] st v
        lassign [limit $row] op lim u
        if {$row in {f_hpf gain_range g_max}} { lappend parts "$row [expr {[string is double -strict $v] ? [fmt_si $v $u] : "?"}] $st" } elseif {$st ne "PASS"} { lappend parts "$row $st" }
        if {$st ne "PASS"} { set clean_ok 0 }
    }
    if {![ok_step clean $step]} { set clean_ok 0; lappend parts "spec_check exit [lindex [rc_of clean $step] 0]" }
    lappend clean_msg [join $parts ", "]
}
set clean_hpf [lindex [tsv_row [file join $F clean rows_ac_hpf.tsv] f_hpf] 1]
set clean_gr  [lindex [tsv_row [file join $F clean rows_ac_vctrl.tsv] g_max] 1]
set cleannet [ext_netlist clean]

# a value of design/sizes.tcl as a case's copy computes it
proc sz_of {case key} {
    set i [interp create]
    set v ?
    catch { $i eval [list source [file join $::F $case src design sizes.tcl]]; set v [$i eval [list set ::sz($key)]] }
    interp delete $i
    return $v
}
proc sz_change {case key unit scale} {
    set a [sz_of clean $key]; set b [sz_of $case $key]
    if {![string is double -strict $a] || ![string is double -strict $b]} { return "$key ?" }
    format "%s %.4g -> %.4g %s" [string toupper $key] [expr {$a*$scale}] [expr {$b*$scale}] $unit
}

# ---- each fault: {caught message}
proc judge {f} {
    global F PLANT_ERR clean_hpf clean_gr cleannet
    if {[info exists PLANT_ERR($f)]} { return [list no "fault not planted: $PLANT_ERR($f)"] }
    switch $f {
        f1_cint_tenth {
            lassign [tsv_row [file join $F $f rows_ac_hpf.tsv] f_hpf] st v c
            lassign [limit f_hpf] op lim u
            set was [expr {[string is double -strict $clean_hpf] ? " (clean [fmt_si $clean_hpf $u]; [sz_change $f cint pF 1e12])" : ""}]
            if {$st eq "FAIL" && [string is double -strict $v] && $v > $lim} { return [list yes "f_hpf FAIL [fmt_si $v $u] > [fmt_si $lim $u]$was"] }
            if {$st eq "FAIL"} { return [list no "f_hpf FAIL without a number: $c"] }
            return [list no "f_hpf $st [expr {[string is double -strict $v] ? [fmt_si $v $u] : {}}]$was"]
        }
        f2_rf_half {
            # The gain range (max - min) is a ratio: a halved RF scales every setting alike and leaves it as it
            # was, so the fault is caught by the gain rows together: g_max must fail (the gain range is printed).
            lassign [tsv_row [file join $F $f rows_ac_vctrl.tsv] g_max] st v c
            lassign [tsv_row [file join $F $f rows_ac_vctrl.tsv] gain_range] grst grv
            lassign [limit g_max] op lim u
            set was [expr {[string is double -strict $clean_gr] ? " (clean [fmt_si $clean_gr $u]; [sz_change $f rf ohm 1])" : ""}]
            set gr [expr {[string is double -strict $grv] ? "; gain_range $grst [fmt_si $grv dB]" : ""}]
            if {$st eq "FAIL" && [string is double -strict $v] && $v < $lim} { return [list yes "g_max FAIL [fmt_si $v $u] < [fmt_si $lim $u]$was$gr"] }
            if {$st eq "FAIL"} { return [list no "g_max FAIL without a number: $c"] }
            return [list no "g_max $st [expr {[string is double -strict $v] ? [fmt_si $v $u] : {}}]$was$gr"]
        }
        f3_en_gate_open {
            if {![ok_step $f layout]} { return [list no "layout build failed: [string trim [lindex [split [log_of $f layout] \n] end-1]]"] }
            set s [lvs_state $f lvs]
            if {$s ne "mismatch"} { return [list no "LVS $s [lvs_crashmsg $f lvs]"] }
            set g0 [gates_on $cleannet en]; set g1 [gates_on [ext_netlist $f] en]
            set diff {}; set t0 0; set t1 0
            dict for {c n} $g0 {
                set m [expr {[dict exists $g1 $c] ? [dict get $g1 $c] : 0}]
                incr t0 $n; incr t1 $m
                if {$m != $n} { lappend diff "$c $n -> $m" }
            }
            if {$t1 == $t0 - 1 && [llength $diff] == 1} { return [list yes "LVS mismatch; MOS gates on en in [lindex $diff 0] (one enable gate floating)"] }
            return [list no "LVS mismatch but MOS gates on en: [expr {$diff eq {} ? "unchanged" : [join $diff ,]}] (not the opened gate)"]
        }
        f4_hbt_spacing {
            if {![ok_step $f edit]} { return [list no "GDS edit failed: [string trim [log_of $f edit]]"] }
            if {![regexp -line {^FAULT-REGION (\S+) (\S+) (\S+) (\S+) (\S+)} [log_of $f edit] -> blk x1 y1 x2 y2]} { return [list no "GDS edit reported no region"] }
            regexp -line {emitter windows (.*)$} [log_of $f edit] -> ew
            set ms [drc_markers $f]
            if {![llength $ms]} { return [list no "KLayout DRC: 0 markers ([string trim [lindex [split [log_of $f drc] \n] end]])"] }
            set hit {}
            foreach m $ms {
                lassign $m cat cell bb
                if {![regexp {^(pSD\.|npn|Em|TRANS)} $cat] || $cell ne $blk || [llength $bb] != 4} continue
                lassign $bb a b c d
                if {$c >= $x1 - 0.5 && $a <= $x2 + 0.5 && $d >= $y1 - 0.5 && $b <= $y2 + 0.5} { lappend hit $m }
            }
            if {[llength $hit]} { return [list yes "KLayout DRC [llength $ms] marker(s): [cat_summary $ms]; [cat_summary $hit] at the moved unit (emitters $ew)"] }
            return [list no "KLayout DRC [llength $ms] marker(s) but none in a pSD/npn category at the moved unit: [cat_summary $ms]"]
        }
        f5_sch_missized {
            set s [lvs_state $f lvs]
            if {$s ne "mismatch"} { return [list no "LVS $s [lvs_crashmsg $f lvs]"] }
            # lvsdb cross-reference: device pairs matched by topology but with different parameters have status W
            set db [readf [file join [tree $f lvs] build layout core lvs vga_core.lvsdb]]
            set i [string first "\nZ(" $db]
            set xr [string range $db $i end]
            set nw 0; set circ {}; set cur ""
            foreach l [split $xr \n] {
                if {[regexp {^ X\((\S+) (\S+) (\S+)} $l -> a b st]} { set cur $a; continue }
                if {[regexp {^\s+D\((\S*) (\S*) W} $l]} { incr nw; if {$cur ni $circ} { lappend circ $cur } }
            }
            if {$nw > 0} { return [list yes "LVS mismatch on a property: $nw device pair(s) matched with different parameters in [join $circ ,]"] }
            return [list no "LVS mismatch without a parameter difference (topology)"]
        }
        f6_short_vctrl {
            if {![ok_step $f edit]} { return [list no "GDS edit failed: [string trim [log_of $f edit]]"] }
            set s [lvs_state $f lvs]
            if {$s ne "mismatch"} { return [list no "LVS $s [lvs_crashmsg $f lvs]"] }
            set ports [lindex [dict get [ext_netlist $f] vga_core] 0]
            foreach p [lrange $ports 1 end] {
                if {[string match *|* $p] && "vctrl" in [split $p |]} { return [list yes "LVS mismatch; layout net '$p' (vctrl shorted)"] }
            }
            return [list no "LVS mismatch but vctrl not merged with another net"]
        }
        f7_open_outp {
            if {![ok_step $f edit]} { return [list no "GDS edit failed: [string trim [log_of $f edit]]"] }
            set s [lvs_state $f lvs]
            if {$s ne "mismatch"} { return [list no "LVS $s [lvs_crashmsg $f lvs]"] }
            set used0 [llength [lsearch -all [join [top_x_lines $cleannet]] outp]]
            set used1 [llength [lsearch -all [join [top_x_lines [ext_netlist $f]]] outp]]
            if {$used0 > 0 && $used1 == 0} { return [list yes "LVS mismatch; pin outp reaches $used1 of $used0 block pins (cut off)"] }
            return [list no "LVS mismatch but outp still reaches $used1 of $used0 block pins"]
        }
        f8_ring_removed {
            if {![ok_step $f layout]} { return [list no "layout build failed: [string trim [lindex [split [log_of $f layout] \n] end-1]]"] }
            set log [log_of $f ring]
            if {[ok_step $f ring]} { return [list no "ring check PASS"] }
            if {[regexp -line {RINGCHECK ring FAIL: (.*)$} $log -> m]} {
                set sh [regexp -all {RINGCHECK shield FAIL} $log]
                regsub {, first at .*$} $m {} m
                return [list yes "ring check FAIL: $m[expr {$sh ? " (+$sh shield failures)" : "; shields still PASS"}]"]
            }
            return [list no "ring check failed, not on the ring: [string range [string trim $log] 0 120]"]
        }
        f11_rfold_sch {
            # caught: LVS mismatch whose only parameter differences are on RVT's series-merged device in lin (the
            # schematic's card split into the layout's 10 segments of the schematic's length, merged by the kit)
            set s [lvs_state $f lvs]
            if {$s ne "mismatch"} { return [list no "LVS $s [lvs_crashmsg $f lvs]"] }
            set w [lvs_param_mismatches $f]
            if {![llength $w]} { return [list no "LVS mismatch without a parameter difference (topology)"] }
            set other [lmap d $w { expr {[regexp {^LIN RVT_S\d+ } $d] ? [continue] : $d} }]
            if {[llength $other]} { return [list no "LVS parameter mismatch on other devices too: [join $other {; }]"] }
            return [list yes "LVS mismatch on a property: [join $w {; }]"]
        }
        f12_block_ring {
            # caught: the ring check of tis fails on its ring while the core's own check (core ring) still passes
            if {![ok_step $f layout]} { return [list no "layout build failed: [string trim [lindex [split [log_of $f layout] \n] end-1]]"] }
            set log [log_of $f ring]
            if {[ok_step $f ring]} { return [list no "ring check PASS"] }
            set core [regexp -line {^\[vga_core\] RINGCHECK ring PASS} $log]
            set bad [regexp -all -inline -line {^\[(\w+)\] RINGCHECK ring FAIL} $log]
            set cells [lmap {- c} $bad {set c}]
            if {$cells eq "tis" && $core} {
                regexp -line {^\[tis\] RINGCHECK ring FAIL: (.*)$} $log -> m
                regsub {, first at .*$} $m {} m
                return [list yes "ring check of tis FAIL: $m (the core-level check alone: PASS)"]
            }
            return [list no "ring check failed on [expr {$cells eq {} ? "no cell's ring" : [join $cells ,]}][expr {$core ? "" : "; core-level ring FAIL too"}]"]
        }
        f13_thin_shield - f14_shield_gap {
            # caught: the shield check of the core fails on vctrl for that reason: thin (narrower than the rule over
            # the narrowed length) or missing (over at least the cut length) on the edited side, nothing else failing
            set elog [log_of $f edit]
            if {![ok_step $f edit]} { return [list no "edit failed: [string trim $elog]"] }
            if {![regexp -line {^FAULT-SHIELD (\S+) (\S+) (\S+) (\S+) (\S+)} $elog -> side x1 x2 w0 w1]} { return [list no "the edit named no shield"] }
            set log [log_of $f ring]
            if {[ok_step $f ring]} { return [list no "ring/shield check PASS (shield $w0 -> $w1 um over $x1..$x2 um)"] }
            set fails [regexp -all -inline -line {^\[\w+\] RINGCHECK (?:ring|shield) FAIL.*$} $log]
            set hs [expr {$side eq "above" ? "hi" : "lo"}]
            set len [expr {$x2 - $x1}]
            set want [expr {$f eq "f13_thin_shield" ? "thinner than" : "missing over"}]
            if {[llength $fails] != 1 || ![string match {\[vga_core\] RINGCHECK shield FAIL: vctrl m4 *} [lindex $fails 0]]} {
                return [list no "failing lines: [string range [join $fails { | }] 0 200]"]
            }
            set m [lindex $fails 0]
            if {$f eq "f13_thin_shield"} {
                set ok [regexp "$hs-side shield thinner than (\\S+) um over (\\S+) um \\((\\S+) um wide\\)" $m -> lim over wd]
                if {$ok && $over >= $len - 0.01 && abs($wd - $w1) < 0.006} { return [list yes "vctrl Metal4 $hs-side shield $wd um < $lim um over $over um (edit: $w0 -> $w1 um over $len um)"] }
            } else {
                set ok [regexp "$hs-side grounded shield missing over (\\S+) um" $m -> over]
                if {$ok && $over >= $len - 0.01} { return [list yes "vctrl Metal4 $hs-side shield missing over $over um (edit: cut over $len um)"] }
            }
            return [list no "shield check failed, not for the planted reason: [string range $m 0 200]"]
        }
        f9_emit_cut05 - f10_emit_cut10 {
            # caught: the emitter check fails on the HCS array, naming the moved unit with the pitch the edit made
            # (to its left neighbour: 6.700 - dx found vs 6.700 designed); f9: the kit DRC of the same GDS beside it
            set elog [log_of $f edit]
            if {![ok_step $f edit]} { return [list no "GDS edit failed: [string trim $elog]"] }
            if {![regexp -line {^FAULT-UNIT (\S+) (\S+)} $elog -> blk unit] || ![regexp -line {emitter windows (\S+) -> (\S+) um apart} $elog -> was now]} {
                return [list no "GDS edit named no unit"]
            }
            set log [log_of $f emit]
            if {[ok_step $f emit]} { return [list no "emitter check PASS: [string trim [lindex [regexp -all -line -inline "^EMITCHECK $blk.*\$" $log] 0]]"] }
            set hit ""
            foreach m [regexp -all -inline "unit [string map {. \\.} $unit]: column pitch to \\S+ \[0-9.\]+ um found vs \[0-9.\]+ designed" $log] {
                regexp {to (\S+) ([0-9.]+) um found vs ([0-9.]+) designed} $m -> nb fnd des
                if {abs($fnd - $now) < 0.006 && abs($des - $was) < 0.006} { set hit "unit $unit pitch to $nb $fnd um found vs $des designed" }
            }
            if {![regexp -line "^EMITCHECK $blk FAIL" $log] || $hit eq ""} {
                return [list no "emitter check failed, not on $unit at $now um: [string range [string trim [lindex [regexp -all -line -inline {^EMITCHECK.*FAIL.*$} $log] 0]] 0 160]"]
            }
            set drc ""
            if {$f eq "f9_emit_cut05"} {
                set ms [drc_markers $f]
                set drc [expr {[ok_step $f drc] && ![llength $ms] ? "; kit DRC of the same GDS: 0 markers" :
                    "; kit DRC of the same GDS: [llength $ms] marker(s) [cat_summary $ms] (exit [lindex [rc_of $f drc] 0])"}]
            }
            return [list yes "EMITCHECK $blk FAIL: $hit$drc"]
        }
    }
}

set rows {}; set ncaught 0
foreach {f check what} $FAULTS {
    if {$f ni $cases} continue
    lassign [judge $f] c msg
    if {$c eq "yes"} { incr ncaught }
    lappend rows [list $f $check $c $msg]
}
puts ""
puts [format "%-16s %-16s %-7s %s" fault check caught "figure / message"]
foreach r $rows { lassign $r f check c msg; puts [format "%-16s %-16s %-7s %s" $f $check $c $msg] }
puts [format "%-16s %-16s %-7s %s" clean "all above" [expr {$clean_ok ? "pass" : "FAIL"}] [join $clean_msg "; "]]
set dt [expr {([clock milliseconds] - $T0) / 1000.0}]
foreach l $ISOLATION { puts "isolation FAILED: $l" }
puts "faults: $ncaught of [llength $rows] caught; clean design [expr {$clean_ok ? "passes" : "FAILS"}]; jobs isolated: [expr {[llength $ISOLATION] ? "NO" : "yes ([dict size $SRCTREES] shared read-only trees unchanged)"}]; wall time [format %.0f $dt] s ($jobs jobs)"
puts "(what each fault changes: scripts/faults.tcl FAULTS, docs/faults.md; logs under build/faults/<case>/)"
exit [expr {($ncaught == [llength $rows] && $clean_ok && ![llength $ISOLATION]) ? 0 : 1}]

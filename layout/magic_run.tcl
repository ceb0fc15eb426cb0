#!/usr/bin/env tclsh
# magic_run.tcl -- run one Magic batch job so that the same inputs give the
# same bytes out, in any checkout folder.
#
#   cd <run folder> && TG_...=... tclsh layout/magic_run.tcl <magic> <magicrc> <script>
#
# Why: Magic 8.3.629 keys several hash tables by pointer (extraction's
# coupling capacitances, ext2spice's node/cap tables, extresist's node and
# tile tables) and walks them in bucket order.  Heap addresses therefore
# decide the order of the .ext records, of the netlist lines, the numbering
# of extresist's tap nodes (net.tN), the summation order of capacitances
# (last digit) and even which HBT-emitter nets extresist fails on
# ("Error in extracting node": the R+C rule anchors those on port labels,
# so the port list of the R+C netlist changed from run to run).  With address
# space randomisation every run had other addresses; without it the heap
# layout still follows everything the process reads before the extraction:
# environment, argument strings, the paths it opens.
#
# Even the length of the run folder's path counts: Magic reads the cells of a
# hierarchy by their absolute path (getcwd), so a hierarchical extraction in
# /tmp/ya/build/layout/core and one in /tmp/yb_longer/build/layout/core wrote
# their cap records in different orders.
#
# So Magic runs here
#   * without address space randomisation (setarch -R),
#   * with a fixed environment (env -i): LC_ALL=C, HOME=/, a fixed PATH, and
#     only PDK_ROOT, PDK, THISTLE_STOCK_TECH and the TG_* job variables passed
#     on,
#   * in a scratch folder of fixed path length, /tmp/tgmagic_XXXXXX/_w (a
#     unique name per run: parallel builds do not meet), holding a copy of the
#     run folder's files; the magicrc's folder (_t) and the script's folder
#     (_s) are copies as well (Tcl resolves links in the paths it opens, and
#     the length of the resolved path moved Magic's heap), the entries beside
#     the script's folder (design/, xschem/ for blk.tcl) are links, and a TG_*
#     value that is an absolute path of an existing file or folder is handed
#     over as a link ../_a<n>,
#   * and afterwards every file the run created or changed (also in new
#     sub-folders) is copied back into the run folder; the scratch folder is
#     removed.
# A clean build in /tmp/a and one in /work/longer/b then give byte-identical
# .ext files and netlists.  Magic's exit status is passed on (a crash: a
# message and exit 1).
if {$argc != 3} {
    puts stderr "usage: magic_run.tcl <magic> <magicrc> <script>"
    exit 2
}
lassign $argv magic rc script

set here [pwd]
set exe [auto_execok $magic]
if {$exe eq ""} {puts stderr "magic_run: $magic not found"; exit 2}
set setarch [auto_execok setarch]
if {$setarch eq ""} {puts stderr "magic_run: setarch (util-linux) not found: needed to run Magic without address randomisation"; exit 2}
foreach f [list $rc $script] {
    if {![file isfile $f]} {puts stderr "magic_run: no file $f"; exit 2}
}

# scratch folder: /tmp/tgmagic_ + 6 characters (Tcl's tempfile), always the same length
set fh [file tempfile tmp /tmp/tgmagic_]
close $fh
file delete $tmp
file mkdir $tmp/_w
# the magicrc's folder (the patched tech) as a copy: Tcl resolves links in
# the paths it opens, and the length of that path moved Magic's heap again
file mkdir $tmp/_t
foreach f [glob -nocomplain -types f -directory [file dirname $rc] -tails *] {
    file copy [file dirname $rc]/$f $tmp/_t/$f
}
# the script's folder as a copy too (its regular files: the script and the
# siblings it sources); the entries of the folder above it are reached
# through links, for scripts that find the checkout from their own path
# (blk.tcl: design/, xschem/)
set sdir [file normalize [file dirname $script]]
file mkdir $tmp/_s
foreach f [glob -nocomplain -types f -directory $sdir -tails *] {
    file copy $sdir/$f $tmp/_s/$f
}
foreach f [glob -nocomplain -directory [file dirname $sdir] -tails *] {
    if {![string match _* $f] && ![file exists $tmp/$f]} {
        file link -symbolic $tmp/$f [file dirname $sdir]/$f
    }
}
# the run folder's files (not its sub-folders: KLayout's run folders), and a
# second copy in o/ that tells afterwards what the run wrote (the run folder
# itself changes meanwhile: the caller's log is written through Magic's stdout)
file mkdir $tmp/_o
foreach f [glob -nocomplain -types f -directory $here -tails *] {
    file copy $here/$f $tmp/_w/$f
    file copy $here/$f $tmp/_o/$f
}

set envl [list LC_ALL=C HOME=/ PATH=/usr/local/bin:/usr/bin:/bin]
set n 0
foreach k [lsort [array names ::env]] {
    if {$k ni {PDK_ROOT PDK THISTLE_STOCK_TECH} && ![string match TG_* $k]} continue
    set v $::env($k)
    if {[string match TG_* $k] && [file pathtype $v] eq "absolute" && [file exists $v]} {
        incr n
        file link -symbolic $tmp/_a$n [file normalize $v]
        set v ../_a$n
    }
    lappend envl $k=$v
}

# every file under scratch folder $d (relative names)
proc walk {d {pre ""}} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $d -tails *]] {
        set p [expr {$pre eq "" ? $f : "$pre/$f"}]
        if {[file type $d/$f] eq "directory"} {
            lappend out {*}[walk $d/$f $p]
        } elseif {[file isfile $d/$f]} {
            lappend out $p
        }
    }
    return $out
}

set cmd [list {*}$setarch [exec uname -m] -R env -i {*}$envl {*}$exe \
             -dnull -noconsole -rcfile ../_t/[file tail $rc] ../_s/[file tail $script]]
set code 0
set cwd [pwd]
cd $tmp/_w
if {[catch {exec {*}$cmd <@stdin >@stdout 2>@stderr} err opts]} {
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS {set code [lindex $ec 2]}
        CHILDKILLED {puts stderr "magic_run: Magic killed by [lindex $ec 2]"; set code 1}
        default {puts stderr "magic_run: $err"; set code 2}
    }
}
cd $cwd
proc slurp {f} {set fh [open $f rb]; set d [read $fh]; close $fh; return $d}
foreach f [walk $tmp/_w] {
    if {[file isfile $tmp/_o/$f] && [file size $tmp/_o/$f] == [file size $tmp/_w/$f]
        && [slurp $tmp/_o/$f] eq [slurp $tmp/_w/$f]} continue
    file mkdir [file dirname $here/$f]
    file copy -force $tmp/_w/$f $here/$f
}
file delete -force $tmp
exit $code

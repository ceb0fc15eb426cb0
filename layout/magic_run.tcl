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
# So Magic runs here
#   * without address space randomisation (setarch -R),
#   * with a fixed environment (env -i): LC_ALL=C, HOME=/, a fixed PATH, and
#     only PDK_ROOT, PDK, THISTLE_STOCK_TECH and the TG_* job variables passed
#     on; a TG_* value that is an absolute path of an existing file or folder
#     is handed over relative to the run folder,
#   * with the magicrc and the script given relative to the run folder (the
#     magicrc loads the tech next to itself by that relative path).
# A clean build in /tmp/a and one in /work/b then give byte-identical .ext
# files and netlists (build/ under the checkout, the default).
# Magic's exit status is passed on (a crash: a message and exit 1).
if {$argc != 3} {
    puts stderr "usage: magic_run.tcl <magic> <magicrc> <script>"
    exit 2
}
lassign $argv magic rc script

# path of $p relative to folder $from (both made absolute first)
proc relpath {p from} {
    set a [file split [file normalize $p]]
    set b [file split [file normalize $from]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} {incr i}
    set up [lrepeat [expr {[llength $b] - $i}] ..]
    set rest [lrange $a $i end]
    if {[llength $up] + [llength $rest] == 0} {return .}
    return [file join {*}$up {*}$rest]
}

set here [pwd]
set exe [auto_execok $magic]
if {$exe eq ""} {puts stderr "magic_run: $magic not found"; exit 2}
set setarch [auto_execok setarch]
if {$setarch eq ""} {puts stderr "magic_run: setarch (util-linux) not found: needed to run Magic without address randomisation"; exit 2}
foreach f [list $rc $script] {
    if {![file isfile $f]} {puts stderr "magic_run: no file $f"; exit 2}
}

set envl [list LC_ALL=C HOME=/ PATH=/usr/local/bin:/usr/bin:/bin]
foreach k [lsort [array names ::env]] {
    if {$k ni {PDK_ROOT PDK THISTLE_STOCK_TECH} && ![string match TG_* $k]} continue
    set v $::env($k)
    if {[string match TG_* $k] && [file pathtype $v] eq "absolute" && [file exists $v]} {
        set v [relpath $v $here]
    }
    lappend envl $k=$v
}

set cmd [list {*}$setarch [exec uname -m] -R env -i {*}$envl {*}$exe \
             -dnull -noconsole -rcfile [relpath $rc $here] [relpath $script $here]]
if {[catch {exec {*}$cmd <@stdin >@stdout 2>@stderr} err opts]} {
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS {exit [lindex $ec 2]}
        CHILDKILLED {puts stderr "magic_run: Magic killed by [lindex $ec 2]"; exit 1}
        default {puts stderr "magic_run: $err"; exit 2}
    }
}
exit 0

# check_outline.tcl -- the core's outline three ways must agree: the area row (Magic's build log, the `CORE-AREA`
# line that `make layout` judges against spec row `area`), every LEF given (SIZE and ORIGIN: `make lef`'s and the
# committed views/vga_core.lef) and the GDS's bounding box over every layer (layout/gds_dump.py, KLayout).
#
#   tclsh layout/check_outline.tcl <magic.log> <dump> <lef> ?<lef> ...?      (`make outlinecheck`)
#
# Each width and height, and each LEF's lower-left corner (-ORIGIN) against the GDS's, within ol::tol = 0.005 um:
# one database unit of the layout (Magic's internal unit, magscale 1 2 = 5 nm, the grid every edge is drawn on).
# A disagreement of one grid step or less passes, 0.01 um fails.  The GDS side names the layer(s) that set the
# edge that disagrees.
# Output: `OUTLINE vga_core PASS|FAIL: ...` (one line), exit 1 on a disagreement, 2 on bad input (one line).

namespace eval ol { variable tol 0.005 }

proc ol::readf {f} {
    if {![file readable $f]} { error "$f not readable" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
# the area row's outline: {w h}
proc ol::area {log} {
    if {![regexp -line {^CORE-AREA (\S+) ([0-9.]+) x ([0-9.]+) um} [ol::readf $log] -> cell w h]} {
        error "no CORE-AREA line in $log"
    }
    list $w $h
}
# a LEF's outline: {x1 y1 x2 y2} (origin -ORIGIN, SIZE)
proc ol::lef {f} {
    set t [ol::readf $f]
    if {![regexp -line {^\s*SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;} $t -> w h]} { error "no SIZE line in $f" }
    set ox 0.0; set oy 0.0
    regexp -line {^\s*ORIGIN\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $t -> ox oy
    list [expr {0.0 - $ox + 0.0}] [expr {0.0 - $oy + 0.0}] [expr {$w - $ox}] [expr {$h - $oy}]
}
# the GDS dump: {bbox layers} (layers: dict l/d -> {x1 y1 x2 y2})
proc ol::dump {f} {
    set bb {}; set layers [dict create]
    foreach l [split [ol::readf $f] \n] {
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            BBOX  { set bb [lrange $w 1 4] }
            LAYER { dict set layers [lindex $w 1] [lrange $w 2 5] }
        }
    }
    if {[llength $bb] != 4} { error "no BBOX line in $f (not a layout/gds_dump.py dump)" }
    list $bb $layers
}
# the layers whose extent reaches edge k (0 left, 1 bottom, 2 right, 3 top) of the bounding box
proc ol::edge_layers {bb layers k} {
    set e [lindex $bb $k]; set out {}
    dict for {ld b} $layers { if {abs([lindex $b $k] - $e) < 1e-6} { lappend out $ld } }
    return [join $out ,]
}
# compare: area {w h}, lefs {name {x1 y1 x2 y2} ...}, gds bbox, layers; returns {ok message}
proc ol::compare {area lefs bb layers tol} {
    lassign $bb gx1 gy1 gx2 gy2
    set gw [expr {$gx2 - $gx1}]; set gh [expr {$gy2 - $gy1}]
    set bad {}
    set near {{a b tol} {expr {abs($a - $b) <= $tol + 1e-9}}}
    lassign $area aw ah
    foreach {what v g} [list width $aw $gw height $ah $gh] {
        if {![apply $near $v $g $tol]} {
            set k [expr {$what eq "width" ? {0 2} : {1 3}}]
            lappend bad [format "area row %s %.3f vs GDS %.3f (%+.3f; GDS edges set by %s / %s)" $what $v $g [expr {$v - $g}] \
                [ol::edge_layers $bb $layers [lindex $k 0]] [ol::edge_layers $bb $layers [lindex $k 1]]]
        }
    }
    foreach {name o} $lefs {
        lassign $o lx1 ly1 lx2 ly2
        foreach {what v g} [list width [expr {$lx2 - $lx1}] $gw height [expr {$ly2 - $ly1}] $gh] {
            if {![apply $near $v $g $tol]} { lappend bad [format "LEF %s SIZE %s %.3f vs GDS %.3f (%+.3f)" [file join {*}[lrange [file split $name] end-1 end]] $what $v $g [expr {$v - $g}]] }
        }
        foreach {what v g} [list x $lx1 $gx1 y $ly1 $gy1] {
            if {![apply $near $v $g $tol]} { lappend bad [format "LEF %s lower-left %s %.3f (-ORIGIN) vs GDS %.3f" [file join {*}[lrange [file split $name] end-1 end]] $what $v $g] }
        }
    }
    set fig [format "GDS bbox %.3f %.3f %.3f %.3f (every layer) = %.3f x %.3f um; area row %.3f x %.3f; %s" \
        $gx1 $gy1 $gx2 $gy2 $gw $gh $aw $ah \
        [join [lmap {n o} $lefs {format "LEF %s %.3f x %.3f at %.3f %.3f" [file join {*}[lrange [file split $n] end-1 end]] [expr {[lindex $o 2]-[lindex $o 0]}] [expr {[lindex $o 3]-[lindex $o 1]}] [lindex $o 0] [lindex $o 1]}] "; "]]
    if {[llength $bad]} { return [list 0 "[join $bad {; }] (tolerance $tol um; $fig)"] }
    list 1 "$fig (tolerance $tol um)"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc < 3} { puts stderr "usage: tclsh layout/check_outline.tcl <magic.log> <gds_dump.py dump> <lef> ?<lef> ...?"; exit 2 }
    if {[catch {
        set area [ol::area [lindex $argv 0]]
        lassign [ol::dump [lindex $argv 1]] bb layers
        set lefs {}
        foreach f [lrange $argv 2 end] { lappend lefs $f [ol::lef $f] }
    } err]} { puts stderr "error: $err"; exit 2 }
    lassign [ol::compare $area $lefs $bb $layers $ol::tol] ok msg
    puts "OUTLINE vga_core [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    exit [expr {$ok ? 0 : 1}]
}

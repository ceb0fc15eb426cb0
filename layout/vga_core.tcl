# vga_core.tcl -- top-level assembly of the gain core, cell `vga_core`
# (xschem/gen/vga_core.tcl).  Run by run_core.tcl after every block cell has
# been built in the same Magic session.
#
# Floorplan: one horizontal routing channel across the core; the blocks of
# the bottom band have their pins on their top edge, those of the top band on
# their bottom edge (pinside, see layout.mk / run_core.tcl).  Each block pin is
# continued by a Metal3 column to its net's Metal4 track (route.tcl); block
# guard rings are tied to the channel's VSS tracks from their channel-side
# band.  Control nets (vctrl, en, v1, v2) are shielded by the router (VSS
# tracks beside their tracks, VSS columns beside their columns).  Core pins
# leave on Metal4 at the core's left (inputs) and right (outputs) edges, in
# xschem's order: inp inn vctrl en outp outn VDD VSS.  A p+ guard ring (VSS)
# surrounds the core.
#
# The instance connections are read from the vga_core generator itself
# (blk::parse_gen), so a new block pin or net there is picked up.

namespace eval core {
    variable bands {
        bottom {bias osloop}
        top    {tas hcs tis lin}
    }
    variable gap 2.0          ;# between neighbouring blocks
    variable jogzone 3.5      ;# dogleg zone between each band and the channel
}

proc core::pinside {block} {
    variable bands
    if {$block in [dict get $bands bottom]} {return top}
    return bottom
}

proc build_vga_core {} {
    variable core::bands
    set g [blk::parse_gen vga_core]
    set pins [dict get $g pins]
    load vga_core -force
    select top cell
    catch {delete}
    rt::reset
    rt::shield vctrl en v1 v2
    rt::width VDD 1.0 VSS 1.0
    set ring 0.6
    set gap $core::gap
    # block sizes (cell bounding boxes of the built blocks = their rings)
    set size [dict create]
    foreach b [concat [dict get $bands bottom] [dict get $bands top]] {
        set bb [dict get $::core_blocks $b]
        dict set size $b [list [lindex $bb 2] [lindex $bb 3]]
    }
    # ---- channel nets: every net of the instance connections + core pins
    set conns [core::instances]
    set nets {}
    foreach {inst blk conn} $conns { dict for {p n} $conn {lappend nets $n} }
    set nets [lsort -unique [concat $nets $pins]]
    set hch [rt::chan_height $nets ch]
    # ---- x extents of the bands
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + 2.5}]
    set wb 0
    foreach side {bottom top} {
        set w 0
        foreach b [dict get $bands $side] {set w [expr {$w + [lindex [dict get $size $b] 0] + $gap}]}
        set wb [expr {max($wb, $w - $gap)}]
    }
    set xr [expr {$x0 + $wb + 2.5 + $ring}]
    # ---- heights
    set hbot 0; set htop 0
    foreach b [dict get $bands bottom] {set hbot [expr {max($hbot, [lindex [dict get $size $b] 1])}]}
    foreach b [dict get $bands top]    {set htop [expr {max($htop, [lindex [dict get $size $b] 1])}]}
    set ybot [expr {$ring + 1.0}]
    set ych [expr {$ybot + $hbot + $core::jogzone}]
    set ych2 [expr {$ych + $hch}]
    set ytopb [expr {$ych2 + $core::jogzone}]
    set ytop [expr {$ytopb + $htop + 1.0 + $ring}]
    # ---- place: bottom band aligned to the channel (top edges), top band
    # aligned to it (bottom edges); spread evenly over the core width
    set place [dict create]
    foreach side {bottom top} {
        set bl [dict get $bands $side]
        set w 0
        foreach b $bl {set w [expr {$w + [lindex [dict get $size $b] 0]}]}
        set g2 [expr {[llength $bl] > 1 ? ($wb - $w) / double([llength $bl] - 1) : 0}]
        set x $x0
        foreach b $bl {
            lassign [dict get $size $b] bw bh
            set y [expr {$side eq "bottom" ? $ych - $core::jogzone - $bh : $ytopb}]
            tg::place $b x$b [tg::snap $x] [tg::snap $y]
            dict set place $b [list [tg::snap $x] [tg::snap $y] $bw $bh]
            set x [expr {$x + $bw + $g2}]
        }
    }
    # ---- terminals: block pins (Metal3 at the channel-side edge) and the
    # block rings (VSS, from the ring band facing the channel)
    foreach {inst b conn} $conns {
        lassign [dict get $place $b] bx by bw bh
        set side [core::pinside $b]
        set ye [expr {$side eq "top" ? $by + $bh : $by}]
        dict for {p n} $conn {
            if {$p eq "VSS"} continue
            set t [tg::term x$b $p]
            set px [lindex $t 0]
            # fixed x (the block's column); if taken, a dogleg in the zone
            # between the block edge and the channel
            set jz [expr {$side eq "top" ? [list $ye [expr {$ye + $core::jogzone}]] : [list [expr {$ye - $core::jogzone}] $ye]}]
            rt::term $n m3 $ye $px $px ch xpref $px jog [list {*}$jz [expr {$px - 12}] [expr {$px + 12}]]
        }
        # ring band (Metal1) -> VSS: two ties near the block's ends
        set yr [expr {$side eq "top" ? $by + $bh - 0.3 : $by + 0.3}]
        foreach f {0.2 0.8} {
            set xx [expr {$bx + $f*$bw}]
            rt::term VSS m1 $yr [expr {$xx - 0.25*$bw}] [expr {$xx + 0.25*$bw}] ch xpref $xx
        }
    }
    # ---- core pins on the channel tracks: inputs left, outputs right
    foreach p $pins {
        if {$p eq "VSS"} continue
        set side [expr {$p in {outp outn VDD} ? "right" : "left"}]
        rt::sidepin $p $side ch
    }
    set ymid [expr {($ych + $ych2)/2.0}]
    set ord [rt::order_nets [lsearch -all -inline -not $nets VSS] $ymid]
    rt::channel ch $ych [list VSS {*}$ord VSS]
    if {[dict get $rt::chans ch ytop] > $ych2 + 1e-6} {error "vga_core: channel taller than planned"}
    rt::route $xl [expr {$ring/2.0}] $xr
    # ---- labels on the tracks of internal control nets (checks find them)
    foreach n $rt::shielded {
        if {$n in $pins} continue
        set yt [rt::track_y ch $n]
        set xs [dict get $rt::xs_ "ch,$n"]
        tg::netlabel $n m4 [expr {[tcl::mathfunc::min {*}$xs]}] $yt
    }
    # ---- core guard ring (VSS pin) and pin order as in xschem's netlist
    tg::guard_ring 0 0 $xr $ytop 0.6 VSS
    set i 1
    foreach p $pins {
        select top cell
        box values -9999 -9999 -9998 -9998
        findlabel $p
        if {[lindex [box values] 0] == -9999} {error "vga_core: pin $p not drawn"}
        port index $i
        incr i
    }
    return [list 0 0 $xr $ytop]
}

# instance list from the vga_core generator: {inst block conn ...}
proc core::instances {} {
    set g [blk::parse_gen vga_core]
    set out {}
    foreach d [dict get $g devs] {
        if {[dict get $d kind] ne "sub"} {error "vga_core: unexpected device [dict get $d name]"}
        lappend out [dict get $d name] [dict get $d block] [dict get $d conn]
    }
    return $out
}

# vga_core.tcl -- top-level assembly of the gain core, cell `vga_core`
# (xschem/gen/vga_core.tcl).  Run by run_core.tcl after every block cell has
# been built in the same Magic session.
#
# Floorplan: one horizontal routing channel across the core; the blocks of
# the bottom band have their pins on their top edge, those of the top band on
# their bottom edge (pinside, see layout.mk / run_core.tcl); blocks abut.
# Bottom band {hcs on lin} osloop, top band {tis on tas} bias: tas right above
# hcs (cp/cn), tis's pins beside it (v2p/v2n), lin's pins right of hcs.  Each block pin is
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
    # Floorplan: two bands of blocks around one horizontal channel.  A band
    # is a list of slots, left to right, abutting (their guard rings touch);
    # a slot is a block or a stack {lower upper}: the lower block faces the
    # channel, the upper one sits on it and its pins (on the part of its
    # channel-side edge beyond the lower block, see tis.tcl) drop past the
    # lower block into the channel.
    # hcs (no resistor row since the common-mode return) sits on lin, under
    # tas/tis: cp/cn and the HCS outputs cross the channel straight up; lin's
    # pins rise right of it.  The top band keeps its width for bias.
    variable bands {
        bottom {{hcs lin} osloop}
        top    {{tas tis} bias}
    }
    # upper block of a stack whose pins must pass the lower block: no pin
    # left of this x (um from the block's left edge) -- lin under hcs: hcs's
    # width (79.4 um) + 0.6 um + margin.  The assembly checks it (a pin
    # column crossing the lower block stops the build).
    variable pinxmin {lin 81.5}
    variable jogzone 1.5      ;# dogleg zone between each band and the channel
    # The kit's GDS output (Magic cifout, layer PSD: "bloat-or allpactivetap * 30") draws pSD 0.03 um beyond
    # every p+ tap.  The core guard ring's tap is drawn this far inside the outline, so that its pSD ends on the
    # outline: the GDS bounding box (every layer) is then the outline the area row and the LEF give
    # (tests/t_40_layout.tcl: layout_core_outline).  The ring's inner edge stays at 0.6 um.
    variable psd_margin 0.03
    variable sgap 0.0         ;# between the blocks of a stack
}

# blocks in build order
proc core::blocks {} {
    variable bands
    set out {}
    foreach side {bottom top} { foreach sl [dict get $bands $side] { lappend out {*}$sl } }
    return $out
}
proc core::pinxmin {block} {
    variable pinxmin
    if {[dict exists $pinxmin $block]} {return [dict get $pinxmin $block]}
    return 0.0
}
proc core::pinside {block} {
    variable bands
    foreach sl [dict get $bands bottom] { if {$block in $sl} {return top} }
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
    rt::width VDD 2.0 VSS 0.8
    # the TIS input and output nodes set the bandwidth: their tracks keep
    # 0.6 um more clearance on each side (sidewall coupling, above all to
    # the other half of the pair, which counts twice for a differential signal)
    rt::clear outp 0.6 outn 0.6 v2p 0.6 v2n 0.6
    # the input tracks carry the termination current (50 ohm): wide, with
    # via arrays (S11); and they are shielded like the control nets (VSS
    # tracks and columns beside them): an input coupling straight into the
    # TIS input (v2p/v2n) bypasses the HCS, whose cancellation sets the
    # minimum gain (1.9 fF inn-v2p gave +8 dB at 1 GHz at minimum gain)
    rt::shield inp inn
    # block rings to the channel's VSS tracks: via arrays (the ground of the
    # linearizer's PTAT reference and of every mirror comes this way)
    rt::colwidth VSS 0.8
    rt::width inp 1.5 inn 1.5
    rt::colwidth inp 1.0 inn 1.0
    # the TAS tail (et, 2 mA) from the TAS's et column to bias's current
    # sinks: a wide track and columns with via arrays (issue 13)
    rt::width et 1.5
    rt::colwidth et 1.4
    # the TIS outputs: columns with via arrays (a single Via3 is 9 ohm in
    # the output collectors' path)
    rt::colwidth outp 1.0 outn 1.0
    set ring 0.6
    set jz $core::jogzone
    # block sizes (cell bounding boxes of the built blocks = their rings)
    set size [dict create]
    foreach b [core::blocks] {
        set bb [dict get $::core_blocks $b]
        dict set size $b [list [lindex $bb 2] [lindex $bb 3]]
    }
    # slot sizes: width of the widest block, height of the stack
    proc ::core::slotsize {sl size} {
        set w 0; set h 0
        foreach b $sl {lassign [dict get $size $b] bw bh; set w [expr {max($w,$bw)}]; set h [expr {$h + $bh}]}
        return [list $w [expr {$h + ([llength $sl]-1)*$core::sgap}]]
    }
    # ---- channel nets: every net of the instance connections + core pins
    set conns [core::instances]
    set nets {}
    foreach {inst blk conn} $conns { dict for {p n} $conn {lappend nets $n} }
    set nets [lsort -unique [concat $nets $pins]]
    set hch [rt::chan_height $nets ch]
    # ---- x extents of the bands
    set xl [expr {$ring + 0.3}]
    # blocks abut the core guard ring (their own rings touch it)
    set x0 $ring
    set wb 0; set hb [dict create bottom 0 top 0]
    foreach side {bottom top} {
        set w 0
        foreach sl [dict get $bands $side] {
            lassign [::core::slotsize $sl $size] sw sh
            set w [expr {$w + $sw}]
            dict set hb $side [expr {max([dict get $hb $side], $sh)}]
        }
        set wb [expr {max($wb, $w)}]
    }
    set xr [expr {$x0 + $wb + $ring}]
    set ybot $ring
    set ych [expr {$ybot + [dict get $hb bottom] + $jz}]
    set ych2 [expr {$ych + $hch}]
    set ytopb [expr {$ych2 + $jz}]
    set ytop [expr {$ytopb + [dict get $hb top] + $ring}]
    puts [format "CORE-PLAN bands: bottom %.1f x %.1f, top %.1f x %.1f, channel %.1f" \
              $wb [dict get $hb bottom] $wb [dict get $hb top] $hch]
    # ---- place: slots abutting from x0 (bottom band against the channel
    # from below, top band from above)
    set place [dict create]
    foreach side {bottom top} {
        set x $x0
        foreach sl [dict get $bands $side] {
            lassign [::core::slotsize $sl $size] sw sh
            set yc [expr {$side eq "bottom" ? $ych - $jz : $ytopb}]
            foreach b $sl {
                lassign [dict get $size $b] bw bh
                set y [expr {$side eq "bottom" ? $yc - $bh : $yc}]
                tg::place $b x$b [tg::snap $x] [tg::snap $y]
                dict set place $b [list [tg::snap $x] [tg::snap $y] $bw $bh]
                set yc [expr {$side eq "bottom" ? $y - $core::sgap : $y + $bh + $core::sgap}]
            }
            set x [expr {$x + $sw}]
        }
    }
    # ---- abutting guard rings: their Metal1 bands (0.1 um inside each cell
    # edge) joined over the shared edge
    set bl [dict keys $place]
    foreach a $bl {
        lassign [dict get $place $a] ax ay aw ah
        foreach b $bl {
            if {$a eq $b} continue
            lassign [dict get $place $b] bx by bw bh
            # b right of a, sharing the vertical edge
            if {abs($ax + $aw - $bx) < 0.01} {
                set y1 [expr {max($ay, $by)}]; set y2 [expr {min($ay + $ah, $by + $bh)}]
                if {$y2 > $y1 + 0.6} {tg::rect m1 [expr {$bx - 0.45}] [expr {$y1 + 0.1}] [expr {$bx + 0.45}] [expr {$y2 - 0.1}]}
            }
            # b on top of a, sharing the horizontal edge
            if {abs($ay + $ah - $by) < 0.01} {
                set x1 [expr {max($ax, $bx)}]; set x2 [expr {min($ax + $aw, $bx + $bw)}]
                if {$x2 > $x1 + 0.6} {tg::rect m1 [expr {$x1 + 0.1}] [expr {$by - 0.45}] [expr {$x2 - 0.1}] [expr {$by + 0.45}]}
            }
        }
    }
    # block rings touching the core ring: Metal1 joined over the edge
    foreach b $bl {
        lassign [dict get $place $b] bx by bw bh
        if {abs($bx - $ring) < 0.01} {tg::rect m1 [expr {$ring - 0.15}] [expr {$by + 0.1}] [expr {$ring + 0.15}] [expr {$by + $bh - 0.1}]}
        set gr [expr {$xr - $ring - ($bx + $bw)}]
        if {$gr > -0.01 && $gr < 2.0} {
            # touching, or too close for the tap spacing: the gap is filled
            # with tap (p+ diffusion under Metal1), the two rings become one
            if {$gr > 0.01} {tg::rect psd [expr {$bx + $bw - 0.3}] $by [expr {$xr - $ring + 0.3}] [expr {$by + $bh}]}
            tg::rect m1 [expr {$bx + $bw - 0.15}] [expr {$by + 0.1}] [expr {$xr - $ring + 0.15}] [expr {$by + $bh - 0.1}]
        }
        if {abs($by - $ring) < 0.01} {tg::rect m1 [expr {$bx + 0.1}] [expr {$ring - 0.15}] [expr {$bx + $bw - 0.1}] [expr {$ring + 0.15}]}
        if {abs($by + $bh - ($ytop - $ring)) < 0.01} {tg::rect m1 [expr {$bx + 0.1}] [expr {$ytop - $ring - 0.15}] [expr {$bx + $bw - 0.1}] [expr {$ytop - $ring + 0.15}]}
    }
    # ---- terminals: block pins (Metal3 at the channel-side edge) and the
    # block rings (VSS, from the ring band facing the channel)
    foreach {inst b conn} $conns {
        lassign [dict get $place $b] bx by bw bh
        set side [core::pinside $b]
        set ye [expr {$side eq "top" ? $by + $bh : $by}]
        # the jog zone between the band and the channel
        set jzr [expr {$side eq "top" ? [list [expr {$ych - $jz}] $ych] : [list $ych2 [expr {$ych2 + $jz}]]}]
        dict for {p n} $conn {
            if {$p eq "VSS"} continue
            set t [tg::term x$b $p]
            set px [lindex $t 0]
            if {$side eq "top" && abs($ye - ($ych - $jz)) > 0.01 || $side eq "bottom" && abs($ye - $ytopb) > 0.01} {
                # upper block of a stack: the column passes the lower block
                foreach o [dict keys $place] {
                    if {$o eq $b} continue
                    lassign [dict get $place $o] ox oy ow oh
                    if {$px > $ox - 0.6 && $px < $ox + $ow + 0.6 && (($side eq "bottom" && $oy < $ye && $oy + $oh > $ytopb) || ($side eq "top" && $oy + $oh > $ye && $oy < $ych - $jz))} {
                        error "vga_core: pin $p of $b at x=$px would cross block $o"
                    }
                }
            }
            rt::term $n m3 $ye $px $px ch xpref $px jog [list {*}$jzr [expr {$px - 12}] [expr {$px + 12}]]
            # the extraction's anchor of the TIS input nodes: at the TIS
            # (its QS bases and RF heads), of cp/cn at the HCS (Q1 emitters,
            # RD heads): see rt::anchor
            if {($b eq "tis" && $n in {v2p v2n}) || ($b eq "hcs" && $n in {cp cn})} {rt::anchor $n $px}
        }
        # no tie column on the block's own via1s onto its bottom ring band
        if {[dict exists $::core_ringvias $b]} {
            foreach v [dict get $::core_ringvias $b] {
                lassign $v vx band
                if {$side eq "bottom" && $band eq "bot"} {
                    rt::blockage [expr {$bx + $vx - 0.65}] [expr {$by + 0.1}] [expr {$bx + $vx + 0.65}] [expr {$by + 0.8}]
                } elseif {$side eq "top" && $band eq "top"} {
                    rt::blockage [expr {$bx + $vx - 0.65}] [expr {$by + $bh - 0.8}] [expr {$bx + $vx + 0.65}] [expr {$by + $bh - 0.1}]
                }
            }
        }
        # ring band (Metal1) -> VSS: ties near the block's ends (the lower
        # block of a stack only: the upper one touches it)
        if {($side eq "top" && abs($ye - ($ych - $jz)) < 0.01) || ($side eq "bottom" && abs($ye - $ytopb) < 0.01)} {
            set yr [expr {$side eq "top" ? $by + $bh - 0.3 : $by + 0.3}]
            foreach f {0.2 0.8} {
                set xx [expr {$bx + $f*$bw}]
                rt::term VSS m1 $yr [expr {$xx - 0.25*$bw}] [expr {$xx + 0.25*$bw}] ch xpref $xx
            }
        }
    }
    # ---- core pins on the channel tracks: inputs left, outputs right
    foreach p $pins {
        if {$p eq "VSS"} continue
        set side [expr {$p in {outp outn VDD} ? "right" : "left"}]
        rt::sidepin $p $side ch
    }
    rt::channel ch $ych [list VSS {*}[lsearch -all -inline -not $nets VSS] VSS]
    if {[dict get $rt::chans ch ytop] > $ych2 + 1e-6} {error "vga_core: channel taller than planned"}
    rt::route $xl [expr {$ring/2.0}] $xr
    # ---- labels on the tracks of internal control nets (checks find them)
    foreach n $rt::shielded {
        if {$n in $pins || $n ni {vctrl en v1 v2}} continue
        set yt [rt::track_y ch $n]
        set xs [dict get $rt::xs_ "ch,$n"]
        tg::netlabel $n m4 [expr {[tcl::mathfunc::min {*}$xs]}] $yt
    }
    # ---- core guard ring (VSS pin) and pin order as in xschem's netlist
    set m $core::psd_margin
    tg::guard_ring $m $m [expr {$xr - $m}] [expr {$ytop - $m}] [expr {$ring - $m}] VSS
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

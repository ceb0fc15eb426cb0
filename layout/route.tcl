# route.tcl -- channel router for the thistle-gain blocks (Magic Tcl, namespace rt::).
#
# Layer plan (every block and the core use it):
#   Metal1/Metal2  device level: terminal bars, straps, via pads
#   Metal3         vertical COLUMNS: one per terminal access point, from the
#                  terminal (via stack up/down to Metal3) to its net's track
#   Metal4         horizontal TRACKS: one per net per channel
#   Metal5         vertical TRUNKS at the left side of the block: join the
#                  tracks of a net that lives in more than one channel
#   TopMetal1      free (MIM top plates)
# Nothing in the device level uses Metal3 or above (HBTs: M1/M2, MOS: M1/M2,
# rppd: M1), so columns may cross devices; the router only has to keep columns
# of different nets apart where their y-ranges overlap.
#
# Control nets (`rt::shield net`) are shielded by grounded metal on the same
# layer: their tracks get a VSS track on both sides, their columns two VSS
# columns (0.4 um gaps), their trunks two VSS trunks.  VSS tracks are tied to
# the guard ring (stack Metal4..Metal1 onto its left band); shield columns and
# trunks are tied to the VSS tracks they cross.
#
# Use (block script):
#   rt::reset
#   rt::shield v1 v2                       ;# control nets
#   rt::width VSS 0.6 ...                  ;# track width per net (default 0.3)
#   set ytop [rt::channel c0 $ybot {nets...}]  ;# allocates tracks (VSS added)
#   rt::term net layer y x1 x2 chan ?key val ...?   ;# terminal access point
#   rt::edgepin net y_edge chan ?x1 x2?    ;# block pin: Metal3 column to the edge
#   rt::sidepin net side chan              ;# block pin: track extended to the side
#   rt::route $xtrunk0 $ring               ;# draws everything
# Coordinates in um.  Everything is snapped to the 5 nm grid by tg::rect.

namespace eval rt {
    variable terms {}
    variable chans [dict create]
    variable shielded {}
    variable widths [dict create]
    variable colw 0.3         ;# column width (Metal3)
    variable padh 0.2         ;# half size of a via pad (0.4 um pads)
    variable colsep 0.75      ;# min centre distance of two columns of different nets
    variable shoff 0.7        ;# shield column offset from the control column centre
    variable trackgap 0.3     ;# gap between tracks (edge to edge; via pads 0.4)
    variable pins {}
    variable sidepins {}
    variable columns {}       ;# drawn columns: {x y1 y2 halfwidth net}
    variable block {}         ;# blockages for columns: {x1 y1 x2 y2}
    variable ringnet VSS
    variable pads [dict create]
    variable colws [dict create]
    variable tws [dict create]
    variable anchors [dict create]
}

proc rt::reset {} {
    variable anchors [dict create]
    variable pads [dict create]
    variable colws [dict create]
    variable tws [dict create]
    variable terms {}; variable chans [dict create]; variable shielded {}
    variable widths [dict create]; variable pins {}; variable sidepins {}
    variable columns {}; variable block {}
}
# Channel heights: rt::channel reserves the height planned by an earlier
# pass of the same cell (rt::plan, "cell,chan" -> height) or, without a plan,
# the upper bound (rt::chan_height).  rt::route packs the tracks (nets whose
# x-ranges do not overlap share a level, left-edge greedy) and records the
# packed height in rt::need; blk::build2 builds a cell twice, the second time
# with plan = need.
namespace eval rt {
    variable plan [dict create]
    variable need [dict create]
    variable cell_ {}
    variable pack 1
}
proc rt::shield {args} { variable shielded; lappend shielded {*}$args }
proc rt::width {args} { variable widths; foreach {n w} $args {dict set widths $n $w} }
proc rt::w {net} { variable widths; if {[dict exists $widths $net]} {return [dict get $widths $net]}; return 0.3 }
# Metal3 column width per net (default colw 0.3): a wider column gets via
# arrays (terminal stack, column-to-track via3) instead of single cuts
proc rt::colwidth {args} { variable colws; foreach {n w} $args {dict set colws $n $w} }
proc rt::cw {net} {
    variable colws; variable colw
    if {[dict exists $colws $net]} {return [dict get $colws $net]}
    return $colw
}
# shield column offset of a shielded net (wider columns: the shields move out)
proc rt::shoff_of {net} {
    variable shoff
    return [expr {max($shoff, [rt::cw $net]/2.0 + 0.55)}]
}
# Where a net's label goes (x of the column nearest to it).  Magic's R+C
# extraction (extresist) ties every npn13G2 terminal of a net to the node of
# its label (README pitfall 7): the label belongs where the HBT terminals
# whose wiring matters are (e.g. the TIS input transistors' bases, not the
# far end of the net where HCS collectors, current sources, join it)
proc rt::anchor {net x} { variable anchors; dict set anchors $net $x }
# Metal5 trunk width per net (default 0.4, single via4 per track; wider:
# via4 arrays)
proc rt::trunkwidth {args} { variable tws; foreach {n w} $args {dict set tws $n $w} }
proc rt::tw {net} { variable tws; if {[dict exists $tws $net]} {return [dict get $tws $net]}; return 0.4 }
# extra clearance (um) on both sides of a net's tracks: sensitive signal nets
# (high-impedance nodes that set a pole, and the two halves of a differential
# pair) keep away from their neighbours' sidewalls
proc rt::clear {args} { variable pads; foreach {n g} $args {dict set pads $n $g} }
proc rt::pad {net} { variable pads; if {[dict exists $pads $net]} {return [dict get $pads $net]}; return 0.0 }
# region no column may cross (except columns of `net`, when given)
proc rt::blockage {x1 y1 x2 y2 {net {}}} { variable block; lappend block [list $x1 $y1 $x2 $y2 $net] }

# track order of a channel (bottom up): the nets in the given order, every
# shielded net between two VSS tracks (adjacent shielded nets share one)
proc rt::track_list {nets} {
    variable shielded; variable ringnet
    set out {}
    foreach n $nets {
        if {$n eq $ringnet} {
            if {[lindex $out end] ne $ringnet} {lappend out $ringnet}
        } elseif {$n in $shielded} {
            if {[lindex $out end] ne $ringnet} {lappend out $ringnet}
            lappend out $n $ringnet
        } else {
            lappend out $n
        }
    }
    if {$ringnet ni $out} {lappend out $ringnet}
    return $out
}

# height a channel will take for these nets (an upper bound: every shielded
# net with two VSS tracks of its own, whatever the order, and VSS at both
# edges)
proc rt::chan_height {nets {name {}}} {
    variable trackgap; variable shielded; variable ringnet
    if {$name ne "" && [rt::planned $name] ne ""} {return [rt::planned $name]}
    set h $trackgap
    set tl {}
    foreach n $nets {
        if {$n eq $ringnet} continue
        if {$n in $shielded} {lappend tl $ringnet $n $ringnet} else {lappend tl $n}
    }
    lappend tl $ringnet $ringnet
    foreach n $tl { set h [expr {$h + max([rt::w $n],0.3) + 2*[rt::pad $n] + $trackgap}] }
    return $h
}

# reserve channel `name` from ybot up for these nets; returns ytop.  The
# tracks are assigned by rt::route (rt::assign) once every terminal is known;
# the height is the planned one (an earlier pass) or the upper bound.
proc rt::channel {name ybot nets} {
    variable chans; variable plan; variable cell_
    set h [rt::chan_height $nets $name]
    set y [expr {$ybot + $h}]
    dict set chans $name [dict create ybot $ybot ytop $y nets $nets tracks {}]
    return $y
}

# planned height of channel `name` of the current cell, else the bound
proc rt::planned {name} {
    variable plan; variable cell_
    if {[dict exists $plan "$cell_,$name"]} {return [dict get $plan "$cell_,$name"]}
    return ""
}

# x-interval a net may occupy in channel c: its terminals' column ranges
# (and dogleg ranges), the trunk zone at the left, side pins to the edge
proc rt::net_span {c n xl ringx xr multi} {
    variable terms; variable sidepins
    set a 1e9; set b -1e9
    foreach t $terms {
        if {[dict get $t net] ne $n || [dict get $t chan] ne $c} continue
        set a [expr {min($a, [dict get $t x1])}]
        set b [expr {max($b, [dict get $t x2])}]
        if {[dict exists $t jog]} {
            lassign [dict get $t jog] ya yb ja jb
            set a [expr {min($a, $ja)}]; set b [expr {max($b, $jb)}]
        }
    }
    if {$multi} {set a [expr {min($a, $ringx)}]; set b [expr {max($b, $xl + 2.0)}]}
    foreach sp $sidepins {
        lassign $sp sn side sc
        if {$sn ne $n || $sc ne $c} continue
        if {$side eq "left"} {set a [expr {min($a, $ringx)}]} else {set b [expr {max($b, $xr)}]}
    }
    if {$a > $b} {return ""}
    return [list $a $b]
}

# assign the tracks of every channel (bottom up):
#   VSS | shielded nets terminating mostly below: VSS s VSS s VSS ... |
#   packed levels of the other nets (order_nets order, each net on the
#   lowest level where its x-interval keeps 1.2 um from the others) |
#   shielded nets terminating mostly above | VSS
proc rt::assign {xl ringx xr} {
    variable chans; variable trackgap; variable shielded; variable ringnet
    variable need; variable cell_; variable pack
    # nets living in more than one channel (trunks)
    set cnt [dict create]
    dict for {c cd} $chans {
        foreach n [lsort -unique [dict get $cd nets]] {if {$n ne $ringnet} {dict incr cnt $n}}
    }
    dict for {c cd} $chans {
        set ybot [dict get $cd ybot]
        set nets {}
        foreach n [dict get $cd nets] {if {$n ne $ringnet && $n ni $nets} {lappend nets $n}}
        set ymid [expr {($ybot + [dict get $cd ytop])/2.0}]
        set sc [dict create]
        foreach p [rt::order_scores $nets $ymid $c] {dict set sc [lindex $p 0] [lindex $p 1]}
        set lo {}; set hi {}; set rest {}
        foreach n $nets {
            if {$n in $shielded} {
                set s [dict get $sc $n]
                if {$s == 0} {
                    # as many terminals above as below: the side of the
                    # net's block pin (its column crosses no other track)
                    foreach t $rt::terms {
                        if {[dict get $t net] eq $n && [dict get $t chan] eq $c && [dict get $t kind] eq "pin"} {
                            set s [expr {[dict get $t y] > $ymid ? 1 : -1}]; break
                        }
                    }
                }
                if {$s > 0} {lappend hi $n} else {lappend lo $n}
            } else {lappend rest $n}
        }
        set rest [lsort -command [list apply {{sc a b} {
            set x [dict get $sc $a]; set y [dict get $sc $b]
            expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}}} $sc] $rest]
        # VSS terminals below / above the channel middle
        set vlo 0; set vhi 0
        foreach t $rt::terms {
            if {[dict get $t net] ne $ringnet || [dict get $t chan] ne $c} continue
            if {[dict get $t y] > $ymid} {set vhi 1} else {set vlo 1}
        }
        # levels: list of {nets}; VSS at the bottom edge when needed
        set levels {}
        if {$vlo || [llength $lo] || !$vhi} {lappend levels $ringnet}
        foreach n $lo {lappend levels [list $n] $ringnet}
        set packed {}
        set spans {}
        foreach n $rest {
            set sp [rt::net_span $c $n $xl $ringx $xr [expr {[dict get $cnt $n] > 1}]]
            if {$sp eq ""} {set sp [list $xl $xr]}
            lassign $sp a b
            set placed 0
            if {$pack} {
                for {set i 0} {$i < [llength $packed]} {incr i} {
                    set ok 1
                    foreach m [lindex $packed $i] {
                        lassign [dict get $spans $m] ma mb
                        if {$a < $mb + 1.2 && $b > $ma - 1.2} {set ok 0; break}
                    }
                    if {$ok} {lset packed $i [concat [lindex $packed $i] [list $n]]; set placed 1; break}
                }
            }
            if {!$placed} {lappend packed [list $n]}
            dict set spans $n $sp
        }
        foreach l $packed {lappend levels $l}
        if {[llength $hi]} {
            if {[lindex $levels end] ne $ringnet} {lappend levels $ringnet}
            foreach n $hi {lappend levels [list $n] $ringnet}
        }
        if {$vhi && [lindex $levels end] ne $ringnet} {lappend levels $ringnet}
        set y [expr {$ybot + $trackgap}]
        set tracks {}
        set i 0
        foreach l $levels {
            set h 0.3
            foreach n $l {set h [expr {max($h, [rt::w $n] + 2*[rt::pad $n])}]}
            set yy [tg::snap [expr {$y + $h/2.0}]]
            foreach n $l {lappend tracks [list $n $yy $i]}
            set y [expr {$y + $h + $trackgap}]
            incr i
        }
        dict set need "$cell_,$c" [tg::snap [expr {$y - $ybot + 0.001}]]
        if {$y > [dict get $cd ytop] + 1e-6} {
            error "rt: channel $c needs [expr {$y - $ybot}] um, reserved [expr {[dict get $cd ytop] - $ybot}]"
        }
        dict set chans $c tracks $tracks
    }
}

# order nets for a channel from the terminals registered so far: nets whose
# terminals lie below the channel first, those above it last (short columns)
proc rt::order_nets {nets ymid} {
    variable terms
    set score [dict create]
    foreach n $nets {dict set score $n [list 0 0]}
    foreach t $terms {
        set n [dict get $t net]
        if {![dict exists $score $n]} continue
        lassign [dict get $score $n] s c
        dict set score $n [list [expr {$s + ([dict get $t y] > $ymid ? 1 : -1)}] [expr {$c+1}]]
    }
    set l {}
    foreach n $nets {
        lassign [dict get $score $n] s c
        lappend l [list $n [expr {$c ? double($s)/$c : 0.0}]]
    }
    set out {}
    foreach p [lsort -real -index 1 $l] {lappend out [lindex $p 0]}
    return $out
}

# {net score} with score = mean side of the net's terminals in channel c
# (-1 all below ymid .. +1 all above)
proc rt::order_scores {nets ymid c} {
    variable terms
    set score [dict create]
    foreach n $nets {dict set score $n [list 0 0]}
    foreach t $terms {
        set n [dict get $t net]
        if {![dict exists $score $n] || [dict get $t chan] ne $c} continue
        lassign [dict get $score $n] s k
        dict set score $n [list [expr {$s + ([dict get $t y] > $ymid ? 1 : -1)}] [expr {$k+1}]]
    }
    set l {}
    foreach n $nets {
        lassign [dict get $score $n] s k
        lappend l [list $n [expr {$k ? double($s)/$k : 0.0}]]
    }
    return $l
}

# y of the track of `net` in channel `chan`; for the ring net (several VSS
# tracks) the one nearest to `y`
proc rt::track_y {chan net {y {}}} {
    variable chans; variable ringnet
    set best ""
    foreach t [dict get $chans $chan tracks] {
        if {[lindex $t 0] ne $net} continue
        if {$net ne $ringnet || $y eq ""} {return [lindex $t 1]}
        if {$best eq "" || abs([lindex $t 1] - $y) < abs($best - $y)} {set best [lindex $t 1]}
    }
    if {$best ne ""} {return $best}
    error "rt: net $net has no track in channel $chan"
}

# the VSS track next to the shielded track of `net` on the side of y
proc rt::flank_y {chan net y} {
    variable chans; variable ringnet
    set tr [dict get $chans $chan tracks]
    set i 0
    foreach t $tr {
        if {[lindex $t 0] eq $net} break
        incr i
    }
    set yt [lindex $tr $i 1]
    if {$y > $yt} {set j [expr {$i+1}]} else {set j [expr {$i-1}]}
    set f [lindex $tr $j]
    if {[lindex $f 0] ne $ringnet} {error "rt: no flank track for $net in $chan"}
    return [lindex $f 1]
}

# Terminal access point.
#   net, layer (m1..m6) of the terminal shape, y of the via stack,
#   x1..x2: where the column may be placed, chan: channel to go to.
# options: xpref (preferred x), ncol (parallel columns, default 1),
#   nomerge 1 (do not take the x of an existing column of the net first),
#   cw W (this terminal's column width, instead of the net's rt::colwidth),
#   strap {x1 x2 h}: the terminal shape spans x1..x2 at y on `layer` with
#   height h; a column outside that span gets a strap on `layer` to it.
proc rt::term {net layer y x1 x2 chan args} {
    variable terms
    set d [dict create net $net layer $layer y $y x1 $x1 x2 $x2 chan $chan \
               xpref [expr {($x1+$x2)/2.0}] ncol 1 strap {} kind term]
    foreach {k v} $args {dict set d $k $v}
    lappend terms $d
}

# block pin on Metal3 at the block edge y_edge (top or bottom of the block)
proc rt::edgepin {net yedge chan x1 x2 args} {
    variable terms
    set d [dict create net $net layer m3 y $yedge x1 $x1 x2 $x2 chan $chan \
               xpref [expr {($x1+$x2)/2.0}] ncol 1 strap {} kind pin]
    foreach {k v} $args {dict set d $k $v}
    lappend terms $d
}

# block pin on Metal4: the net's track in `chan` extended to the block side
proc rt::sidepin {net side chan} {
    variable sidepins
    lappend sidepins [list $net $side $chan]
}

# is a column at x over y1..y2 with half-envelope hw free?
proc rt::col_free {x y1 y2 hw net} {
    variable columns; variable colsep; variable block
    foreach c $columns {
        lassign $c cx cy1 cy2 chw cnet
        if {$cnet eq $net && abs($x - $cx) < 0.001} {
            # same net, same x: the columns merge
            continue
        }
        if {$y2 + 0.65 < $cy1 || $y1 - 0.65 > $cy2} continue
        set need [expr {$hw + $chw + $colsep - 0.3}]
        if {abs($x - $cx) < $need - 1e-6} {return 0}
    }
    foreach b $block {
        lassign $b bx1 by1 bx2 by2 bnet
        if {$bnet ne "" && $bnet eq $net} continue
        if {$y2 < $by1 || $y1 > $by2} continue
        if {$x + $hw + 0.3 > $bx1 && $x - $hw - 0.3 < $bx2} {return 0}
    }
    return 1
}
proc rt::is_shielded {net} { variable shielded; expr {$net in $shielded} }

# draw the via stack from layer `from` to Metal3 at x,y
proc rt::stack_to_m3 {x y from {cw 0.3}} {
    if {$cw > 0.31} {
        # via arrays (cw - 0.1) x 0.3 on every level, pads cw x 0.4
        set wx [expr {$cw - 0.1}]
        switch $from {
            m1 - m2 { tg::stackrect $x $y $from m3 $wx 0.3 }
            m3 { tg::rect m3 [expr {$x-$cw/2.0}] [expr {$y-0.2}] [expr {$x+$cw/2.0}] [expr {$y+0.2}] }
            m4 - m5 - m6 { tg::stackrect $x $y m3 $from $wx 0.3 }
            default { error "rt: layer $from" }
        }
        return
    }
    switch $from {
        m1 { tg::stack $x $y m1 m3 }
        m2 { tg::stack $x $y m2 m3 }
        m3 { tg::rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
        m4 { tg::stack $x $y m3 m4 }
        m5 { tg::stack $x $y m3 m5 }
        m6 { tg::stack $x $y m3 m6 }
        default { error "rt: layer $from" }
    }
}

# route everything.  xl: x of the block's left inner edge where trunks start
# (trunks are placed from xl to the right, 0.8 um pitch); ringx: x of the
# centre of the left guard-ring band (VSS tracks are tied there); xr: right
# limit for side pins.
proc rt::route {xl ringx xr} {
    variable terms; variable chans; variable columns; variable shielded; variable colsep
    variable anchors
    variable colw; variable shoff; variable sidepins; variable ringnet
    rt::assign $xl $ringx $xr
    # ---- columns: narrowest ranges first
    # block pins last (widest ranges), then the least slack first (range
    # minus the shield envelope)
    set order [lsort -command {apply {{a b} {
        set pa [expr {[dict get $a kind] eq "pin"}]; set pb [expr {[dict get $b kind] eq "pin"}]
        if {$pa != $pb} {return [expr {$pa ? 1 : -1}]}
        set wa [expr {[dict get $a x2]-[dict get $a x1] - ([rt::is_shielded [dict get $a net]] ? 1.4 : 0)}]
        set wb [expr {[dict get $b x2]-[dict get $b x1] - ([rt::is_shielded [dict get $b net]] ? 1.4 : 0)}]
        if {$wa < $wb} {return -1} elseif {$wa > $wb} {return 1} else {return 0}}}} $terms]
    variable xs_ [dict create]
    variable jogsegs {}
    # fixed-x terminals (block pins in the core): doglegs keep clear of them
    variable fixed {}
    foreach t $terms {
        if {abs([dict get $t x2] - [dict get $t x1]) < 1e-6} {lappend fixed [list [dict get $t x1] [dict get $t net]]}
    }
    foreach t $order {
        dict with t {}
        set yt [rt::track_y $chan $net $y]
        set y1 [expr {min($y,$yt)}]; set y2 [expr {max($y,$yt)}]
        set sh [rt::is_shielded $net]
        set cw [expr {[dict exists $t cw] ? [dict get $t cw] : [rt::cw $net]}]
        set hw [expr {$sh ? [rt::shoff_of $net] + $colw/2.0 : $cw/2.0 + 0.05}]
        set placed 0
        set used {}
        for {set k 0} {$k < $ncol} {incr k} {
            # candidates: from xpref outward on a 0.05 grid
            set found ""
            # first: the x of a column of the same net (columns merge) --
            # not for the further parallel columns of this terminal, and
            # never an x this terminal already uses
            foreach c [expr {$k == 0 && ![dict exists $t nomerge] ? $columns : {}}] {
                lassign $c cx cy1 cy2 chw cnet
                if {$cnet ne $net || $cx < $x1 - 1e-6 || $cx > $x2 + 1e-6} continue
                if {[rt::col_free $cx $y1 $y2 $hw $net]} {set found $cx; break}
            }
            set n [expr {int(ceil(($x2 - $x1) / 0.05))}]
            for {set i 0} {$i <= 2*$n && $found eq ""} {incr i} {
                set off [expr {(($i+1)/2) * 0.05 * (($i % 2) ? 1 : -1)}]
                set x [tg::snap [expr {$xpref + $off}]]
                if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} continue
                set near 0
                foreach ux $used { if {abs($ux - $x) < max($colsep, $cw + 0.3) - 1e-6} {set near 1} }
                if {$near} continue
                if {[rt::col_free $x $y1 $y2 $hw $net]} {set found $x; break}
            }
            if {$found eq "" && [dict exists $t jog] && !$sh} {
                # dogleg: stub on Metal3 from the terminal into the jog zone,
                # Metal2 jog to a free x, column from there
                if {[rt::jog $t $yt]} { set xpref [expr {$xpref + 1.0}]; continue }
            }
            if {$found eq ""} {
                set near {}
                foreach c $columns {
                    lassign $c cx cy1 cy2 chw cnet
                    if {$cx > $x1 - 2 && $cx < $x2 + 2} {lappend near "$cnet@$cx\[$cy1,$cy2\]"}
                }
                variable block
                foreach b $block {
                    lassign $b bx1 by1 bx2 by2 bnet
                    if {$bx2 > $x1 - 2 && $bx1 < $x2 + 2 && !($y2 < $by1 || $y1 > $by2)} {lappend near "blockage\[$bx1,$by1,$bx2,$by2\]"}
                }
                error "rt: no free column for $net ($kind at y=$y, x $x1..$x2, chan $chan, track y=$yt); near: $near"
            }
            set x $found
            lappend used $x
            lappend columns [list $x $y1 $y2 $hw $net]
            dict lappend xs_ "$chan,$net" $x
            # draw: stack at the terminal, column, via3 on the track
            if {$kind eq "pin"} {
                tg::vwire m3 $x $y1 $y2 $cw
                # label just inside the guard ring band (never over other nets' metal)
                set py [expr {$y < $yt ? $y + 0.7 : $y - 1.2}]
                if {$k == 0} {
                    tg::pin $net m3 [expr {$x-$cw/2.0}] $py [expr {$x+$cw/2.0}] [expr {$py+0.5}]
                }
            } else {
                rt::stack_to_m3 $x $y $layer $cw
                tg::vwire m3 $x $y1 $y2 $cw
                if {[llength $strap]} {
                    lassign $strap sx1 sx2 sh_
                    if {$x < $sx1 || $x > $sx2} {
                        tg::rect $layer [expr {min($x-0.2,$sx1)}] [expr {$y-$sh_/2.0}] \
                                        [expr {max($x+0.2,$sx2)}] [expr {$y+$sh_/2.0}]
                    }
                }
            }
            if {$cw > 0.31} {
                tg::viarect via3 $x $yt [expr {$cw - 0.1}] [expr {max(0.3, [rt::w $net] - 0.1)}]
            } else {
                tg::via via3 $x $yt
            }
            if {$sh} {
                set yf [rt::flank_y $chan $net $y]
                foreach s {-1 1} {
                    set sx [expr {$x + $s*[rt::shoff_of $net]}]
                    tg::vwire m3 $sx $y1 $y2 $colw
                    tg::via via3 $sx $yf
                    # the VSS tracks reach this via (no M4 notch at their end)
                    dict lappend xs_ "$chan,$ringnet" $sx
                }
            }
            # next parallel column: prefer just right of this one
            set xpref [expr {$x + 1.0}]
        }
    }
    # ---- trunks: nets with tracks in more than one channel
    set netchans [dict create]
    dict for {c cd} $chans {
        foreach tr [dict get $cd tracks] {
            set n [lindex $tr 0]
            if {$n eq $ringnet} continue
            if {![dict exists $netchans $n] || $c ni [dict get $netchans $n]} {dict lappend netchans $n $c}
        }
    }
    set xt [expr {$xl + 0.5}]
    set trunkx [dict create]
    set flanks {}
    foreach n [lsort [dict keys $netchans]] {
        if {[llength [dict get $netchans $n]] < 2} continue
        set ys {}
        foreach c [dict get $netchans $n] {lappend ys [rt::track_y $c $n]}
        set ya [tg::snap [expr {[tcl::mathfunc::min {*}$ys]}]]
        set yb [tg::snap [expr {[tcl::mathfunc::max {*}$ys]}]]
        if {[rt::is_shielded $n]} {
            lappend flanks [list $xt $ya $yb]
            set xt [expr {$xt + 0.7}]
        }
        set tw [rt::tw $n]
        set xt [expr {$xt + ($tw - 0.4)/2.0}]
        dict set trunkx $n $xt
        tg::vwire m5 $xt [expr {$ya-0.25}] [expr {$yb+0.25}] $tw
        foreach y $ys {
            if {$tw > 0.41} { tg::viarect via4 $xt $y [expr {$tw - 0.1}] [expr {max(0.3, [rt::w $n] - 0.1)}] } else { tg::via via4 $xt $y }
        }
        set xt [expr {$xt + ($tw - 0.4)/2.0}]
        if {[rt::is_shielded $n]} {
            set xt [expr {$xt + 0.7}]
            lappend flanks [list $xt $ya $yb]
        }
        set xt [expr {$xt + 0.8}]
    }
    # shield trunks: the flank spans the trunk and reaches the VSS tracks
    # beyond both of its ends
    foreach f [lsort -unique $flanks] {
        lassign $f fx ya yb
        set vs {}
        dict for {c cd} $chans {
            foreach tr [dict get $cd tracks] {
                if {[lindex $tr 0] eq $ringnet} {lappend vs [lindex $tr 1]}
            }
        }
        set lo ""; set hi ""
        foreach v $vs {
            if {$v <= $ya - 0.3 && ($lo eq "" || $v > $lo)} {set lo $v}
            if {$v >= $yb + 0.3 && ($hi eq "" || $v < $hi)} {set hi $v}
        }
        if {$lo eq ""} {set lo [expr {$ya - 0.6}]}
        if {$hi eq ""} {set hi [expr {$yb + 0.6}]}
        tg::vwire m5 $fx [expr {$lo-0.25}] [expr {$hi+0.25}] 0.4
        foreach v $vs { if {$v >= $lo - 1e-6 && $v <= $hi + 1e-6} { tg::via via4 $fx $v } }
    }
    variable trunk_right $xt
    # ---- tracks
    set sidemap [dict create]
    set labelled [dict create]
    foreach sp $sidepins { lassign $sp n side c; dict set sidemap "$c,$n" $side }
    dict for {c cd} $chans {
        set maxr -1e9; set minl 1e9
        set spans {}
        foreach tr [dict get $cd tracks] {
            lassign $tr n y i
            if {$n eq $ringnet} continue
            set xx {}
            if {[dict exists $xs_ "$c,$n"]} {lappend xx {*}[dict get $xs_ "$c,$n"]}
            if {[dict exists $trunkx $n]} {lappend xx [dict get $trunkx $n]}
            if {[dict exists $sidemap "$c,$n"]} {
                lappend xx [expr {[dict get $sidemap "$c,$n"] eq "left" ? $ringx : $xr - 0.3}]
            }
            if {[llength $xx] == 0} {error "rt: net $n has a track in $c but nothing on it"}
            set a [expr {[tcl::mathfunc::min {*}$xx] - 0.3}]
            set b [expr {[tcl::mathfunc::max {*}$xx] + 0.3}]
            if {[llength $xx] == 1} {set b [expr {$a + 0.6}]}
            tg::hwire m4 $a $b $y [rt::w $n]
            # every net named on its track (Magic's R+C extraction anchors
            # nets on labels; see extract.tcl)
            # (not for nets with a pin in this cell: the pin names the net,
            # a second label of the same name elsewhere would merge two
            # distant points into one node of the R+C netlist)
            set haspin 0
            foreach sp $sidepins {if {[lindex $sp 0] eq $n} {set haspin 1}}
            foreach t $terms {if {[dict get $t kind] eq "pin" && [dict get $t net] eq $n} {set haspin 1; break}}
            if {!$haspin && ![dict exists $labelled $n]} {
                # on the first column's via (never over the guard ring), or
                # on the column nearest the net's anchor x (rt::anchor)
                set lx [expr {[dict exists $xs_ "$c,$n"] ? [tcl::mathfunc::min {*}[dict get $xs_ "$c,$n"]] : $a + 0.3}]
                if {[dict exists $anchors $n] && [dict exists $xs_ "$c,$n"]} {
                    set ax [dict get $anchors $n]
                    foreach cx [dict get $xs_ "$c,$n"] { if {abs($cx - $ax) < abs($lx - $ax)} {set lx $cx} }
                }
                tg::netlabel $n m4 $lx $y
                dict set labelled $n 1
            }
            if {[dict exists $sidemap "$c,$n"]} {
                set side [dict get $sidemap "$c,$n"]
                # pin 0.7 um inside the block edge: never over the guard ring
                set px [expr {$side eq "left" ? $a + 0.7 : $b - 1.3}]
                set hh [expr {[rt::w $n]/2.0}]
                tg::pin $n m4 $px [expr {$y-$hh}] [expr {$px+0.6}] [expr {$y+$hh}]
            }
            set maxr [expr {max($maxr,$b)}]
            set minl [expr {min($minl,$a)}]
        }
        # VSS tracks: from the ring to the right end of the channel, tied to the ring
        if {[dict exists $xs_ "$c,$ringnet"]} {
            set maxr [expr {max($maxr, [tcl::mathfunc::max {*}[dict get $xs_ "$c,$ringnet"]] + 0.3)}]
        }
        # (both ends: the left and the right ring band, via arrays on
        # tracks >= 0.6 um: a single-cut stack is 27 ohm in the kit's
        # extraction values, the Metal1 ring 0.28 ohm/um)
        # (the right tie 0.15 um inside the band centre: its pads keep 0.35
        # um from the left tie of a block abutting on the right)
        set xre [expr {$xr - 0.45}]
        foreach tr [dict get $cd tracks] {
            lassign $tr n y i
            if {$n ne $ringnet} continue
            set w [rt::w $n]
            tg::hwire m4 [expr {$ringx-0.3}] [expr {max($maxr,$ringx+2.0,$xre+0.2)}] $y $w
            foreach tx [list $ringx $xre] {
                if {$w >= 0.6} { tg::stackrect $tx $y m1 m4 0.3 [expr {$w - 0.1}] } else { tg::stack $tx $y m1 m4 }
            }
        }
    }
    if {[info exists ::env(TG_RTDUMP)]} {rt::dump}
}

# Dogleg for a fixed-x terminal (option jog {ya yb xa xb}): levels in the
# zone ya..yb (0.7 um pitch, from the terminal side), new column x in xa..xb.
# Returns 1 when drawn.
proc rt::jog {t yt} {
    variable columns; variable jogsegs; variable colw
    dict with t {}
    lassign $jog ya yb xa xb
    set up [expr {$yt > $y}]
    set nl [expr {int(floor((abs($yb - $ya) - 0.4) / 0.7)) + 1}]
    for {set l 0} {$l < $nl} {incr l} {
        set ym [tg::snap [expr {$up ? min($ya,$yb) + 0.3 + 0.7*$l : max($ya,$yb) - 0.3 - 0.7*$l}]]
        # stub x (the terminal's own x) from y to ym must be free
        set s1 [expr {min($y,$ym)}]; set s2 [expr {max($y,$ym)}]
        if {![rt::col_free $x1 $s1 $s2 0.2 $net]} continue
        set c1 [expr {min($ym,$yt)}]; set c2 [expr {max($ym,$yt)}]
        set n [expr {int(ceil(($xb - $xa) / 0.05))}]
        for {set i 0} {$i <= 2*$n} {incr i} {
            set off [expr {(($i+1)/2) * 0.05 * (($i % 2) ? 1 : -1)}]
            set x [tg::snap [expr {$x1 + $off}]]
            if {$x < $xa || $x > $xb || abs($x - $x1) < 0.8} continue
            set clash 0
            foreach f $rt::fixed {
                lassign $f fx fn
                if {$fn ne $net && abs($fx - $x) < 0.9} {set clash 1; break}
            }
            if {$clash} continue
            if {![rt::col_free $x $c1 $c2 0.2 $net]} continue
            # Metal2 segment free on this level?
            set a [expr {min($x,$x1) - 0.2}]; set b [expr {max($x,$x1) + 0.2}]
            set ok 1
            foreach sg $jogsegs {
                lassign $sg sy sa sb
                if {abs($sy - $ym) < 0.65 && $a < $sb + 0.25 && $b > $sa - 0.25} {set ok 0; break}
            }
            if {!$ok} continue
            # draw
            rt::stack_to_m3 $x1 $y $layer
            tg::vwire m3 $x1 $s1 $s2 $colw
            tg::via via2 $x1 $ym
            tg::hwire m2 $a $b $ym 0.4
            tg::via via2 $x $ym
            tg::vwire m3 $x $c1 $c2 $colw
            tg::via via3 $x $yt
            lappend columns [list $x1 $s1 $s2 0.2 $net] [list $x $c1 $c2 0.2 $net]
            lappend jogsegs [list $ym $a $b]
            dict lappend rt::xs_ "$chan,$net" $x
            return 1
        }
    }
    return 0
}

# x right of the last trunk (after rt::route); or the width the trunks of the
# given channel net lists will need (before routing)
proc rt::trunk_width {netlists} {
    variable shielded; variable ringnet
    set cnt [dict create]
    foreach nl $netlists {
        foreach n [lsort -unique $nl] { if {$n ne $ringnet} {dict incr cnt $n} }
    }
    set w 0.5
    dict for {n k} $cnt {
        if {$k < 2} continue
        set w [expr {$w + 0.8 + ([rt::tw $n] - 0.4) + ([rt::is_shielded $n] ? 1.4 : 0)}]
    }
    return $w
}

# diagnostic (TG_RTDUMP=1): every track (cell, channel, net, y, width, x
# range) and column (net, x, y range) of the routed cell, as RTDUMP lines
proc rt::dump {} {
    variable chans; variable columns; variable cell_; variable xs_
    dict for {c cd} $chans {
        foreach tr [dict get $cd tracks] {
            lassign $tr n y i
            set xx {}
            if {[dict exists $xs_ "$c,$n"]} {set xx [dict get $xs_ "$c,$n"]}
            set r [expr {[llength $xx] ? [format "%.1f..%.1f" [tcl::mathfunc::min {*}$xx] [tcl::mathfunc::max {*}$xx]] : "-"}]
            puts [format "RTDUMP track %s %s %s y=%.2f w=%.2f lvl=%d cols=%d x=%s" $cell_ $c $n $y [rt::w $n] $i [llength $xx] $r]
        }
    }
    foreach col $columns {
        lassign $col x y1 y2 hw n
        puts [format "RTDUMP col %s %s x=%.2f y=%.2f..%.2f" $cell_ $n $x $y1 $y2]
    }
}

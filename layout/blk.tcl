# blk.tcl -- device access helpers and block framework on top of lib.tcl and
# route.tcl (namespace blk::).  Every helper registers the terminals of the
# device with the router (rt::term) so that block scripts only describe WHAT
# is connected, never how.
#
# Sizes: block scripts read design/sizes.tcl (array ::sz); nothing is retyped.

namespace eval blk {
    variable dummies 0      ;# dummy HBTs drawn in the current block
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ring_y 0.3     ;# centre of the bottom guard-ring band
    # unit npn13G2 array pitch: the PCell's pSD (x -3.35..3.35, y -3.33..3.78)
    # of neighbours abut and merge (KLayout DRC clean; 0.3 um apart would
    # violate pSD.b, see README)
    variable hbt_px 6.7
    variable hbt_py 7.11
    variable hbt_reach 3.0
    variable ringvias {}    ;# {x band} of via stacks onto a ring band (band bot|top: blk::strap_down, ringup, VSS cap plates)
    variable wbump [dict create]  ;# extra width per cell after routing failures
    variable pbump [dict create]  ;# pin-window doublings per cell after pin routing failures (blk::auto pinspan)
    variable pinspan_used 0
    variable auto_used 0
}

# source design/sizes.tcl once (defines ::sz)
proc blk::sizes {} {
    variable root
    if {![info exists ::sz(n_q1)]} { source [file join $root design sizes.tcl] }
}
# metres (sizes.tcl) -> microns on the 5 nm grid
proc blk::um {v} { return [tg::snap [expr {$v * 1e6}]] }

# ---------------------------------------------------------------- HBT unit
# Terminal access of a unit npn13G2 placed by tg::hbt_row / blk::hbt at cx,cy:
#   C: Metal1 widened from the collector bar up to cy+1.7, access at cy+1.5
#   B: Metal1 widened from the base bar down to cy-1.7, access at cy-1.5
#   E: the emitter Metal2 pad, access at cy
# Straps may extend the access sideways to +-hbt_reach (free pSD margin;
# 0.3 um to the neighbour's strap at the hbt_px pitch).
proc blk::hbt {name cx cy} {
    tg::place hbt_n1 $name $cx $cy
    set d [tg::hbt_terms $cx $cy]
    dict set d name $name
    return $d
}
proc blk::hbt_c {d net chan} {
    set cx [dict get $d cx]; set cy [dict get $d cy]
    tg::rect m1 [expr {$cx-0.925}] [expr {$cy+1.01}] [expr {$cx+0.925}] [expr {$cy+1.7}]
    rt::term $net m1 [expr {$cy+1.5}] [expr {$cx-$blk::hbt_reach}] [expr {$cx+$blk::hbt_reach}] $chan \
        xpref [expr {$cx+0.5}] strap [list [expr {$cx-0.925}] [expr {$cx+0.925}] 0.4]
}
proc blk::hbt_b {d net chan} {
    set cx [dict get $d cx]; set cy [dict get $d cy]
    tg::rect m1 [expr {$cx-0.975}] [expr {$cy-1.7}] [expr {$cx+0.975}] [expr {$cy-1.02}]
    rt::term $net m1 [expr {$cy-1.5}] [expr {$cx-$blk::hbt_reach}] [expr {$cx+$blk::hbt_reach}] $chan \
        xpref [expr {$cx+0.5}] strap [list [expr {$cx-0.975}] [expr {$cx+0.975}] 0.4]
}
proc blk::hbt_e {d net chan} {
    set cx [dict get $d cx]; set cy [dict get $d cy]
    rt::term $net m2 $cy [expr {$cx-$blk::hbt_reach}] [expr {$cx+$blk::hbt_reach}] $chan \
        xpref [expr {$cx-0.5}] strap [list [expr {$cx-0.925}] [expr {$cx+0.925}] 0.4]
}
# Terminals of a row of unit HBTs (units: {cx cy cnet bnet enet}, left to
# right, adjacent at the array pitch): neighbours with the same net on a
# terminal share one strap across them (C and B: Metal1 at cy+-1.5, E:
# Metal2 at cy) and one access range (fewer columns over the rows).
proc blk::hbt_row_terms {units chan} {
    variable hbt_reach
    foreach t {C B E} k {2 3 4} {
        set i 0
        set n [llength $units]
        while {$i < $n} {
            set net [lindex $units $i $k]
            set j $i
            while {$j+1 < $n && [lindex $units [expr {$j+1}] $k] eq $net &&
                   abs([lindex $units [expr {$j+1}] 0] - [lindex $units $j 0] - $blk::hbt_px) < 0.01} {incr j}
            set xa [lindex $units $i 0]; set xb [lindex $units $j 0]; set cy [lindex $units $i 1]
            switch $t {
                C {
                    foreach u [lrange $units $i $j] {
                        set cx [lindex $u 0]
                        tg::rect m1 [expr {$cx-0.925}] [expr {$cy+1.01}] [expr {$cx+0.925}] [expr {$cy+1.7}]
                    }
                    if {$j > $i} {tg::rect m1 [expr {$xa-0.925}] [expr {$cy+1.3}] [expr {$xb+0.925}] [expr {$cy+1.7}]}
                    rt::term $net m1 [expr {$cy+1.5}] [expr {$xa-$hbt_reach}] [expr {$xb+$hbt_reach}] $chan \
                        xpref [expr {($xa+$xb)/2.0+0.5}] strap [list [expr {$xa-0.925}] [expr {$xb+0.925}] 0.4]
                }
                B {
                    foreach u [lrange $units $i $j] {
                        set cx [lindex $u 0]
                        tg::rect m1 [expr {$cx-0.975}] [expr {$cy-1.7}] [expr {$cx+0.975}] [expr {$cy-1.02}]
                    }
                    if {$j > $i} {tg::rect m1 [expr {$xa-0.975}] [expr {$cy-1.7}] [expr {$xb+0.975}] [expr {$cy-1.3}]}
                    rt::term $net m1 [expr {$cy-1.5}] [expr {$xa-$hbt_reach}] [expr {$xb+$hbt_reach}] $chan \
                        xpref [expr {($xa+$xb)/2.0+0.5}] strap [list [expr {$xa-0.975}] [expr {$xb+0.975}] 0.4]
                }
                E {
                    if {$j > $i} {tg::rect m2 [expr {$xa-0.925}] [expr {$cy-0.2}] [expr {$xb+0.925}] [expr {$cy+0.2}]}
                    rt::term $net m2 $cy [expr {$xa-$hbt_reach}] [expr {$xb+$hbt_reach}] $chan \
                        xpref [expr {($xa+$xb)/2.0-0.5}] strap [list [expr {$xa-0.925}] [expr {$xb+0.925}] 0.4]
                }
            }
            set i [expr {$j+1}]
        }
    }
}

# dummy: C, B, E shorted in Metal1 (tg::hbt_tie_dummy); returns nothing, the
# caller connects it (blk::hbt_b $d VSS chan, or a row strap)
proc blk::hbt_dummy {d} {
    variable dummies
    incr dummies
    tg::hbt_tie_dummy $d
    set cx [dict get $d cx]; set cy [dict get $d cy]
    tg::rect m1 [expr {$cx-0.975}] [expr {$cy-1.7}] [expr {$cx+0.975}] [expr {$cy-1.02}]
}
# strap the B level of dummies in a row (all dummies, adjacent) into one
# Metal1 line at cy-1.5 from xa to xb; registers `n` VSS accesses on it
proc blk::dummy_row_strap {xa xb cy chan xs} {
    tg::rect m1 $xa [expr {$cy-1.7}] $xb [expr {$cy-1.3}]
    foreach x $xs {
        rt::term VSS m1 [expr {$cy-1.5}] [expr {$x-1.0}] [expr {$x+1.0}] $chan xpref $x
    }
}

# Common-centroid 2-D arrangement.  counts: dict role -> number of units.
# Returns a list of rows (each a list of roles), `ncol` per row,
# point-symmetric about the array centre: cell (r,c) and (R-1-r, C-1-c) hold
# the same role, so every role's centroid is the array centre.  A role with
# an odd count (possible only with a partner, `partners` dict role ->
# role, e.g. the P and N halves of a differential group) has its last unit
# point-mirrored by one unit of its partner: the pair's centroids are then
# mirror images about the centre (differential arrangement).
proc blk::cc_array {counts ncol {partners {}}} {
    set total 0
    dict for {r n} $counts {incr total $n}
    if {$total % $ncol} {error "blk::cc_array: $total units do not fill rows of $ncol"}
    if {$total % 2} {error "blk::cc_array: $total units (odd)"}
    set nrow [expr {$total / $ncol}]
    # half sequence items {first mirror}: proportional interleave
    set half [dict create]
    set cross {}
    dict for {r n} $counts {
        dict set half $r [expr {$n/2}]
        if {$n % 2} {
            if {![dict exists $partners $r]} {error "blk::cc_array: role $r count $n is odd and has no partner"}
            set p [dict get $partners $r]
            if {[dict get $counts $p] % 2 == 0} {error "blk::cc_array: role $r odd, partner $p even"}
            if {[lsearch -exact $cross [list $p $r]] < 0} {lappend cross [list $r $p]}
        }
    }
    set seq {}
    set used [dict create]
    dict for {r n} $half {dict set used $r 0}
    set nh 0; dict for {r n} $half {incr nh $n}
    for {set k 0} {$k < $nh} {incr k} {
        set best ""; set bv -1e9
        dict for {r n} $half {
            if {[dict get $used $r] >= $n} continue
            set v [expr {double($n) * ($k+1) / $nh - [dict get $used $r]}]
            if {$v > $bv + 1e-9} {set bv $v; set best $r}
        }
        lappend seq [list $best $best]
        dict incr used $best
    }
    # cross pairs in the middle of the sequence (nearest the centre)
    set mid [expr {[llength $seq] / 2}]
    set seq [concat [lrange $seq 0 [expr {$mid-1}]] $cross [lrange $seq $mid end]]
    set nh [llength $seq]
    # fill cells in serpentine order, first half from seq, second by reflection
    set grid [dict create]
    set k 0
    for {set r 0} {$r < $nrow} {incr r} {
        for {set i 0} {$i < $ncol} {incr i} {
            set c [expr {($r % 2) ? ($ncol-1-$i) : $i}]
            if {$k < $nh} {
                lassign [lindex $seq $k] ra rb
                dict set grid $r,$c $ra
                dict set grid [expr {$nrow-1-$r}],[expr {$ncol-1-$c}] $rb
            }
            incr k
        }
    }
    set rows {}
    for {set r 0} {$r < $nrow} {incr r} {
        set row {}
        for {set c 0} {$c < $ncol} {incr c} {lappend row [dict get $grid $r,$c]}
        lappend rows $row
    }
    blk::check_centroid $rows $partners
    return $rows
}
# every role's centroid at the array centre, or (roles with a partner) the
# two centroids mirrored about it
proc blk::check_centroid {rows {partners {}}} {
    set nrow [llength $rows]; set ncol [llength [lindex $rows 0]]
    set cx [expr {($ncol-1)/2.0}]; set cy [expr {($nrow-1)/2.0}]
    set sx [dict create]; set sy [dict create]; set n [dict create]
    set r 0
    foreach row $rows {
        set c 0
        foreach role $row {
            dict incr n $role
            dict set sx $role [expr {([dict exists $sx $role] ? [dict get $sx $role] : 0) + $c}]
            dict set sy $role [expr {([dict exists $sy $role] ? [dict get $sy $role] : 0) + $r}]
            incr c
        }
        incr r
    }
    dict for {role k} $n {
        set gx [expr {[dict get $sx $role]/double($k)}]
        set gy [expr {[dict get $sy $role]/double($k)}]
        if {abs($gx-$cx) < 1e-9 && abs($gy-$cy) < 1e-9} continue
        if {[dict exists $partners $role]} {
            set p [dict get $partners $role]
            set px [expr {[dict get $sx $p]/double([dict get $n $p])}]
            set py [expr {[dict get $sy $p]/double([dict get $n $p])}]
            if {abs($gx+$px-2*$cx) < 1e-9 && abs($gy+$py-2*$cy) < 1e-9} continue
        }
        error "blk: role $role not common-centroid ($gx,$gy) vs ($cx,$cy)"
    }
}

# ---------------------------------------------------------------- MOS
# hv MOS with nf fingers centred on cx,cy (tg::mos), its gate brought up in
# Metal1 to an access bar above the drain bar.  slot {x1 x2}: the horizontal
# room of this device; terminal straps may extend into it.
# conn: dict D S G -> {net chan}.  Returns the tg::mos dict plus `yg`, `top`,
# `bot` (y extent including the gate bar).
proc blk::mos {type name cx cy w l nf slot conn} {
    set d [tg::mos $type $name $cx $cy $w $l $nf]
    lassign $slot sx1 sx2
    lassign [dict get $d G] gx1 gy1 gx2 gy2
    lassign [dict get $d D] dx1 dy1 dx2 dy2
    lassign [dict get $d S] qx1 qy1 qx2 qy2
    set yg [tg::snap [expr {$dy2 + 0.5}]]
    # gate stub (Metal1) from the gate strip up to the access bar
    set gm [expr {($gx1+$gx2)/2.0}]
    tg::rect m1 [expr {$gm-0.15}] $gy1 [expr {$gm+0.15}] [expr {$yg+0.2}]
    # access bar as tall as a via pad (no Metal1 notches next to the pad)
    tg::rect m1 $gx1 [expr {$yg-0.2}] $gx2 [expr {$yg+0.2}]
    dict for {t nc} $conn {
        lassign $nc net chan
        set ncol 1
        if {[llength $nc] > 2} {set ncol [lindex $nc 2]}
        if {$chan eq "ring"} {
            # source straight down to the guard ring band (Metal2 straps, via1)
            if {$t ne "S"} {error "blk::mos: only S may go to the ring"}
            blk::strap_down [dict get $d S] $ncol
            continue
        }
        if {[lindex $chan 0] eq "ringup"} {
            # drain bar straight up to the guard ring band centred on y
            if {$t ne "D"} {error "blk::mos: only D may go up to the ring"}
            lassign [dict get $d D] x1 y1 x2 y2
            set yr [lindex $chan 1]
            for {set i 0} {$i < $ncol} {incr i} {
                set x [expr {$ncol == 1 ? ($x1+$x2)/2.0 : $x1 + 0.3 + $i*($x2-$x1-0.6)/($ncol-1)}]
                tg::vwire m2 $x $y1 $yr 0.4
                tg::via via1 $x $yr
                lappend blk::ringvias [list $x top]
                # no terminal stack (its Metal2 pad) on the strap
                rt::blockage [expr {$x-0.45}] $y1 [expr {$x+0.45}] $yr
            }
            continue
        }
        switch $t {
            D { rt::term $net m2 [expr {($dy1+$dy2)/2.0}] $sx1 $sx2 $chan \
                    xpref [expr {($dx1+$dx2)/2.0}] strap [list $dx1 $dx2 0.4] ncol $ncol }
            S { rt::term $net m2 [expr {($qy1+$qy2)/2.0}] $sx1 $sx2 $chan \
                    xpref [expr {($qx1+$qx2)/2.0}] strap [list $qx1 $qx2 0.4] ncol $ncol }
            G { rt::term $net m1 $yg $sx1 $sx2 $chan \
                    xpref $gx2 strap [list $gx1 $gx2 0.4] }
            default { error "blk::mos: terminal $t" }
        }
    }
    dict set d yg $yg
    dict set d top [expr {$yg + 0.4}]
    dict set d bot $qy1
    return $d
}

# Metal2 straps from a bar {x1 y1 x2 y2} down to the guard-ring band centre
# blk::ring_y (via1 onto the ring's Metal1): n straps spread over the bar
# (x of each via1 kept in blk::ringvias: the core keeps its ring ties clear)
proc blk::strap_down {bar n} {
    variable ring_y
    variable ringvias
    lassign $bar x1 y1 x2 y2
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$n == 1 ? ($x1+$x2)/2.0 : $x1 + 0.3 + $i*($x2-$x1-0.6)/($n-1)}]
        tg::vwire m2 $x $ring_y $y2 0.4
        tg::via via1 $x $ring_y
        lappend ringvias [list $x bot]
    }
}

# A row of MOS devices, left to right from x0, all with their source bar
# bottom at ybot.  devs: list of {name w l nf conn} (conn as blk::mos), gap:
# free room between devices (their slots share it).  Returns dict: devs
# (name -> mos dict), xend, ytop (highest gate bar), ybot.
proc blk::mos_row {type x0 ybot gap devs} {
    set x $x0
    set out [dict create]
    set ytop $ybot
    foreach dv $devs {
        lassign $dv name w l nf conn extra
        if {$extra eq ""} {set extra 0.0}
        set wd [blk::mos_width $l $nf]
        # extra room (e.g. for shielded columns): half on each side
        set x [expr {$x + $extra/2.0}]
        set cx [expr {$x + $wd/2.0}]
        set cy [expr {$ybot + $w/2.0 + 0.63}]
        set slot [list [expr {$x - $gap/2.0 - $extra/2.0 + 0.2}] [expr {$x + $wd + $gap/2.0 + $extra/2.0 - 0.2}]]
        set d [blk::mos $type $name $cx $cy $w $l $nf $slot $conn]
        dict set d slot $slot
        dict set out devs $name $d
        set ytop [expr {max($ytop, [dict get $d top])}]
        set x [expr {$x + $wd + $gap + $extra/2.0}]
    }
    dict set out xend [expr {$x - $gap}]
    dict set out ytop $ytop
    dict set out ybot $ybot
    return $out
}

# width of a MOS as drawn by the generator (outer S/D columns +- 0.3)
proc blk::mos_width {l nf} {
    # finger pitch of the hv generators: l + 0.38 (contact column 0.38 incl. spacing)
    return [expr {$nf * ($l + 0.38) + 0.8}]
}

# n-tap strip (hv, inside NWell) from x1 to x2 centred on y, with a contact
# band along its whole length (latch-up rules LU.c/LU.d) and Metal1 on top.
proc blk::ntap {x1 x2 y {h 0.6}} {
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    tg::rect hvnsd $x1 $y1 $x2 $y2
    tg::rect hvnsc [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    tg::rect m1 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}

# p-tap strip (substrate tie, VSS) from x1 to x2 centred on y, continuous
# contact band (latch-up rule LU.b: N+ active within 20 um of a p-tap)
proc blk::ptap {x1 x2 y {h 0.6}} {
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    tg::rect psd $x1 $y1 $x2 $y2
    tg::rect psc [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    tg::rect m1 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}

# ---------------------------------------------------------------- rppd
# Vertical rppd drawn directly (not by the kit generator, which centres the
# device on its origin and so rounds an odd number of 5 nm grid steps: l=4.525
# came out 4.53 um and failed LVS).  Same geometry as the generator: body
# (ppolyres) w x l from snap(cy-l/2); each head: 0.2 um poly, a 0.16 um poly
# contact bar inset 0.07 um, 0.07 um poly beyond it; Metal1 pad enclosing the
# contact bar by >= 0.1 um (see tg::rppd).  pSD/SalBlock/EXTBlock come from
# the tech's GDS output rules for ppolyres, as for the generator cell.
# Returns dict top/bot {x y} (contact bar centres) and pads.
proc blk::rppd_draw {cx cy w l {type ppolyres}} {
    set hw [expr {$w/2.0}]
    set yb [tg::snap [expr {$cy - $l/2.0}]]
    set yt [tg::snap [expr {$yb + $l}]]
    tg::rect $type [expr {$cx-$hw}] $yb [expr {$cx+$hw}] $yt
    set res [dict create]
    set pads {}
    foreach hd {top bot} s {1 -1} y0 [list $yt $yb] {
        set ya [expr {$y0 + $s*0.43}]
        tg::rect poly [expr {$cx-$hw}] $y0 [expr {$cx+$hw}] $ya
        set c1 [expr {$y0 + $s*0.2}]; set c2 [expr {$y0 + $s*0.36}]
        tg::rect polycont [expr {$cx-$hw+0.07}] $c1 [expr {$cx+$hw-0.07}] $c2
        set yc [expr {($c1+$c2)/2.0}]
        lappend pads [tg::rect m1 [expr {$cx-$hw-0.05}] [expr {$yc-0.2}] [expr {$cx+$hw+0.05}] [expr {$yc+0.2}]]
        dict set res $hd [list $cx $yc]
    }
    dict set res pads $pads
    return $res
}

# Horizontal rppd (body along x) from x = xl, centred on y = cy: the same
# geometry as blk::rppd_draw turned by 90 degrees.  Returns dict left/right
# {x y} (contact bar centres) and pads.
proc blk::rppd_draw_h {xl cy w l {type ppolyres}} {
    set hw [expr {$w/2.0}]
    set xa [tg::snap $xl]
    set xb [tg::snap [expr {$xa + $l}]]
    tg::rect $type $xa [expr {$cy-$hw}] $xb [expr {$cy+$hw}]
    set res [dict create]
    set pads {}
    foreach hd {left right} s {-1 1} x0 [list $xa $xb] {
        tg::rect poly $x0 [expr {$cy-$hw}] [expr {$x0 + $s*0.43}] [expr {$cy+$hw}]
        set c1 [expr {$x0 + $s*0.2}]; set c2 [expr {$x0 + $s*0.36}]
        tg::rect polycont $c1 [expr {$cy-$hw+0.07}] $c2 [expr {$cy+$hw-0.07}]
        set xc [expr {($c1+$c2)/2.0}]
        lappend pads [tg::rect m1 [expr {$xc-0.2}] [expr {$cy-$hw-0.05}] [expr {$xc+0.2}] [expr {$cy+$hw+0.05}]]
        dict set res $hd [list $xc $cy]
    }
    dict set res pads $pads
    return $res
}
# horizontal rppd from xl at cy; left head -> lnet, right head -> rnet.
# Access columns may sit up to `reach` outward of each head (Metal1 strap).
proc blk::rppd_h {xl cy w l lnet lchan rnet rchan {reach 2.5} {type ppolyres}} {
    set d [blk::rppd_draw_h $xl $cy $w $l $type]
    foreach hd {left right} net [list $lnet $rnet] chan [list $lchan $rchan] pad [dict get $d pads] s {-1 1} {
        lassign [dict get $d $hd] x y
        lassign $pad px1 py1 px2 py2
        set a [expr {$s < 0 ? $x - $reach : $x}]
        set b [expr {$s < 0 ? $x : $x + $reach}]
        rt::term $net m1 $y $a $b $chan xpref $x strap [list $px1 $px2 0.4]
    }
    return $d
}

# vertical rppd centred on cx,cy; top head -> tnet, bottom head -> bnet
# ncols {top bottom}: parallel columns (via stacks) per head, for heads that
# carry DC current (each via cut is ~9 ohm); a net "-" registers no terminal
# (the caller joins that head otherwise)
proc blk::rppd {name cx cy w l tnet tchan bnet bchan {reach 1.5} {type ppolyres} {ncols {1 1}}} {
    set d [blk::rppd_draw $cx $cy $w $l $type]
    foreach hd {top bot} net [list $tnet $bnet] chan [list $tchan $bchan] pad [dict get $d pads] nc $ncols {
        if {$net eq "-"} continue
        lassign [dict get $d $hd] x y
        lassign $pad px1 py1 px2 py2
        set xp [expr {$nc > 1 ? $cx - 0.375*($nc-1) : $cx}]
        rt::term $net m1 $y [expr {$cx-$reach}] [expr {$cx+$reach}] $chan \
            xpref $xp strap [list $px1 $px2 0.4] ncol $nc
    }
    return $d
}
# y half-extent of an rppd of length l (pSD/EXTBlock), for placement
proc blk::rppd_half {l} { return [expr {$l/2.0 + 0.7}] }

# ---------------------------------------------------------------- two passes
# build a cell twice: the first pass finds the packed height of every
# channel (rt::need), the second reserves exactly that (rt::plan).  Returns
# the second pass's result.
proc blk::build2 {cell script} {
    variable wbump
    # a routing failure of a netlist-driven block (blk::auto) is retried
    # with the block 4 um wider, up to 6 times (the generators change)
    # (a block pin of a narrow window, blk::auto pinspan, that finds no free
    # column first gets its window doubled, up to 3 times)
    variable pbump
    dict set wbump $cell 0.0
    dict set pbump $cell 0
    for {set try 0} {1} {incr try} {
        if {![catch {blk::build2_ $cell $script} res opts]} {return $res}
        if {!$blk::auto_used || $try >= 9 || ![string match "rt: no free column*" $res]} {
            return -options $opts $res
        }
        puts "BLOCK-RETRY $cell: $res"
        if {$blk::pinspan_used && [string match "rt: no free column for * (pin *" $res] && [dict get $pbump $cell] < 3} {
            dict incr pbump $cell
        } else {
            dict set wbump $cell [expr {[dict get $wbump $cell] + 4.0}]
        }
        blk::clear $cell
    }
}
proc blk::clear {cell} {
    load $cell
    box values -5000 -5000 5000 5000
    select area
    delete
    erase labels
}
proc blk::build2_ {cell script} {
    set rt::cell_ $cell
    set blk::auto_used 0
    set blk::pinspan_used 0
    foreach k [dict keys $rt::plan "$cell,*"] {dict unset rt::plan $k}
    set blk::series {}
    set blk::ringvias {}
    uplevel #0 $script
    # empty the cell (paint, labels, subcell uses) for the second pass
    blk::clear $cell
    dict for {k v} $rt::need {if {[string match "$cell,*" $k]} {dict set rt::plan $k $v}}
    set blk::series {}
    set blk::ringvias {}
    return [uplevel #0 $script]
}

# resistors drawn as series segments (blk::rfold): lines
# "<cell> <resistor> <segments>" for the LVS reference (the count only: the
# segment length comes from the schematic, ::sz::rfold_len in xs2lvs.tcl)
proc blk::write_series {cell file {mode w}} {
    variable series
    set fh [open $file $mode]
    foreach s $series {puts $fh "$cell [join $s { }]"}
    close $fh
}

# ---------------------------------------------------------------- finish
# guard ring around x1..x2, y1..y2 (outer), Magic DRC, GDS, dummy count file
proc blk::finish {cell ring} {
    variable dummies
    tg::guard_ring {*}$ring 0.6 VSS
    select top cell
    set nerr [tg::drc_report]
    lassign $ring x1 y1 x2 y2
    set area [expr {($x2-$x1)*($y2-$y1)}]
    puts [format "BLOCK %s magic_drc=%d size=%.2fx%.2f area_um2=%.1f dummies=%d" \
              $cell $nerr [expr {$x2-$x1}] [expr {$y2-$y1}] $area $dummies]
    set fh [open ${cell}.dummies w]; puts $fh "$cell $dummies"; close $fh
    blk::write_series $cell ${cell}.series

    return $nerr
}

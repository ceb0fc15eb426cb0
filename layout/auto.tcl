# auto.tcl -- netlist-driven block layout (namespace blk::), for the blocks
# whose topology may still change (lin, osloop).
#
# The device list is read from the block's xschem generator itself
# (xschem/gen/<block>.tcl is sourced with the xsch:: drawing procs replaced by
# recorders), so a changed generator or design/sizes.tcl is picked up without
# editing the layout: every w/l/m and unit count comes from ::sz through the
# generator's own tcleval($::sz(...)) attributes.
#
# Floorplan (pinside bottom; pinside top is the mirror image):
#   ring | chT (pins) | long resistors (horizontal, -> chT) | short resistors
#   (vertical, bottom -> chT, top -> chB) | chB | HBT grid (B down, C/E up;
#   channels between grid rows) | chA | PMOS row (-> chA) | NMOS row (-> chC)
#   | chC | caps (-> chC) | ring
# Empty rows are left out.  Rules applied to devices:
#   npn13G2  unit instances, R0, grid given by the block (common centroid) or
#            one symmetric row; one dummy at each row end
#   MOS      m > 1: nf = m fingers of the unit width; m = 1 and w > 20 um:
#            nf fingers of w/nf (<= 20 um, on the 5 nm grid); same total W
#   rppd/rhigh  drawn directly (blk::rppd_draw): l > 20 um horizontal
#   cap_cmim drawn directly (blk::cmim): Metal5 plate, MIM, TopVia1 area,
#            TopMetal1 strap to a via stack beside the cap

namespace eval blk {
    variable gen_devs {}
    variable gen_pins {}
}

# ---------------------------------------------------------------- generator
proc blk::parse_gen {block} {
    variable root
    variable gen_devs
    variable gen_pins
    blk::sizes
    namespace eval ::xsch {}
    namespace eval :: [list source [file join $root xschem gen xsch.tcl]]
    proc ::xsch::begin {} { set ::blk::gen_devs {}; set ::blk::gen_pins {} }
    proc ::xsch::pin {name dir} { lappend ::blk::gen_pins $name $dir }
    proc ::xsch::dev {sym attrs conn} { lappend ::blk::gen_devs [list $sym $attrs $conn] }
    foreach p {write write_sym text code} { proc ::xsch::$p {args} {} }
    set ::xdir [file join $root build nowhere]
    set ::xsch::nl 0
    namespace eval :: [list source [file join $root xschem gen $block.tcl]]
    set devs {}
    foreach d $gen_devs {
        lassign $d sym attrs conn
        set a [dict create]
        foreach kv [split $attrs \n] {
            if {![regexp {^([^=]+)=(.*)$} $kv -> k v]} continue
            if {[regexp {^tcleval\((.*)\)$} $v -> e]} { set v [namespace eval :: [list subst $e]] }
            dict set a $k $v
        }
        set name [dict get $a name]
        switch -glob [file tail $sym] {
            npn13G2.sym      {set kind npn}
            sg13_hv_nmos.sym {set kind nmos}
            sg13_hv_pmos.sym {set kind pmos}
            rppd.sym         {set kind rppd}
            rhigh.sym        {set kind rhigh}
            cap_cmim.sym     {set kind cap}
            default {
                # a block of ours (xschem/<block>.sym): a subcircuit instance
                if {[file dirname $sym] ne "."} {error "blk::parse_gen: unsupported device $sym ($name)"}
                set kind sub
            }
        }
        # bus names: Q[7:0] -> 8 units
        set units [list $name]
        if {[regexp {^(.*)\[(\d+):(\d+)\]$} $name -> base hi lo]} {
            set units {}
            for {set i $hi} {$i >= $lo} {incr i -1} {lappend units "$base\[$i\]"}
        } else {
            set base $name
        }
        lappend devs [dict create name $name base $base units $units kind $kind attrs $a conn $conn \
                          block [file rootname [file tail $sym]]]
    }
    set pins {}
    foreach {p dir} $gen_pins {lappend pins $p}
    return [dict create devs $devs pins $pins]
}

# ---------------------------------------------------------------- MIM cap
# cap_cmim w x l with its lower-left MIM corner at x1,y1 (drawn directly: the
# kit generator stops at 30 um and centres on its origin).  Access: top plate
# (c0) through a TopMetal1 strap to a via stack right of the cap; bottom plate
# (c1) through a Metal5 tab to a stack right of the cap, lower down.  Returns
# dict: bbox (incl. stacks), top {x y}, bot {x y} stack centres.  so: extra
# x offset of both stacks (caps stacked in a column keep their columns apart).
proc blk::cmim {x1 y1 w l {so 0.0}} {
    set x2 [tg::snap [expr {$x1 + $w}]]; set y2 [tg::snap [expr {$y1 + $l}]]
    tg::rect m5 [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$x2+0.6}] [expr {$y2+0.6}]
    tg::rect mimcap $x1 $y1 $x2 $y2
    tg::rect mimcapcontact [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    # top plate: TopMetal1 strap (2 um) from the contact area to a stack
    set yt [expr {$y2 - 2.0}]
    set xt [expr {$x2 + 0.6 + 2.2 + $so}]
    tg::rect m6 [expr {$x2 - 3.0}] [expr {$yt-1.0}] [expr {$xt+0.9}] [expr {$yt+1.0}]
    tg::stack $xt $yt m5 m6
    # bottom plate: Metal5 tab (1.1 um) to a stack
    set yb [expr {$y1 + 1.5}]
    set xb [expr {$x2 + 0.6 + 1.2 + $so}]
    tg::rect m5 [expr {$x2}] [expr {$yb-0.55}] [expr {$xb+0.55}] [expr {$yb+0.55}]
    return [dict create top [list $xt $yt] bot [list $xb $yb] \
                bbox [list [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$xt+0.9}] [expr {$y2+0.6}]]]
}

# ---------------------------------------------------------------- MOS fingers
# nf and finger width for a schematic MOS (w, m): m units of w, each split
# into the fewest fingers of <= wmax um (on the 5 nm grid); same total W
proc blk::fingers {w m {wmax 20.0}} {
    for {set k 1} {$k <= 16} {incr k} {
        set wf [expr {$w / $k}]
        if {$wf > $wmax + 1e-9} continue
        if {abs($wf/0.005 - round($wf/0.005)) < 1e-6} {return [list [expr {$m * $k}] [tg::snap $wf]]}
    }
    error "blk::fingers: no finger split for w=$w"
}

# symmetric 1-D arrangement of HBT groups: dict base -> count
proc blk::sym_row {counts} {
    set left {}; set mid {}
    dict for {b n} $counts {
        for {set i 0} {$i < $n/2} {incr i} {lappend left $b}
        if {$n % 2} {lappend mid $b}
    }
    # interleave the left half round-robin over the groups
    set rr {}
    set pools [dict create]
    foreach b $left {dict lappend pools $b $b}
    while {[dict size $pools]} {
        foreach b [dict keys $pools] {
            set l [dict get $pools $b]
            lappend rr [lindex $l 0]
            set l [lrange $l 1 end]
            if {[llength $l]} {dict set pools $b $l} else {dict unset pools $b}
        }
    }
    return [concat $rr $mid [lreverse $rr]]
}

# ---------------------------------------------------------------- the builder
# One routing channel across the block; every terminal goes to it (so there
# are no trunks and every net has exactly one track):
#   pinside top (pins leave at the top edge, through the MOS band):
#     ring | caps | long resistors (horizontal) | HBT rows | short
#          resistors (vertical) | CHANNEL | MOS band: NMOS row + PMOS row (in
#          NWell between n-tap strips) side by side or stacked | ring
#   pinside bottom: the same read from the top down (MOS band at the bottom).
# Terms of the far side cross the nearer rows on Metal3 (the router keeps
# them apart).  opts: ctrl {nets}, grid {rows of HBT group names, nearest
# the channel first}, wide {net w}, ncol {net n}, rlong (um, 20).
proc blk::auto {block pinside opts} {
    global sz
    set g [blk::parse_gen $block]
    load $block -force
    select top cell
    catch {delete}
    rt::reset
    set blk::dummies 0
    set ctrl {}; set grid {}; set wide {}; set ncolp {}; set rlong 20.0; set mossplit 0; set wfmax 10.0
    dict with opts {}
    rt::shield {*}$ctrl
    rt::width {*}$wide
    set ring 0.6
    set top [expr {$pinside eq "top"}]

    # ---- classify
    set hbts [dict create]
    set nmos {}; set pmos {}; set rshort {}; set rlongl {}; set caps {}
    set allnets {}
    foreach d [dict get $g devs] {
        set a [dict get $d attrs]; set c [dict get $d conn]
        dict for {t n} $c {lappend allnets $n}
        switch [dict get $d kind] {
            npn {
                foreach u [dict get $d units] {
                    dict lappend hbts [dict get $d base] [list $u [dict get $c C] [dict get $c B] [dict get $c E]]
                }
            }
            nmos - pmos {
                set w [blk::um [dict get $a w]]; set l [blk::um [dict get $a l]]
                lassign [blk::fingers $w [dict get $a m] $wfmax] nf wf
                set rec [list [dict get $d name] $wf $l $nf [dict get $c D] [dict get $c G] [dict get $c S] [dict get $c B]]
                if {[dict get $d kind] eq "nmos"} {
                    if {[dict get $c B] ne "VSS"} {error "blk::auto: nmos [dict get $d name] body not VSS"}
                    lappend nmos $rec
                } else {
                    if {[dict get $c B] ne "VDD"} {error "blk::auto: pmos [dict get $d name] body not VDD"}
                    lappend pmos $rec
                }
            }
            rppd - rhigh {
                if {[dict get $a m] != 1} {error "blk::auto: resistor [dict get $d name] m != 1"}
                set rec [list [dict get $d name] [dict get $d kind] [blk::um [dict get $a w]] [blk::um [dict get $a l]] \
                             [dict get $c P] [dict get $c M]]
                if {[lindex $rec 3] > $rlong} {lappend rlongl $rec} else {lappend rshort $rec}
            }
            cap {
                lappend caps [list [dict get $d name] [blk::um [dict get $a w]] [blk::um [dict get $a l]] \
                                  [dict get $c c0] [dict get $c c1]]
            }
        }
    }
    set pins [lsearch -all -inline -not [dict get $g pins] VSS]
    set nets [lsort -unique [concat $allnets $pins VSS]]
    if {[llength $pmos]} {lappend nets VDD; set nets [lsort -unique $nets]}

    # ---- HBT grid (nearest row first); default: one symmetric row
    set grows {}
    if {[dict size $hbts]} {
        if {[llength $grid]} {
            set used [dict create]
            foreach row $grid {
                foreach b $row {
                    if {![dict exists $hbts $b]} {error "blk::auto: grid names $b, not in the netlist"}
                    dict incr used $b
                }
                lappend grows $row
            }
            dict for {b l} $hbts {
                set n [expr {[dict exists $used $b] ? [dict get $used $b] : 0}]
                if {$n != [llength $l]} {error "blk::auto: grid has $n of $b, the netlist [llength $l] units"}
            }
        } else {
            set cnt [dict create]
            dict for {b l} $hbts {dict set cnt $b [llength $l]}
            set grows [list [blk::sym_row $cnt]]
        }
    }

    # ---- x layout
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + 1.5}]
    set gap 3.0
    set px $blk::hbt_px
    set wn 0; foreach r $nmos {lassign $r n w l nf; set wn [expr {$wn + [blk::mos_width $l $nf] + $gap}]}
    set wp 0; foreach r $pmos {lassign $r n w l nf; set wp [expr {$wp + [blk::mos_width $l $nf] + $gap}]}
    set wh 0; foreach r $grows {set wh [expr {max($wh, ([llength $r]+2)*$px)}]}
    set xs0 [expr {$x0 + ([llength $rlongl] ? 4.0 + 0.8*[llength $rlongl] : 0.0)}]
    set wrs 0; foreach r $rshort {set wrs [expr {$wrs + max(3.5, [lindex $r 2] + 2.5)}]}
    set wrl 0; foreach r $rlongl {set wrl [expr {max($wrl, [lindex $r 3] + 8.0)}]}
    # caps: columns (see the far-side plan below); width estimate
    set wcap 0
    if {[llength $caps]} {
        set cs [lsort -real -decreasing -index 2 $caps]
        set hc [expr {[lindex $cs 0 2] + 1.2}]
        set cur {}; set hcur 0; set wc 0
        foreach c $cs {
            set h [expr {[lindex $c 2] + 1.2 + 1.0}]
            if {[llength $cur] && $hcur + $h > $hc + 1.0 + 1e-6} {
                set wcap [expr {$wcap + $wc + 5.2 + 2.0*[llength $cur]}]; set cur {}; set hcur 0; set wc 0
            }
            lappend cur $c; set hcur [expr {$hcur + $h}]; set wc [expr {max($wc, [lindex $c 1])}]
        }
        set wcap [expr {$wcap + $wc + 5.2 + 2.0*[llength $cur]}]
    }
    set wmb [expr {$mossplit ? max($wn, $wp) : $wn + $wp + 2.0}]
    set wcore [expr {max($wmb, $xs0 - $x0 + max($wh, $wrs), $wrl, $wcap, 20.0)}]
    set xr [expr {$x0 + $wcore + 1.5 + $ring}]
    puts "AUTO $block widths: nmos $wn pmos $wp hbt $wh rshort $wrs rlong $wrl cap $wcap -> $wcore"

    # ---- vertical extents (in u: distance from the channel, >= 0)
    # far side (HBT, resistors, caps) is built first into a list of row
    # records, then placed on the proper side of the channel.
    # channel height
    set hch [rt::chan_height $nets]
    # MOS band: rows {type devs u height xa xb}, u from the channel
    proc ::blk::_rowh {devs} {
        set hm 0
        foreach r $devs {lassign $r n w l nf; set hm [expr {max($hm, $w + 0.63 + 1.1 + 0.4 + 0.63)}]}
        return [expr {$hm + 2.1 + 2.1 + 0.6}]
    }
    set mrows {}
    set xa0 [expr {$x0 - 0.5}]; set xb0 [expr {$xr - $ring - 1.0}]
    if {$mossplit} {
        set u 0.3
        foreach t {n p} set [list $nmos $pmos] {
            if {![llength $set]} continue
            set h [::blk::_rowh $set]
            lappend mrows [list $t $set $u $h $xa0 $xb0]
            set u [expr {$u + $h + 1.0}]
        }
        set hmb $u
    } else {
        set h [::blk::_rowh [concat $nmos $pmos]]
        set xm [expr {$xa0 + ($xb0 - $xa0) * $wn / max(1e-9, $wn + $wp)}]
        if {[llength $nmos]} {lappend mrows [list n $nmos 0.3 $h $xa0 [expr {[llength $pmos] ? $xm - 1.5 : $xb0}]]}
        if {[llength $pmos]} {lappend mrows [list p $pmos 0.3 $h [expr {[llength $nmos] ? $xm + 1.5 : $xa0}] $xb0]}
        set hmb [expr {$h + 1.0}]
    }
    if {![llength $mrows]} {set hmb 0.6}
    # far side rows: list of {kind u0 u1}
    set far {}
    set u 0.6
    if {[llength $rshort]} {
        set hmax 0
        foreach r $rshort {set hmax [expr {max($hmax, [blk::rppd_half [lindex $r 3]])}]}
        lappend far [list rshort $hmax [expr {$u + 0.3}]]
        set u [expr {$u + 0.3 + 2*$hmax + 0.6}]
    }
    foreach r $grows { lappend far [list hbt $r $u]; set u [expr {$u + $blk::hbt_py}] }
    if {[llength $rlongl]} {
        lappend far [list rlong {} [expr {$u + 0.6}]]
        foreach r $rlongl {set u [expr {$u + [lindex $r 2] + 1.2}]}
        set u [expr {$u + 1.2}]
    }
    if {[llength $caps]} {
        # cap columns: tallest first; smaller caps stacked while they fit
        set cs [lsort -real -decreasing -index 2 $caps]
        set hcap [expr {[lindex $cs 0 2] + 1.2}]
        set ccols {}; set cur {}; set hcur 0
        foreach c $cs {
            set h [expr {[lindex $c 2] + 1.2 + 1.0}]
            if {[llength $cur] && $hcur + $h > $hcap + 1.0 + 1e-6} {lappend ccols $cur; set cur {}; set hcur 0}
            lappend cur $c; set hcur [expr {$hcur + $h}]
        }
        lappend ccols $cur
        lappend far [list cap [list $hcap $ccols] [expr {$u + 1.0}]]
        set u [expr {$u + $hcap + 2.0}]
    }
    set hfar $u
    # absolute y: pinside top -> far side below the channel
    if {$top} {
        set ych [expr {$ring + 0.6 + $hfar}]
        set ymos [expr {$ych + $hch}]
        set ytop [expr {$ymos + $hmb + 0.6 + $ring}]
    } else {
        set ymos [expr {$ring + 0.6}]
        set ych [expr {$ymos + $hmb}]
        set ytop [expr {$ych + $hch + $hfar + 0.6 + $ring}]
    }
    set ych2 [expr {$ych + $hch}]
    # map a far-side distance u (from the channel) and an object height to
    # its lower y
    proc ::blk::_fy {top ych ych2 u h} {
        if {$top} {return [expr {$ych - $u - $h}]} else {return [expr {$ych2 + $u}]}
    }

    # ---- MOS band: rows of devices facing the channel
    foreach mr $mrows {
        lassign $mr rtype rdevs ru rh xa xb
        set set $rdevs
        if {![llength $set]} continue
        set devs {}
        foreach r $set {
            lassign $r n w l nf dn gn sn
            set nc [expr {$nf >= 6 ? 2 : 1}]
            lappend devs [list $n $w $l $nf [dict create D [list $dn ch $nc] G [list $gn ch] S [list $sn ch $nc]]]
        }
        # row box (lower y): u measured from the channel on the MOS side
        set ylo [expr {$top ? $ych2 + $ru : $ych - $ru - $rh}]
        set yb [expr {$ylo + 2.1}]
        # spread the devices over the row's x range
        set wsum 0
        foreach r $set {lassign $r n w l nf; set wsum [expr {$wsum + [blk::mos_width $l $nf]}]}
        set g2 [expr {max($gap, ($xb - $xa - $wsum) / double([llength $set]))}]
        set type [expr {$rtype eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set row [blk::mos_row $type [expr {$xa + $g2/2.0}] $yb $g2 $devs]
        set ytb [expr {$yb - 1.0}]
        set ytt [expr {[dict get $row ytop] + 0.75}]
        # tap strip(s): the channel side always; PMOS also the far side
        set ynear [expr {$top ? $ytb : $ytt}]
        set yfar [expr {$top ? $ytt : $ytb}]
        set px1 [expr {$xa + 0.3}]; set px2 [expr {[dict get $row xend] + 1.0}]
        if {$rtype eq "n"} {
            blk::ptap $px1 $px2 $ynear
            set tnet VSS
        } else {
            blk::ntap $px1 $px2 $ynear
            blk::ntap $px1 $px2 $yfar
            tg::rect nwell [expr {$px1 - 0.9}] [expr {$ytb - 1.2}] [expr {$px2 + 0.9}] [expr {$ytt + 1.2}]
            set tnet VDD
        }
        foreach f {0.1 0.5 0.9} {
            set xx [expr {$px1 + $f*($px2-$px1)}]
            rt::term $tnet m1 $ynear [expr {$xx-2}] [expr {$xx+2}] ch xpref $xx
        }
    }

    # ---- far side
    foreach fr $far {
        lassign $fr kind arg u
        switch $kind {
            hbt {
                set r $arg
                set cy [expr {[::blk::_fy $top $ych $ych2 $u 7.11] + 3.33}]
                set ncolt [expr {[llength $r] + 2}]
                set k [dict create]
                for {set c 0} {$c < $ncolt} {incr c} {
                    set cx [expr {$xs0 + 3.35 + $c*$px}]
                    set b [expr {$c == 0 || $c == $ncolt-1 ? "D" : [lindex $r [expr {$c-1}]]}]
                    if {$b eq "D"} {
                        set d [blk::hbt QD_[tg::snap $cy]_$c $cx $cy]
                        blk::hbt_dummy $d
                        rt::term VSS m1 [expr {$cy-1.5}] [expr {$cx-2.4}] [expr {$cx+2.4}] ch \
                            xpref $cx strap [list [expr {$cx-0.975}] [expr {$cx+0.975}] 0.4]
                        continue
                    }
                    set idx [expr {[dict exists $k $b] ? [dict get $k $b] : 0}]
                    lassign [lindex [dict get $hbts $b] $idx] un cn bn en
                    dict set k $b [expr {$idx+1}]
                    set d [blk::hbt [string map {[ _ ] _} $un] $cx $cy]
                    blk::hbt_c $d $cn ch
                    blk::hbt_e $d $en ch
                    blk::hbt_b $d $bn ch
                }
            }
            rshort {
                set hmax $arg
                set cy [expr {[::blk::_fy $top $ych $ych2 $u [expr {2*$hmax}]] + $hmax}]
                set x [expr {$xs0 + 1.5}]
                # spread over the width
                set spread [expr {max(1.0, ($xr - $ring - 2.0 - $x) / $wrs)}]
                foreach r $rshort {
                    lassign $r n k w l p m
                    set type [expr {$k eq "rhigh" ? "xpolyres" : "ppolyres"}]
                    set pitch [expr {max(3.5, $w + 2.5) * $spread}]
                    set x [expr {$x + $pitch/2.0}]
                    blk::rppd $n $x $cy $w $l $p ch $m ch [expr {min(3.0, $pitch/2.0 - 0.55)}] $type
                    set x [expr {$x + $pitch/2.0}]
                }
            }
            rlong {
                set uu $u
                foreach r $rlongl {
                    lassign $r n k w l p m
                    set type [expr {$k eq "rhigh" ? "xpolyres" : "ppolyres"}]
                    set cy [expr {[::blk::_fy $top $ych $ych2 $uu $w] + $w/2.0}]
                    blk::rppd_h [expr {$x0 + 3.5 + 0.8*[llength $rlongl]}] $cy $w $l $p ch $m ch \
                        [expr {3.0 + 0.8*[llength $rlongl]}] $type
                    set uu [expr {$uu + $w + 1.2}]
                }
            }
            cap {
                lassign $arg hcap ccols
                set x $x0
                foreach col $ccols {
                    set wcol 0
                    foreach c $col {set wcol [expr {max($wcol, [lindex $c 1])}]}
                    set k 0
                    set uu 0.0
                    foreach c $col {
                        lassign $c n w l c0 c1
                        # nearest the channel first; each cap's stacks further right
                        set so [expr {$wcol - $w + 2.0*$k}]
                        set yy [expr {$top ? [::blk::_fy $top $ych $ych2 $u $hcap] + $hcap - 0.6 - $uu - $l : [::blk::_fy $top $ych $ych2 $u $hcap] + 0.6 + $uu}]
                        set cd [blk::cmim [expr {$x + 0.6}] $yy $w $l $so]
                        lassign [dict get $cd bbox] bx1 by1 bx2 by2
                        rt::blockage $bx1 $by1 [expr {$x + $w + 1.2}] $by2
                        foreach t {top bot} net [list $c0 $c1] {
                            lassign [dict get $cd $t] sx sy
                            rt::term $net [expr {$t eq "top" ? "m6" : "m5"}] $sy $sx $sx ch xpref $sx
                        }
                        set uu [expr {$uu + $l + 2.2}]
                        incr k
                    }
                    set x [expr {$x + $wcol + 1.2 + 4.0 + 2.0*[llength $col]}]
                }
            }
        }
    }
    # ---- the channel: tracks ordered by where each net's terminals are
    set ymid [expr {($ych + $ych2)/2.0}]
    # VSS tracks at both edges of the channel (terminals use the nearest)
    set ord [rt::order_nets [lsearch -all -inline -not $nets VSS] $ymid]
    rt::channel ch $ych [list VSS {*}$ord VSS]
    if {[dict get $rt::chans ch ytop] > $ych2 + 1e-6} {error "blk::auto: channel taller than planned"}
    # ---- pins: through the MOS band to its outer edge
    set yedge [expr {$top ? $ytop : 0}]
    set n [llength $pins]
    set k 0
    foreach p $pins {
        set nc [expr {[dict exists $ncolp $p] ? [dict get $ncolp $p] : 1}]
        rt::edgepin $p $yedge ch $x0 [expr {$xr - 2.0}] \
            xpref [expr {$x0 + 2.0 + $k * ($xr - $x0 - 5.0) / max(1,$n)}] ncol $nc
        incr k
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

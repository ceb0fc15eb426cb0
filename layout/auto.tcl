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
    variable series {}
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

# ---------------------------------------------------------------- folded rppd
# Series segments for a resistor of w x l (um) with no segment longer than
# lmax: the fold plan of design/sizes.tcl (::sz::rfold, the proc that the
# LVS reference, layout/xs2lvs.tcl, uses too).  Returns {n ls}.
proc blk::rsegs {kind w l lmax} {
    return [::sz::rfold $kind $w $l $lmax]
}

# Folded resistor: segments (w x ls, vertical, centred on cy) at the x
# positions xs; heads joined in series, serpentine (segment i to i+1 at the
# far head for even i, at the near head for odd i).  near: the head facing
# the channel (bot|top).  P end: segment 0's near head; M end: the last
# segment's near head (even count) or far head (odd).  reach {left right}
# per segment: where the end columns may go.  The series split is recorded
# in blk::series (its count, written to <cell>.series for the LVS reference).
proc blk::rfold {name kind xs cy w ls near pnet mnet chan reach {mring {}}} {
    variable series
    set type [expr {$kind eq "rhigh" ? "xpolyres" : "ppolyres"}]
    set far [expr {$near eq "bot" ? "top" : "bot"}]
    set n [llength $xs]
    set segs {}
    foreach x $xs {lappend segs [blk::rppd_draw $x $cy $w $ls $type]}
    # pads: index 0 = top, 1 = bot (blk::rppd_draw order)
    set pi [dict create top 0 bot 1]
    for {set i 0} {$i < $n-1} {incr i} {
        set hd [expr {$i % 2 == 0 ? $far : $near}]
        set a [lindex [dict get [lindex $segs $i] pads] [dict get $pi $hd]]
        set b [lindex [dict get [lindex $segs [expr {$i+1}]] pads] [dict get $pi $hd]]
        tg::rect m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
    }
    set mhd [expr {$n % 2 == 0 ? $near : $far}]
    foreach net [list $pnet $mnet] k [list 0 [expr {$n-1}]] hd [list $near $mhd] {
        set sg [lindex $segs $k]
        lassign [dict get $sg $hd] x y
        lassign [lindex [dict get $sg pads] [dict get $pi $hd]] px1 py1 px2 py2
        if {$k == $n-1 && $hd eq $far && $mring ne ""} {
            # mring: y of the guard-ring band beyond the far head: the M end
            # strapped straight onto it in Metal1 (a VSS end)
            tg::rect m1 $px1 [expr {min($py1, $mring - 0.2)}] $px2 [expr {max($py2, $mring + 0.2)}]
            continue
        }
        lassign [lindex $reach $k] rl rr
        # a resistor's ground end: via arrays (a reference resistor such as
        # lin's PTAT RP would see every ohm of its return path)
        set cwo [expr {$net eq "VSS" && $px2 - $px1 >= 0.79 ? [list cw 0.8] : {}}]
        rt::term $net m1 $y [expr {$x - $rl}] [expr {$x + $rr}] $chan xpref $x strap [list $px1 $px2 0.4] {*}$cwo
    }
    # the count only: the LVS reference takes each segment's length from the schematic (xs2lvs.tcl)
    if {$n > 1} {lappend series [list $name $n]}
}

# ---------------------------------------------------------------- MIM cap
# cap_cmim s x s with its lower-left MIM corner at x1,y1.  Top plate (c0):
# TopMetal1 strap at y = ys to a via stack right of the cap (column to the
# channel).  Bottom plate (c1, Metal5): to VSS straight onto the guard ring
# band at y = yring (Metal5 tab, via4 + stack to Metal1) when c1 is VSS,
# else a Metal5 tab at y = yb to a stack right of the cap.  Returns dict
# bbox (plate incl. stacks).
proc blk::cmim2 {x1 y1 s c0 c1 ys yb yring chan} {
    set x2 [tg::snap [expr {$x1 + $s}]]; set y2 [tg::snap [expr {$y1 + $s}]]
    tg::rect m5 [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$x2+0.6}] [expr {$y2+0.6}]
    tg::rect mimcap $x1 $y1 $x2 $y2
    tg::rect mimcapcontact [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    set xt [expr {$x2 + 0.6 + 2.2}]
    tg::rect m6 [expr {$x2 - 3.0}] [expr {$ys-1.0}] [expr {$xt+0.9}] [expr {$ys+1.0}]
    tg::stack $xt $ys m3 m6
    rt::term $c0 m3 $ys $xt $xt $chan xpref $xt
    set xb [expr {$x2 + 0.6 + 1.2}]
    if {$c1 eq "VSS"} {
        set xv [expr {($x1 + $x2)/2.0}]
        tg::rect m5 [expr {$xv-1.0}] [expr {min($yring,$y1)-0.2}] [expr {$xv+1.0}] [expr {max($yring+0.2,$y2)}]
        foreach dx {-0.5 0.5} {
            tg::stack [expr {$xv+$dx}] $yring m1 m4
            tg::via via4 [expr {$xv+$dx}] $yring
        }
        # no column through the stacks (pins cross the ring band); the core
        # keeps its ring ties clear of them too (blk::ringvias)
        rt::blockage [expr {$xv-0.95}] [expr {$yring-0.5}] [expr {$xv+0.95}] [expr {$yring+0.5}]
        foreach dx {-0.5 0.5} {lappend blk::ringvias [list [expr {$xv+$dx}] [expr {$yring < 1.0 ? "bot" : "top"}]]}
    } else {
        tg::rect m5 $x2 [expr {$yb-0.55}] [expr {$xb+0.55}] [expr {$yb+0.55}]
        tg::stack $xb $yb m3 m5
        rt::term $c1 m3 $yb $xb $xb $chan xpref $xb
    }
    return [dict create bbox [list [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$xt+0.9}] [expr {$y2+0.6}]]]
}

# ---------------------------------------------------------------- the builder
# One routing channel across the block; every terminal goes to it.
#   pinside bottom (pins leave at the bottom edge), bottom up:
#     ring | MOS band: rows of NMOS / PMOS (row 0 next to the channel),
#     packed left to right up to the block width, wrapped into further rows
#     | CHANNEL | far side: shelves (nearest first) of the resistor row (every
#     resistor vertical, long ones folded into series segments of <= lseg)
#     and the HBT grid, side by side when they fit the width | ring
#   pinside top: the mirror image.
# Caps (cap_cmim): columns given by opts `caps` (left to right, each column
# listed from the far edge towards the channel).  A cap whose bottom plate is
# VSS may lie over devices and routing (its grounded Metal5 plate shields
# them); any other cap is kept over free substrate at the far side (the far
# shelves stay left of its column).
# Terms of far rows cross nearer rows on Metal3 (the router keeps them
# apart).  opts: ctrl {nets}, grid {rows of HBT group names, nearest the
# channel first}, wide {net w}, ncol {net n}, width (um, inner; default: what
# the widest element needs), lseg (um, 20), gap (MOS, 2.0), wfmax (finger
# width limit, 10), wfmaxp (the same for PMOS), resrow (resistors in the
# NMOS row), mosrows (explicit rows, nearest the channel first: MOS, HBT
# units and resistors by name, drawn left to right as listed, see
# blk::_xrow), caps (columns), pinx {net frac} (pin slots), pinxmin (no pin
# left of it), pinspan (pins above their nets' terminals, within +-pinspan:
# packable tracks), chanside (channel on the pin edge, MOS band beyond it),
# clear {net gap}, colw {net w}.
# One MOS of a row as blk::mosrow takes it: {name w l nf {D dconn G gconn S sconn} x}. r = {name w l nf dn gn sn}.
# Terminals go to the channel (two columns from 6 fingers up). vssring: an NMOS of the row next to the guard ring
# whose source is VSS: the source goes straight onto the ring (below the row), or, for a row above its channel
# (top), source and drain are swapped (symmetric device) and the drain bar above carries VSS up to the top ring.
# swaptop: a row above its channel puts the drain net on the lower bar (source and drain swapped): short drain
# columns, and the drain on the nf/2 inner diffusion columns (the generator's D columns are the outer ones).
proc blk::_mosdev {r mx vssring top ytop ring swaptop} {
    lassign $r n w l nf dn gn sn
    set nc [expr {$nf >= 6 ? 2 : 1}]
    set sc [list $sn ch $nc]
    set dc [list $dn ch $nc]
    if {$swaptop && $top} {
        set sc [list $dn ch $nc]
        set dc [list $sn ch $nc]
    }
    if {$vssring && $sn eq "VSS"} {
        if {$top} {
            set sc [list $dn ch $nc]
            set dc [list VSS [list ringup [expr {$ytop - $ring/2.0}]] [expr {max(1, $nf/2)}]]
        } else {
            set sc [list VSS ring [expr {max(1, $nf/2)}]]
        }
    }
    return [list $n $w $l $nf [dict create D $dc G [list $gn ch] S $sc] [dict get $mx $n]]
}

proc blk::auto {block pinside opts} {
    global sz
    set g [blk::parse_gen $block]
    load $block -force
    select top cell
    catch {delete}
    rt::reset
    set blk::dummies 0
    set blk::series {}
    set ctrl {}; set grid {}; set wide {}; set ncolp {}; set lseg 20.0; set wfmax 10.0
    set width 0; set gap 2.0; set caps {}; set rpitch 1.3; set rgap 1.2; set mosrows {}; set resrow 0
    set wfmaxp ""; set pinx {}; set clear {}; set colw {}; set pinxmin 0.0; set chanside 0; set pinspan 0
    dict with opts {}
    rt::clear {*}$clear
    rt::colwidth {*}$colw
    if {$wfmaxp eq ""} {set wfmaxp $wfmax}
    rt::shield {*}$ctrl
    rt::width {*}$wide
    set ring 0.6
    set top [expr {$pinside eq "top"}]
    # chanside 1: the channel on the pin edge and the MOS band beyond it (for
    # a block without far-side shelves): every pin column goes straight into
    # the channel instead of crossing the MOS rows.  Drawn as the floorplan
    # of the other pin side, pins on the real edge.
    set pintop $top
    if {$chanside} {set top [expr {!$top}]}

    # ---- classify
    set hbts [dict create]
    set nmos {}; set pmos {}; set res {}; set capd [dict create]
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
                lassign [blk::fingers $w [dict get $a m] [expr {[dict get $d kind] eq "pmos" ? $wfmaxp : $wfmax}]] nf wf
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
                set w [blk::um [dict get $a w]]; set l [blk::um [dict get $a l]]
                lassign [blk::rsegs [dict get $d kind] $w $l $lseg] nseg ls
                lappend res [list [dict get $d name] [dict get $d kind] $w $ls $nseg [dict get $c P] [dict get $c M] $l]
            }
            cap {
                dict set capd [dict get $d name] [list [blk::um [dict get $a w]] [blk::um [dict get $a l]] \
                                                     [dict get $c c0] [dict get $c c1]]
            }
        }
    }
    set pins [lsearch -all -inline -not [dict get $g pins] VSS]
    set nets [lsort -unique [concat $allnets $pins VSS]]
    if {[llength $pmos]} {lappend nets VDD; set nets [lsort -unique $nets]}
    # cap columns (default: one column per cap)
    if {![llength $caps]} {foreach n [dict keys $capd] {lappend caps [list $n]}}
    set ncap 0
    foreach col $caps {
        foreach n $col {
            if {![dict exists $capd $n]} {error "blk::auto: caps names $n, not in the netlist"}
            lassign [dict get $capd $n] cw cl
            if {abs($cw - $cl) > 1e-6} {error "blk::auto: cap $n not square"}
            incr ncap
        }
    }
    if {$ncap != [dict size $capd]} {error "blk::auto: caps option lists $ncap of [dict size $capd] caps"}

    # ---- explicit rows (mosrows) may also hold HBT units (a base name once
    # per unit, in the order listed; consecutive units form one row segment
    # with a dummy at each end) and resistors (by name, folded to the row's
    # finger height, drawn where listed): those leave the far side
    set rowhbt [dict create]
    set rowres {}
    foreach rr $mosrows {
        foreach n $rr {
            if {[dict exists $hbts $n]} {
                set k [expr {[dict exists $rowhbt $n] ? [llength [dict get $rowhbt $n]] : 0}]
                if {$k >= [llength [dict get $hbts $n]]} {error "blk::auto: mosrows: more $n units than the netlist's [llength [dict get $hbts $n]]"}
                dict lappend rowhbt $n [lindex [dict get $hbts $n] $k]
            } elseif {[lsearch -exact -index 0 $res $n] >= 0} {
                if {$n in $rowres} {error "blk::auto: mosrows: $n listed twice"}
                lappend rowres $n
            }
        }
    }
    dict for {b l} $rowhbt {
        set rest [lrange [dict get $hbts $b] [llength $l] end]
        if {[llength $rest]} {dict set hbts $b $rest} else {dict unset hbts $b}
    }
    set resall $res
    set res {}
    foreach r $resall { if {[lindex $r 0] ni $rowres} {lappend res $r} }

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

    # resrow 1: every resistor folded to the NMOS finger height and drawn at
    # the end of the (first) NMOS row instead of in a far-side shelf
    set rrow {}
    set wrrow 0.0
    if {$resrow && [llength $res]} {
        set hmax 0; foreach r $nmos {set hmax [expr {max($hmax, [lindex $r 1])}]}
        foreach r $res {
            lassign $r n k w ls nseg pn mn
            set ll [expr {$ls * $nseg}]
            if {$nseg > 1} {set ll [blk::um [::sz::res_l $k [expr {[::sz::res_r $k [expr {$w*1e-6}] [expr {$ls*1e-6}]] * $nseg}] [expr {$w*1e-6}]]]}
            lassign [blk::rsegs $k $w $ll [expr {$hmax - 2.0}]] nseg2 ls2
            lappend rrow [list $n $k $w $ls2 $nseg2 $pn $mn]
            set wrrow [expr {$wrrow + $nseg2 * ($w + $rpitch) + $rgap}]
        }
        set res {}
    }
    # ---- widths
    set px $blk::hbt_px
    set wg 0; foreach r $grows {set wg [expr {max($wg, ([llength $r]+2)*$px)}]}
    set hg [expr {[llength $grows] * $blk::hbt_py}]
    # resistor row: segment x offsets (centre distance (wa+wb)/2 + rpitch)
    set rxs {}; set x 0.0; set prevw ""; set pextra 0.0
    set rhmax 0
    foreach r $res {
        lassign $r n k w ls nseg
        set xs {}
        set extra [expr {$nseg % 2 ? 1.2 : 0.0}]
        for {set i 0} {$i < $nseg} {incr i} {
            if {$prevw ne ""} {set x [expr {$x + ($prevw + $w)/2.0 + $rpitch + ($i == 0 ? $extra + $pextra + $rgap : 0)}]} else {set x [expr {$w/2.0 + 0.6 + $extra}]}
            lappend xs $x
            set prevw $w
        }
        set pextra $extra
        lappend rxs $xs
        set rhmax [expr {max($rhmax, [blk::rppd_half $ls])}]
    }
    set wr [expr {[llength $res] ? $x + $prevw/2.0 + 0.6 : 0}]
    set hr [expr {[llength $res] ? 2*$rhmax + 0.6 : 0}]
    # MOS: device widths
    # (width incl. the extra room for shielded columns: 1.6 um per shielded terminal)
    set mw [dict create]
    set mx [dict create]
    foreach r [concat $nmos $pmos] {
        lassign $r n w l nf dn gn sn
        set ex 0.0
        foreach t [list $dn $gn $sn] {if {$t in $ctrl} {set ex [expr {$ex + 1.6}]}}
        dict set mx $n $ex
        dict set mw $n [expr {[blk::mos_width $l $nf] + $ex}]
    }
    set wmax 20.0
    dict for {n v} $mw {set wmax [expr {max($wmax, $v + $gap)}]}
    # cap columns: widths (plate + stacks) and far-side room for non-VSS caps
    set capw {}
    foreach col $caps {
        set cw 0
        foreach n $col {set cw [expr {max($cw, [lindex [dict get $capd $n] 0])}]}
        lappend capw [expr {$cw + 0.6 + 2.2 + 0.9 + 1.0}]
    }
    set wcaps [expr {[llength $capw] ? [tcl::mathfunc::max 0 {*}$capw] : 0}]
    set wcapsum 0; foreach v $capw {set wcapsum [expr {$wcapsum + $v}]}
    # a column's top-plate strap and stack (TopMetal1, right edge s + 4.3 um
    # into the column) keep TM1.b (1.64 um) from the next column's MIM
    # contact (0.8 um into that column): at least capsep0 between columns
    # (the columns abutted; TM1.b failed whenever the block was no wider
    # than the caps)
    set capsep0 0.5
    set wcapcols $wcapsum
    if {[llength $capw] > 1} {set wcapsum [expr {$wcapsum + ([llength $capw] - 1) * $capsep0}]}
    # width "fit": one MOS row (NMOS and PMOS side by side) and one far shelf
    if {$width eq "fit"} {
        set wn 0; foreach r $nmos {set wn [expr {$wn + [dict get $mw [lindex $r 0]] + $gap}]}
        set wp 0; foreach r $pmos {set wp [expr {$wp + [dict get $mw [lindex $r 0]] + $gap}]}
        set width [expr {max($wn + $wp + 3.0 + 2.0, ([llength $grows] && [llength $res]) ? $wg + $wr + 3.0 : 0)}]
    }
    set W [expr {max($width, $wmax, $wg, $wr, $wcapsum, 20.0)}]
    # extra width after a routing failure (blk::build2)
    set blk::auto_used 1
    if {[dict exists $blk::wbump $block]} {set W [expr {$W + [dict get $blk::wbump $block]}]}
    if {$width == 0} {set W [expr {max($W, $wg + $wr + 3.0 > 120 ? max($wg,$wr) : $wg + $wr + 3.0)}]}
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + 1.5}]
    set xr [expr {$x0 + $W + 1.5 + $ring}]
    # free width shared between the cap columns (the last one at the right edge)
    set capsp [expr {[llength $caps] > 1 ? ($W - $wcapcols) / double([llength $caps] - 1) : 0.0}]
    # x range of caps that must stay over free substrate (far shelves left of it)
    set xfree [expr {$x0 + $W}]
    set xc $x0
    foreach col $caps cw $capw {
        foreach n $col {
            if {[lindex [dict get $capd $n] 3] ne "VSS"} {set xfree [expr {min($xfree, $xc - 1.0)}]}
        }
        set xc [expr {$xc + $cw + $capsp}]
    }
    set Wfar [expr {$xfree - $x0}]

    # ---- far shelves: {kind x u height}
    set shelves {}
    set u 0.6
    set items {}
    if {[llength $grows]} {lappend items [list hbt $wg $hg]}
    if {[llength $res]} {lappend items [list res $wr $hr]}
    if {[llength $items] == 2 && $wr + $wg + 3.0 <= $Wfar + 1e-6} {
        # side by side: HBT grid left, resistors right
        set hs [expr {max($hr, $hg)}]
        lappend shelves [list hbt $x0 [expr {$u + ($hs - $hg)/2.0}]]
        lappend shelves [list res [expr {$x0 + $wg + 3.0}] [expr {$u + ($hs - $hr)/2.0}]]
        set u [expr {$u + $hs + 0.6}]
    } else {
        foreach it $items {
            lassign $it k iw ih
            if {$iw > $Wfar + 1e-6} {error "blk::auto: $k row ($iw um) wider than the far side ($Wfar um)"}
            lappend shelves [list $k $x0 $u]
            set u [expr {$u + $ih + 0.6}]
        }
    }
    set hfar $u
    # non-VSS caps at the far edge must not reach the channel
    foreach col $caps {
        set hc 0.6
        foreach n $col {
            set s [lindex [dict get $capd $n] 0]
            set hc [expr {$hc + $s + 1.2 + 1.0}]
            if {[lindex [dict get $capd $n] 3] ne "VSS"} {set hfar [expr {max($hfar, $hc + 1.0)}]}
        }
    }
    set hch [rt::chan_height $nets ch]
    # caps reaching past the channel have their top-plate stack in the MOS
    # band, right of the cap: the MOS rows stay left of it
    set Wmos $W
    set xc $x0
    foreach col $caps cw $capw {
        set uu 0.6
        foreach n $col {
            set s [lindex [dict get $capd $n] 0]
            if {$uu + 0.6 + 1.5 > $hfar} {
                set Wmos [expr {min($Wmos, $xc + 0.6 + $s + 0.6 + 2.2 - 1.6 - $x0)}]
            }
            set uu [expr {$uu + $s + 1.2 + 1.0}]
        }
        set xc [expr {$xc + $cw + $capsp}]
    }
    # ---- MOS rows: shelves of one type, packed left to right
    set mrows {}
    if {[dict size $mw]} {
        set wn $wrrow; foreach r $nmos {set wn [expr {$wn + [dict get $mw [lindex $r 0]] + $gap}]}
        set wp 0; foreach r $pmos {set wp [expr {$wp + [dict get $mw [lindex $r 0]] + $gap}]}
        set groups {}
        if {[llength $mosrows]} {
            # explicit rows, nearest the channel first: items {kind rec} in
            # the order listed, left to right (kind n, p: MOS; h: HBT unit;
            # r: resistor); a row of NMOS and PMOS has one NWell per run of
            # PMOS (blk::auto draws such rows as segments)
            set byname [dict create]
            foreach r $nmos {dict set byname [lindex $r 0] [list n $r]}
            foreach r $pmos {dict set byname [lindex $r 0] [list p $r]}
            foreach r $resall {if {[lindex $r 0] in $rowres} {dict set byname [lindex $r 0] [list r $r]}}
            set hk [dict create]
            foreach rr $mosrows {
                set items {}
                foreach n $rr {
                    if {[dict exists $rowhbt $n]} {
                        set k [expr {[dict exists $hk $n] ? [dict get $hk $n] : 0}]
                        lappend items [list h [lindex [dict get $rowhbt $n] $k]]
                        dict set hk $n [expr {$k+1}]
                        continue
                    }
                    if {![dict exists $byname $n]} {error "blk::auto: mosrows: $n unknown or listed twice"}
                    lappend items [dict get $byname $n]
                    dict unset byname $n
                }
                lappend groups [list x $items]
            }
            foreach n [dict keys $byname] {
                if {[lindex [dict get $byname $n] 0] ne "r"} {error "blk::auto: mosrows misses $n"}
            }
        } elseif {[llength $nmos] && [llength $pmos] && $wn + $wp + 3.0 <= $Wmos + 1e-6} {
            # one row: NMOS left, PMOS right (own NWell)
            lappend groups [list np [concat $nmos $pmos]]
        } else {
            # pinside bottom: PMOS rows next to the channel, NMOS rows next
            # to the guard ring (their VSS sources strap onto it)
            set tord {p n}
            foreach t $tord {
                set set [expr {$t eq "n" ? $nmos : $pmos}]
                set cur {}; set wc [expr {$t eq "n" ? $wrrow : 0}]
                foreach r $set {
                    set dw [expr {[dict get $mw [lindex $r 0]] + $gap}]
                    if {[llength $cur] && $wc + $dw > $Wmos + 1e-6} {lappend groups [list $t $cur]; set cur {}; set wc 0}
                    lappend cur $r; set wc [expr {$wc + $dw}]
                }
                if {[llength $cur]} {lappend groups [list $t $cur]}
            }
        }
        puts [format "AUTO %s mos widths: nmos %.1f pmos %.1f (W %.1f)" $block $wn $wp $W]
        set u 0.3
        foreach gr $groups {
            lassign $gr t set
            if {$t eq "x"} {
                # fold the row's resistors to its finger height
                set set [blk::_xrow_fold $set $lseg]
                set h [blk::_xrowh $set]
            } else {
                set h [::blk::_rowh $set]
            }
            lappend mrows [list $t $set $u $h]
            set u [expr {$u + $h + 1.0}]
        }
        set hmb $u
    } else {
        set hmb 0.6
    }

    # total height; VSS caps (over everything) may need more
    set hin [expr {$hmb + $hch + $hfar}]
    foreach col $caps {
        set hc 0.6
        foreach n $col {set hc [expr {$hc + [lindex [dict get $capd $n] 0] + 1.2 + 1.0}]}
        if {$hc > $hin} {set hfar [expr {$hfar + $hc - $hin}]; set hin $hc}
    }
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
    puts [format "AUTO %s W=%.1f: mos rows %d (%.1f um), channel %.1f, far %.1f (hbt %.1fx%.1f, res %.1fx%.1f), caps %.1f" \
              $block $W [llength $mrows] $hmb $hch $hfar $wg $hg $wr $hr $wcapsum]

    # ---- MOS band
    set nmr [llength $mrows]
    set mi 0
    foreach mr $mrows {
        lassign $mr rtype set ru rh
        # the row next to the guard ring
        set ringrow [expr {[incr mi] == $nmr}]
        if {$rtype eq "x"} {
            if {[llength $rrow]} {error "blk::auto: resrow with mosrows: list the resistors in mosrows"}
            blk::_xrow $set $ru $rh $ringrow $top $ych $ych2 $ytop $ring $x0 $Wmos $gap $rpitch $mw $mx
            continue
        }
        set devs {}
        set wsum 0
        foreach r $set {
            lappend devs [blk::_mosdev $r $mx [expr {$ringrow && $rtype eq "n"}] $top $ytop $ring 0]
            set wsum [expr {$wsum + [dict get $mw [lindex $r 0]]}]
        }
        set ylo [expr {$top ? $ych2 + $ru : $ych - $ru - $rh}]
        set yb [expr {$ylo + 2.1}]
        if {[llength $rrow] && [lsearch -exact {n np} $rtype] >= 0} {set wsum [expr {$wsum + $wrrow}]}
        # spread the leftover width (up to 3 gaps per device) for the columns
        set nsep [expr {$rtype eq "np" ? 2.5 : 0.0}]
        set nwm [expr {[string match *p* $rtype] ? 2.0 : 0.0}]
        set g2 [expr {min(3.0*$gap, max($gap, ($Wmos - $wsum - $nsep - $nwm) / double([llength $set])))}]
        # segments of one type: {type devs}
        set segs {}
        if {$rtype eq "np"} {
            set dn {}; set dp {}
            foreach dv $devs { if {[lsearch -exact -index 0 $nmos [lindex $dv 0]] >= 0} {lappend dn $dv} else {lappend dp $dv} }
            set segs [list [list n $dn] [list p $dp]]
        } else {
            set segs [list [list $rtype $devs]]
        }
        set xs [expr {$x0 + $g2/2.0}]
        foreach sg $segs {
            lassign $sg st sdevs
            set type [expr {$st eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            if {$st eq "p" && $rtype eq "np"} {set xs [expr {$xs + $nsep}]}
            set row [blk::mos_row $type $xs $yb $g2 $sdevs]
            if {$st eq "n" && [llength $rrow]} {
                # the resistors, right of the NMOS devices, centred on the fingers
                set hw 0; foreach dv $sdevs {set hw [expr {max($hw, [lindex $dv 1])}]}
                set cyr [expr {$yb + $hw/2.0 + 0.63}]
                set xx [expr {[dict get $row xend] + $g2}]
                set near [expr {$top ? "bot" : "top"}]
                foreach r $rrow {
                    lassign $r n k w ls nseg pn mn
                    set axs {}; set reach {}
                    for {set i 0} {$i < $nseg} {incr i} {
                        lappend axs [expr {$xx + $w/2.0 + $i*($w + $rpitch)}]
                        lappend reach [list [expr {max(0.0,($i == 0 ? $rgap + $rpitch : $rpitch)/2.0 + $w/2.0 - 0.55)}] \
                                            [expr {max(0.0,($i == $nseg-1 ? $rgap + $rpitch : $rpitch)/2.0 + $w/2.0 - 0.55)}]]
                    }
                    blk::rfold $n $k $axs $cyr $w $ls $near $pn $mn ch $reach
                    set xx [expr {$xx + $nseg*($w + $rpitch) + $rgap}]
                }
                dict set row xend [expr {$xx - $rgap}]
                set rrow {}
            }
            set ytb [expr {$yb - 1.0}]
            set ytt [expr {[dict get $row ytop] + 0.75}]
            set ynear [expr {$top ? $ytb : $ytt}]
            set yfar [expr {$top ? $ytt : $ytb}]
            set px1 [expr {$xs - $g2/2.0 - 0.2}]; set px2 [expr {[dict get $row xend] + 1.0}]
            if {$st eq "n"} {
                blk::ptap $px1 $px2 $ynear
                set tnet VSS
            } else {
                blk::ntap $px1 $px2 $ynear
                blk::ntap $px1 $px2 $yfar
                tg::rect nwell [expr {$px1 - 0.9}] [expr {$ytb - 1.2}] [expr {$px2 + 0.9}] [expr {$ytt + 1.2}]
                set tnet VDD
            }
            set nt [expr {max(2, int(($px2-$px1)/25.0) + 1)}]
            for {set i 0} {$i < $nt} {incr i} {
                set xx [expr {$px1 + 1.0 + $i*($px2-$px1-2.0)/($nt-1)}]
                rt::term $tnet m1 $ynear [expr {$px1+0.5}] [expr {$px2-0.5}] ch xpref $xx
            }
            set xs [expr {[dict get $row xend] + $g2}]
        }
    }

    # ---- far side
    foreach sh $shelves {
        lassign $sh kind sx u
        switch $kind {
            hbt {
                set k [dict create]
                set ri 0
                set units {}
                foreach r $grows {
                    set uu [expr {$u + $ri*$blk::hbt_py}]
                    set cy [expr {[::blk::_fy $top $ych $ych2 $uu 7.11] + 3.33}]
                    set ncolt [expr {[llength $r] + 2}]
                    for {set c 0} {$c < $ncolt} {incr c} {
                        set cx [expr {$sx + 3.35 + $c*$px}]
                        set b [expr {$c == 0 || $c == $ncolt-1 ? "D" : [lindex $r [expr {$c-1}]]}]
                        if {$b eq "D"} {
                            set d [blk::hbt QD_[tg::snap $cy]_$c $cx $cy]
                            blk::hbt_dummy $d
                            set yy [expr {$top ? $cy+1.5 : $cy-1.5}]
                            if {$top} {tg::rect m1 [expr {$cx-0.925}] [expr {$cy+1.01}] [expr {$cx+0.925}] [expr {$cy+1.7}]}
                            rt::term VSS m1 $yy [expr {$cx-2.4}] [expr {$cx+2.4}] ch \
                                xpref $cx strap [list [expr {$cx-0.975}] [expr {$cx+0.975}] 0.4]
                            continue
                        }
                        set idx [expr {[dict exists $k $b] ? [dict get $k $b] : 0}]
                        lassign [lindex [dict get $hbts $b] $idx] un cn bn en
                        dict set k $b [expr {$idx+1}]
                        set d [blk::hbt [string map {[ _ ] _} $un] $cx $cy]
                        lappend units [list $cx $cy $cn $bn $en]
                    }
                    blk::hbt_row_terms $units ch
                    set units {}
                    incr ri
                }
            }
            res {
                set cy [expr {[::blk::_fy $top $ych $ych2 $u [expr {2*$rhmax}]] + $rhmax}]
                set near [expr {$top ? "top" : "bot"}]
                # all segment centres, for the reach of the end columns
                set all {}
                foreach xs $rxs {foreach x $xs {lappend all [expr {$sx + $x}]}}
                set i 0
                foreach r $res xs $rxs {
                    lassign $r n k w ls nseg pn mn
                    set ax {}; set reach {}
                    foreach x $xs {
                        set ax [expr {$sx + $x}]
                        set j [lsearch -real -exact $all $ax]
                        set dl [expr {$j > 0 ? $ax - [lindex $all [expr {$j-1}]] : 2.0}]
                        set dr [expr {$j < [llength $all]-1 ? [lindex $all [expr {$j+1}]] - $ax : 2.0}]
                        lappend reach [list [expr {max(0.0, $dl/2.0 - 0.55)}] [expr {max(0.0, $dr/2.0 - 0.55)}]]
                    }
                    set axs {}
                    foreach x $xs {lappend axs [expr {$sx + $x}]}
                    blk::rfold $n $k $axs $cy $w $ls $near $pn $mn ch $reach
                    incr i
                }
            }
        }
    }
    # ---- caps
    set xc $x0
    foreach col $caps cw $capw {
        set uu 0.6
        set ci 0
        foreach n $col {
            # VSS bottom plates: onto the far ring band (first cap of the
            # column) or the pin-side one (last cap of a column of two)
            set farring [expr {$ci == 0}]
            if {!$farring && $ci != [llength $col]-1} {error "blk::auto: cap $n in the middle of a column"}
            set yring [expr {$top == $farring ? $ring/2.0 : $ytop - $ring/2.0}]
            incr ci
            lassign [dict get $capd $n] s - c0 c1
            # distance from the far inner edge
            set y1 [expr {$top ? $ring + 0.6 + $uu + 0.6 : $ytop - $ring - 0.6 - $uu - 0.6 - $s}]
            set y2 [expr {$y1 + $s}]
            # top-plate stack: inside the cap's y range, outside the channel
            # stacks on the far side of the channel when the cap starts
            # there, else just beyond the channel (the MOS rows keep clear)
            if {$uu + 0.6 + 1.5 <= $hfar} {
                set ys [expr {$top ? min($y2 - 1.5, $ych - 1.5) : max($y1 + 1.5, $ych2 + 1.5)}]
                set yb [expr {$top ? $ys - 2.5 : $ys + 2.5}]
            } else {
                set ys [expr {$top ? max($y1 + 1.5, $ych2 + 1.5) : min($y2 - 1.5, $ych - 1.5)}]
                set yb [expr {$top ? $ys + 2.5 : $ys - 2.5}]
            }
            if {$yb < $y1 + 0.6 || $yb > $y2 - 0.6} {error "blk::auto: cap $n: no room for its stacks"}
            blk::cmim2 [expr {$xc + 0.6}] $y1 $s $c0 $c1 $ys $yb $yring ch
            set uu [expr {$uu + $s + 1.2 + 1.0}]
        }
        set xc [expr {$xc + $cw + $capsp}]
    }
    # ---- the channel
    rt::channel ch $ych [list VSS {*}[lsearch -all -inline -not $nets VSS] VSS]
    if {[dict get $rt::chans ch ytop] > $ych2 + 1e-6} {error "blk::auto: channel taller than planned"}
    # ---- pins: through the MOS band to its outer edge (chanside: straight
    # into the channel)
    set yedge [expr {$pintop ? $ytop : 0}]
    set n [llength $pins]
    # pin slots evenly along the edge; `pinx {net frac ...}` puts the listed
    # pins in the slot nearest frac (0 left .. 1 right; the core floorplan:
    # signal pins face the block they connect to), the others fill the
    # remaining slots in the generator's order
    set slot [dict create]
    set free {}
    for {set k 0} {$k < $n} {incr k} {lappend free $k}
    foreach {p f} $pinx {
        if {$p ni $pins} {error "blk::auto: pinx names $p, not a pin of $block"}
        set best ""
        foreach k $free { if {$best eq "" || abs($k - $f*($n-1)) < abs($best - $f*($n-1))} {set best $k} }
        dict set slot $p $best
        set free [lsearch -all -inline -not $free $best]
    }
    foreach p $pins { if {![dict exists $slot $p]} { dict set slot $p [lindex $free 0]; set free [lrange $free 1 end] } }
    # pinxmin: no pin left of this x (um from the block's left edge; the
    # core stacks a narrower block on this one, see vga_core.tcl)
    set px0 [expr {max($x0, $pinxmin)}]
    # pinspan d (> 0): a pin not named in pinx goes above its net's
    # terminals in this block (their mean x), and every pin column stays
    # within d of its slot: the router knows the pin's x range when it packs
    # the tracks (a pin free to go anywhere along the edge spans the whole
    # channel and takes a track level of its own)
    if {$pinspan > 0} {
        set blk::pinspan_used 1
        if {[dict exists $blk::pbump $block]} {set pinspan [expr {$pinspan * (1 << [dict get $blk::pbump $block])}]}
    }
    set tx [dict create]
    foreach t $rt::terms {
        if {[dict get $t kind] eq "term" && [dict get $t chan] eq "ch"} {dict lappend tx [dict get $t net] [dict get $t xpref]}
    }
    foreach p $pins {
        set k [dict get $slot $p]
        set nc [expr {[dict exists $ncolp $p] ? [dict get $ncolp $p] : 1}]
        set xp [expr {$px0 + 2.0 + $k * ($xr - $px0 - 5.0) / max(1,$n)}]
        set a $px0; set b [expr {$xr - 2.0}]
        if {$pinspan > 0} {
            if {[dict exists $pinx $p] == 0 && [dict exists $tx $p]} {
                set l [dict get $tx $p]
                set xp [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
            }
            set xp [expr {min(max($xp, $a + $pinspan), $b - $pinspan)}]
            set a [expr {$xp - $pinspan}]; set b [expr {$xp + $pinspan}]
        }
        rt::edgepin $p $yedge ch $a $b xpref $xp ncol $nc
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

# MOS row height (devices, gate bar, source/drain bars, tap strips)
proc blk::_rowh {devs} {
    set hm 0
    foreach r $devs {lassign $r n w l nf; set hm [expr {max($hm, $w + 0.63 + 1.1 + 0.4 + 0.63)}]}
    return [expr {$hm + 2.1 + 2.1 + 0.6}]
}
# lower y of an object of height h at distance u from the channel, far side
proc blk::_fy {top ych ych2 u h} {
    if {$top} {return [expr {$ych - $u - $h}]} else {return [expr {$ych2 + $u}]}
}

# ---------------------------------------------------------------- explicit rows
# (mosrows rows of items {kind rec}: n/p MOS records, h HBT units {name C B
# E}, r resistor records {name kind w ls nseg P M l})

# the row's resistors folded to its finger height (the tallest MOS finger
# less 2 um; lseg in a row without MOS)
proc blk::_xrow_fold {items lseg} {
    set hmax 0
    foreach it $items { lassign $it k rec; if {$k in {n p}} {set hmax [expr {max($hmax, [lindex $rec 1])}]} }
    set lmax [expr {$hmax > 0 ? $hmax - 2.0 : $lseg}]
    set out {}
    foreach it $items {
        lassign $it k rec
        if {$k eq "r"} {
            lassign $rec n kind w ls nseg pn mn l
            lassign [blk::rsegs $kind $w $l $lmax] nseg ls
            set rec [list $n $kind $w $ls $nseg $pn $mn $l]
        }
        lappend out [list $k $rec]
    }
    return $out
}
# height of an explicit row (as blk::_rowh: devices, bars, tap strips)
proc blk::_xrowh {items} {
    set hm 0
    foreach it $items {
        lassign $it k rec
        switch $k {
            n - p { set hm [expr {max($hm, [lindex $rec 1] + 0.63 + 1.1 + 0.4 + 0.63)}] }
            h     { set hm [expr {max($hm, 7.11 + 2.0)}] }
            r     { set hm [expr {max($hm, [lindex $rec 3] + 1.4 + 0.63)}] }
        }
    }
    return [expr {$hm + 2.1 + 2.1 + 0.6}]
}
# width of an item (HBT units: the pitch; a segment adds its two dummies)
proc blk::_xitemw {it mw rpitch} {
    lassign $it k rec
    switch $k {
        n - p { return [dict get $mw [lindex $rec 0]] }
        h     { return $blk::hbt_px }
        r     { lassign $rec n kind w ls nseg; return [expr {$nseg*($w + $rpitch) - $rpitch}] }
    }
}

# Draw one explicit row: segments of consecutive items of one class (MOS
# NMOS and resistors: n, PMOS: p with its NWell and n-tap strips, HBT units:
# h with a dummy at each end), left to right, 2.5 um between segments of
# different classes; the leftover width is spread over the gaps (up to 3
# gaps per item).  HBTs sit at the channel side of the row (short collector
# columns); a resistor's VSS end on the far head of a resistor in the row
# next to the guard ring is strapped onto the ring in Metal1 (no column, no
# via in the ground path).
proc blk::_xrow {items ru rh ringrow top ych ych2 ytop ring x0 Wmos gap rpitch mw mx} {
    set ylo [expr {$top ? $ych2 + $ru : $ych - $ru - $rh}]
    set yb [expr {$ylo + 2.1}]
    set nsep 2.5
    # segments
    set segs {}
    foreach it $items {
        set cls [expr {[lindex $it 0] eq "r" ? "n" : [lindex $it 0]}]
        if {[llength $segs] && [lindex $segs end 0] eq $cls} {
            lset segs end 1 [concat [lindex $segs end 1] [list $it]]
        } else {
            lappend segs [list $cls [list $it]]
        }
    }
    set wsum 0.0; set ngap 0
    foreach sg $segs {
        lassign $sg cls its
        foreach it $its {set wsum [expr {$wsum + [blk::_xitemw $it $mw $rpitch]}]; if {$cls ne "h"} {incr ngap}}
        if {$cls eq "h"} {set wsum [expr {$wsum + 2*$blk::hbt_px}]; incr ngap}
        if {$cls eq "p"} {set wsum [expr {$wsum + 2.0}]}
    }
    set wsum [expr {$wsum + ([llength $segs]-1)*$nsep}]
    set g2 [expr {min(3.0*$gap, max($gap, ($Wmos - $wsum) / double($ngap)))}]
    # the row's finger height (resistors centred on it)
    set hw 0
    foreach it $items { lassign $it k rec; if {$k in {n p}} {set hw [expr {max($hw, [lindex $rec 1])}]} }
    foreach it $items { lassign $it k rec; if {$k eq "r"} {set hw [expr {max($hw, [lindex $rec 3] + 1.4)}]} }
    set cyr [expr {$yb + $hw/2.0 + 0.63}]
    set near [expr {$top ? "bot" : "top"}]
    set yring [expr {$top ? $ytop - $ring/2.0 : $ring/2.0}]
    set xs [expr {$x0 + $g2/2.0}]
    set first 1
    foreach sg $segs {
        lassign $sg cls its
        if {!$first} {set xs [expr {$xs + $nsep}]}
        set first 0
        set sx0 $xs
        set ymax $yb
        if {$cls eq "h"} {
            # HBT units at the channel side of the row, dummies at the ends
            set cy [expr {$top ? $ylo + 1.0 + 3.33 : $ylo + $rh - 1.0 - 3.78}]
            set n [llength $its]
            set units {}
            for {set c 0} {$c < $n + 2} {incr c} {
                set cx [expr {$xs + 3.35 + $c*$blk::hbt_px}]
                if {$c == 0 || $c == $n + 1} {
                    set d [blk::hbt QD_[tg::snap $cy]_[tg::snap $cx] $cx $cy]
                    blk::hbt_dummy $d
                    set yy [expr {$top ? $cy-1.5 : $cy+1.5}]
                    if {!$top} {tg::rect m1 [expr {$cx-0.925}] [expr {$cy+1.01}] [expr {$cx+0.925}] [expr {$cy+1.7}]}
                    rt::term VSS m1 $yy [expr {$cx-2.4}] [expr {$cx+2.4}] ch \
                        xpref $cx strap [list [expr {$cx-0.975}] [expr {$cx+0.975}] 0.4]
                    continue
                }
                lassign [lindex $its [expr {$c-1}] 1] un cn bn en
                blk::hbt [string map {[ _ ] _} $un] $cx $cy
                lappend units [list $cx $cy $cn $bn $en]
            }
            blk::hbt_row_terms $units ch
            set xs [expr {$xs + ($n+2)*$blk::hbt_px + $g2}]
            continue
        }
        # MOS runs and resistors
        set type [expr {$cls eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set run {}
        set xend $xs
        set k 0
        foreach it [concat $its [list {end {}}]] {
            lassign $it kind rec
            if {$kind in {n p}} {
                # the channel below the row (top): the drain net on the lower bar (see blk::_mosdev)
                lappend run [blk::_mosdev $rec $mx [expr {$ringrow && $kind eq "n"}] $top $ytop $ring 1]
                continue
            }
            if {[llength $run]} {
                set row [blk::mos_row $type $xs $yb $g2 $run]
                set ymax [expr {max($ymax, [dict get $row ytop])}]
                set xend [dict get $row xend]
                set xs [expr {$xend + $g2}]
                set run {}
            }
            if {$kind eq "r"} {
                lassign $rec n rk w ls nseg pn mn
                set axs {}; set reach {}
                for {set i 0} {$i < $nseg} {incr i} {
                    lappend axs [expr {$xs + $w/2.0 + $i*($w + $rpitch)}]
                    lappend reach [list [expr {max(0.0,($i == 0 ? $g2 : $rpitch)/2.0 + $w/2.0 - 0.55)}] \
                                        [expr {max(0.0,($i == $nseg-1 ? $g2 : $rpitch)/2.0 + $w/2.0 - 0.55)}]]
                }
                # the far head of an odd count is the M end: to the ring
                set ms {}
                if {$ringrow && $nseg % 2 && $mn eq "VSS"} {set ms $yring}
                blk::rfold $n $rk $axs $cyr $w $ls $near $pn $mn ch $reach $ms
                set ymax [expr {max($ymax, $cyr + $ls/2.0 + 0.5)}]
                set xend [expr {[lindex $axs end] + $w/2.0}]
                set xs [expr {$xend + $g2}]
            }
        }
        # tap strips (and NWell) along the segment
        set ytb [expr {$yb - 1.0}]
        set ytt [expr {$ymax + 0.75}]
        set ynear [expr {$top ? $ytb : $ytt}]
        set yfar [expr {$top ? $ytt : $ytb}]
        set px1 [expr {$sx0 - $g2/2.0 - 0.2}]; set px2 [expr {$xend + 1.0}]
        if {$cls eq "n"} {
            blk::ptap $px1 $px2 $ynear
            set tnet VSS
        } else {
            blk::ntap $px1 $px2 $ynear
            blk::ntap $px1 $px2 $yfar
            tg::rect nwell [expr {$px1 - 0.9}] [expr {$ytb - 1.2}] [expr {$px2 + 0.9}] [expr {$ytt + 1.2}]
            set tnet VDD
            set xs [expr {$xs + 2.0}]
        }
        set nt [expr {max(2, int(($px2-$px1)/25.0) + 1)}]
        for {set i 0} {$i < $nt} {incr i} {
            set xx [expr {$px1 + 1.0 + $i*($px2-$px1-2.0)/($nt-1)}]
            rt::term $tnet m1 $ynear [expr {$px1+0.5}] [expr {$px2-0.5}] ch xpref $xx
        }
    }
}

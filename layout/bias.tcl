# bias.tcl -- layout of bias and enable (xschem/gen/bias.tcl), cell `bias`.
#
# Pins: en et es efp efn v2p v2n it eat nb pb enb VDD VSS (VSS = guard ring).
# Every MOS with m > 1 is drawn as ONE device with nf = m fingers of the unit
# width (KLayout LVS adds finger widths; the schematic's m multiplies W).
# Bottom up: NMOS row (all sources on VSS: Metal2 straps straight onto the
# guard ring), channel A (every net), PMOS row between two n-tap strips in one
# NWell, RREF (horizontal, heads beyond both ends of the PMOS row).  Pins leave
# at the top edge, from channel A up past the PMOS row (the bias block sits
# under the core's routing channel).  `en` is a control line: shielded.
# Every size from ::sz.

proc build_bias {{pinside top}} {
    blk::sizes
    global sz
    load bias -force
    select top cell
    catch {delete}
    rt::reset
    rt::shield en
    rt::width VDD 0.8 VSS 0.6 et 0.6 es 0.6
    set blk::dummies 0
    set um blk::um
    set mnw [$um $sz(mn_w)]; set mnl [$um $sz(mn_l)]
    set mpw [$um $sz(mp_w)]; set mpl [$um $sz(mp_l)]
    set ring 0.6

    set pins {en et es efp efn v2p v2n it eat nb pb enb VDD}
    set chA {VSS VDD enb en nb pb et es efp efn it eat rt v2p v2n}
    set trw [rt::trunk_width [list $chA]]
    set xl [expr {$ring + 0.3}]
    set x0 [expr {$xl + $trw + 2.0}]
    set gap 3.0

    # NMOS: name w l nf, D G (S = VSS on the ring)
    set nm [list \
        MEFP $mnw $mnl $sz(m_ef)  efp nb \
        MTAS $mnw $mnl $sz(m_tas) et  nb \
        MINJ $mnw $mnl $sz(m_inj) it  nb \
        MNR  $mnw $mnl 1          nb  nb \
        MNP  $mnw $mnl 1          pb  nb \
        MEA  [$um $sz(mtea_w)] [$um $sz(mtea_l)] 1 eat nb \
        MPD  [$um $sz(sws_w)] [$um $sz(sws_l)] 1 nb enb \
        MIN  [$um $sz(lgn_w)] [$um $sz(lgn_l)] 1 enb en \
        MTIS $mnw $mnl $sz(m_tis) es  nb \
        MEFN $mnw $mnl $sz(m_ef)  efn nb ]
    set ndevs {}
    foreach {n w l nf dn gn} $nm {
        set nc [expr {$nf >= 8 ? 3 : 1}]
        lappend ndevs [list $n $w $l $nf [dict create D [list $dn chA $nc] G [list $gn chA] S [list VSS ring $nc]]]
    }
    # PMOS: name w l nf, D G (S = VDD)
    set pm [list \
        MV2P $mpw $mpl $sz(m_v2) v2p pb \
        MIP  [$um $sz(lgp_w)] [$um $sz(lgp_l)] 1 enb en \
        MSR  [$um $sz(swr_w)] [$um $sz(swr_l)] 1 rt enb \
        MPR  $mpw $mpl 1 pb pb \
        MPU  [$um $sz(sws_w)] [$um $sz(sws_l)] 1 pb en \
        MV2N $mpw $mpl $sz(m_v2) v2n pb ]
    set pdevs {}
    foreach {n w l nf dn gn} $pm {
        set nc [expr {$nf >= 8 ? 2 : 1}]
        lappend pdevs [list $n $w $l $nf [dict create D [list $dn chA $nc] G [list $gn chA] S [list VDD chA $nc]]]
    }

    # ---- NMOS row: source bars 1.2 um above the ring
    set nrow [blk::mos_row sg13_hv_nmos $x0 [expr {$ring + 1.6}] $gap $ndevs]
    set y [rt::channel chA [expr {[dict get $nrow ytop] + 0.6}] $chA]
    # ---- PMOS row with n-tap strips (starts right of RREF's left head)
    set ytb [expr {$y + 1.2}]                 ;# bottom n-tap strip centre
    set xp0 [expr {$x0 + 6.0}]
    set prow [blk::mos_row sg13_hv_pmos $xp0 [expr {$ytb + 1.0}] $gap $pdevs]
    set ytt [expr {[dict get $prow ytop] + 0.75}]
    set px1 [expr {$xp0 - 1.0}]; set px2 [expr {[dict get $prow xend] + 1.0}]
    blk::ntap $px1 $px2 $ytb
    blk::ntap $px1 $px2 $ytt
    tg::rect nwell [expr {$px1 - 0.9}] [expr {$ytb - 1.2}] [expr {$px2 + 0.9}] [expr {$ytt + 1.2}]
    foreach f {0.15 0.5 0.85} {
        set xx [expr {$px1 + $f*($px2-$px1)}]
        rt::term VDD m1 $ytb [expr {$xx-2}] [expr {$xx+2}] chA xpref $xx
    }
    rt::term VDD m1 $ytt [expr {$px2-4}] [expr {$px2-0.5}] chA xpref [expr {$px2-1}]
    # ---- RREF, horizontal, above the PMOS well; heads beyond the PMOS row
    set rw [$um $sz(rref_w)]; set rl [$um $sz(rref_l)]
    set yr [expr {$ytt + 1.2 + 1.5}]
    set xr0 [expr {$x0 + 3.0}]
    if {$xr0 + $rl < $px2 + 4.0} {set xr0 [expr {$px2 + 4.0 - $rl}]}
    blk::rppd_h $xr0 $yr $rw $rl rt chA nb chA
    set xr [expr {max([dict get $nrow xend], $xr0 + $rl + 3.0) + 2.0 + $ring}]
    set ytop [expr {$yr + 1.5 + $ring}]

    if {$pinside ne "top"} {error "bias: only pinside top is implemented"}
    set k 0
    foreach p $pins {
        rt::edgepin $p $ytop chA [expr {$px2 + 1.0}] [expr {$xr - 3}] xpref [expr {$px2 + 2 + $k*4.0}] \
            ncol [expr {$p in {et es VDD} ? 2 : 1}]
        incr k
    }
    rt::route $xl [expr {$ring/2.0}] $xr
    return [list 0 0 $xr $ytop]
}

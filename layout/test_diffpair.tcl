# test_diffpair.tcl -- Magic layout script for the flow test cell `test_diffpair`.
#
#   cd $BUILD/layout/<variant> && \
#   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 TG_HBT_GDS=$BUILD/hbt/hbt_n1.gds TG_VARIANT=<variant> \
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc <repo>/layout/test_diffpair.tcl
#
# Writes test_diffpair.mag (+ generated device cells), test_diffpair.gds in the
# current directory and prints the Magic DRC result.
#
# Circuit (schematic: test_diffpair_lvs.spice):
#   Q1 = 2 unit npn13G2 (role A), Q2 = 2 units (role B), row D A B B A D
#   (common centroid ABBA, dummies D with C=B=E tied to VSS), all R0.
#   RN/RP rppd 0.5u x 5u collector loads to VCC; emitters -> TAIL;
#   MT sg13_hv_nmos 2u/0.5u nf=2 tail (gate VBIAS) in series with
#   ME sg13_hv_nmos 2u/0.5u nf=2 enable switch (gate EN) to VSS;
#   C1 cap_cmim 5u x 5u from VBIAS to VSS; p+ guard ring (VSS) around all;
#   EN runs in Metal2 between two grounded Metal2 shield lines.
#
# TG_VARIANT (planted faults; default "" = the real cell):
#   noring      guard ring not drawn                  -> ringcheck must fail
#   brokenring  1 um gap cut in the left ring side   -> ringcheck must fail
#   noshield    upper shield of EN not drawn          -> ringcheck must fail
#   floatshield shields drawn but not grounded       -> ringcheck must fail
#   openen      EN via to the enable gate removed    -> LVS must fail
#   tightpitch  HBT pitch 7.0 instead of 7.1 (pSD of neighbouring unit cells
#               0.3 um apart, rule pSD.b 0.31)          -> KLayout DRC must fail

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set variant ""
if {[info exists env(TG_VARIANT)]} {set variant $env(TG_VARIANT)}
set known {"" noring brokenring noshield floatshield openen tightpitch}
if {$variant ni $known} {puts stderr "unknown TG_VARIANT '$variant'"; quit -noprompt}
set hbtgds $env(TG_HBT_GDS)

# ---------------------------------------------------------------- setup
tg::load_hbt $hbtgds hbt_n1
load test_diffpair -force
# a fresh cell every run
select top cell
catch {delete}
box values 0 0 0 0

# ---------------------------------------------------------------- HBT row
set pitch 7.1   ;# PSD of neighbouring HBT cells 0.4 apart (pSD.b needs 0.31)
if {$variant eq "tightpitch"} {set pitch 7.0}
set row [tg::hbt_row hbt_n1 0 0 $pitch {D A B B A D}]
# buses (Metal2)
set y_outp 5.2;  set y_outn 6.2     ;# above the row
set y_inp -5.2;  set y_inn -6.2     ;# below the row
set bw 0.4                          ;# bus width
set sw 0.3                          ;# strap width (M1)
set ring {-5.5 -9.0 58.0 18.0}
set y_ringb [expr {[lindex $ring 1] + 0.3}]   ;# centre of the bottom band

set xa {}; set xb {}
foreach d $row {
    set cx [dict get $d cx]
    set role [dict get $d role]
    switch $role {
        A {
            lappend xa $cx
            tg::vwire m1 $cx 1.1 [expr {$y_outn+$bw/2}] $sw
            tg::via via1 $cx $y_outn
            tg::vwire m1 $cx -1.1 [expr {$y_inp-$bw/2}] $sw
            tg::via via1 $cx $y_inp
            tg::via via2 $cx 0
        }
        B {
            lappend xb $cx
            tg::vwire m1 $cx 1.1 [expr {$y_outp+$bw/2}] $sw
            tg::via via1 $cx $y_outp
            tg::vwire m1 $cx -1.1 [expr {$y_inn-$bw/2}] $sw
            tg::via via1 $cx $y_inn
            tg::via via2 $cx 0
        }
        D {
            tg::hbt_tie_dummy $d
            # dummy base (tied to C and E) straight down to the guard ring
            tg::vwire m1 $cx -1.1 $y_ringb $sw
        }
    }
}
set xa [lsort -real $xa]; set xb [lsort -real $xb]

# resistor loads, vertical, above the buses
set y_r 12.0
set xrn 10.5; set xrp 24.5
set rn [tg::rppd RN $xrn $y_r 0.5 5.0]
set rp [tg::rppd RP $xrp $y_r 0.5 5.0]
set y_vcc 16.5

tg::hwire m2 [expr {[lindex $xa 0]-0.3}] [expr {[lindex $xa end]+0.3}] $y_outn $bw
tg::hwire m2 [expr {[lindex $xb 0]-0.3}] [expr {$xrp+0.3}] $y_outp $bw
tg::hwire m2 [expr {[lindex $xa 0]-0.3}] [expr {[lindex $xa end]+0.3}] $y_inp $bw
tg::hwire m2 [expr {[lindex $xb 0]-0.3}] [expr {[lindex $xb end]+0.3}] $y_inn $bw

foreach r [list $rn $rp] x [list $xrn $xrp] ybus [list $y_outn $y_outp] {
    set ybot [lindex [dict get $r bot] 1]
    set ytop [lindex [dict get $r top] 1]
    tg::vwire m1 $x [expr {$ybus-$bw/2}] $ybot $sw
    tg::via via1 $x $ybus
    tg::vwire m1 $x $ytop [expr {$y_vcc+$bw/2}] $sw
}
tg::hwire m1 [expr {$xrn-0.5}] [expr {$xrp+0.5}] $y_vcc $bw

# emitters: Metal3 TAIL bus to the tail transistor drain
set xt 44.0
tg::hwire m3 [expr {[lindex $xa 0]-0.3}] [expr {$xt+0.3}] 0 0.6

# ---------------------------------------------------------------- tail + enable
set mt [tg::nmos MT $xt 0 2.0 0.5 2]
set me [tg::nmos ME $xt -5.0 2.0 0.5 2]
lassign [dict get $mt D] dx1 dy1 dx2 dy2
tg::vwire m3 $xt 0 $dy2 0.6
tg::via via2 $xt [expr {($dy1+$dy2)/2}]
# tail source -> enable drain (Metal2)
set ms [dict get $mt S]
set md [dict get $me D]
tg::vwire m2 $xt [lindex $md 1] [lindex $ms 3] 0.3
# enable source -> guard ring (Metal2 down, via1 onto the ring band)
set es [dict get $me S]
tg::vwire m2 $xt [expr {$y_ringb-0.2}] [lindex $es 3] 0.3
tg::via via1 $xt $y_ringb

# tail gate (VBIAS): M1 from the gate strip to a via stack up to TopMetal1
lassign [dict get $mt G] gx1 gy1 gx2 gy2
set xs 48.5; set ys 4.4
tg::rect m1 [expr {$gx2-0.1}] $gy1 [expr {$xs+0.15}] [expr {$gy1+0.26}]
tg::vwire m1 $xs $gy1 $ys 0.3
tg::stack $xs $ys m1 m6
tg::pin VBIAS m1 [expr {$xs-0.15}] 2.2 [expr {$xs+0.15}] 3.0

# decoupling cap VBIAS-VSS
set cap [tg::cmim C1 50.5 10.5 5.0 5.0]
lassign [dict get $cap bot] px1 py1 px2 py2
# TopMetal1 strap from the stack into the MIM top contact
tg::rect m6 [expr {$xs-0.9}] [expr {$ys-0.9}] [expr {$xs+0.9}] [expr {[lindex [dict get $cap top] 1]+1.3}]
# bottom plate: Metal5 tab to the right, stack down to M1, M1 to the ring
set xb5 55.5; set yb5 10.5
tg::rect m5 [expr {$px2-0.1}] [expr {$yb5-0.55}] [expr {$xb5+0.55}] [expr {$yb5+0.55}]
tg::stack $xb5 $yb5 m1 m5
set x_ringr [expr {[lindex $ring 2] - 0.3}]
tg::hwire m1 $xb5 $x_ringr $yb5 0.3

# enable gate: M1 from the gate strip, down to the EN line level
lassign [dict get $me G] gx1 gy1 gx2 gy2
set xe 46.0; set ye -5.0
tg::rect m1 [expr {$gx2-0.1}] $gy1 [expr {$xe+0.15}] [expr {$gy1+0.26}]
tg::vwire m1 $xe [expr {$ye-0.15}] [expr {$gy1+0.26}] 0.3
if {$variant ne "openen"} {
    tg::via via1 $xe $ye
}
# EN control line (Metal2) out across the guard ring, shielded both sides
set sides {lo hi}
if {$variant eq "noshield"} {set sides {lo}}
set sh [tg::shielded_hline m2 [expr {$xe-0.15}] 59.5 $ye 0.3 0.3 0.3 0.3 $sides]
if {$variant ne "floatshield"} {
    foreach s $sides {
        lassign [dict get $sh shield_$s] a b c d
        tg::via via1 $x_ringr [expr {($b+$d)/2}]
    }
}
tg::pin EN m2 58.8 [expr {$ye-0.15}] 59.5 [expr {$ye+0.15}]

# ---------------------------------------------------------------- guard ring
switch $variant {
    noring     {}
    brokenring {tg::guard_ring {*}$ring 0.6 VSS {left 4.5 1.0}}
    default    {tg::guard_ring {*}$ring 0.6 VSS}
}

# ---------------------------------------------------------------- pins
tg::pin INP  m2 [expr {[lindex $xa 0]-0.3}] [expr {$y_inp-0.2}] [expr {[lindex $xa 0]+0.5}] [expr {$y_inp+0.2}]
tg::pin INN  m2 [expr {[lindex $xb 0]-0.3}] [expr {$y_inn-0.2}] [expr {[lindex $xb 0]+0.5}] [expr {$y_inn+0.2}]
tg::pin OUTN m2 [expr {[lindex $xa 0]-0.3}] [expr {$y_outn-0.2}] [expr {[lindex $xa 0]+0.5}] [expr {$y_outn+0.2}]
tg::pin OUTP m2 [expr {[lindex $xb 0]-0.3}] [expr {$y_outp-0.2}] [expr {[lindex $xb 0]+0.5}] [expr {$y_outp+0.2}]
tg::pin VCC  m1 [expr {$xrn-0.5}] [expr {$y_vcc-0.2}] [expr {$xrn+0.5}] [expr {$y_vcc+0.2}] power
# internal net name (plain label; promoted to a port for R+C extraction, see extract.tcl)
tg::netlabel TAIL m3 [expr {[lindex $xa 0]}] 0

# ---------------------------------------------------------------- save
select top cell
set nerr [tg::drc_report]
writeall force
gds write test_diffpair.gds
puts "TEST_DIFFPAIR variant='$variant' magic_drc=$nerr"
quit -noprompt

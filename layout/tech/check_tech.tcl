# check_tech.tcl -- regression test for the three Magic tech fixes
# (patch_tech.tcl).  Run by Magic in a directory holding hbt_n1.gds,
# hbt_l.gds and hbt_v.gds written by layout/hbt_pcell.py (npn13G2 Nx=1
# le=0.9u we=0.07u; npn13G2L le=1u; npn13G2V le=1u we=0.12u):
#
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc layout/tech/check_tech.tcl
#
# Exit status 0 only if
#   fix 1: every HBT extracts with its emitter on the emitter label (not a
#          floating node) and as the right model (npn13g2 / npn13g2l / npn13g2v),
#   fix 2: le/we come out as drawn (le = emitter length),
#   fix 3c: an rhigh written to GDS carries nSD (7/0), an rppd does not.
#   fix 3: an rppd written to GDS by Magic carries EXTBlock (111/0) that
#          encloses its GatPoly by >= 0.18 um (rule Rppd.d).
# With THISTLE_STOCK_TECH=1 (kit tech) it must FAIL: layout.mk checks both.

set fails 0
proc report {ok msg} {
    global fails
    puts "TECHCHECK [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    if {!$ok} {incr fails}
}
proc num {s} {
    # SPICE number with suffix -> float
    if {![regexp -nocase {^([-+0-9.eE]+?)([a-z]*)$} $s -> v suf]} {return nan}
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 "" 1]
    set suf [string tolower $suf]
    if {![dict exists $m $suf]} {return nan}
    return [expr {$v * [dict get $m $suf]}]
}

gds readonly true
foreach f {hbt_n1 hbt_l hbt_v} { gds read $f.gds }
load techcheck
proc lab {x y name} {
    box values [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    paint m1
    label $name FreeSans 0.1 0 0 0 c m1
    port make
}
# terminal points taken from the SG13_dev PCell geometry (labels C/B/E)
box values 0 0 0 0; getcell hbt_n1 child 0 0 parent 0 0
lab 0 0 E1; lab 0 1.13 C1; lab 0 -1.14 B1
box values 0 0 0 0; getcell hbt_l child 0 0 parent 10 -4
lab 13.9 -0.4 E2; lab 13.9 1.425 C2; lab 13.9 -2.225 B2
box values 0 0 0 0; getcell hbt_v child 0 0 parent 20 -4
lab 23.87 -0.4 E3; lab 23.87 1.425 C3; lab 23.87 -2.225 B3
box values 30 0 30 0
magic::gencell sg13g2::rppd RX w 0.5 l 5.0 vias 0 guard 0
box values 40 0 40 0
magic::gencell sg13g2::rhigh RH w 0.5 l 2.0 vias 0 guard 0
select top cell
flatten techcheck_flat
load techcheck_flat
select top cell
extract all
ext2spice lvs
ext2spice -o techcheck.spice
gds write techcheck.gds

# ---- fixes 1 and 2: extracted HBTs
set fh [open techcheck.spice r]; set sp [read $fh]; close $fh
set want {
    npn13g2  {C1 B1 E1 0.9e-6 70e-9}
    npn13g2l {C2 B2 E2 1.0e-6 70e-9}
    npn13g2v {C3 B3 E3 1.0e-6 0.12e-6}
}
foreach {model w} $want {
    lassign $w c b e le we
    set line ""
    foreach l [split $sp \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[lindex $t 5] eq $model} {set line $t}
    }
    if {$line eq ""} {report 0 "$model: no device of this model extracted"; continue}
    report [expr {[lrange $line 1 3] eq [list $c $b $e]}] "$model: terminals [lrange $line 1 3] (want $c $b $e)"
    set got [dict create]
    foreach p [lrange $line 6 end] {if {[regexp {^(\w+)=(\S+)$} $p -> k v]} {dict set got $k [num $v]}}
    set okp [expr {[dict exists $got le] && [dict exists $got we] &&
                   abs([dict get $got le] - $le) < 1e-9 && abs([dict get $got we] - $we) < 1e-9}]
    report $okp "$model: le/we [lrange $line 6 end] (want le=$le we=$we)"
}

# ---- fix 3: EXTBlock in Magic's GDS output, around the rppd poly
# minimal GDS reader: bounding boxes of all BOUNDARY elements on a layer/datatype
# GDS 8-byte real (excess-64, base 16)
proc gds_real8 {bytes} {
    binary scan $bytes cu8 b
    set sign [expr {[lindex $b 0] & 0x80 ? -1 : 1}]
    set ex [expr {([lindex $b 0] & 0x7f) - 64}]
    set m 0.0
    foreach x [lrange $b 1 end] {set m [expr {$m * 256.0 + $x}]}
    return [expr {$sign * $m / pow(2,56) * pow(16,$ex)}]
}
# returns {dbu_in_nm boxes}
proc gds_boxes {file layer dtype} {
    set fh [open $file rb]; set d [read $fh]; close $fh
    set pos 0; set n [string length $d]
    set out {}; set inb 0; set L -1; set D -1; set xy {}; set nm 1.0
    while {$pos + 4 <= $n} {
        binary scan $d @${pos}Sucuc len rt dt
        if {$len < 4} break
        set body [string range $d [expr {$pos+4}] [expr {$pos+$len-1}]]
        switch $rt {
            3  {set nm [expr {[gds_real8 [string range $body 8 15]] * 1e9}]}
            8  {set inb 1; set L -1; set D -1; set xy {}}
            13 {binary scan $body S L}
            14 {binary scan $body S D}
            16 {binary scan $body I* xy}
            17 {
                if {$inb && $L == $layer && $D == $dtype && [llength $xy]} {
                    set xs {}; set ys {}
                    foreach {x y} $xy {lappend xs $x; lappend ys $y}
                    lappend out [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                      [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                }
                set inb 0
            }
        }
        incr pos $len
    }
    # scale to nm
    set sc {}
    foreach b $out {set r {}; foreach v $b {lappend r [expr {$v * $nm}]}; lappend sc $r}
    return $sc
}
set ext [gds_boxes techcheck.gds 111 0]
set poly [gds_boxes techcheck.gds 5 0]
if {![llength $ext]} {
    report 0 "rppd: no EXTBlock (111/0) in Magic's GDS output"
} else {
    # (coordinates in nm) every GatPoly shape of the resistor must sit
    # inside an EXTBlock box with >= 180 nm margin
    set ok 1
    foreach p $poly {
        lassign $p px1 py1 px2 py2
        set in 0
        foreach e $ext {
            lassign $e ex1 ey1 ex2 ey2
            if {$ex1 <= $px1-180 && $ey1 <= $py1-180 && $ex2 >= $px2+180 && $ey2 >= $py2+180} {set in 1}
        }
        if {!$in} {set ok 0}
    }
    report [expr {$ok && [llength $poly]}] "rppd: EXTBlock [llength $ext] shape(s), encloses the resistor GatPoly by >= 0.18 um"
}
# ---- fix 3c: nSD (7/0) over the rhigh (x > 35 um) and not over the rppd
set nsd [gds_boxes techcheck.gds 7 0]
set onr 0; set onp 0
foreach b $nsd {
    if {[lindex $b 0] > 35000} {incr onr} elseif {[lindex $b 2] > 25000} {incr onp}
}
report [expr {$onr > 0 && $onp == 0}] "rhigh: nSD shapes over rhigh $onr (want > 0), over rppd $onp (want 0)"
puts "TECHCHECK [expr {$fails ? "FAIL" : "PASS"}] ($fails failure(s))"
exit [expr {$fails ? 1 : 0}]

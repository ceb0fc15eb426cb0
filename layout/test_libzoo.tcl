# test_libzoo.tcl -- DRC smoke test of the lib.tcl device procedures that
# test_diffpair does not use: sg13_hv_pmos (nf=2 and nf=1, with the
# generator's n-tap guard ring, needed for latch-up rule LU.a), sg13_hv_nmos
# nf=3 and nf=1, rppd 0.5u x 2u, cap_cmim 3u x 3u, inside a guard ring.
# Magic DRC and KLayout DRC (layout.mk lib-test) must both be clean.
#
#   cd $BUILD/layout/libzoo && magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc layout/test_libzoo.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
load libzoo -force
set p1 [tg::pmos MP1 0 0 2.0 0.5 2 guard 1]
set p2 [tg::pmos MP2 8 0 1.0 0.45 1 guard 1]
set n3 [tg::nmos MN3 16 0 1.5 0.5 3]
set n1 [tg::nmos MN1 22 0 1.0 0.45 1]
set r1 [tg::rppd R1 28 0 0.5 2.0]
set c1 [tg::cmim C1 36 0 3.0 3.0]
foreach d [list $p1 $p2] n {MP1 MP2} {
    if {![dict exists $d B]} {puts stderr "libzoo: $n has no body terminal"; exit 1}
}
tg::guard_ring -4 -6 42 6 0.6 VSS
set nerr [tg::drc_report]
writeall force
gds write libzoo.gds
puts "TEST_LIBZOO magic_drc=$nerr"
quit -noprompt

# run_core.tcl -- build every block and the gain core in one Magic session,
# in the current directory (cells, vga_core.gds, vga_core.dummies).
#
#   cd $BUILD/layout/core && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 \
#   TG_HBT_GDS=$BUILD/hbt/hbt_n1.gds \
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc <repo>/layout/run_core.tcl
#
# The blocks are built exactly as by run_block.tcl (same scripts, pin side as
# the core floorplan needs), each with its guard ring; then vga_core.tcl
# places and routes them.  Magic DRC of the whole core is reported.
set here [file dirname [file normalize [info script]]]
foreach f {lib.tcl route.tcl blk.tcl auto.tcl vga_core.tcl} { source [file join $here $f] }
tg::load_hbt $env(TG_HBT_GDS) hbt_n1
set ::core_blocks [dict create]
set ::core_ringvias [dict create]
set ::pexnets [dict create]
set fh [open vga_core.dummies w]
close [open vga_core.series w]
set blocks [core::blocks]
foreach b $blocks {
    source [file join $here $b.tcl]
    if {[catch {set ring [blk::build2 $b [list build_$b [core::pinside $b]]]} err]} {
        puts "CORE-ERROR block $b: $err"
        puts $::errorInfo
        quit -noprompt
    }
    load $b
    tg::guard_ring {*}$ring 0.6 VSS
    # net labels of the block (flattened names) for the R+C extraction
    dict for {c cd} $rt::chans {
        foreach tr [dict get $cd tracks] {
            set n [lindex $tr 0]
            if {$n ne "VSS"} {dict set ::pexnets "x$b.$n" 1}
        }
    }
    dict set ::core_blocks $b $ring
    dict set ::core_ringvias $b $blk::ringvias
    puts $fh "$b $blk::dummies"
    blk::write_series $b vga_core.series a
    puts [format "CORE-BLOCK %s %.2fx%.2f dummies=%d" $b [lindex $ring 2] [lindex $ring 3] $blk::dummies]
}
close $fh
if {[catch {set ring [blk::build2 vga_core build_vga_core]} err]} {
    puts "CORE-ERROR vga_core: $err"
    puts $::errorInfo
    quit -noprompt
}
dict for {c cd} $rt::chans {
    foreach tr [dict get $cd tracks] {
        set n [lindex $tr 0]
        if {$n ni {VSS inp inn vctrl en outp outn VDD}} {dict set ::pexnets $n 1}
    }
}
set fh [open vga_core.pexports w]; puts $fh [join [dict keys $::pexnets] \n]; close $fh
load vga_core
select top cell
set nerr [tg::drc_report]
lassign $ring x1 y1 x2 y2
set w [expr {$x2-$x1}]; set h [expr {$y2-$y1}]
# The outline (the core ring's outer edge) is the cell's fixed bounding box: the LEF writers (extract.tcl lef,
# views/lef.tcl) take it from here.  Magic's own bounding box of the paint is not the outline: the ring's tap is
# drawn 0.03 um inside it (core::psd_margin) and reaches it only through the pSD of the GDS output.
select top cell
property FIXED_BBOX [list $x1 $y1 $x2 $y2]
puts [format "CORE-AREA vga_core %.3f x %.3f um = %.1f um2 = %.5f mm2" $w $h [expr {$w*$h}] [expr {$w*$h*1e-6}]]
writeall force
gds write vga_core.gds
puts "CORE-DONE magic_drc=$nerr"
quit -noprompt

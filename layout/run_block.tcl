# run_block.tcl -- build one block layout (Magic), in the current directory.
#
#   cd $BUILD/layout/<block> && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 \
#   TG_BLOCK=<block> TG_HBT_GDS=$BUILD/hbt/hbt_n1.gds [TG_PINSIDE=bottom|top] \
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc <repo>/layout/run_block.tcl
#
# Sources lib.tcl, route.tcl, blk.tcl and <block>.tcl, runs build_<block>,
# draws the guard ring, runs Magic DRC and writes <block>.mag/.gds and
# <block>.dummies (number of dummy HBTs, added to the LVS reference netlist).
set here [file dirname [file normalize [info script]]]
foreach f {lib.tcl route.tcl blk.tcl auto.tcl vga_core.tcl} { source [file join $here $f] }
set block $env(TG_BLOCK)
# pin side: as the core floorplan places the block (vga_core.tcl)
set pinside [core::pinside $block]
if {[info exists env(TG_PINSIDE)]} {set pinside $env(TG_PINSIDE)}
source [file join $here $block.tcl]
tg::load_hbt $env(TG_HBT_GDS) hbt_n1

if {[catch {set ring [blk::build2 $block [list build_$block $pinside]]} err]} {
    puts "BLOCK-ERROR $block: $err"
    puts $::errorInfo
    quit -noprompt
}
load $block
set nerr [blk::finish $block $ring]
writeall force
gds write $block.gds
puts "BLOCK-DONE $block magic_drc=$nerr"
quit -noprompt

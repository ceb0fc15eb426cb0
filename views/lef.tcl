# lef.tcl -- Magic batch script: the LEF abstract of the core for hand-over (views/vga_core.lef), written by Magic
# from the real layout (build/layout/core/vga_core.mag, run in that folder). Unlike `make lef` (extract.tcl,
# every pin INOUT / SIGNAL), the pins get the direction of the xschem symbol (dir=in/out/inout) and VDD/VSS the
# use POWER/GROUND before `lef write -hide` (whole-area obstructions per layer, pins cut out). The layout itself
# is not saved. Environment: TG_SYM (symbol), TG_LEF (output file).
set sym $env(TG_SYM)
set out $env(TG_LEF)
set fh [open $sym]; set t [read $fh]; close $fh
set pins {}
foreach {- n d} [regexp -all -inline {\{name=(\S+) dir=(\S+)\}} $t] { lappend pins $n $d }
load vga_core
select top cell
# the outline the core build stored (layout/run_core.tcl: the ring's outer edge, which the GDS's pSD reaches),
# else the bounding box of the paint
if {[catch {property FIXED_BBOX} bb] || [llength $bb] != 4} {set bb [box values]}
foreach {n d} $pins {
    select clear
    if {[catch {findlabel $n} err]} { puts "LEF-ERROR no label $n in the layout"; continue }
    select area label
    if {[port name] ne $n} { puts "LEF-ERROR label $n is not a port"; continue }
    port class [dict get {in input out output inout bidirectional} $d]
    if {$n eq "VDD"} { port use power } elseif {$n eq "VSS"} { port use ground } else { port use signal }
    puts "LEF-PIN $n [port class] [port use]"
}
select top cell
property FIXED_BBOX $bb
lef write $out -hide
puts "LEF-DONE $bb"
quit -noprompt

#!/usr/bin/env tclsh
# pex_op.tcl -- DC operating point of a vga_core netlist (schematic, C-only
# or R+C drop-in): writes an ngspice deck and, after the run, one line
#   PEXOP <tag> idd=<A> outp=<V> outn=<V> inp=<V> inn=<V>
#
#   tclsh layout/pex_op.tcl <netlist> <tag> <deck.cir>
#
# Bench: typical corners, 27 C, VDD 3.3 V, EN 3.3 V, VCTRL 1.5 V, inputs
# open (self-biased by the termination).  Run beside a copy of the kit's
# ngspice .spiceinit with PDK_ROOT/PDK set.  `.option rshunt` keeps the
# matrix regular (the R+C netlist has nodes with capacitance only).
if {$argc != 3} {puts stderr "usage: pex_op.tcl netlist tag deck"; exit 2}
lassign $argv netlist tag deck
set fh [open $deck w]
puts $fh "* vga_core op ($tag)
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include [file normalize $netlist]
.temp 27
.option rshunt=1e12
VDD vdd 0 3.3
VEN en 0 3.3
VCT vctrl 0 1.5
XDUT inp inn vctrl en outp outn vdd 0 vga_core
.control
op
let idd = -i(vdd)
echo \"PEXOP $tag idd=\$&idd outp=\$&v(outp) outn=\$&v(outn) inp=\$&v(inp) inn=\$&v(inn)\"
.endc
.end"
close $fh

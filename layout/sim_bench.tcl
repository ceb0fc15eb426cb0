#!/usr/bin/env tclsh
# sim_bench.tcl -- write an ngspice deck that simulates test_diffpair from a
# netlist (schematic, Magic C-only or Magic R+C), mapping the subcircuit ports
# BY NAME (the extracted netlists have their own port order; R+C adds TAIL).
#
#   tclsh layout/sim_bench.tcl <netlist> <subckt> <deck.cir> <tag>
#
# The deck must run beside a copy of the kit's libs.tech/ngspice/.spiceinit
# (it loads the OSDI models and sets the model search path), with
# PDK_ROOT=/opt/pdk PDK=ihp-sg13g2.  It prints one line
#   SIMRESULT <tag> vout_cm=<V> itot=<A> gain_db=<dB> f3db=<Hz>
# which layout/check_sim.tcl compares between netlists.
#
# Bias: VCC 3.3 V, EN 3.3 V, VBIAS 1.3 V, input common mode 2.2 V,
# differential AC 1 V split +-0.5 on INP/INN; gain = V(OUTP)-V(OUTN).

if {$argc != 4} {puts stderr "usage: sim_bench.tcl netlist subckt deck tag"; exit 2}
lassign $argv netlist subckt deck tag

set fh [open $netlist r]; set text [read $fh]; close $fh
# join continuation lines, find the .subckt line of the wanted cell
regsub -all {\n\+} $text " " text
set ports {}
foreach l [split $text \n] {
    set t [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $subckt} {
        foreach p [lrange $t 2 end] {if {[string first = $p] < 0} {lappend ports $p}}
    }
}
if {![llength $ports]} {puts stderr "sim_bench: no .subckt $subckt in $netlist"; exit 1}

set map {VSS 0 VCC vcc EN en VBIAS vbias INP inp INN inn OUTP outp OUTN outn TAIL tail}
set conn {}
foreach p $ports {
    if {![dict exists $map $p]} {puts stderr "sim_bench: unknown port $p"; exit 1}
    lappend conn [dict get $map $p]
}

set fh [open $deck w]
puts $fh "* test_diffpair bench ($tag) from [file tail $netlist]
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include [file normalize $netlist]
.temp 27
* the resistor body (rppd pres area) is extracted as a node that only has
* capacitance: keep the matrix regular
.option rshunt=1e12

VCC vcc 0 3.3
VEN en 0 3.3
VBIAS vbias 0 1.3
VCM cm 0 2.2
VIN vin 0 dc 0 ac 1
EP inp cm vin 0 0.5
EN inn cm vin 0 -0.5
XDUT [join $conn] $subckt

.control
op
let vout_cm = (v(outp)+v(outn))/2
let itot = -i(vcc)
print vout_cm v(outp) v(outn) itot
set s_vcm = \"\$&vout_cm\"
set s_itot = \"\$&itot\"
ac dec 40 1e5 1e11
let vd = v(outp)-v(outn)
let gdb = db(vd)
meas ac gain_db find gdb at=1e6
let g3 = gain_db - 3
meas ac f3db when gdb=g3 fall=1
echo SIMRESULT $tag vout_cm=\$s_vcm itot=\$s_itot gain_db=\$&gain_db f3db=\$&f3db
.endc
.end"
close $fh

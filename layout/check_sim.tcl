#!/usr/bin/env tclsh
# check_sim.tcl -- compare the SIMRESULT lines of the schematic (sch), Magic
# C-only (c) and Magic R+C (rc) simulations of test_diffpair (stdin).
# Fails unless all three ran and
#   * each extracted netlist is within 1.5 dB of the schematic low-frequency
#     gain and within 5 % of its supply current (same circuit, plus wiring),
#   * the extracted bandwidth is LOWER than the schematic one (parasitic C),
#     and the R+C bandwidth is not higher than the C-only one (+2 %).
set res [dict create]
while {[gets stdin l] >= 0} {
    if {![regexp {^SIMRESULT (\S+) (.*)$} $l -> tag kv]} continue
    foreach p $kv {lassign [split $p =] k v; dict set res $tag $k $v}
}
set fail 0
foreach t {sch c rc} {
    if {![dict exists $res $t]} {puts "check_sim: no result for $t"; exit 1}
    foreach k {gain_db f3db itot vout_cm} {
        if {![dict exists $res $t $k] || ![string is double -strict [dict get $res $t $k]]} {
            puts "check_sim: $t: $k missing or not a number"; exit 1
        }
    }
}
proc g {t k} {global res; return [dict get $res $t $k]}
foreach t {sch c rc} {
    puts [format "SIM %-3s gain %6.2f dB  f3dB %8.3f GHz  I(VCC) %7.1f uA  Vout,cm %.3f V" \
        $t [g $t gain_db] [expr {[g $t f3db]/1e9}] [expr {[g $t itot]*1e6}] [g $t vout_cm]]
}
foreach t {c rc} {
    set dg [expr {abs([g $t gain_db] - [g sch gain_db])}]
    set di [expr {abs([g $t itot] / [g sch itot] - 1)}]
    if {$dg > 1.5} {puts "check_sim: $t gain differs from schematic by $dg dB"; set fail 1}
    if {$di > 0.05} {puts "check_sim: $t supply current differs from schematic by [expr {$di*100}] %"; set fail 1}
    if {[g $t f3db] >= [g sch f3db]} {puts "check_sim: $t bandwidth not below schematic (parasitics missing?)"; set fail 1}
}
if {[g rc f3db] > 1.02 * [g c f3db]} {puts "check_sim: R+C bandwidth above C-only"; set fail 1}
puts "check_sim: [expr {$fail ? "FAIL" : "PASS"}]"
exit $fail

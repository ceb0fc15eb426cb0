# Test benches (bench/tb_*.sch): the core's symbol with ideal bench sources and loads. Every bench's control
# script (bench/<name>.ctl) and its corner/parameters come through bench.inc, which the runner
# (scripts/lib/bench.tcl) or CACE writes beside the netlist: one control file serves both.
set L "\{"; set R "\}"
proc p {name} { return "\{$name\}" }
proc tb_common {en_value} {
    xsch::dev vga_core.sym {name=xdut} {inp inp inn inn vctrl vctrl en en outp outp outn outn VDD vdd VSS 0}
    xsch::dev vsource.sym "name=Vdd value=\"dc [p vdd_v]\"" {p vdd m 0}
    xsch::dev vsource.sym "name=Ven value=\"$en_value\"" {p en m 0}
    xsch::dev vsource.sym "name=Vctrl value=\"dc [p vctrl_v]\"" {p vctrl m 0}
    xsch::dev capa.sym "name=CLP value=[p cload] m=1" {p outp m 0}
    xsch::dev capa.sym "name=CLN value=[p cload] m=1" {p outn m 0}
    xsch::code incl ".include bench.inc"
}
# the source: 2 x 50 ohm (noiseless), either AC-coupled (ideal 10 uF: AC, noise) or riding on the core's own
# input common mode P (transient wake-up, where a coupling capacitor would have to charge)
proc tb_source {sig_value coupled} {
    xsch::dev vsource.sym "name=Vsig value=\"$sig_value\"" {p sig m 0}
    if {$coupled} {
        xsch::dev vcvs.sym "name=Esp value=0.5" {p sp m 0 cp sig cm 0}
        xsch::dev vcvs.sym "name=Esn value=-0.5" {p sn m 0 cp sig cm 0}
        xsch::dev capa.sym "name=CCP value=10u m=1" {p sp m spc}
        xsch::dev capa.sym "name=CCN value=10u m=1" {p sn m snc}
        xsch::dev res.sym "name=RSP value=\"[p rsrc] noisy=0\" m=1" {P spc M inp}
        xsch::dev res.sym "name=RSN value=\"[p rsrc] noisy=0\" m=1" {P snc M inn}
    } else {
        xsch::dev bsource.sym "name=Bsp VAR=V FUNC=\"v(xdut.P)+0.5*v(sig)\" m=1" {p sp m 0}
        xsch::dev bsource.sym "name=Bsn VAR=V FUNC=\"v(xdut.P)-0.5*v(sig)\" m=1" {p sn m 0}
        xsch::dev res.sym "name=RSP value=\"[p rsrc] noisy=0\" m=1" {P sp M inp}
        xsch::dev res.sym "name=RSN value=\"[p rsrc] noisy=0\" m=1" {P sn M inn}
    }
}

xsch::begin
tb_common "dc [p en_v]"
tb_source "dc 0 ac 1" 1
xsch::write [file join $::bdir tb_core.sch] "Bench: vga_core with a 2 x 50 ohm source at the input common mode (AC, noise, op, MC)"

xsch::begin
tb_common "dc [p en_v]"
xsch::dev vsource.sym "name=Vp1 value=\"dc 0 ac 1 portnum 1 z0 [p 2*rsrc]\"" {p inp m inn}
xsch::dev vsource.sym "name=Vp2 value=\"dc 0 ac 0 portnum 2 z0 100k\"" {p outp m outn}
xsch::write [file join $::bdir tb_sp.sch] "Bench: vga_core input reflection, one 100 ohm port across the inputs"

xsch::begin
tb_common "pwl 0 0 [p t_en] 0 [p t_en+1n] [p en_v]"
tb_source "dc 0 sin(0 [p vin_wake] [p f_wake])" 0
xsch::write [file join $::bdir tb_wake.sch] "Bench: wake-up from EN rising with a small sine at the input"

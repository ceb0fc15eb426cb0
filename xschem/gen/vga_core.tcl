# vga_core: one gain core. TAS -> HCS -> TIS, gain control, bias/enable, DC-offset loop.
xsch::begin
foreach {p d} {inp in inn in vctrl in en in outp out outn out VDD inout VSS inout} { xsch::pin $p $d }
xsch::dev tas.sym {name=xtas} {inp inp inn inn vcm P cp cp cn cn et et VSS VSS}
xsch::dev hcs.sym {name=xhcs} {inp cp inn cn v1 v1 v2 v2 outp v2p outn v2n x x VSS VSS}
xsch::dev tis.sym {name=xtis} {v2p v2p v2n v2n outp outp outn outn es es efp efp efn efn VDD VDD VSS VSS}
xsch::dev lin.sym {name=xlin} {vctrl vctrl nb nb pb pb enb enb v1 v1 v2 v2 P P ps1 ps1 VDD VDD VSS VSS}
xsch::dev bias.sym {name=xbias} {en en et et es es efp efp efn efn v2p v2p v2n v2n it it eat eat x x ps1 ps1 nb nb pb pb enb enb VDD VDD VSS VSS}
xsch::dev osloop.sym {name=xos} {outp outp outn outn nb nb pb pb enb enb v2p v2p v2n v2n it it eat eat VDD VDD VSS VSS}
xsch::write [file join $::xdir vga_core.sch] "vga_core: Cherry-Hooper + HCS linear-in-dB VGA core, 3.3 V (sizes: design/sizes.tcl)"
xsch::write_sym [file join $::xdir vga_core.sym]

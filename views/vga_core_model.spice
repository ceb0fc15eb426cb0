* vga_core_model.spice -- behavioural view of vga_core: the Verilog-A model views/vga_core.va (compiled by
* OpenVAF to vga_core.osdi; load it with `osdi vga_core.osdi` or pre_osdi in .spiceinit) with fitted parameters.
* WRITTEN BY scripts/va_fit.tcl (`make views-fit`): do not edit; refit when the design or layout changes.
* Drop-in for `.subckt vga_core inp inn vctrl en outp outn VDD VSS` (xschem/vga_core.sym); P is the input
* common-mode node, internal as in the schematic. Typical corner, 27 C, VDD 3.3 V.
*! fitted_to vga_core_pex_rc.spice devices 5ee8532dbe326e20a430c53757831b3a/315
*! design git 0b77547
*! date 2026-12-16 19:30 UTC
*! ref_noise_fmid 2.33019e-09 V/rtHz (noise bench, max gain, 20 MHz)
*! ref_noise_max 2.37009e-09 V/rtHz (max over 10 MHz..1 GHz)
*! ref_fhp 608054 Hz (ac_hpf)
*! ref_tgain 7e-07 s (tran_wake, max gain)
*! ref_toffset 5e-07 s (tran_wake, max gain)
*! ref_idd_on 0.00373975 A (op, VCTRL max)
.subckt vga_core inp inn vctrl en outp outn VDD VSS
Nvga inp inn vctrl en outp outn VDD VSS P vga_core_fit
.model vga_core_fit vga_core_va
+ vmin=1.2 vmax=2.1 g0=-33.1344 g1=-29.146 g2=-23.5657 g3=-17.1865
+ g4=-10.41 g5=-3.47507 g6=3.41336 g7=10.0043 g8=15.98 g9=21.0898
+ g10=25.4414 g11=29.8911 g12=31.0285 f0=2.0679e+09 f1=1.88685e+09 f2=1.74297e+09
+ f3=1.61081e+09 f4=1.59081e+09 f5=1.5829e+09 f6=1.58004e+09 f7=1.57979e+09 f8=1.58148e+09
+ f9=1.58503e+09 f10=1.58967e+09 f11=1.58943e+09 f12=1.58328e+09 q0=0.829692 q1=0.818196
+ q2=0.831352 q3=0.871412 q4=0.874981 q5=0.876693 q6=0.877427 q7=0.877677
+ q8=0.877665 q9=0.877511 q10=0.877418 q11=0.878539 q12=0.880326 rin=121.375
+ cin=2.5945e-14 vicm=1.48367 rout=629.816 cside=0 vocm=2.6442 dvoff=0
+ fhp=608617 fhp_fs=608617 tfs=1.045e-06 td_on=0 tau_on=2.42761e-07 vk0=-0.273442
+ tau0=1.49519e-07 vk=-0.00116261 tau_k=7.48619e-07 en_in=1.96965e-09 en_out=4.43024e-08 ion_min=0.00474477
+ ion_max=0.00373975 ioff=4.6142e-09 ven_th=1.65
.ends vga_core

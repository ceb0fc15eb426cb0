* vga_core_model.spice -- behavioural view of vga_core: the Verilog-A model views/vga_core.va (compiled by
* OpenVAF to vga_core.osdi; load it with `osdi vga_core.osdi` or pre_osdi in .spiceinit) with fitted parameters.
* WRITTEN BY scripts/va_fit.tcl (`make views-fit`): do not edit; refit when the design or layout changes.
* Drop-in for `.subckt vga_core inp inn vctrl en outp outn VDD VSS` (xschem/vga_core.sym); P is the input
* common-mode node, internal as in the schematic. Typical corner, 27 C, VDD 3.3 V.
*! fitted_to vga_core_pex_rc.spice devices 5ee8532dbe326e20a430c53757831b3a/315
*! design git bc80f40
*! date 2026-12-17 04:56 UTC
*! ref_noise_fmid 2.81101e-09 V/rtHz (noise bench, max gain, 20 MHz)
*! ref_noise_max 2.85957e-09 V/rtHz (max over 10 MHz..1 GHz)
*! ref_fhp 601345 Hz (ac_hpf)
*! ref_tgain 5.5e-07 s (tran_wake, max gain)
*! ref_toffset 5e-07 s (tran_wake, max gain)
*! ref_idd_on 0.00375169 A (op, VCTRL max)
.subckt vga_core inp inn vctrl en outp outn VDD VSS
Nvga inp inn vctrl en outp outn VDD VSS P vga_core_fit
.model vga_core_fit vga_core_va
+ vmin=1.2 vmax=2.1 g0=-34.5655 g1=-30.2777 g2=-24.5441 g3=-18.087
+ g4=-11.271 g5=-4.32297 g6=2.54904 g7=9.079 g8=14.9324 g9=19.8643
+ g10=24.0251 g11=28.3947 g12=29.4259 f0=1.93543e+09 f1=1.72847e+09 f2=1.52366e+09
+ f3=1.48076e+09 f4=1.46512e+09 f5=1.45941e+09 f6=1.45752e+09 f7=1.45759e+09 f8=1.45922e+09
+ f9=1.46245e+09 f10=1.46666e+09 f11=1.46632e+09 f12=1.46172e+09 q0=0.793715 q1=0.785214
+ q2=0.820789 q3=0.825903 q4=0.828561 q5=0.829696 q6=0.830144 q7=0.830268
+ q8=0.830215 q9=0.830076 q10=0.830015 q11=0.830958 q12=0.832212 rin=121.403
+ cin=2.61481e-14 vicm=1.47842 rout=716.869 cside=0 vocm=2.64811 dvoff=0
+ fhp=601889 fhp_fs=601889 tfs=1.045e-06 td_on=0 tau_on=1.90741e-07 vk0=-0.28509
+ tau0=1.44671e-07 vk=-0.000777862 tau_k=8.61196e-07 en_in=2.37533e-09 en_out=4.44737e-08 ion_min=0.00473778
+ ion_max=0.00375169 ioff=5.20926e-09 ven_th=1.65
.ends vga_core

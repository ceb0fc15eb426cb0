* vga_core_model.spice -- behavioural view of vga_core: the Verilog-A model views/vga_core.va (compiled by
* OpenVAF to vga_core.osdi; load it with `osdi vga_core.osdi` or pre_osdi in .spiceinit) with fitted parameters.
* WRITTEN BY scripts/va_fit.tcl (`make views-fit`): do not edit; refit when the design or layout changes.
* Drop-in for `.subckt vga_core inp inn vctrl en outp outn VDD VSS` (xschem/vga_core.sym); P is the input
* common-mode node, internal as in the schematic. Typical corner, 27 C, VDD 3.3 V.
*! fitted_to vga_core_pex_rc.spice devices b43566f7e0aedd8e9e5aab855ad2dae0/307
*! design git 524e7d0
*! date 2026-12-16 10:27 UTC
*! ref_noise_fmid 2.28774e-09 V/rtHz (noise bench, max gain, 20 MHz)
*! ref_noise_max 2.31096e-09 V/rtHz (max over 10 MHz..1 GHz)
*! ref_fhp 462903 Hz (ac_hpf)
*! ref_tgain 1.35e-06 s (tran_wake, max gain)
*! ref_toffset 1.4e-06 s (tran_wake, max gain)
*! ref_idd_on 0.00354968 A (op, VCTRL max)
.subckt vga_core inp inn vctrl en outp outn VDD VSS
Nvga inp inn vctrl en outp outn VDD VSS P vga_core_fit
.model vga_core_fit vga_core_va
+ vmin=1.2 vmax=2.4 g0=-25.3239 g1=-25.1609 g2=-23.1922 g3=-17.2075
+ g4=-8.96539 g5=0.203274 g6=9.68436 g7=18.704 g8=25.5286 g9=28.9811
+ g10=30.3217 g11=31.4285 g12=31.4265 f0=2.12429e+09 f1=2.11768e+09 f2=1.83612e+09
+ f3=1.48203e+09 f4=1.3686e+09 f5=1.35512e+09 f6=1.36523e+09 f7=1.39587e+09 f8=1.44886e+09
+ f9=1.48436e+09 f10=1.49433e+09 f11=1.49484e+09 f12=1.49731e+09 q0=0.910374 q1=0.903223
+ q2=0.9091 q3=0.925038 q4=0.951404 q5=0.958251 q6=0.957149 q7=0.951878
+ q8=0.941476 q9=0.93375 q10=0.931524 q11=0.931553 q12=0.931443 rin=121.375
+ cin=5.40061e-14 vicm=1.4908 rout=624.394 cside=0 vocm=2.64357 dvoff=0
+ fhp=463151 fhp_fs=463151 tfs=1.325e-06 td_on=0 tau_on=2.2756e-09 vk0=0.348419
+ tau0=1.96271e-07 vk=0.0570692 tau_k=3.81099e-08 en_in=1.94837e-09 en_out=4.4673e-08 ion_min=0.00337614
+ ion_max=0.00354968 ioff=4.06576e-09 ven_th=1.65
.ends vga_core

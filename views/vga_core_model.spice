* vga_core_model.spice -- behavioural view of vga_core: the Verilog-A model views/vga_core.va (compiled by
* OpenVAF to vga_core.osdi; load it with `osdi vga_core.osdi` or pre_osdi in .spiceinit) with fitted parameters.
* WRITTEN BY scripts/va_fit.tcl (`make views-fit`): do not edit; refit when the design or layout changes.
* Drop-in for `.subckt vga_core inp inn vctrl en outp outn VDD VSS` (xschem/vga_core.sym); P is the input
* common-mode node, internal as in the schematic. Typical corner, 27 C, VDD 3.3 V.
*! fitted_to vga_core_pex_rc.spice devices e68fd5016265776c5c90ad6850a05788/286
*! design git fa5245b (design sources modified)
*! date 2026-12-16 06:24 UTC
*! ref_noise_fmid 2.27974e-09 V/rtHz (noise bench, max gain, 20 MHz)
*! ref_noise_max 2.39333e-09 V/rtHz (max over 10 MHz..1 GHz)
*! ref_fhp 707030 Hz (ac_hpf)
*! ref_tgain 1.75e-06 s (tran_wake, max gain)
*! ref_toffset 3.1e-06 s (tran_wake, max gain)
*! ref_idd_on 0.00354813 A (op, VCTRL max)
.subckt vga_core inp inn vctrl en outp outn VDD VSS
Nvga inp inn vctrl en outp outn VDD VSS P vga_core_fit
.model vga_core_fit vga_core_va
+ vmin=1.2 vmax=2.4 g0=-18.4164 g1=-18.3269 g2=-17.0055 g3=-11.8127
+ g4=-3.97195 g5=4.90168 g6=13.94 g7=22.0077 g8=27.4452 g9=30.0028
+ g10=31.0489 g11=31.9268 g12=31.9262 f0=1.54028e+09 f1=1.53153e+09 f2=1.38265e+09
+ f3=9.6733e+08 f4=7.05439e+08 f5=6.13492e+08 f6=6.03808e+08 f7=6.16168e+08 f8=6.34939e+08
+ f9=6.44925e+08 f10=6.47164e+08 f11=6.40209e+08 f12=6.40632e+08 q0=1.94178 q1=1.92616
+ q2=1.92459 q3=1.64401 q4=1.17439 q5=1.20296 q6=1.22481 q7=1.21864
+ q8=1.20033 q9=1.18761 q10=1.18506 q11=1.18974 q12=1.18924 rin=222.281
+ cin=5.07497e-14 vicm=1.49064 rout=630.286 cside=0 vocm=2.64408 dvoff=1e-06
+ fhp=707915 fhp_fs=1.51523e+07 tfs=9e-07 td_on=4.76024e-09 tau_on=2.2756e-09 vk0=-0.867265
+ tau0=1.09748e-07 vk=0.270812 tau_k=6.67309e-07 en_in=1.93429e-09 en_out=4.76239e-08 ion_min=0.00336772
+ ion_max=0.00354813 ioff=1.19928e-08 ven_th=1.65
.ends vga_core

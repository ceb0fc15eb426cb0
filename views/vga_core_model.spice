* vga_core_model.spice -- behavioural view of vga_core: the Verilog-A model views/vga_core.va (compiled by
* OpenVAF to vga_core.osdi; load it with `osdi vga_core.osdi` or pre_osdi in .spiceinit) with fitted parameters.
* WRITTEN BY scripts/va_fit.tcl (`make views-fit`): do not edit; refit when the design or layout changes.
* Drop-in for `.subckt vga_core inp inn vctrl en outp outn VDD VSS` (xschem/vga_core.sym); P is the input
* common-mode node, internal as in the schematic. Typical corner, 27 C, VDD 3.3 V.
*! fitted_to vga_core_pex_rc.spice devices 5ee8532dbe326e20a430c53757831b3a/315
*! design git 59fb6d7
*! date 2026-12-17 05:29 UTC
*! ref_noise_fmid 2.49693e-09 V/rtHz (noise bench, max gain, 20 MHz)
*! ref_noise_max 2.53988e-09 V/rtHz (max over 10 MHz..1 GHz)
*! ref_fhp 637010 Hz (ac_hpf)
*! ref_tgain 1e-06 s (tran_wake, max gain)
*! ref_toffset 5e-07 s (tran_wake, max gain)
*! ref_idd_on 0.0037492 A (op, VCTRL max)
.subckt vga_core inp inn vctrl en outp outn VDD VSS
Nvga inp inn vctrl en outp outn VDD VSS P vga_core_fit
.model vga_core_fit vga_core_va
+ vmin=1.2 vmax=2.1 g0=-33.2386 g1=-28.9712 g2=-23.2652 g3=-16.8405
+ g4=-10.0598 g5=-3.14955 g6=3.68288 g7=10.1736 g8=15.9914 g9=20.8905
+ g10=24.9983 g11=29.1681 g12=30.7514 f0=1.99311e+09 f1=1.66502e+09 f2=1.56046e+09
+ f3=1.52254e+09 f4=1.51063e+09 f5=1.50688e+09 f6=1.50591e+09 f7=1.50638e+09 f8=1.50818e+09
+ f9=1.51146e+09 f10=1.51576e+09 f11=1.51684e+09 f12=1.51054e+09 q0=0.778207 q1=0.8235
+ q2=0.840635 q3=0.850875 q4=0.854974 q5=0.856532 q6=0.857101 q7=0.857222
+ q8=0.857075 q9=0.856757 q10=0.856457 q11=0.85712 q12=0.85916 rin=119.022
+ cin=1.95113e-14 vicm=1.47974 rout=629.711 cside=0 vocm=2.65161 dvoff=0
+ fhp=637657 fhp_fs=637657 tfs=1.045e-06 td_on=0 tau_on=3.46802e-07 vk0=-0.303461
+ tau0=1.42323e-07 vk=-0.00113277 tau_k=9.50049e-07 en_in=2.1153e-09 en_out=4.57225e-08 ion_min=0.00474847
+ ion_max=0.0037492 ioff=5.18909e-09 ven_th=1.65
.ends vga_core

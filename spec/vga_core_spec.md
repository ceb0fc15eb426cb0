# Specification table: thistle-gain VGA core (`vga_core`)

Every checker reads this file through one proc, `spec::load` in `scripts/lib/spec.tcl`.
Two tables follow. Cell syntax, so that a malformed row is caught:

* **brief** and **limit** are `OP VALUE`, OP one of `>=`, `<=`, `<`, `>`; VALUE a plain number in the row's unit.
* **unit** is one of the units listed in `scripts/lib/spec.tcl` (`dB`, `GHz`, `MHz`, `nV/rtHz`, `mV`, `V`, `mA`, `uA`,
  `us`, `mm2`); the checker converts to SI.
* **reason** stays empty unless our limit differs from the brief's figure; then it says why (milestone 1 only).
* **bench** names the bench that measures the row (`bench/<name>`); rows whose bench does not exist yet print as
  "not measured", never as passed.

Limits were confirmed at milestone 1 from the hand analysis (`docs/milestone-1.md`) and are fixed from then on.

## Figures

| name | figure | brief | limit | unit | condition | bench | reason |
|------|--------|-------|-------|------|-----------|-------|--------|
| gain_range | gain range, max minus min gain over the VCTRL range | >= 40 | >= 40 | dB | every corner; every sample of the 30-sample MC | ac_vctrl | |
| g_max | maximum gain, mid-band (20 MHz), highest over the VCTRL range | >= 25 | >= 25 | dB | every corner; every sample of the 30-sample MC | ac_vctrl | |
| lin_err | linear-in-dB error, max abs deviation from a least-squares line | <= 1 | <= 1 | dB | best 35 dB window of the VCTRL sweep; every corner and MC sample | ac_vctrl | |
| bw_min | 3-dB bandwidth, lowest over all gain settings | >= 1 | >= 1 | GHz | every VCTRL setting (>= 21), every corner | ac_vctrl | |
| noise_in | input-referred noise density at the input pins | <= 4 | <= 4 | nV/rtHz | max gain; max over 10 MHz to 1 GHz; source resistors noiseless, termination noisy | noise | |
| s11 | input reflection S11, differential, 100 ohm reference | <= -10 | <= -10 | dB | max over 1 MHz to 1 GHz, every gain setting extreme (min, max) | sparam | |
| vos_out | output offset after the DC-offset loop, max abs over samples | <= 10 | <= 10 | mV | 30-sample seeded MC (mismatch), max gain; `make mc-long` >= 200 samples | mc_offset | |
| f_hpf | offset-loop high-pass corner, input to output | <= 1 | <= 1 | MHz | max gain; low-frequency -3 dB point of an AC bench, every corner | ac_hpf | |
| i_on | supply current, enabled | <= 8 | <= 8 | mA | EN = 3.3 V, worst over VCTRL range, every corner | op | |
| i_off | supply current, disabled | <= 1 | <= 1 | uA | EN = 0 V, every corner including 125 C | op | |
| area | core area, layout bounding box | <= 0.05 | <= 0.05 | mm2 | whole core including offset loop, guard ring | layout | |
| t_gain | wake-up: gain within 0.5 dB of final value after EN rising | <= 2 | <= 2 | us | max and min gain, CI corners and MC | tran_wake | |
| t_offset | wake-up: output offset below 10 mV after EN rising | <= 2 | <= 2 | us | max and min gain, CI corners and MC | tran_wake | |
| vce_max | collector-emitter voltage, highest of every npn13G2 | < 1.5 | < 1.5 | V | operating point, EN high and low, VCTRL extremes, every corner | op | |
| vbc_max | base-collector forward bias, highest of every npn13G2 (forward-active check) | <= 0.4 | <= 0.4 | V | operating point, EN high, VCTRL extremes, every corner | op | |

Two rows are ours, not the brief's; their brief column repeats our limit so that the row parses:
* `vbc_max`: issue 3 asks that every HBT stays forward-active.
* `g_max` (added 2026-12-16, after milestone 1; no brief limit was changed): the gain range is a ratio, so a fault
  that scales the gain at every setting (the brief's planted fault "TIS feedback resistor halved": -3.3 dB
  everywhere) leaves it untouched. The receiver's level plan rests on the core's maximum gain: the hand analysis
  predicts 29.9 dB at 27 C and 27.95 dB at 125 C (`docs/hand-analysis.md`); 25 dB leaves about 3 dB for the
  slow-hot corner and mismatch below the lowest prediction.

## Test conditions

| name | value | unit | meaning |
|------|-------|------|---------|
| vdd | 3.3 | V | single supply, VDD to VSS |
| rsrc | 50 | ohm | source resistance per side (100 ohm differential), noiseless in the noise bench |
| cload | 250 | fF | output load per side: the input of a following npn13G2 stage plus routing |
| vctrl_min | 1.2 | V | lowest control voltage (minimum gain) |
| vctrl_max | 2.4 | V | highest control voltage (maximum gain) |
| vctrl_points | 25 | 1 | control settings in the AC sweep |
| en_high | 3.3 | V | EN logic high |
| en_low | 0 | V | EN logic low |
| temp_min | -40 | C | lowest junction temperature |
| temp_typ | 27 | C | typical temperature |
| temp_max | 125 | C | highest junction temperature |
| vin_wake | 2 | mV | differential sine amplitude at the input in the wake-up bench at maximum gain (peak) |
| vin_wake_min | 20 | mV | the same at minimum gain, so that the output sine stays well above the simulator's resolution |
| f_wake | 20 | MHz | frequency of that sine |
| mc_samples_ci | 30 | 1 | Monte Carlo samples in CI (fixed seeds 1..30) |
| mc_samples_long | 200 | 1 | Monte Carlo samples in `make mc-long` |
| f_mid | 20 | MHz | mid-band frequency: the gain of a setting is read here; the 3-dB points are relative to it |
| lin_span | 35 | dB | the linear-in-dB window: lin_err is the best window spanning this much gain |
| f_ac_start | 1 | MHz | start of the AC sweep over VCTRL (gain and bandwidth) |
| f_ac_stop | 10 | GHz | end of that sweep: a setting without a -3 dB point below it fails bw_min |
| noise_fmin | 10 | MHz | lowest frequency of the noise_in band |
| noise_fmax | 1 | GHz | highest frequency of the noise_in band |
| s11_fmin | 1 | MHz | lowest frequency of the s11 band |
| s11_fmax | 1 | GHz | highest frequency of the s11 band |
| hpf_fmin | 1 | kHz | start of the high-pass-corner sweep (ac_hpf) |
| wake_db_tol | 0.5 | dB | t_gain: the sine amplitude within this of its final value (brief item 4) |
| wake_vos_tol | 10 | mV | t_offset: the output offset below this (brief item 4) |
| t_en | 0.5 | us | time of the EN step in the wake-up bench |
| wake_span | 3.5 | us | simulated time after the EN step in the wake-up bench |
| mc_seed0 | 1 | 1 | first Monte Carlo seed: samples use seeds mc_seed0 .. mc_seed0 + N - 1 |
| mc_wake_ci | 4 | 1 | wake-up Monte Carlo samples of the schematic in `make check` (the first seeds) |
| mc_wake_long | 20 | 1 | wake-up Monte Carlo samples in `make mc-long` |
| cace_short_points | 7 | 1 | control settings of the short CACE pass in `make check` (a test of the CACE flow; the figures are held by the spec check on vctrl_points) |
| cace_short_mc | 3 | 1 | Monte Carlo samples of that short CACE pass (seeds mc_seed0..) |
| vctrl_points_fault | 13 | 1 | control settings of the planted-fault checks' short gain sweep (`make faults`): enough for the lin_span window |
| mc_wake_rc | 2 | 1 | wake-up Monte Carlo samples of the R+C extraction in `make check` |
| model_gain_tol | 1 | dB | the Verilog-A model's gain against the extraction's, every VCTRL setting (brief item 6) |
| model_noise_tol | 0.1 | 1 | the model's input noise at f_mid against the extraction's, relative |
| model_fhp_tol | 0.1 | 1 | the model's high-pass corner against the extraction's, relative |
| model_idd_tol | 0.05 | 1 | the model's supply current against the extraction's, relative |
| model_tgain_tol | 0.3 | us | the model's wake-up t_gain against the extraction's, absolute |
| hcs_tol | 0.5 | dB | the HCS cell's simulated gain against the hand analysis (scripts/hcs_check.tcl) |
| hcs_floor | -60 | dB | HCS points below this relative gain are not judged (the simulator's floor) |

## CI corners

The corners `make check` runs (`spec_check.tcl --corners ci`); the first is the typical corner (`--corners typ`).
Every temperature of the brief (temp_min, temp_typ, temp_max) appears in this table.

| corner | hbt | mos | res | cap | temp |
|--------|-----|-----|-----|-----|------|
| typical | hbt_typ | mos_tt | res_typ | cap_typ | 27 |
| slowhot | hbt_wcs | mos_ss | res_wcs | cap_wcs | 125 |
| fastcold | hbt_bcs | mos_ff | res_bcs | cap_bcs | -40 |

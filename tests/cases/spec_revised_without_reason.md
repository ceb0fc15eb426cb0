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
| lin_err | linear-in-dB error, max abs deviation from a least-squares line | <= 1 | <= 1 | dB | best 35 dB window of the VCTRL sweep; every corner and MC sample | ac_vctrl | |
| bw_min | 3-dB bandwidth, lowest over all gain settings | >= 1 | >= 1 | GHz | every VCTRL setting (>= 21), every corner | ac_vctrl | |
| noise_in | input-referred noise density at the input pins | <= 4 | <= 3.5 | nV/rtHz | max gain; max over 10 MHz to 1 GHz; source resistors noiseless, termination noisy | noise | |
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

The last row is ours, not the brief's (issue 3 asks that every HBT stays forward-active; the brief column repeats
our limit so that the row parses, and the report marks it "ours").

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
| vin_wake | 2 | mV | differential sine amplitude at the input in the wake-up bench (peak) |
| f_wake | 20 | MHz | frequency of that sine |
| mc_samples_ci | 30 | 1 | Monte Carlo samples in CI (fixed seeds 1..30) |
| mc_samples_long | 200 | 1 | Monte Carlo samples in `make mc-long` |

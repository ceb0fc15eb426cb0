# Issue 14 (self-heating on, vbc_max by design, conditions as a buyer reads them): where it stands

Not landed on main: the integrated work is on branch `integ` (e18ebb9; main 69e2f5d + the branches `i14-selfheat`
9ced4d7, `i14-vbc` cb516ad, `i14-conditions` 1afa0be, and the fixes below). Main stays at the issue-13 design until
`make check` passes on that branch on a clean clone. Measured 2026-12-17 (schematic: `tests/run.tcl 'spec_sch*'`
on 2 cores shared with other runs, 1170 s; R+C: the same branch, partial runs).

## Done on the branch
* **Self-heating on** (`selft=1`) in every bench and in CACE; the `selft=0` edit, `THISTLE_SELFHEAT`, the comment
  citing a `scripts/thermal_check.tcl` that never existed, and CACE's `selft=0` copies are gone. Thermal nodes
  (`<instance>.t`, a rise in K; largest 4.0 K) are taken out of the operating point's rail check
  (`measure::thermal`, gate `gate_thermal_nodes`).
* **Shunt and gmin by what a bench measures**: EN-low points without the shunt and with the kit's gmin (i_off 0.30
  nA at typical instead of 1.84 nA with the shunt; gmin 1e-10 S would give 18.1 nA); at -40 C the disabled point
  converges only with a shunt: a named ladder 1e16/1e14/1e12 ohm (`bench::retries_low`).
* **ngspice's transient operating point off** in every control script (its result is the end of a 10 us transient,
  not a DC solution: one Monte Carlo point came back as a dead core at -77 dB).
* **Two defects of the Monte Carlo found and fixed**: `reset` dropped `option keepopinfo`, so the AC points'
  source-resistor check of `mc.ctl` never ran (it read a missing plot and passed); a chunk whose last point failed
  lost the whole chunk (ngspice exit 1). Both are present on main.
* **vbc_max by design** (lin: MQC 10/1 -> 10/0.5 um, header MHX 10 -> 40 um): QE's VBC at maximum gain is
  (B - xd) + VDS(MQC) with MQC in triode, not VGS(MQC) - VGS(MDG). Worst 0.465 -> 0.273 V (hbt_wcs/mos_ss/res_bcs/
  cap_bcs/-40), fscold 0.434 -> 0.252 V, Monte Carlo seeds 1001-1030 0.495 -> 0.272 V; hand analysis `model::qe`
  within 0.016 V. CI corners `fscold` (hbt_wcs/mos_fs/res_bcs/cap_wcs/-40) and `sfhot` (hbt_bcs/mos_sf/res_wcs/
  cap_bcs/125) added; vbc_max held in every Monte Carlo sample. Area 0.04826 mm2 (267.27 x 180.56 um).
* **f_hpf with self-heating**: 0.931 MHz (schematic) / 1.011 MHz (R+C, FAIL) at fast-cold. The corner is not the
  first-order integrator of the hand analysis: at fast-cold, CINT x1.5 raised it (0.886 -> 0.960 MHz), the error
  amplifier's tail -29 % lowered it 5 %, RI x1.5 lowered it to 0.53 MHz, RI x2 to 0.36 MHz, CLP /2 raised it to
  1.68 MHz (issue 16). RI 2000 -> 3000 ohm: 0.528 MHz schematic, 0.612 MHz R+C at fast-cold. Fault f1 (CINT/10)
  then reaches only 1.00 MHz at typical; it is held at fast-cold (0.528 -> 1.37 MHz, caught).
* **Conditions**: S11 and i_on over all 25 VCTRL settings; the wake-up Monte Carlo at maximum and minimum gain;
  the offset Monte Carlo at -40, 27 and 125 C (same seeds); noise referred to the source EMF and the noise figure
  beside the row (slow-hot: 3.23 nV/rtHz at the pins, 6.34 nV/rtHz at the EMF, NF 14.2 dB).

## Open (why it did not land)
* **vos_out at -40 C**: one sample (seed 8, schematic; seed 1 on R+C) finds no operating point at -40 C in
  `mc.ctl`, and the nodeset fallback's DC sweep of VCTRL fails from its first point at -40 C too: the row has no
  number (29 of 30 samples). The fallbacks of the enabled core at -40 C (more iterations, the shunt ladder) are
  not in `mc.ctl`/`mc_sweep.ctl` yet.
* `make check` wall time on 2 cores with five CI corners and the new conditions not measured alone (t_50 1170 s
  with other runs on the same cores; t_55 1463 s with three corners in the conditions branch).
* The datasheet and `docs/spec-report.md` not regenerated; the R+C disabled point needs the shunt ladder (the 64
  rppd body nodes float in DC).

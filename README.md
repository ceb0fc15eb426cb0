# thistle-gain: wideband linear-in-dB VGA core on IHP SG13G2

A Cherry-Hooper gain core with a hybrid current-steering (HCS) cell between its transadmittance (TAS) and
transimpedance (TIS) stages, curvature-linearized control for gain linear in dB, and a DC-offset loop with a
fast-settle switch, on one 3.3 V supply of the open IHP SG13G2 SiGe BiCMOS process. The customer's brief is
`../shared/brief/vga-brief.md`; the reference design is Sun & Yan (`../shared/refs/000_*.txt`).

## Two commands

```
make          # the main job: hand analysis, HCS cell check, the core at the typical corner, the CACE datasheet
make check    # every test; ends with "N passed, N failed" and a non-zero exit on any failure
```

Both install what they need on first use (PyPI packages into the git-ignored `.venv/`) and set `PDK_ROOT`
(default `/opt/pdk`) and `PDK=ihp-sg13g2` themselves. Everything generated goes to `build/` (git-ignored).
A missing kit is one line: `error: kit not found: ...`.

`make check` (`tests/run.tcl`, one line per test) runs, in order: the spec table and bad-input checks, the hand
analysis and the HCS cell check, the schematics against their generators, the sign-off judge on synthetic runs
(`t_35`: `layout/signoff.tcl`, each DRC/LVS/area gate at and just past its limit, unfinished runs fail), the layout
sign-off (`t_40`: Magic build and DRC, KLayout DRC full deck minus density/fill, KLayout LVS with device
parameters, guard ring and shields with failing variants, Magic C and R+C extraction, emitter pitch and centroids of the matched HBT arrays and the outline as the GDS gives it, each with its gates on synthetic inputs), the schematic's specification check (`t_50`: every
bench at the CI corners typical, slow-hot and fast-cold, the 30-sample seeded Monte Carlo, area from the
layout; one test per spec row), the same on the R+C extraction (`t_55`), the short CACE pass (`t_60`), the
planted faults (`t_70`) and the hand-over views (`t_80`).

Other targets:

| target | what |
|--------|------|
| `make analysis` / `make hcs-check` / `make schematics` | hand analysis; HCS cell vs hand analysis; rewrite xschem files from their generators |
| `make spec-typ` / `make report` | benches at the typical corner; CI corners + 30-sample MC, writes `docs/spec-report.md` |
| `make corners` | the 405-corner cross product (cornerHBT x cornerMOShv x cornerRES x cornerCAP x -40/27/125 C) |
| `make mc-long` | the long Monte Carlo (200 samples, spec/: `mc_samples_long`), yield per row |
| `make layout drc lvs ringcheck pex lef layout-png` | layout steps (`layout/README.md`) |
| `make emitcheck` / `make outlinecheck` | emitter pitch and centroids of the matched HBT arrays in the GDS; area row, LEF and GDS bounding box agree (`layout/README.md`, issue 13) |
| `make datasheet` / `make datasheet-full` / `make cace-short` | CACE (`cace/README.md`) |
| `make faults` | planted faults (`docs/faults.md`) |
| `make views` / `make views-fit` / `make views-check` | symbol, LEF, Verilog-A model (`views/README.md`) |
| `make clean` | remove `build/` |

`scripts/spec_check.tcl` options: `--corners typ|ci|<CI corner name>|all|none` (`ci` is spec/'s CI corner table),
`--benches "op ac_vctrl noise sparam ac_hpf tran_wake"` with `--partial`, `--npts N` (short VCTRL sweep),
`--mc N|ci|long`, `--mc-npts N` (0: offset only), `--mc-wake N|ci|rc|long` (spec/'s counts), `--mc-classes "hbt mos
res cap"` (mismatch of these device classes only), `--dut sch|c|rc|<netlist>` (run the benches on an extracted
netlist in place of the schematic), `--tag NAME` (own run folder), `--area <magic log>`, `--plan` (prepare every run
folder and print `PLAN <bench> <folder>` without simulating), `--report`. A row that fails or is not measured makes
the run exit 1; `--partial` says that only part of the table was asked for (then an unmeasured row is not a failure).

### One source for limits and conditions; the unmet list

`spec/vga_core_spec.md` holds every limit, every test condition (bands, f_mid, the 35 dB window, wake-up thresholds
and timing, Monte Carlo counts and first seed, model and HCS tolerances) and the CI corner table; the scripts read
them through `spec::load` and nothing else. `spec::load` refuses a limit looser than the brief's figure whatever the
reason column says. `tests/t_12_scope.tcl` prepares the very runs `make check` makes (`spec_check.tcl --plan`) and
compares their corners, temperatures, seeds, control settings, bands, source and load with `spec/`, and scans the
scripts for corner names, temperatures and sample counts of their own.

`make check` ends, after `N passed, N failed`, with the list headed `UNMET` (`scripts/lib/unmet.tcl`): every spec
row that failed or has no number in this run (schematic and R+C extraction, with its figure, limit and condition),
and every item of `spec/brief_items.md` that is open. That file has one row per clause of the brief (a test finds
each quote in the brief and fails on a clause that no row quotes); today it holds open: the two-core cascade, the
attenuator, the 405-corner run, the kit's models as shipped (self-heating), the wake-up with real drivers, the
per-block ring and shield check, LVS sizes from the schematic alone, the labelled points that the R+C netlist merges
into their nets' origins (the HBT terminals are wired since issue 13), and figures
held against an independent computation with a tolerance (the hand analysis is printed beside, not judged).

## Status (2026-12-17)

| issue | what | state |
|-------|------|-------|
| 12 | gates that can fail | one unmet list after the closing line (`spec/brief_items.md`, `scripts/lib/unmet.tcl`); a case just past every gate (`t_15` judging and measuring procs, `t_35` DRC/LVS/netgen/area/PYTHON_EXE verdicts, `t_70` fault table, `t_12` configuration); limits, conditions, CI corners and seeds only in `spec/` (`t_12` compares the prepared runs); no wall-clock limit (`t_25`); `.ci/run` installs what it uses, empty HOME |
| 2 | spec table, hand analysis, HCS cell check, limits confirmed (`docs/milestone-1.md`) | done; limits unchanged since milestone 1 |
| 3 | core schematics, benches, CI corners, spec check (`scripts/spec_check.tcl`) | every row passes at the three CI corners; hand analysis printed beside the simulated curve; plots `docs/gain_vs_vctrl.png`, `docs/gain_vs_freq.png` (`make report`); **`make corners` (405 corners) not run to the end on this design** |
| 4 | offset loop, fast-settle wake-up, Monte Carlo | every row passes in the 30-sample Monte Carlo (gain curve, offset, wake-up); `make mc-long` (200 samples, 20 wake-up): yield 200/200 on every row it holds |
| 5 | CACE datasheet (`cace/`, `docs/vga_core_datasheet.md`) | regenerated on this design, schematic and R+C columns |
| 6 | layout, DRC, LVS, ring/shield, extraction, post-layout check | DRC 0 / LVS match / ring pass; with the HBTs' own wiring in the R+C netlist (issue 13, `layout/README.md`) every row is met by the R+C extraction at the CI corners (vbc_max 0.3706 V since the input pairs, the TIS outputs and lin's diodes got via arrays and emitter straps; 0.4017 V before) |
| 7 | planted faults (`docs/faults.md`) | 8 of 8 caught, clean design passes; `make check` 70 passed, 0 failed in 24.8 min on 2 cores |
| 8 | LEF, Verilog-A model, symbol (`views/`) | LEF from this layout (265.130 x 180.560 um); model refitted to this extraction (HBT wiring with via arrays, issue 13): gain within 0.95 dB at 25 settings (limit 1 dB), noise 2.50/2.50 nV/rtHz, t_gain 1.05/1.00 us (`make views-fit`) |

### 2026-12-17: measurement and gate changes (issue 12; no circuit, limit or condition changed)

1. **Bandwidth at the first -3 dB crossing above f_mid** (was ngspice's `fall=last`), measured in Tcl
   (`measure::bw3`) from each setting's curve that the benches print, with the gain peaking beside it; the high-pass
   corner is the crossing nearest f_mid (`measure::hpf`, was the first rising one from 1 kHz). No setting at any CI
   corner or in any Monte Carlo sample crosses -3 dB twice, so the figures move only by the log-frequency
   interpolation (-0.1 to -0.6 %): schematic bw_min 1.413 GHz (slow-hot), R+C 1.15 GHz; f_hpf unchanged.
2. **Every band and threshold from `spec/`**: the AC sweep 1 MHz..10 GHz, the noise sweep exactly the noise_in band
   (10 MHz..1 GHz; was 1 MHz..2 GHz, filtered), S11 1 MHz..1 GHz, the wake-up thresholds 0.5 dB / 10 mV, t_en, the
   wake-up span (the Monte Carlo wake-up now runs the same 3.5 us after EN as the corners; it ran 3.0 us).
3. **Judging**: `spec::judge` fails a missing, `nan`, `inf` or text figure (Tcl compared "nan" with a number as
   text); an unfinished KLayout DRC or LVS run fails instead of counting 0 markers (`layout/signoff.tcl`).
4. **The same figures from every clean build.** Two clean CI runs of the same commit gave the R+C wake-up t_gain
   1.35 us (slow-hot) and 1.6 us (fast-cold, minimum gain): the GDS was the same (`strmxor`: no differences), but
   the R+C netlist's node order and even its port list differed, so the disabled operating point of one transient
   failed twice and converged on the third retry (ngspice's default gmin 1e-12 S instead of the benches' 1e-10 S;
   the disabled core's nodes are held by leakage, so gmin moves the wake-up's starting point: the EN-low
   sensitivity issue 14 asks to remove). Magic 8.3 writes its extraction in the order of its heap addresses, which
   moved with address randomisation, the environment and the checkout's path length. Every Magic run now goes
   through `layout/magic_run.tcl` (no address randomisation, a fixed environment, a scratch folder of fixed path
   length); two clean clones in folders of different path lengths give byte-identical C and R+C netlists
   (`layout_pex_repeatable` repeats both extractions in `make check`), and KLayout's LVS netlist has a canonical
   copy (`layout/cir_canon.tcl`).

### 2026-12-16: design changes (each found by a bench, none moves a limit)

1. **HCS cell with a common-mode return** (`docs/hcs-return.md`). The Monte Carlo gain curves failed (linear-in-dB
   error > 1 dB in 13 of 24 samples, minimum gain -72..-7 dB): the paper's Q2/Q3 cancellation rests on matching,
   and the kit's HBT area mismatch and the rppd degeneration pair's mismatch each floored it at about -40 dB below
   the maximum gain (shown by running the Monte Carlo with one device class's mismatch at a time,
   `spec_check.tcl --mc-classes`). The Q2/Q3 collectors of both sides now meet at one node, where the signal
   cancels by Kirchhoff's law; a return mirror in the bias block gives each output half of that current back
   (eq. (8) with alpha2 = alpha3: constant DC output, G_I = alpha1). RD and the replica's RR are gone; the B-node
   source became k_b I0r + a PTAT copy, a clamp holds V2 at maximum gain, a bleed keeps x bounded.
2. **Fast-settle transconductor.** The Monte Carlo wake-up had never been measured: ngspice read `wake_$&s.txt` as
   the vector `s.txt` and wrote every sample to a file `wake_`, which the runner's `*.txt` glob never found, so the
   t_gain/t_offset rows came from the corners alone. Measured, t_offset failed on the old and the new design alike
   (2.65 / 2.4 us): the window's extra tail and load units in the error amplifier left a 10-15 mV step at its end.
   A separate fast transconductor, switched into the integrator for the window, replaced them; the one-shot window
   is shorter (COS 1.2 pF). A missing wake-up sample now fails both rows.
3. **Operating points of the AC benches.** Each AC run's own operating point is now the one checked (ngspice
   `option keepopinfo`); a separate `op` before it had passed while the AC analysis converged to a stale iterate
   (mc-long seed 185: -80 dB at one setting). One operating point per setting instead of two also halved the
   Monte Carlo time.
4. **R+C netlist conditioning.** `make pex` merges resistors below 10 mohm (`pex_probe.tcl -rmin 0.01`): with them
   the fast-cold R+C operating point failed gmin and source stepping at two settings (230 s each); without them it
   converges at ngspice's defaults in 6.5 s, same node voltages.

### Measured (this design; every command rerunnable, `make` sets `PDK_ROOT`/`PDK`)

Schematic: `tclsh scripts/spec_check.tcl --corners ci --mc ci --mc-wake 30` (CI corners typical, slow-hot
wcs/ss/wcs/wcs/125 C, fast-cold bcs/ff/bcs/bcs/-40 C; 30-sample Monte Carlo at typical with 25 VCTRL settings per
sample; 30 wake-up samples). R+C: `make pex` then `tclsh scripts/spec_check.tcl --corners ci --dut rc --mc 30
--mc-npts 0 --mc-wake 4 --area build/layout/core/magic.log` (677 s on 8 cores; `make check`'s t_55 is the same with
2 wake-up samples).

| row | brief | limit | schematic, worst of CI corners + MC | R+C extraction, worst of CI corners + MC |
|-----|-------|-------|------------------------------|-------------------------------|
| gain_range | >= 40 dB | >= 40 dB | 59.3 dB (MC seed 21) | 57.9 dB (slow-hot) |
| g_max | >= 25 dB | >= 25 dB | 27.8 dB (slow-hot) | 28.3 dB (slow-hot) |
| lin_err | <= 1 dB | <= 1 dB | 0.52 dB (MC seed 10) | 0.51 dB (fast-cold) |
| bw_min | >= 1 GHz | >= 1 GHz | 1.413 GHz (slow-hot; first -3 dB crossing, peaking 0.00 dB) | 1.098 GHz (slow-hot; peaking 0.31 dB at VCTRL 1.2 V) |
| noise_in | <= 4 nV/rtHz | <= 4 nV/rtHz | 3.24 (slow-hot) | 3.40 (slow-hot) |
| s11 | <= -10 dB | <= -10 dB | -31.7 dB (fast-cold) | -19.5 dB (slow-hot) |
| vos_out | <= 10 mV | <= 10 mV | 3.39 mV (30-sample MC; mean+3 sigma 3.86) | 3.38 mV (30-sample MC; mean+3 sigma 5.24) |
| f_hpf | <= 1 MHz | <= 1 MHz | 0.75 MHz (fast-cold) | 0.85 MHz (fast-cold) |
| i_on | <= 8 mA | <= 8 mA | 5.34 mA (fast-cold) | 5.26 mA (fast-cold) |
| i_off | <= 1 uA | <= 1 uA | 0.017 uA (slow-hot) | 0.020 uA (slow-hot) |
| area | <= 0.05 mm2 | <= 0.05 mm2 | 0.04787 mm2 (265.13 x 180.56 um, layout bounding box) | same |
| t_gain | <= 2 us | <= 2 us | 1.25 us (slow-hot, min gain) | 1.4 us (slow-hot, min gain) |
| t_offset | <= 2 us | <= 2 us | 1.0 us (MC seed 18) | 1.1 us (MC seed 1) |
| vce_max | < 1.5 V | < 1.5 V | 1.38 V (HCS Q2, EN low, fast-cold) | 1.40 V |
| vbc_max | (ours) | <= 0.4 V | 0.33 V (linearizer QE, fast-cold) | 0.3706 V (linearizer QE, fast-cold, max gain; 0.4017 V with the HBT wiring before its via arrays, issue 13) |

`make check` (`CI=true .ci/run` on a clean clone with an empty HOME, pinned to 2 cores with `taskset -c 0,1` while
another clean clone ran on two others; 2026-12-17): 129 passed, 0 failed, about 1200 s (t_50 schematic 391 s, t_55 R+C
463 s, faults 73 s, views 155 s, CACE short 47 s); `UNMET` holds the 9 open items of `spec/brief_items.md`. The
second clone, in a folder with a longer path (previous commit), gave the same 126 results with the same figures and byte-identical
extraction netlists.

`make mc-long` (`spec_check.tcl --corners none --mc long --mc-wake long --partial`; 200 samples, 25 settings each,
20 wake-up samples; 1680 s on 4 cores, 2026-12-17): yield gain_range 200/200 (worst 52.5 dB, seed 108), lin_err
200/200 (worst 0.65 dB, seed 129), bw_min 200/200 (worst 1.634 GHz, seed 15, peaking 0.74 dB), g_max worst 28.8 dB, vos_out worst 5.62 mV (sigma 1.78 mV,
mean+3 sigma 5.37 mV), t_gain and t_offset worst 1.0 us; gain spread at VCTRL 1.8 V 15.7 dB.

Layout steps (clean builds, this machine, pinned to 2 cores at load about 7): `make -j2 blocks` 84 s; core `layout`
9.5 s, `drc` 45 s, `lvs` 8.7 s, `ringcheck` 1.3 s, `pex` 7 s (`layout/README.md`). Every DRC/LVS/area verdict
comes from `layout/signoff.tcl`: a runner that stopped without its reports fails, never counts as 0 markers. `make views-fit` 5 min (BENCH_JOBS 6), `make datasheet` about
6 min, `make report` 138 s on 8 cores.

Monte Carlo (schematic, 30 samples): gain range, linear-in-dB error and bandwidth pass in 30/30 samples; offset
sigma 1.21 mV; the gain at VCTRL 1.8 V spreads by 10.7 dB over the samples (a shift of the whole curve by up to
about +-60 mV of VCTRL: control pair, replica diodes, the linearizer's small PMOS mirror; no row limits the
absolute gain at a given control voltage).

### Simulator notes (they change run times or convergence, not figures)

* ngspice's OpenMP device evaluation defaults to two spin-waiting threads per process, which starved parallel runs
  on few cores (10-50 times slower); every control script sets `num_threads=1`.
* Magic's extresist counts every coupling capacitor twice (issue #550); `make pex` takes the copy off again
  (`layout/pex_probe.tcl -cdedup`) and merges resistors below 10 mohm (`-rmin 0.01`, above).
* A point whose operating point fails is retried inside the control scripts (source stepping, then more DC
  iterations); a point whose solution puts DC current through the DC-blocked source resistors is a stale Newton
  iterate and is rejected; a failed operating point of the AC analysis itself is retried the same way. A whole
  run that fails is rerun by the runner with source stepping, more iterations, then ngspice's default gmin
  (`scripts/lib/bench.tcl`); the retry is named beside the figure.

## Layout of the repository

```
spec/        the specification table (brief figure, our limit, unit, condition, bench, reason) and test conditions
design/      sizes.tcl: the one source of every circuit value (hand analysis, schematics and layout read it)
analysis/    hand analysis in Tcl: kit characterisation by ngspice, the paper's eqs. (1)-(11), noise, loop, VCE
xschem/      schematics and symbols (written by xschem/gen/*.tcl; values by tcleval from design/sizes.tcl)
bench/       ngspice control scripts of the benches (shared by the xschem test benches and the runners)
scripts/     Tcl: common library (kit checks, ngspice runner, spec reader, netlister), bench runners, checks
layout/      Magic Tcl layout scripts and the one KLayout script that places npn13G2 from SG13_dev
tests/       the test runner (tests/run.tcl), tests t_*.tcl, our inputs in cases/, foreign files in fixtures/
docs/        generated short reports (hand analysis, milestone notes, spec report)
```

`design/` is an addition to the suggested layout: the sizes must be readable by the hand analysis before any
schematic exists, and by the layout scripts, so they live in neither `analysis/` nor `xschem/`.

## Tools found on this machine

ngspice-45, xschem 3.4.7, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (and `$PYTHON_EXE`, the Python with the
klayout module for the kit's `run_drc.py`/`run_lvs.py`), OpenVAF-reloaded, tclsh 8.6.16, IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`. CACE comes from PyPI (`cace==2.13.0`, pinned in the Makefile) into `.venv/`.

Packages the brief names and what replaced them: none replaced so far; every tool the brief names is served.

## Conventions

* Benches use the kit's `.spiceinit`, copied beside each deck; corners are `hbt_* mos_* res_* cap_* T`.
* No ideal element in a block: ideal sources live only in benches.
* Limits live in `spec/vga_core_spec.md`; they were confirmed at milestone 1 and are fixed.

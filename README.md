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
analysis and the HCS cell check, the schematics against their generators, the layout sign-off (`t_40`: Magic
build and DRC, KLayout DRC full deck minus density/fill, KLayout LVS with device parameters, guard ring and
shields with failing variants, Magic C and R+C extraction), the schematic's specification check (`t_50`: every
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
| `make datasheet` / `make datasheet-full` / `make cace-short` | CACE (`cace/README.md`) |
| `make faults` | planted faults (`docs/faults.md`) |
| `make views` / `make views-fit` / `make views-check` | symbol, LEF, Verilog-A model (`views/README.md`) |
| `make clean` | remove `build/` |

`scripts/spec_check.tcl` options: `--corners typ|ci|slowhot|all|none`, `--benches "op ac_vctrl noise sparam
ac_hpf tran_wake"`, `--npts N` (short VCTRL sweep), `--mc N|ci|long`, `--mc-npts N` (0: offset only),
`--mc-wake N`, `--dut sch|c|rc|<netlist>` (run the benches on an extracted netlist in place of the schematic),
`--tag NAME` (own run folder), `--area <magic log>`, `--report`.

## Status (2026-12-16, end of session)

| issue | what | state |
|-------|------|-------|
| 2 | spec table, hand analysis, HCS cell check, limits confirmed (`docs/milestone-1.md`) | done |
| 3 | core schematics, benches, CI corners, spec check (`scripts/spec_check.tcl`) | every row passes at the three CI corners (schematic); `make corners` (405 corners) not yet run to the end |
| 4 | offset loop, fast-settle wake-up, Monte Carlo | offset, HPF corner, wake-up, disabled current pass at the corners and in MC; **the gain curve under mismatch fails** (below); `make mc-long` not run |
| 5 | CACE datasheet (`cace/`, `docs/vga_core_datasheet.md`) | every parameter live, schematic and R+C columns; regenerated this session, every row passes at typical |
| 6 | layout, DRC, LVS, ring/shield, extraction, post-layout check | DRC 0 / LVS match / ring pass; R+C extraction meets every row at the CI corners except t_gain at slow-hot (below) |
| 7 | planted faults (`docs/faults.md`) | 8 of 8 caught |
| 8 | LEF, Verilog-A model, symbol (`views/`) | done; model refitted to the current extraction (gain within 0.31 dB, t_gain 1.35/1.35 us) |

**Open, and failing in `make check` on purpose:** the 30-sample Monte Carlo of the schematic (typical corner,
25 VCTRL settings per sample) gives linear-in-dB error > 1 dB in 13 of 30 samples (worst 3.9 dB, seed 23),
gain range 36.6 dB in one sample (seed 23), and two samples with a setting that has no -3 dB point. The minimum
gain does not reach the nominal -29.7 dB under mismatch: it floors (seed 23: -7.1 dB from 1.2 to 1.45 V) or
passes through a notch (seed 5: -54 dB at 1.6 V, the residual changing sign), and the gain at mid control spreads
by 14 dB over the samples. Two trials on the schematic did not cure it (each 30 samples,
`spec_check.tcl --corners typ --benches ac_vctrl --mc 30`): twice the HCS units (n_q1/q2/q3 = 4/2/2) left
14/30 samples within 1 dB; four times wider RD (1 -> 4 um) gave 17/30 and gain range 30/30. The cancellation at
minimum gain therefore rests on something else than the HCS transistors and their degeneration alone
(the linearizer's control path is the next suspect: the mid-control spread is a shift of the whole curve). The
hand analysis's 2.4-sigma HCS residual (0.96 dB) underestimated this. Earlier sessions never saw it: their MC
runs skipped settings whose operating point failed and kept as few as 21 points; the benches now require every
setting of every sample (`bench/mc.ctl` retries a failed point with source stepping, then more iterations).

Measured this session (commands below are rerunnable; `make` sets `PDK_ROOT`/`PDK`):

| row | limit | schematic, CI corners + MC | R+C extraction, CI corners |
|-----|-------|-----------------------------|----------------------------|
| gain_range | >= 40 dB | 55.0 (slow-hot); MC 36.6 FAIL | 52.1 (slow-hot) |
| g_max | >= 25 dB | 26.4 (slow-hot) | 27.6 (slow-hot) |
| lin_err | <= 1 dB | 0.69 (slow-hot); MC 3.9 FAIL | 0.72 (fast-cold) |
| bw_min | >= 1 GHz | 1.35 (slow-hot); MC: 2 samples without a -3 dB point | 1.09 (slow-hot) |
| noise_in | <= 4 nV/rtHz | 3.60 (slow-hot) | 3.53 (slow-hot) |
| s11 | <= -10 dB | -31.3 (fast-cold) | -18.8 (slow-hot) |
| vos_out | <= 10 mV | 4.96 (30-sample MC, seed 28) | 4.64 (30-sample MC, CI `make check` t_55 / datasheet) |
| f_hpf | <= 1 MHz | 0.58 (fast-cold) | 0.60 (fast-cold) |
| i_on / i_off | <= 8 mA / <= 1 uA | 4.01 mA / 0.007 uA | 3.98 mA / 0.010 uA |
| t_gain / t_offset | <= 2 us | 1.7 / 1.7 us (slow-hot, min gain) | **2.6 us FAIL** (slow-hot, min gain) / 1.75 us |
| vce_max / vbc_max | < 1.5 / <= 0.4 V | 1.18 / 0.31 V | 1.19 / 0.35 V |

R+C: `tclsh scripts/spec_check.tcl --corners ci --dut rc --area build/layout/core/magic.log` (853 s on 6 cores).
**Also failing:** the R+C wake-up at slow-hot, minimum gain: the gain settles within 0.5 dB only after 2.6 us
(the run needed the retry with more DC iterations; not yet analysed: the extracted min-gain output is 0.36 mV, and
the fast-settle switch's offset step at its opening falls in the measured windows).
`make check` on 2 cores (`taskset -c 0,1`, `CI=true .ci/run`, other jobs on the other cores): 37.4 min.
| area | <= 0.05 mm2 | 0.04936 mm2 (275.95 x 178.86 um) | |

Schematic corners: `tclsh scripts/spec_check.tcl --corners ci` (59 s on 8 cores); MC: `... --corners ci --benches
ac_vctrl --mc 30`; R+C: `make pex` then `... --corners ci --dut rc --benches "op ac_vctrl sparam"`.

Simulator notes found this session (they changed run times, not figures): ngspice's OpenMP device evaluation
defaults to two spin-waiting threads per process, which starved parallel runs on few cores (10-50 times slower);
every control script now sets `num_threads=1`. Magic's extresist counts every coupling capacitor twice (issue
#550); `make pex` takes the copy off again (`layout/pex_probe.tcl -cdedup`).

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

ngspice-45, xschem 3.4.7, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (and `/opt/eda/bin/python` with the
klayout module for the kit's `run_drc.py`/`run_lvs.py`), OpenVAF-reloaded, tclsh 8.6.16, IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`. CACE comes from PyPI (`cace==2.13.0`, pinned in the Makefile) into `.venv/`.

Packages the brief names and what replaced them: none replaced so far; every tool the brief names is served.

## Conventions

* Benches use the kit's `.spiceinit`, copied beside each deck; corners are `hbt_* mos_* res_* cap_* T`.
* No ideal element in a block: ideal sources live only in benches.
* Limits live in `spec/vga_core_spec.md`; they were confirmed at milestone 1 and are fixed.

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

## Status (2026-12-16)

| issue | what | state |
|-------|------|-------|
| 2 | spec table, hand analysis, HCS cell check, limits confirmed (`docs/milestone-1.md`) | done |
| 3 | core schematics, benches, CI corners, spec check (`scripts/spec_check.tcl`) | done at the CI corners; `make corners` (405 corners) not yet run to the end |
| 4 | offset loop, fast-settle wake-up, Monte Carlo | schematic meets every row at the CI corners and in MC |
| 5 | CACE datasheet (`cace/`, `docs/vga_core_datasheet.md`) | every parameter live, schematic and R+C columns |
| 6 | layout, DRC, LVS, ring/shield, extraction, post-layout check | DRC 0 / LVS match / ring pass; post-layout bandwidth and S11 open (see below) |
| 7 | planted faults (`docs/faults.md`) | 8 of 8 caught |
| 8 | LEF, Verilog-A model, symbol (`views/`) | done; model refit needed after each layout change (`make views-fit`) |

Open: after R+C extraction the bandwidth (about 0.8 GHz at typical) and S11 (-8.3 dB: via-cut resistance in series
with the 50 ohm termination) miss their rows; the schematic and the C-only extraction meet S11. `make check`
reports these rows as FAIL, by design, until the layout is fixed.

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

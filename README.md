# thistle-gain: wideband linear-in-dB VGA core on IHP SG13G2

A Cherry-Hooper gain core with a hybrid current-steering (HCS) cell between its transadmittance (TAS) and
transimpedance (TIS) stages, curvature-linearized control for gain linear in dB, and a DC-offset loop with a
fast-settle switch, on one 3.3 V supply of the open IHP SG13G2 SiGe BiCMOS process. The customer's brief is
`../shared/brief/vga-brief.md`; the reference design is Sun & Yan (`../shared/refs/000_*.txt`).

## Two commands

```
make          # the main job: hand analysis, HCS cell check (then: core characterisation and datasheet)
make check    # every test; ends with "N passed, N failed" and a non-zero exit on any failure
```

Both install what they need on first use (PyPI packages into the git-ignored `.venv/`) and set `PDK_ROOT`
(default `/opt/pdk`) and `PDK=ihp-sg13g2` themselves. Everything generated goes to `build/` (git-ignored).
A missing kit is one line: `error: kit not found: ...`.

Other targets: `make analysis` (hand analysis only), `make hcs-check`, `make schematics` (rewrite the xschem
files from their generators), `make clean`.

## Status

| milestone | what | state |
|-----------|------|-------|
| 1 | spec table, hand analysis, HCS cell check, limits confirmed (`docs/milestone-1.md`) | done |
| 2 | core schematics, benches, corners, spec report | in progress |
| 3 | offset loop, wake-up, Monte Carlo | open |
| 4 | CACE datasheet | open |
| 5 | layout, DRC, LVS, extraction | open (flow infrastructure under `layout/`) |
| 6 | planted faults, hand-over views | open |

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

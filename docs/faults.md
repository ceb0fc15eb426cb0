# Planted faults (issue 7)

`make faults` (`scripts/faults.mk` → `scripts/faults.tcl`; run by `make check` through `tests/t_70_faults.tcl`).
Every case is a copy of the project's files (`git ls-files -co --exclude-standard`) under
`build/faults/<case>/src`; the fault is planted in the copy only and the project's own check runs in a copy of it
per job (see Jobs below; the
`layout/layout.mk` targets with `-o <gds>` so that make never redraws an edited GDS, or `scripts/spec_check.tcl
--corners typ` with one bench). The unmutated copy `clean` goes through every check in the same run and must
pass. The core is drawn once (`clean`); the GDS faults start from that GDS; f3 and f8 change a layout script and
redraw the core in their copy (Magic, about 10 s). One table line per fault; the run fails unless every fault is
caught **for the stated reason** (a crash or a failure of another kind counts as not caught).

| fault | what is planted | check | caught only if |
|---|---|---|---|
| f1_cint_tenth | CINT (`cint`, osloop integrator cap_cmim) to a tenth: lines appended to the copy's `design/sizes.tcl` | `spec_check --benches ac_hpf` | row f_hpf FAIL with a number above the limit (1 MHz) |
| f2_rf_half | TIS feedback rppd RF to half its value (width doubled, length for R/2: at 1 um width half the value would be shorter than 0.5 um) | `spec_check --corners slowhot --benches ac_vctrl --npts 13` | row g_max FAIL with a number below 25 dB (the gain range is printed beside it) |
| f3_en_gate_open | gate of MIN (EN inverter NMOS, bias) not registered with the router: one line of the copy's `layout/blk.tcl`; core redrawn | `make lvs` | "Netlists don't match" and, in the extracted netlist, exactly one MOS gate fewer on `en` (bias 3 → 2) |
| f4_hbt_spacing | in the core GDS, the second npn13G2 unit of the HCS array moved 2 um onto its abutting neighbour (emitter windows 6.7 → 4.7 um) | `make drc` | a marker of a pSD/npn category inside the moved unit (pSD.b: the neighbour's pSD ring 0.2 um from the unit's TRANS opening) |
| f5_sch_missized | the input termination RTP/RTN drawn w=4 um, the copy's `xschem/tas.sch` says w=3 um (schematic only; LVS reference re-netlisted) | `make lvs` | mismatch with device pairs matched by topology but different parameters (status W in the lvsdb cross reference) |
| f6_short_vctrl | in the core GDS, a 0.4 um Metal4 bridge from the vctrl pin track to the nearest Metal4 (its VSS shield) | `make lvs` | mismatch and a layout net `VSS\|vctrl` |
| f7_open_outp | in the core GDS, a 0.6 um gap across the outp pin track, 3 um inside the pin | `make lvs` | mismatch and the outp pin reaching no block pin any more |
| f8_ring_removed | p+ tap and contacts of every guard ring dropped (`tg::guard_ring` in the copy's `layout/lib.tcl`; the Metal1 bus stays, Magic DRC still 0) | `make ringcheck` | `RINGCHECK ring FAIL` (the shields still pass) |
| f9_emit_cut05 | in the core GDS, the same HCS unit as f4 moved 0.5 um onto its neighbour (emitter windows 6.7 → 6.2 um; kit DRC and LVS clean) | `make emitcheck` (the edited GDS also through `make drc`, reported beside) | `EMITCHECK hcs FAIL` naming the moved unit with the pitch the edit made: `Q1P_r0c1` column pitch 6.200 um found vs 6.700 designed |
| f10_emit_cut10 | as f9, moved 1.0 um (5.7 um; kit DRC clean) | `make emitcheck` | as f9, 5.700 um found vs 6.700 designed |
| f11_rfold_sch | lin's RVT (10 folded segments of 10.065 um in the layout) 50 um long in the copy's `xschem/lin.sch` only (was `tcleval($::sz(rvt_l))` = 103.115 um); LVS reference re-netlisted, the layout the clean one | `make lvs` | mismatch, and the only device pairs matched with different parameters (lvsdb status W) are RVT's series-merged segments in lin: `LIN RVT_S9 w=0.5 l=47.55` (10 x 4.755 um from the schematic, layout 10 x 10.065 um) |
| f12_block_ring | tis's own guard ring without its p+ tap and contacts (Metal1 bus kept; the core ring around it stays): a flag set around tis's `tg::guard_ring` in the copy's `layout/run_core.tcl`, tested in `layout/lib.tcl`; core redrawn | `make ringcheck` | the check of cell tis fails on its ring (`[tis] RINGCHECK ring FAIL: guard ring missing`), and it is the only cell failing: the core-level check (the old one) still passes |
| f13_thin_shield | in the core cell (Magic's `vga_core.mag`, from which the GDS is written), the Metal4 VSS track beside the vctrl pin track (0.3 um away, 0.8 um wide) narrowed to 0.2 um, next to the track, over 5 um from 2 um inside the pin (DRC-legal; the old rule passed it) | `make ringcheck` | the only failing line is the core's vctrl shield on Metal4, on the edited side: "shield thinner than 0.300 um over 5.000 um (0.200 um wide)" |
| f14_shield_gap | the same VSS track cut over 1 um (from 2 um inside the pin) | `make ringcheck` | the only failing line is the core's vctrl shield on Metal4, edited side: "grounded shield missing over" at least 1.000 um |


## Last run: which check caught each fault, and the figure

`tclsh scripts/faults.tcl` (FAULT_JOBS=2, `taskset -c 0,1`, 2026-12-17, issue 13 design with the low-resistance HBT wiring; 107 s):

```
fault            check            caught  figure / message
f1_cint_tenth    spec f_hpf       yes     f_hpf FAIL 1.19 MHz > 1 MHz (clean 0.548 MHz; CINT 6 -> 0.6 pF)
f2_rf_half       spec g_max       yes     g_max FAIL 24.60 dB < 25.00 dB (clean 27.76 dB; RF 350.4 -> 175 ohm); gain_range PASS 60.07 dB
f3_en_gate_open  LVS              yes     LVS mismatch; MOS gates on en in bias 3 -> 2 (one enable gate floating)
f4_hbt_spacing   KLayout DRC      yes     KLayout DRC 3 marker(s): M1.b x2, pSD.b x1; pSD.b x1 at the moved unit (emitters 6.70 -> 4.70 um apart)
f5_sch_missized  LVS property     yes     LVS mismatch on a property: 2 device pair(s) matched with different parameters in tas
f6_short_vctrl   LVS              yes     LVS mismatch; layout net 'VSS|vctrl' (vctrl shorted)
f7_open_outp     LVS              yes     LVS mismatch; pin outp reaches 0 of 2 block pins (cut off)
f8_ring_removed  ring check       yes     ring check FAIL: guard ring open or not enclosing: 535 device shape(s) reachable from outside; shields still PASS
f9_emit_cut05    emitter check    yes     EMITCHECK hcs FAIL: unit Q1P_r0c1 pitch to QDr0c0 6.200 um found vs 6.700 designed; kit DRC of the same GDS: 0 markers
f10_emit_cut10   emitter check    yes     EMITCHECK hcs FAIL: unit Q1P_r0c1 pitch to QDr0c0 5.700 um found vs 6.700 designed
f11_rfold_sch    LVS property     yes     LVS mismatch on a property: LIN RVT_S9 w=0.5 l=47.55 ps=0 b=0 m=1
f12_block_ring   ring check       yes     ring check of tis FAIL: guard ring missing: no p+ tap contact on the ring net (the core-level check alone: PASS)
f13_thin_shield  shield check     yes     vctrl Metal4 hi-side shield 0.200 um < 0.300 um over 5.000 um (edit: 0.800 -> 0.200 um over 5.0 um)
f14_shield_gap   shield check     yes     vctrl Metal4 hi-side shield missing over 1.000 um (edit: cut over 1.0 um)
clean            all above        pass    layout Magic DRC 0, 0.04787 mm2; KLayout DRC 0 markers; LVS match; ring/shield PASS (7 cells); emitter check PASS (5 arrays); f_hpf 0.548 MHz PASS; gain_range 60.01 dB PASS, g_max 27.76 dB PASS
faults: 14 of 14 caught; clean design passes; jobs isolated: yes (17 shared read-only trees unchanged); wall time 107 s (2 jobs)
```

Notes

* **f2 and the gain range.** Halving RF lowers the gain by the same few dB at every VCTRL setting, so max minus
  min stays where it was (60.07 dB with the fault against 60.01 dB clean, slow-hot): the brief's "breaks the gain
  range" cannot show in a ratio. The spec table therefore gained a row of ours, `g_max` (maximum gain >= 25 dB at
  every corner, reason in `spec/vga_core_spec.md`); no brief limit changed. The gain rows are held at the slow-hot
  corner, where the maximum gain is lowest (27.76 dB clean, 24.60 dB with RF halved; `make faults` of this design).
* f1: the corner rises from 0.549 to 1.19 MHz (typical), not tenfold; it fails the 1 MHz limit by 19 %. A retuned
  offset loop with a much lower clean corner could let a tenth of CINT pass.
* There is no emitter-to-emitter rule in the kit deck. Abutting units whose pSD rings overlap are clean up to
  about 1.8 um of overlap. The rule that fires is pSD.b, the same rule as the test cell's `tightpitch` fault.
* **f9, f10 and the emitter check** (issue 13). Since the kit deck cannot see a cut below about 1.8 um, `make
  emitcheck` (`layout/check_emit.tcl` on `layout/gds_dump.py`'s dump of the GDS) holds every matched npn13G2
  array (hcs, tas, tis, lin's grid, bias's QXP/QXN) to its designed emitter pitch and device centroids, designed
  from `design/sizes.tcl` through the procs that place the units (`hcs_plan`, `tas_plan`, `tis_plan`, `lin_opts`,
  `bias_opts`, `blk::cc_array`, `blk::hbt_px`/`_fy`), with a tolerance of half the 5 nm drawing grid (0.0025 um).
  f9's edited GDS goes through the kit DRC in the same run (job `f9_emit_cut05.drc`, a copy of the emit job's
  tree): 0 markers, i.e. the emitter check is what catches it. f4 (2 um) is unchanged and still fails the kit DRC
  (pSD.b); the emitter check would catch it too. The clean core passes the emitter check in every run
  (`clean.emit`).
* The input HBT's emitter length cannot be the f5 device: the kit's npn13G2 symbol writes `le=900e-9`
  into the LVS netlist whatever the instance says (`lvs_format`), and npn13G2 allows only le = 0.9 um
  (npn13G2.a). So the LVS reference never shows an HBT le change.
* The kit's PCell library writes fixed names into `$TMPDIR` (`/tmp/<module>_pre.py`). Two KLayout processes
  that load it at once (two HBT cell builds) break each other. Each fault job has its own `TMPDIR`.
* **Jobs.** A job `<case>.<kind>` (e.g. `clean.drc`) runs in its own tree `build/faults/<case>/<kind>/src`, a copy
  the job makes when it starts (of its prerequisite's tree in the same case, e.g. the built `clean/layout/src`, else
  of the planted `<case>/src`), with its own `TMPDIR` and `HOME` beside it (`HOME`: every xschem run writes
  `~/.xschem/recent_files`). No two jobs write one path (checked once with `strace -f` on every job); the trees
  that jobs copy or read are checked unchanged after the last job (file list, size, time stamp), else the run fails
  ("jobs isolated: NO"). The runner is event-driven (each job a pipe read by `fileevent`; `vwait` until one ends;
  one loop turn per job) with `FAULT_JOBS` jobs at a time; no time limit anywhere.

Wall time (this machine, FAULT_JOBS=2, 10 faults + clean, issue 13): 94 s pinned to 2 cores (the third KLayout DRC run, f9, beside the other two). 8 faults + clean: 116–175 s; 305 s pinned to 2 cores with other runs on the remaining six; 80–103 s
pinned to 2 cores with the per-job trees (2026-12-17). It is set by the two KLayout DRC runs of the
core (clean and f4, about 60 s each when they run together). Logs: `build/faults/<case>/<step>.log`, each job's
output `build/faults/<case>/<kind>/job.out`; the KLayout logs and databases are under
`build/faults/<case>/<kind>/src/build/layout/core/` (`<kind>`: drc, lvs, ring, layout).

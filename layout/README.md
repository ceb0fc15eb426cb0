# layout/ — layout flow for the thistle-gain VGA core (IHP SG13G2)

Layouts are Magic Tcl scripts; KLayout Python is used only to place the
npn13G2 PCell (`hbt_pcell.py`).  Everything generated goes to `$(BUILD)`
(default `build/`, git-ignored): no GDS, `.ext`, extracted netlists or DRC/LVS
databases are committed.  Every size comes from `design/sizes.tcl` (`::sz`);
lin and osloop (and the core's instance list) are read from their xschem
generators at every build.

## The gain core (vga_core)

    make -f Makefile -f layout/layout.mk -j4 blocks    # per block: layout, KLayout DRC, LVS, ring/shield
    make -f Makefile -f layout/layout.mk layout drc lvs pex ringcheck lef layout-png pex-op

(The top Makefile does not include `layout/layout.mk` yet; it sets `PDK` and
`PDK_ROOT`, which every rule needs — the login shell exports another kit's name in `PDK`.)

| target | what it does | output (under `build/layout/`) |
|---|---|---|
| `layout-<b>` `drc-<b>` `lvs-<b>` `ring-<b>` `block-<b>` | one block `<b>` = `hcs tas tis bias lin osloop`: Magic build (two passes, see below) + Magic DRC 0; KLayout DRC (no density, antenna on) 0 markers; KLayout LVS deep vs xschem's LVS netlist (with device parameters); guard ring / shield check. The pin side comes from the core floorplan (`core::pinside`) | `<b>/<b>.gds` |
| `blocks` | `block-<b>` for all six | |
| `layout` | all blocks + assembly in one Magic session, Magic DRC 0, bounding box printed in um2 and mm2 | `core/vga_core.gds` |
| `drc` | KLayout DRC of the core (full deck minus density/fill, antenna on) | `core/drc/` |
| `lvs` | KLayout LVS deep, hierarchical (6 blocks + top), device parameters | `core/lvs/` |
| `pex` | Magic C-only (hierarchical) and R+C (flat, extresist) netlists, each a drop-in `.subckt vga_core inp inn vctrl en outp outn VDD VSS`; the R+C one with extresist's doubled coupling capacitance taken off (`-cdedup`) and its resistors below 10 mohm merged into their nodes (`-rmin 0.01`: about 400 via/strap segments that made the fast-cold operating point fail gmin and source stepping; same node voltages, 6.5 s instead of a failure after 230 s) | `core/vga_core_pex_c.spice`, `core/vga_core_pex_rc.spice` |
| `pex-op` | ngspice DC operating point (typ, 27 C, VDD 3.3, EN 3.3, VCTRL 1.5 V, inputs open) of xschem's simulation netlist, the C-only and the R+C netlist: one `PEXOP` line each | `core/op/` |
| `ringcheck` | core guard ring closed around every device; vctrl, en, v1, v2 shielded by grounded metal (width, gap, coverage: "Shields"); then the same check on every block cell of the core on its own (its own ring and control nets) | `core/ringcheck_<cell>/` |
| `lef` | Magic LEF abstract, 8 pins | `core/vga_core.lef` |
| `emitcheck` | every matched npn13G2 array (hcs 2:1:1, tas pair, tis pair + followers, lin grid, bias QXP/QXN) at its designed emitter pitch and device centroids, found in the GDS (`gds_dump.py`, KLayout) against the design from `design/sizes.tcl` and the block plans (`check_emit.tcl`); tolerance 0.0025 um | `core/emit.dump` |
| `outlinecheck` | the area row (`CORE-AREA` of `magic.log`), the LEFs (`make lef`'s and `views/vga_core.lef`) and the GDS bounding box over every layer agree within 0.005 um (`check_outline.tcl`) | `core/outline.dump` |
| `layout-png` | picture of the core (klayout -zz, kit layer colours) — the one generated file that is committed | `docs/vga_core_layout.png` (202 kB) |

### Results

Design sources with the HCS common-mode return (issue 7, below: hcs
without RD, node x; bias return mirror MXD/MXO/MXND/MXNP/MXNN, RXD/RXP/RXN,
cascodes QXP/QXN; lin QCL, MPB 26 um, MPBT; n_q1/n_q2/n_q3/n_qx =
2/1/1/2) and the osloop fast transconductor (`db5fad1`, below), layout
after issue 7 with the cap-column fix.  Clean build, this machine (8 cores
shared with other benches, load 1.5-2.5):

| block | size (um) | area (um2) | Magic DRC | KLayout DRC | KLayout LVS | ring / shields | layout / DRC / LVS time |
|---|---|---|---|---|---|---|---|
| hcs    | 79.4 x 15.4  | 1 223 | 0 | 0 | match | pass (v1, v2) | 0.7 / 20 / 5 s |
| tas    | 45.8 x 22.8  | 1 044 | 0 | 0 | match | pass | 0.5 / 13 / 3 s |
| tis    | 62.8 x 34.7  | 2 180 | 0 | 0 | match | pass | 0.5 / 13 / 3 s |
| bias   | 164.5 x 62.5 | 10 285 | 0 | 0 | match | pass (en) | 3.2 / 30 / 6 s |
| lin    | 158.0 x 60.7 | 9 584 | 0 | 0 | match | pass (vctrl, v1, v2) | 3.0 / 29 / 6 s |
| osloop | 105.9 x 83.8 | 8 881 | 0 | 0 | match | pass | 2.6 / 27 / 5 s |
| **vga_core** | **265.1 x 180.6** | **47 872 = 0.0479 mm2** | 0 | 0 | match (hier.) | pass (vctrl, en, v1, v2) | 6.5 / 47 / 7.5 s |

Wall times with the verdicts of `signoff.tcl` (clean `build/`, `taskset -c 4,5`,
load about 7, 2026-12-17): `taskset -c 4,5 make layout drc lvs ringcheck` 69 s
(`layout` 9.5 s with tech and HBT, `drc` 45.0 s, `lvs` 8.7 s, `ringcheck`
1.3 s); `make -j2 blocks` 84 s; `make layout-all` 74 s; `tclsh tests/run.tcl
'gate_signoff_*'` (17 tests, synthetic runs) 0.05 s; `'layout_*'` (6 tests,
layout built) 68 s; `views_lef` 0.5 s (9.4 s with the core layout rebuilt).

Earlier wall times (clean, machine shared, load 1.5-2.5): `make -j2 blocks` 95 s;
core `layout` 6.5 s, `drc` 47 s, `lvs` 7.5 s, `pex` 7 s (C 2.4 s, R+C
4.7 s), `ringcheck` 1 s: `make layout drc lvs ringcheck pex` 70 s (90 s at
load 6); `tclsh tests/run.tcl 'layout_*'` (6 tests, layout already built,
load 6) 89 s; `tclsh scripts/faults.tcl -only f3,f4,f6,f7,f8` 122 s (2 jobs).
(Before the fast transconductor, `cb21ae2`: 273.0 x 178.8 um = 0.0488 mm2,
osloop 113.8 x 83.2 um, `make -j2 blocks` 131 s at load 4-7.  Before issue
7: 276.0 x 178.9 um = 0.0494 mm2, `make -j2 blocks` 123 s.)

### Issue 13: emitter pitch check, outline as the GDS says it

**Emitter pitch.** The kit's DRC deck has no emitter-to-emitter rule: an HCS unit moved 0.5 or 1.0 um onto its
neighbour is DRC clean (0.5 um also LVS clean); pSD.b fires from about 1.8 um (fault f4 moves 2 um).
`make emitcheck` (1.7 s) dumps the core GDS with KLayout (`gds_dump.py`: emitter windows EmWind 33/0 per block
instance, bounding box, layers) and `check_emit.tcl` (Tcl) compares, per array:

* **designed** (never read back): the arrays as the block scripts draw them, through the same procs:
  `hcs_plan`, `tas_plan`, `tis_plan` (split out of `build_hcs/tas/tis`, the layout unchanged: GDS XOR empty),
  `lin_opts`/`bias_opts` (blk::auto's grid and explicit rows) with `blk::cc_array`, `blk::sym_row`, `blk::hbt_px`
  (6.7 um) and `blk::_fy` at `blk::hbt_py` (lin's row pitch -7.11 um), unit counts from `design/sizes.tcl` and the
  generators; each row with its end dummies;
* **found**: the emitter windows of the block, grouped into rows by y and ordered by x (they carry no names:
  units are paired with the design by position);
* **pitch**: the vector between every two neighbouring emitter centres (same row, next column; in lin's grid also
  same column, next row) against the designed vector; **centroid**: each device's mean emitter position from the
  array centre against the designed offset (0 for the common-centroid devices); the array's own position is the
  median of its units' displacements, so one moved unit moves only its device's centroid; **units**: the count
  per block and per row.
* **tolerance 0.0025 um** on each component, half the 5 nm grid every unit is drawn on: the found vectors are the
  designed ones exactly (float rounding aside), every move that can be drawn fails; the kit's mismatch model
  knows the emitter area only, so no budget would justify a larger figure.

Clean core (designed = found, centroid errors 0.0000 um):

| array | units | column pitch | row pitch | devices (designed centroid offset from the array centre, um) |
|---|---|---|---|---|
| hcs (HCS 2:1:1) | 10 (2 dummies) | 6.700 / 6.700 | - | Q1P, Q1N 0 (common centroid); Q2P -10.05, Q2N -3.35, Q3N +3.35, Q3P +10.05 (each Q2+Q3 side: 0) |
| tas (input pair) | 6 (2) | 6.700 / 6.700 | - | QTP, QTN 0 |
| tis (pair + followers) | 8 (2) | 6.700 / 6.700 | - | QSP, QSN 0; QFP -16.75, QFN +16.75 |
| bias (QXP/QXN, interleaved) | 6 (2) | 6.700 / 6.700 | - | QXP -3.35, QXN +3.35 |
| lin (grid, 2 rows) | 22 (4) | 6.700 / 6.700 | -7.110 / -7.110 | QPB (8) 0, 0; QPA 0, -3.555; QPG 0, +3.555; the rest mirrored about QPA's column |

Gates (`tests/t_40_layout.tcl`, synthetic positions on the analysis): a unit of hcs and of lin's grid moved
0.002 um each way passes, 0.003 um fails naming the array, the unit and the pitch found vs designed; a centroid
0.002/0.003 um off; a row stretched 0.002 um per pitch (every pitch passes, the outer devices' centroids fail); a
missing window; bad dumps (one-line error). Planted faults f9 (0.5 um) and f10 (1.0 um): `docs/faults.md`.

**Outline.** The core ring's p+ tap got pSD 0.03 um beyond it from the kit's GDS output (Magic cifout `bloat-or
allpactivetap * 30`), so the GDS bounding box was 265.19 x 179.42 um against the area row and LEF 265.13 x
179.36. The core ring is now drawn 0.03 um inside the outline (`core::psd_margin`, ring width 0.57 um, inner edge
unchanged at 0.6 um): the pSD ends on the outline and the GDS bounding box over every layer is 0 0 265.130
179.360. Magic's bounding box of its own paint is then smaller (the ring's tap is its only paint on the top and
bottom edges), so the build stores the outline as the cell's `FIXED_BBOX` and both LEF writers take it
(`extract.tcl`, `views/lef.tcl`); `CORE-AREA` is printed to 1 nm. `make outlinecheck` compares the three within
0.005 um (one Magic database unit); the gate test has each of them 0.005 um off (passes) and 0.01 um off either
way (fails). KLayout DRC 0, LVS match, ring/shields pass on the changed core; `views/vga_core.lef`: SIZE
unchanged, the VSS pin band 0.03 um in.

### Issue 13: LVS reference from the schematic, ring per block, shields with a width

**LVS reference from the schematic.** The fold plan of a long rppd (segment count and length) is one proc in
`design/sizes.tcl`, `::sz::rfold` (count from the longest segment the block allows; length `::sz::rfold_len`: n
segments, each with its own two heads, within 0.1 % of the single device, 5 nm grid).  The layout draws with it
(`blk::rsegs` calls it) and writes only the COUNT to `<cell>.series` (`<cell> <res> <n>`; the count is a layout
choice: it follows the block's `lseg` or the MOS row height).  `xs2lvs.tcl` takes the length of each reference
segment from the schematic card's own w and l through `::sz::rfold_len`, never from the layout; the kit's LVS
merges series segments on both sides (lengths summed, `SERIES_RES` on, the deck as shipped), so the layout's total
drawn length is compared with what the schematic asks for.  RVT 103.115 -> 50 um in `xschem/lin.sch` alone: the
reference gets 10 x 4.755 um, the layout has 10 x 10.065 um: LVS mismatch, one device pair with a parameter
difference, `LIN RVT_S9 w=0.5 l=47.55` (fault f11).  An old 4-field `.series` line, or a count the schematic's
length cannot be folded into within 0.1 %, is a one-line error (`tests/t_36_layout_rules.tcl`).

**Ring per block.** `make ringcheck` runs the ring/shield check on the core and then on each block cell of the
core as built (hcs tas tis bias lin osloop, each flattened on its own, so the core ring around a block does not
stand in for the block's own ring); `RINGCHECK-ALL 7 of 7 cells pass`.  Fault f12 removes tis's own p+ tap and
contacts in the core build: `[tis] RINGCHECK ring FAIL`, while the core-level check alone still passes.

**Shields.** The rule (`check_ring_shield.tcl`, `rc::minlen`, `rc::maxgap`, `rc::minwidth`; fixed in the
script, no environment override):

| | |
|---|---|
| nets shielded | the control nets: core vctrl, en, v1, v2; hcs v1, v2; bias en; lin vctrl, v1, v2 (`CORE_CTRL`, `LAY_CTRL_<b>`) |
| layers | every straight run of such a net on Metal2, Metal3, Metal4, Metal5 or TopMetal1 (with its vias), length >= 2 um and >= 3 x its width; the shield on the SAME layer as the run, on both sides |
| shield | metal of the ring net (VSS, by connectivity), its near edge more than 0 and at most 1 um from the run's edge, minimum width 0.3 um across the run (the union of touching VSS shapes; 0.3 um is the router's narrowest VSS metal beside a control line, its Metal3 shield column, and 1.5 x the kit's 0.2 um Metal2-Metal5 minimum width) |
| coverage | 100 % of every checked run, at most 1 um gap and at least 0.3 um width everywhere along it |
| not checked | runs within 0.7 um of a MOS active area along their whole length (the device's own drain metal), counted and printed |

The clean core: every shield within 1 um, narrowest 0.300 um (the Metal3 shield columns).  Faults f13 (the Metal4
VSS track beside the vctrl pin track narrowed from 0.8 to 0.2 um over 5 um: DRC-legal, and the old rule passed it)
and f14 (that track cut over 1 um) are caught on the core; the gates (0.300 passes, 0.295 fails; gap 1.000/1.005;
a shield 0.005 um short; another layer; two touching 0.15 um strips count as 0.3 um) are in
`tests/t_36_layout_rules.tcl`.  The check reads Magic's cells of the build (the GDS is written from them in the
same run; Magic's GDS reader does not give back the tap-contact types that the ring check needs).

### osloop with the fast transconductor (`db5fad1`)

Design change: the fast-settle units of the precise amplifier (MFT, MEB,
MPF1/2, MSF1/2) are gone; a separate fast transconductor is switched into
the integrator for the one-shot window: MFF1/MFF2 (hv NMOS 10/2 um pair),
MFTS (switch 4/0.5), MFTB (tail 4/1), MFD/MFO (PMOS 10/2 mirror), MFX
(PMOS switch 2/0.5, fo -> vint); COS 1.6 -> 1.2 pF (28.3 um square).
osloop is `blk::auto`, so it picked the devices up, but it came out with
12 Magic DRC errors (TM1.b, TopMetal1 spacing 1.64 um).

**Cause** (`auto.tcl`, not the new devices): the cap columns `{CINT} {CLP
COS}` were laid side by side with only the free width between them, and
the CINT top-plate strap and its via stack (TopMetal1) end 1.2 um before
the next column's MIM contact.  The old osloop passed only because its
first routing pass failed (`BLOCK-RETRY ... no free column for enb`) and
the retry made the block 4 um wider, which landed between the columns; the
new device set (28 % less MOS row width) routes at the first try, the caps
(100.9 um) set the width and the columns abutted.  Fix: `blk::auto` keeps
at least 0.5 um between cap columns (1.7 um TopMetal1 spacing); only osloop
has caps.

Result: MOS rows NMOS `MEA1 MEA2 | MFF1 MFF2 | MFTS MFTB | MIJ1 MIJ2 | MRS
...` and PMOS `MFLP MFLN | MPE1 MPE2 | MFD MFO | MFX MOSC ...` (generator
order: each pair side by side, same orientation and finger count, as MEA
and MPE before), channel 14.4 um (fd, fo, fts, ftb added), W = cap columns
101.4 um: 105.9 x 83.8 um (was 113.8 x 83.2).  The core is 7.9 um narrower
and 0.6 um taller: 265.1 x 179.4 um = 0.0476 mm2 (was 0.0488).  The
extraction figures in the issue 6/7 sections below were not re-measured on
this layout.

Folded resistors (series segments of equal length, value of the segments
within 0.1 % of the schematic's single device, kit formula; `xs2lvs.tcl`
splits the reference card the same way, see below):

| block | resistor | w (um) | schematic l (um) | segments x l (um) | value error |
|---|---|---|---|---|---|
| osloop | RLPP, RLPN | 0.5 | 97.035 | 6 x 15.945 | -0.003 % |
| osloop | RI1, RI2 | 0.5 | 3.620 | 2 x 1.675 | +0.063 % |
| lin | RVT | 0.5 | 103.115 | 10 x 10.065 | -0.012 % |
| lin | RVB | 0.5 | 97.035 | 8 x 11.890 | -0.008 % |
| lin | RE1, RE2 | 0.5 | 7.510 | 2 x 3.620 | +0.032 % |
| lin | RP | 1.0 | 3.890 | 2 x 1.810 | +0.020 % |
| lin | RA / RK / RS | 0.5 | 8.775 / 4.980 / 9.460 | 2 x 4.250 / 2.355 / 4.595 | -0.028 / +0.047 / +0.025 % |
| bias | RREF | 0.5 | 91.195 | 6 x 14.970 | -0.014 % |
| bias | RXD | 2.0 | 5.900 | 2 x 2.815 (= two RXP/RXN units) | +0.001 % |

(counts are even so that both ends face the routing channel, except where
no even count meets 0.1 %: bias RXP/RXN (400 ohm, w 2 um, 0.65 ohm per 5 nm
of l) are single devices, their ground (far) heads strapped onto the guard
ring in Metal1; tas RT, tis R1/R2/RF are single devices).

### Issue 7: layout of the HCS common-mode return

Design change (commit `1f02020`): hcs lost RD2/RD3 (no e2/e3 nets), every
Q2/Q3 collector goes to the new pin x; bias gained the return mirror (MXD
8 x 20/0.5 um, MXO, MXB, MXND + RXD, MXNP/MXNN + RXP/RXN) and the NPN
cascodes QXP/QXN (2 + 2 units, collectors v2p/v2n, bases ps1); lin lost RR
and gained QCL, MPB is one 26 um PMOS, MPBT new.

**The old floorplan did not fit.**  bias (the top band's tallest block)
grows by about 70 um of row width (new MOS, 4 HBTs with 2 dummies, three
resistors) while the top band had 25 um to spare; an HBT shelf on bias's far
side would have cost 8 um of core height (0.0516 mm2).  What was done:

1. **Floorplan** (`vga_core.tcl`): hcs (15.4 um tall without its resistor
   row) sits on lin at the left end of the bottom band, right under tas:
   bottom band {hcs lin} osloop, top band {tas tis} bias.  cp/cn and the HCS
   outputs cross the channel straight up; lin's pins rise right of hcs
   (`pinxmin` 81.5 um, checked by the assembly); the bottom band stays as
   tall as osloop (83.2 > 15.4 + 59.0 um); bias gets the rest of the top
   band (164.5 of 210 um).  The input tracks are shorter (tas at the left
   end); the output tracks longer (tis at x 50-62 instead of 126).
2. **hcs** (pins on the top edge): one row `a b c e e c b a` (Q1P, Q1N,
   Q2P+Q3P, Q2N+Q3N: Q2 and Q3 of a side have the same connections now)
   with end dummies, common centroid; bases and emitters (inp/inn, v1/v2)
   in ch0 under the row, collectors (outp, outn, x) in c0 above; pins outp
   x outn straight up from c0 at the right end (towards tis), x between
   them; the inp/inn pin columns rise left of the array (towards tas), the
   shielded v1/v2 columns right of it (towards lin): no input-side track or
   column meets an output track.  79.4 x 15.4 um (was 73.4 x 22.8).
3. **bias**: two explicit rows.  Next to the channel: MXD MXO MV2P |
   QXP QXN QXP QXN (one segment at the channel edge of the row, a dummy at
   each end) | MV2N MPR MPU MSR MIP | MIN MPD MNR MNP RREF (6 x 14.97 um).
   Next to the guard ring: MXB MEFP MTIS MEFN MTAS MINJ MEA MXND | MXNP RXP
   RXD RXN MXNN (the return sinks and their resistors mirrored about RXD;
   RXD is two segments of the RXP/RXN size; the RXP/RXN ground heads are
   strapped onto the ring in Metal1).  `chanside`: the channel on the pin
   edge, no pin column crosses the rows (v2p/v2n were 47 um pin columns
   through both rows); in the row above the channel every drain is on the
   lower bar, i.e. on the inner diffusion columns (MV2P/MV2N: 7 drain
   columns of 15, was 8).  `pinspan 4`: every pin above its net's terminals
   (bias channel 9.5 um, 15.8 um with pins free along the edge); v2p/v2n
   clearance 0.5 um in the channel (12.1 um with it: v2p-pb 18.6 -> 15.3
   fF); MXD/MXB at the left end (short x tracks: x-v2p 9.9 -> 2.6 fF).
   QXP/QXN are interleaved P N P N, not common centroid: the cascodes pass
   the return current set by MXNP/MXNN and RXP/RXN, their own mismatch
   reaches the outputs only through alpha; P N N P would have given v2p two
   collector columns and a 20 um longer track than v2n (unequal TIS input
   capacitance).  164.5 x 62.5 um (was 114.5 x 62.0).
4. **lin**: QCL at the end of the second grid row (under QD23, on v2;
   beside QPS2, on ps1).  158.0 x 59.0 um (was 160.9 x 60.8: no routing
   retry needed now).
5. **Library**: `blk::auto` explicit rows with HBT units and resistors
   (`blk::_xrow`), `chanside`, `pinspan` (with a pin-window retry in
   `blk::build2`), `pinxmin`; `blk::rsegs` keeps a short wide resistor
   single when no even segment count meets 0.1 % (RXP/RXN: 0.65 ohm per
   5 nm step of l); `blk::rfold` ground head onto the ring (`mring`);
   `rt::assign`: a shielded net with as many terminals above as below its
   channel takes the side of its block pin (lin's v1 went to the far side
   of the channel and MPX1's drain strap became a 2.35 um unshielded Metal2
   run, which the ring/shield check rejects).

Parasitic capacitance of the signal nets (flat R+C netlist as `make pex`
writes it, coupling double count removed; to VSS + coupling, fF):

| net | issue 6 (old circuit) | issue 7 |
|---|---|---|
| v2p / v2n | 98.9 / 98.3 | 98.5 / 95.2 |
| outp / outn | 44.1 / 47.3 | 50.0 / 54.6 (output tracks 218 um, were 150) |
| cp / cn | 42.9 / 41.6 | 51.4 / 46.3 |
| inp / inn | 50.5 / 55.4 | 23.9 / 28.9 |
| x / ps1 | - / 21 | 73.5 / 49.9 |
| cp-v2p, cn-v2n / cp-v2n, cn-v2p | 0.46, 0.57 / 0.42, 0.07 | 0.41, 0.40 / 0.00, 0.01 |
| x-v2p / x-v2n | - | 2.6 / 1.2 |

Typical corner, `spec_check.tcl --corners typ --benches "ac_vctrl sparam"
--npts 7` (same design sources, 27 C):

| netlist | gain range | g_max | lin_err | bw_min | S11 |
|---|---|---|---|---|---|
| schematic | 67.2 dB | 30.0 dB | 0.29 dB | 1.95 GHz | -50.5 dB |
| C-only | 67.3 dB | 30.0 dB | 0.30 dB | 1.66 GHz | -42.1 dB |
| R+C | 64.2 dB | 31.0 dB | 0.36 dB | 1.56 GHz | -20.3 dB |

`make pex-op`: I(VDD) 4.795 / 4.796 / 4.738 mA, V(outp) 2.6761 / 2.6762 /
2.6441 V (schematic / C-only / R+C; the R+C offset -32 mV as before, see
"The R+C finding").

### The R+C finding

`make pex-op` (same design state):

| netlist | I(VDD) | V(outp) / V(outn) |
|---|---|---|
| schematic (xschem) | 3.3757 mA | 2.6749 / 2.6749 V |
| C-only | 3.3752 mA | 2.6751 / 2.6751 V |
| R+C, this layout before the fixes below | 3.3213 mA | 2.6147 / 2.6147 V |
| R+C now | 3.3467 mA | 2.6435 / 2.6431 V |

Connectivity is right: with every resistor of the R+C netlist scaled by 1e-3
it gives 2.6752 V, the C-only value.  The shift is the resistance of the
wiring, mostly via cuts: Magic's kit extraction values are 9 ohm per
Via1..Via4 cut, 15 ohm per poly contact, and every router terminal was one
single-cut stack Metal1..Metal3 plus one Via3 on the track (about 30 ohm).
Found and fixed:

1. **The router's parallel columns were silently merged into one** (`ncol` >
   1 reused the x of the terminal's own first column): every "two-column"
   supply/tail terminal was one stack.  Fixed; parallel columns are real now.
2. **TIS load path**: the tap node R1–R2 (1 mA) went through two via stacks
   and a track (about 60 ohm in a 200 + 1000 ohm load): −29 mV at the
   output.  R1s/R2s are now top-aligned and their tops joined in Metal1;
   R1 (VDD end), R2, RF heads get 2–3 parallel stacks; TAS RT (50 ohm
   termination: each single stack added 30 ohm to it!) and HCS RD 3 and 2.
3. **Same-name labels merged distant points**: the router labelled every
   track, and a net with a pin (VDD) then had two labels "VDD" 180 um apart,
   which the R+C netlist made one node (hid the supply track resistance).
   Nets with a pin get no track label now.
4. **rppd heads counted twice** (tech fix 4, `patch_tech.tcl`): the kit model
   (r3_cmc `rc = 35e-6/w` per end) contains the head contact; extresist
   added `contact pc` again.  Small here (about 2 ohm per end), but wrong.

What remains (−31 mV, −0.9 % current), measured by zeroing the resistance of
one net group at a time:

* **VDD, 18 mV — physical.**  23 ohm from the core VDD pin (right edge) to
  the TIS R1 heads: the 2 um Metal4 core track (about 5 ohm), the TIS pin
  columns (0.3 um Metal3, about 20 um long) and its VDD track, and three
  parallel single-cut stacks.  Lower would need thick-metal (TopMetal1)
  supply straps and multi-cut vias — an open point.
* **outp/outn, 14 mV — an extraction artefact (pitfall 7; fixed in issue
  13, below).**  Magic cannot
  attach npn13G2 terminals to the resistor network ("Missing terminal
  connection"); it ties them to the net's label node.  For outp that is the
  core pin, 27 ohm of wiring away from R2, so R2's current (1 mA, which
  physically flows inside the TIS to the QS collectors) is forced through
  the route to the pin and back.  The same artefact leaves out every HBT's
  own terminal stack resistance (optimistic).  An attempt to reattach the
  HBT terminals to the nearest node of their net by coordinates
  (`.res.ext` rnodes) was not reliable (nets whose HBT branches extresist
  had pruned) and is not in the flow.

### Issue 13: the HBTs' own wiring in the R+C netlist

**What was missing.** extresist (Magic 8.3.629) does not find the terminals
of an npn13g2: the device type (`npn`, pbase) is on the well plane, its
emitter/collector contacts on the active plane, and after extresist dissolves
the contacts the emitter contact is `gemitter` (not electrical) and metal1.
It printed "Missing terminal connection" (emitter, collector: 139),
"Missing gate connection" (base: 49) and "Missing substrate connection" (90)
and left each of those terminals on its net's origin, the label or anchor
node (`check_extlog.tcl` used to count only the first kind and passed the
other two silently).  The 12 dummies' bases were the only HBT terminals
extresist itself wired (to VSS).

**How it is modelled now** (`extract.tcl`, rc mode; `make pex`):
1. A first `extract all` of the flat copy lists the npn13g2 devices; every
   one is hbt_n1 (npn13G2, le 0.9 um; any other HBT stops the extraction
   with one line).  A label `tghbt_<x>_<y>_<b|e|c>` goes on the metal1 of
   each HBT's base contact (pbc), emitter contact (gec, under its via1
   stack) and collector contact (ndiffc), at fixed offsets from the
   device's point in the `.ext`.
2. extresist makes every label a node of its net's resistor network (a
   labelled point is a breakpoint).
3. Before `ext2spice`, `tg_res_fix` rewrites the `.res.ext`: each HBT
   terminal that extresist left on its net's own node is moved onto its
   label's node, and the label nodes are renamed `<net>.t<k>` (ext2spice
   would otherwise merge a node that carries a name of the net, the label,
   back into the net's origin).  One `HBTTERM x y <b|e|c> <net> -> <node>
   (label|extresist|none)` line per terminal goes to the log; every label
   must lie on the net that the `.ext` gives for that terminal (a wrong
   offset stops the extraction).
4. `check_extlog.tcl` fails on an HBT terminal or gate message that no
   HBTTERM line answers, on an HBTTERM line left on the net's node, on fewer
   than three HBTTERM lines per npn13g2, and on any missing-connection
   message of another device; the substrate messages (90) are counted as
   known: the substrate stays tied to VSS.
5. `hbt_wiring.tcl <netlist>` computes, from the netlist's resistors, the
   resistance between every HBT terminal and its net's own node (star-mesh
   elimination of the net's other nodes, exact) and fails on a terminal at
   0 ohm.  `make check`: `layout_pex_hbt_wiring` (t_40) on the build's
   netlist; `gate_extlog_*` and `gate_hbt_wiring_*` (t_35) on synthetic
   logs and netlists, the old state (terminal on the label node) failing.

The extraction stays byte-repeatable (`layout_pex_repeatable`); pex-rc
takes 8-9 s (was 2 s: two extractions of the flat copy per pass now).  Netlist: 2191 R, 2336
C (before 1910 R, 2121 C).

**The HBT wiring (typical netlist, `hbt_wiring.tcl`).**  Every one of the
156 C/B/E terminals is now off its net's own node: 19-87 ohm for the
active HBTs (the dummies' bases 19-4082 ohm, through their base
diffusion to VSS, as extresist already had them).  Mostly via cuts (9 ohm per
Via1..Via4 cut in Magic's kit values) in the HBT's own stack and the
router's single-cut stacks:

| terminal | R to the net's node (ohm) |
|---|---|
| input pair bases (inp, inn; from the pin) | 35.2, 37.0 / 36.6, 37.1 |
| input pair emitters (et; from the tail's anchor) | 60.3-63.2; between the two halves' emitters 40.6 (about 20 per unit emitter) |
| TIS QS collectors (outp, outn; from the pin) | 75-79 |
| lin diodes and HCS bases (v1, v2, P) | 26-87 |

`make pex-op` (typical, 27 C, VCTRL 1.5 V, inputs open): I(VDD) 4.738 ->
4.731 mA, V(outp) 2.6440 -> 2.6480 V, V(inp) 1.4861 -> 1.4808 V (schematic
4.795 mA, 2.6761 V, 1.4885 V).

**Figures, before and after** (`spec_check.tcl --corners ci --dut rc --mc
ci --mc-npts 0 --mc-wake rc`, the invocation of `make check`'s t_55; pinned
to 2 cores, BENCH_JOBS=2; before 609 s, after 544 s; worst of the CI
corners and the Monte Carlo; limits unchanged):

| row | limit | before (HBT terminals on the label nodes) | after (HBT wiring) | change |
|---|---|---|---|---|
| gain_range | >= 40 dB | 58.26 dB (slow-hot) | 57.98 dB (slow-hot) | -0.28 dB |
| g_max | >= 25 dB | 28.61 dB (slow-hot) | 27.34 dB (slow-hot) | -1.27 dB (typical 31.02 -> 29.42, fast-cold 33.25 -> 31.22) |
| lin_err | <= 1 dB | 0.505 dB (fast-cold) | 0.519 dB (fast-cold) | +0.014 dB |
| bw_min | >= 1 GHz | 1.150 GHz (slow-hot, VCTRL 1.7) | 1.033 GHz (slow-hot, VCTRL 1.7) | -10 % (margin 3 %) |
| noise_in | <= 4 nV/rtHz | 3.187 (slow-hot) | 3.726 (slow-hot) | +0.54 nV/rtHz (+17 %) |
| s11 | <= -10 dB | -18.79 dB (slow-hot) | -18.78 dB (slow-hot) | +0.01 dB |
| vos_out | <= 10 mV | 4.555 mV (MC seed 16; mean+3 sigma 5.62) | 4.398 mV (seed 16; mean+3 sigma 5.49) | -0.16 mV |
| f_hpf | <= 1 MHz | 0.814 MHz (fast-cold) | 0.806 MHz (fast-cold) | -0.008 MHz |
| i_on | <= 8 mA | 5.262 mA (fast-cold) | 5.245 mA (fast-cold) | -0.017 mA |
| i_off | <= 1 uA | 0.0194 uA (slow-hot) | 0.0200 uA (slow-hot) | +0.0005 uA |
| area | <= 0.05 mm2 | 0.04755 mm2 | 0.04755 mm2 | - |
| t_gain | <= 2 us | 1.35 us (slow-hot, min gain) | 1.35 us (slow-hot, min gain) | 0 |
| t_offset | <= 2 us | 0.85 us (fast-cold, max gain) | 0.75 us (slow-hot, max gain) | -0.10 us |
| vce_max | < 1.5 V | 1.383 V (fast-cold, EN low) | 1.402 V (fast-cold, EN low) | +0.020 V |
| **vbc_max** | **<= 0.4 V** | 0.351 V (fast-cold, lin QE, max gain) | **0.4017 V (fast-cold, lin QE, max gain): FAIL** | +0.051 V |

Where they come from: the input bases' 36 ohm each and the emitters' own
stacks add thermal noise and degenerate the TAS pair (the maximum gain
drops 1.3-2 dB, the bandwidth 10 %); vbc_max of the linearizer's QE (our own
limit, not the brief's) is now read at the HBT's own terminal nodes, and
the lin bias moved with its diode HBTs' wiring: at fast-cold and VCTRL 2.4 V
node B +26 mV and QE's collector qc -21 mV (3 mV of it QE's own collector
wiring).  **vbc_max failed by 1.7 mV** (the limit unchanged); it passes
since the via arrays and emitter straps below (0.3706 V).
The fast-cold max-gain wake-up's first run did not converge (the EN-low
operating point, issue 14) and passed on the runner's retry with ngspice's
default gmin; every AC point converged without a fallback.

**Winning the margins back by layout (issue 13 follow-up).**  Most of the
loss came from single-cut via stacks (9 ohm per Via1..Via4 cut) and from
the two halves of each differential pair meeting only through their tail's
wiring.  Layout only (no size, schematic or limit changed):
* `tas.tcl`: the inp/inn pin columns go straight up to the base channel
  ch0 (Metal3 over the pin channel and the resistor row, as tis does for
  v2p/v2n), where the bases and the termination resistors' input heads
  (now their top heads; the vcm heads at the bottom, strapped) meet them:
  no trunk (two Via4 levels) in the input path; inp/inn tracks 1.5 um,
  columns 1.0 um; each base on a 3 x 3 cut Via1/Via2 array right under its
  base bar.  The four emitters are joined by one Metal2 strap, and the et
  pin is a 1.4 um Metal3 column from the block edge straight onto it
  (3 x 3 cut Via2) between the two middle units: no et track or trunk.
  Three trunks fewer: tas 48.2 x 26.2 -> 45.8 x 22.8 um.
* `tis.tcl`: the QS collectors on 3 x 3 cut Via1/Via2 arrays with 1.0 um
  columns, 0.72 um outp/outn tracks (2 x 2 cut Via3), 1.0 um output trunks
  (2 x 2 cut Via4), 1.0 um output pin columns; the QS emitters joined by
  one Metal2 strap with 1.0 um es columns (2 x 3 cut Via2) from the gaps
  between the units, 1.0 um es tracks.  Pins right of 47 um (tas is 45.8 um
  wide now; was 49.4).  tis 61.6 x 33.0 -> 62.8 x 34.7 um.
* `lin.tcl`: nets B, K, P (QR, QE's emitter, the diodes QD1/QD23/QPS2)
  on 1.0 um columns (2-cut arrays at every level) and 0.72 um tracks.  QE's
  collector qc could not get wider columns (lin's router then needs 8 um
  more width: no free column at QE), it keeps its single-cut stack.
* `vga_core.tcl`: et track 1.5 um and columns 1.4 um (via arrays), outp/outn
  columns 1.0 um.
* Core 265.13 x 179.36 -> 265.13 x 180.56 um (the wider et track):
  0.04755 -> 0.04787 mm2.  Magic DRC 0, KLayout DRC 0, LVS match, ring and
  shields pass, extraction byte-repeatable (`tests/run.tcl 'layout_*'`: 8
  passed).

Wiring resistance, `hbt_wiring.tcl` on the typical R+C netlist, to the
net's own node (before -> after, ohm):

| terminal | before | after |
|---|---|---|
| TAS input bases (inp, inn; from the core pin) | 35.2-37.1 | **6.6-7.8** |
| TAS emitters (et; to the et node) | 60.3-63.2 | **2.1-2.6** |
| TAS emitter to emitter, P half to N half | 40.6 | **0.46** |
| TIS QS collectors (outp, outn; from the core pin) | 74.9-79.3 | **21.3-23.8** |
| TIS QS emitters (es) | 38.7-41.7 | **7.9-8.3** |
| TIS QS emitter to emitter, P half to N half | 41.8 | **0.45** |
| lin QR C/B (B) | 30.3-31.2 | **13.1-13.4** |
| lin QR/QE emitters (K) | 22.0-33.7 | **8.2-13.1** |
| lin diodes' emitters (P) | 26.5-53.4 | **11.7-20.7** |
| lin QE collector (qc) / base (ne) | 36.6 / 45.8 | 34.8 / 45.9 |
| TAS collectors (cp, cn), TIS bases (v2p, v2n), other | 19-87 | unchanged (within 2 ohm) |

What "to the net's node" means for et and es: Magic merges every labelled
point of a net into its origin (section above), here the TAS's (TIS's)
pin label with bias's, so the core route from the pair to the tail sinks
is not in series in the default netlist (nor was it before: then the
TAS's pin label sat 40 ohm from the emitters, behind the trunk).  With
every label node kept apart (`TG_PEX_LABELNODES=all`, diagnostic) each
TAS emitter is 27.7-28.2 ohm and each TIS QS emitter 70.1-70.5 ohm from its
tail's current sinks (all sinks' terminals shorted): in series with the
tail current source only, common to both halves; what degenerates the pair
is the emitter-to-emitter resistance above.

Figures, same invocation as above (`spec_check.tcl --corners ci --dut rc
--mc ci --mc-npts 0 --mc-wake rc`, 2 cores, BENCH_JOBS=2, 454 s; worst of
the CI corners and the Monte Carlo; limits unchanged):

| row | limit | HBT terminals on label nodes | HBT wiring (issue 13) | **this layout** | change vs issue 13 |
|---|---|---|---|---|---|
| gain_range | >= 40 dB | 58.26 dB | 57.98 dB (slow-hot) | **57.94 dB** (slow-hot) | -0.04 dB |
| g_max | >= 25 dB | 28.61 dB | 27.34 dB (slow-hot) | **28.31 dB** (slow-hot; typical 30.75, fast-cold 32.99) | +0.97 dB (typical +1.33, fast-cold +1.77) |
| lin_err | <= 1 dB | 0.505 dB | 0.519 dB (fast-cold) | **0.512 dB** (fast-cold, VCTRL 1.35..1.7) | -0.007 dB |
| bw_min | >= 1 GHz | 1.150 GHz | 1.033 GHz (slow-hot, VCTRL 1.7) | **1.098 GHz** (slow-hot, VCTRL 1.6; peaking 0.31 dB at 1.2) | +6.3 % (margin 3 -> 10 %) |
| noise_in | <= 4 nV/rtHz | 3.187 | 3.726 (slow-hot) | **3.399** (slow-hot) | -0.327 (-8.8 %) |
| s11 | <= -10 dB | -18.79 dB | -18.78 dB (slow-hot) | **-19.53 dB** (slow-hot) | -0.75 dB |
| vos_out | <= 10 mV | 4.555 mV | 4.398 mV (seed 16; mean+3 sigma 5.49) | **3.377 mV** (seed 24; mean+3 sigma 5.24) | -1.02 mV |
| f_hpf | <= 1 MHz | 0.814 MHz | 0.806 MHz (fast-cold) | **0.854 MHz** (fast-cold) | +0.048 MHz |
| i_on | <= 8 mA | 5.262 mA | 5.245 mA (fast-cold) | **5.264 mA** (fast-cold) | +0.019 mA |
| i_off | <= 1 uA | 0.0194 uA | 0.0200 uA (slow-hot) | **0.0200 uA** (slow-hot) | 0 |
| area | <= 0.05 mm2 | 0.04755 | 0.04755 mm2 | **0.04787 mm2** | +0.00032 mm2 |
| t_gain | <= 2 us | 1.35 us | 1.35 us (slow-hot, min gain) | **1.4 us** (slow-hot, min gain) | +0.05 us |
| t_offset | <= 2 us | 0.85 us | 0.75 us (slow-hot, max gain) | **1.1 us** (MC seed 1, max gain) | +0.35 us |
| vce_max | < 1.5 V | 1.383 V | 1.402 V (fast-cold, EN low) | **1.402 V** (fast-cold, EN low) | 0 |
| **vbc_max** | **<= 0.4 V** | 0.351 V | 0.4017 V: FAIL | **0.3706 V** (fast-cold, lin QE, max gain): **PASS** | -0.031 V |

Every row passes; the R+C figures are between the "label node" state and
the issue 13 state, except vbc_max and s11, which are better than both.
vbc_max passes by layout alone, independently of the linearizer redesign
on its own branch: lin's B, K and P wiring is 2-3 times lower, QE's own
collector and base wiring is unchanged (which of the lin nets moved QE's
bias back was not separated).  noise_in keeps 0.21 nV/rtHz and g_max 0.3 dB
above the label-node state: 2.8 ohm of the 6.6-7.8 ohm bases is the core's
input track from the pin to the TAS (unchanged), and the TIS bases (v2p,
v2n, 43-47 ohm) and the TAS collectors were not touched.

**Nodes that only capacitors join.**  The 64 such nodes of the R+C netlist
are exactly the bodies of the 64 rppd resistors (the `.ext` device's
second node, `a_<x>_<y>#`), not floating metal, fill or shields: the kit's
rppd (`.subckt rppd 1 2 bn`, r3_cmc) has no body terminal, and it already
carries the body's capacitance to the substrate itself (area and perimeter
terms, `c1=1 c2=1`), so the extracted body node is left floating: tied to a
terminal it would count that capacitance twice.  Its extracted couplings:
54.5 fF to VSS in all (the model's own share), 3.0 fF to other nets in all,
at most 0.34 fF to one net (xbias.xsn; inp 0.11, outp 0.10 fF).  ngspice
holds them with `.option rshunt` (pitfall 8).

**Open: Magic also merges every other labelled point into its net's
origin.**  The same merge that tied the HBT terminals to the label node
happens to every network node that carries a label of its net: the block
layouts' own labels (device terminals such as `xbias.MV2N.S1`): 381 in the
core (nb 68, VSS 54, VDD 49, pb 43, x 17, ...).  ext2spice turns each into
the net's origin, so the resistors up to it end on the origin (parallel
paths that shorten the wiring; about 100 of them become self-loops and are
dropped).  `make pex PEX_LABEL_NODES=all` keeps them apart too (renamed
`<net>.n<k>`): the VDD and VSS networks then grow (I(VDD) 4.701 mA, V(inp)
+40 mV at the pex-op point) and the R+C operating point at the typical
corner fails at VCTRL 1.45 V (the AC sweep's three fallbacks all failed;
the S-parameter bench needed source stepping; a cold start at that point
does not converge in 300 s).  Keeping only VDD's or only VSS's labels apart
converges; both together do not.  The operating point exists: a supply
ramp (VDD and EN 0 -> 3.3 V in 2 us, VCTRL 1.45 V, typical, inputs open)
settles by 6 us to V(outp)/V(outn) 2.602/2.601 V, V(inp) 1.526 V, I(VDD)
4.71 mA (the same ramp on the default netlist: 2.648 V, 1.481 V, 4.73 mA),
so it is ngspice's DC solution from the benches' starting point that fails,
not the circuit.  Until the benches find it (e.g. a supply-ramp start, as
the flow notes suggest for -40 C), `make pex` keeps only the HBT label
nodes apart.

### Issue 6: the extracted core against brief item 3

Bandwidth, gain range, linearity and S11 of the extracted core, typical
corner (`spec_check.tcl --corners typ --dut c|rc --benches "ac_vctrl
sparam" --npts 7`).  "Before" = the layout at the start of the issue
(`bf90769` layout, same design sources except the osloop fast-settle load);
"after" = this layout.  "R+C, C corrected": the R+C netlist with Magic's
double-counted capacitance removed (`pex_probe.tcl -cdedup`, see finding 1);
it is a diagnostic, not what `make pex` writes.

| netlist | bw min (GHz) | gain min..max (dB) | lin_err (dB) | S11 (dB) | bw slow-hot (GHz) |
|---|---|---|---|---|---|
| schematic | 1.89 | -29.6..+30.6 | 0.74 | -31 | 1.34 |
| C-only, before | 1.18 | -29.6..+30.6 | 0.74 | -38.0 | 0.87 |
| **C-only, after** | **1.55** | **-30.3..+30.5** | **0.74** | **-35.6** | **1.14** |
| R+C, before | 0.80 | -18.4..+31.9 | 1.51 | -8.3 | - |
| **R+C, after** | **1.25** | **-25.3..+31.4** | **1.49 (FAIL)** | **-20.2** | 0.93 |
| R+C C corrected, before | 1.09 | -18.4..+31.9 | 1.51 | -8.3 | - |
| R+C C corrected, after | 1.48 | -25.3..+31.4 | 1.49 | -20.2 | 1.09 |

Minimum gain at 1 GHz (VCTRL 1.2 V, C-only): -4.4 dB before (the HF
feedthrough undid the cancellation: +25 dB above the 20 MHz value), -25.8 dB
after (schematic -29.8 dB).

How the contributors were ranked (`layout/pex_probe.tcl`, decks under
`build/`): the flat R+C netlist with the resistors of all nets or of one
group shorted (`-rzero`, nodes merged), one group kept (`-rkeep`), the
capacitors of one net or pair removed (`-czero`, `-cpair`), then the same
benches.  Effective resistances from a net's anchor to each device terminal
by nodal analysis of the R network.  Numbers below are from the "before"
layout unless marked.

**Finding 1 — extraction artefacts (not layout).**
* Magic's `extresist` adds every coupling capacitor of a net once more as
  capacitance to substrate and keeps the coupling capacitor (Magic issue
  #550): in the R+C netlist each net's capacitance to VSS is exactly its
  C-only ground capacitance plus its total coupling (v2p 44 + 148 fF, outp
  19 + 111 fF, VDD 48 + 401 fF).  With the resistors shorted the R+C netlist
  gave 0.84 GHz where the C-only (hierarchical, and a flat C-only extraction
  of the same cell) give 1.16-1.18 GHz.  `pex_probe.tcl -cdedup` removes the
  double count and reproduces the flat C-only netlist to 0.05 fF per net
  and in bandwidth (1.16 GHz).  About 0.25-0.3 GHz of every R+C bandwidth
  figure here is this artefact.  Not changed in the flow (it is a change of
  the measurement; proposed: apply the correction in `make pex`, checked
  against a flat C-only extraction of the same cell).
* Pitfall 7 (HBT terminals tied to their net's label node) decides where an
  HBT sits in the R network.  Before, v2p/v2n were labelled at the HCS end:
  the TIS feedback resistor RF (350 ohm) appeared 63 ohm away from the QS
  bases (+1.4 dB of maximum gain); lin's PTAT emitter QPA sits on the VSS
  pin while its resistor RP was 92 ohm of wiring away.  `rt::anchor` now
  puts the v2p/v2n labels at the TIS (and cp/cn at the HCS, e2/e3 at the
  Q2/Q3 emitters), where the HBTs that matter are.
* R+C operating points are fragile: with 300 resistors of 0.8 mOhm in the
  netlist one VCTRL point of one build had no DC solution (NaN); shorting
  resistors below 10 mOhm (`-rmin 0.01`) converged.  The bench's retry
  (itl1/itl2 400) rescued the S11 run of the final netlist.

**Finding 2 — capacitance, ranked** (C-only, worst VCTRL 1.8 V, 1.16 GHz;
bandwidth with that net's capacitors removed):

| net (total C before -> after, fF) | bw without it (GHz) | largest parts before |
|---|---|---|
| outp/outn (130/120 -> 44/47) | 1.39 (+0.23) | outp-outn 59 fF (counts twice), outp-v2n 38 fF: adjacent 0.3 um tracks across the core (tis -> osloop at the far left -> output pins at the right, 262 um) |
| v2p/v2n (192/213 -> 99/98) | 1.31 (+0.15) | v2p-v2n 64 fF, VDD 30 fF and pb 14 fF (bias MV2P/MV2N: 14 x 20/1 um PMOS), tracks from the HCS to the far right end of bias (208 um) |
| cp/cn (77/75 -> 43/42) | 1.22 (+0.06) | cp-cn 28 fF (tas collector tracks adjacent over the row), cn-et 11 fF |
| VDD, es, et, inp/inn, efp/efn, taps, v1/v2 | 1.16-1.20 each | |
| all parasitic C | 2.00 | |

Removing outp/outn and v2p/v2n capacitance together restores 1.8-2.0 GHz:
**the two TIS nodes set the bandwidth**; after the changes each of out, v2
and cp is worth about +0.1 GHz (all parasitic C: 2.0 GHz, 1.48 with it).

**Finding 3 — series resistance, ranked** (R+C, only this group's
resistors kept, everything else shorted; all shorted: -30.2..+30.5 dB,
S11 -37 dB; after the floorplan/pin changes):

| group | effect alone | resistance before -> after |
|---|---|---|
| inp/inn (pin -> termination) | S11 -9.4 dB | 48 / 54 -> 10 / 10 ohm: 0.3 um core track 100 um long, via3/via4 trunk detour through tas, single-cut stacks (9 ohm per cut) |
| P (termination centre tap) | S11 -20.4 dB | RTP.M / RTN.M 20 / 12 ohm from P (unequal) -> joined head to head by one Metal1 strap |
| VSS | min gain -23.4 dB, +3.7 dB at mid gain, lin_err 1.51 | lin's PTAT resistor RP ground 92 -> 23 ohm (54 mV across 1.08 kohm: every ohm is 0.1 % of the PTAT current that sets the control law) |
| HCS (cp/cn, e2/e3) | min gain -26.8 dB, +2.7 dB at mid gain | RD2P / RD3P bottoms 24.6 / 13.9 ohm from cp (unequal: cancellation spoiled) -> 7.3 / 7.3; e2/e3 13.9 -> 5.5 ohm (via arrays, direct Metal2 emitter straps) |
| lin internal | min gain -28.3 dB | |
| TIS (v2, out, tap, ef, tails) | max gain +1.6 dB, bw -6 % | RF +63 ohm (pitfall 7, see above) -> +30-35 ohm |

**Finding 4 — minimum gain at high frequency.**  At minimum gain the HCS
cancels the Q2/Q3 currents; any capacitance from an input-side node (inp,
cp, e2/e3) to a TIS input (v2p/v2n) bypasses the cancellation unless it is
the same to both.  Before: cp-v2p 9.6 fF against cp-v2n 8.5 fF, e2n-e3n 9.2
fF, e2/e3 tracks beside the collectors (e2n-outn 2.1 fF, e3n-outp 0.1 fF)
made -29.7 dB at 20 MHz into -4.4 dB at 1 GHz.  After: 0.13-0.5 fF each,
-25.8 dB at 1 GHz.  The remaining cp/cn-v2 0.4-0.6 fF (removing them gives
-29.7 dB at 1 GHz) is in the crossings of the channel.

**What was changed** (all parametric, sizes from `design/sizes.tcl`):
1. Floorplan: bottom band {lin osloop} (was {osloop lin}): the output
   tracks run from the TIS (x 126) to the output pins (x 276) and no longer
   to osloop at the far left (they were 262 um long); osloop's outp/outn
   pins are at its left end.  Pins of auto blocks requested by `pinx`
   (bias: v2p/v2n/ef/es/et at the TIS end, MV2P/MV2N and the TIS sinks first
   in their rows; osloop, lin likewise) — a requested slot without a free
   column moves: bias's and osloop's v2p/v2n pins land 60-85 um into the
   blocks, the v2 tracks are still 150-160 um (x 71..232; before 57..246).
   hcs signal pins at its right end (towards tas/tis); tis v2p/v2n pins
   straight up to ch0 (QS bases, RF heads) and es to ch1 (no trunk detour).
2. Router (`route.tcl`): `rt::clear net gap` (extra clearance of a net's
   tracks: outp/outn/v2p/v2n in the core, tis, hcs; cp/cn in tas);
   `rt::colwidth` / term option `cw` (wide Metal3 columns with via arrays:
   `tg::viarect`, `tg::stackrect`, 2-4 cuts per level instead of one);
   `rt::trunkwidth`; `rt::anchor` (label position); edge-pin option
   `nomerge`; shielded wide columns; VSS tracks tied to the ring at both
   ends with via arrays; the shield vias extend the VSS tracks (fixed an
   M4 notch).
3. tas: termination input heads next to the pin channel (pin -> chP track
   -> RT head, 1.0 um columns, 1.0 um tracks, 2 x 2-cut stacks); RT centre
   taps joined head to head (P); evenly spaced pins; cp/cn clearance.
4. hcs: each side's RD2/RD3 side by side under their Q2/Q3 (centroid), bottom
   heads joined by one strap with a symmetric 2-column access; Q2/Q3
   emitters joined to their RD top heads by direct Metal2 straps (via1
   arrays, labels at the emitter end); all row-0 terminals below the row
   (inputs) in ch0, only the collectors in c0; output pins right of the
   array (no input-side column beside them).  73.4 x 22.8 um (was 81.8 x 30.6).
5. Core: inp/inn tracks 1.5 um, 1.0 um columns, shielded (VSS tracks and
   columns beside them); VSS columns (block ring ties) 0.8 um with arrays;
   VSS tracks 0.8 um.  lin: VSS tracks 0.8 um; resistor ground ends with
   via-array columns (`blk::rfold`).
6. Core ring ties keep clear of every ring via of a block on the channel
   side (cap plate ties, ring-up drains), not only bottom-band ones.

**What the circuit could add** (for the designer):
* The TIS input node: 44 fF of the 99 fF on each of v2p/v2n is the bias
  source MV2P/MV2N (14 x 20/1 um PMOS: drain-gate 14 fF to pb, drain to VDD
  30 fF).  A cascode on MV2P/MV2N (or fewer, longer units) would take most
  of it off the node that sets the TIS input pole; the remaining 55 fF is
  wiring (HCS collectors -> TIS -> osloop injection -> bias).
* The output node: 44-47 fF of wiring plus the 250 fF bench load.
* The control law: the layout adds about 13 ohm (extracted; partly pitfall
  7) in series with each RD (1.24 kohm) and 23 ohm to RP's ground (1.08
  kohm); the gain curve moves by +1.5 to +3 dB at mid gain and lin_err
  (R+C) is 1.49 dB.  Each group alone keeps lin_err near 1.1-1.3 dB; all
  other wiring resistance together gives 0.58 dB.  Retuning RD (-1 %) and
  RP (-2 %), or a control-law margin, would absorb it; the layout has no
  cheap further reduction (the via arrays are at the pad sizes).

### How the blocks are drawn

* `route.tcl` — channel router (namespace `rt::`).  Metal1/2 device level,
  Metal3 vertical columns (one per terminal access point, `ncol` parallel
  columns for current-carrying terminals), Metal4 horizontal tracks, Metal5
  trunks joining a net's tracks in several channels.  **Tracks are packed**:
  `rt::assign` (called by `rt::route`) puts nets whose x-ranges (their
  terminals' column ranges, trunk zone, side pins) keep 1.2 um apart on one
  level (left-edge greedy, in the order of the side their terminals lie);
  shielded nets keep their own level between VSS levels; VSS edge levels only
  where VSS terminals need them.  The packed height is known only after the
  terminals are registered, so every cell is **built twice**
  (`blk::build2`): the first pass records the packed heights (`rt::need`),
  the second reserves exactly them (`rt::plan`).  Control nets (`rt::shield`)
  get VSS tracks/columns/trunks beside theirs.  `rt::blockage` keeps columns
  out of regions (optionally except one net).  Fixed-x terminals (block pins
  in the core) that collide get a Metal2 dogleg; doglegs keep clear of other
  fixed-x terminals.  Nets are labelled on their track unless they have a pin
  (`rt::anchor net x`: on the column nearest x).  Per net: `rt::width`
  (track), `rt::clear` (extra clearance each side of its tracks),
  `rt::colwidth` (column width: wider columns get via arrays at the terminal
  and the track, `tg::viarect`/`tg::stackrect`), `rt::trunkwidth`; per
  terminal `ncol`, `cw`, `nomerge` (pins: do not reuse a column x of the
  net).  VSS tracks are tied to the ring at both ends (via arrays from 0.6 um).
  `TG_RTDUMP=1` prints every track and column (`RTDUMP` lines).
* `blk.tcl` — device access (unit HBT C/B/E access with straps;
  `blk::hbt_row_terms` joins neighbouring units with the same net into one
  strap and one access), MOS with the gate brought above the drain bar and
  optional per-device extra room, `blk::cc_array` (point-symmetric
  common-centroid 2-D arrangement; a role with an odd count is mirrored by
  its partner: P/N halves of a differential group), rppd drawn directly,
  tap strips, `blk::build2` (two passes; a netlist-driven block whose routing
  fails is retried 4 um wider, up to 6 times; a pin of a `pinspan` window
  that finds no column first gets its window doubled, up to 3 times).
* `auto.tcl` (`blk::auto`) — builds a block from its xschem generator
  (`blk::parse_gen` sources `xschem/gen/<b>.tcl` with recording `xsch::`
  procs): one channel; MOS band on the pin side (NMOS/PMOS rows packed left
  to right to the block width, wrapped; `mosrows` gives explicit rows whose
  items — MOS, HBT units (a base name once per unit; consecutive units form
  one segment with a dummy at each end, at the channel edge of the row) and
  resistors (folded to the row's finger height) — are drawn left to right as
  listed (`blk::_xrow`: one NWell per run of PMOS, 2.5 um between segments
  of different kinds); the row next to the guard ring has its VSS-source
  NMOS strapped onto the ring — drain and source swapped for the top ring —
  and the VSS far head of an odd-count resistor strapped onto it in Metal1;
  in rows above the channel every MOS has its drain on the lower bar);
  `chanside 1`: channel on the pin edge, MOS band beyond it (no pin column
  crosses the rows);
  far side: HBT grid and resistor row side by side when they fit, every
  resistor vertical and folded into an even number of equal series segments
  (`blk::rsegs`, `blk::rfold`; `resrow` puts them into the NMOS row instead);
  MIM caps in columns (`caps`): a cap whose bottom plate is VSS lies over
  devices and routing (its grounded Metal5 plate shields them, the plate goes
  straight onto the ring), any other cap over free substrate at the far
  edge.  `width fit` = one MOS row and one far shelf.  Options `pinx {net
  frac}` (pin slot along the edge), `pinxmin` (no pin left of it),
  `pinspan d` (a pin not in `pinx` goes above its net's terminals, every pin
  within +-d of its slot: the router knows the pin's x range when it packs
  the tracks — a pin free along the whole edge takes a track level of its
  own), `clear`, `colw`.
* `hcs.tcl`, `tas.tcl`, `tis.tcl` (hand): HBT rows, common centroid, dummies
  at the row ends (hcs: no full dummy rows any more — every row of the
  point-symmetric array holds the same mix of groups); tis pins only right of
  x = 49.4 um (it sits on tas in the core).  See issue 7 for the hcs (one
  row, input side in ch0, collectors outp/x/outn in c0, pins on the top
  edge), issue 6 for tas (termination heads at the pin channel, centre-tap
  strap) and tis (v2/es pins straight to their channel).
* `bias.tcl`, `lin.tcl`, `osloop.tcl`: `blk::auto` with block options
  (bias: two explicit rows with the QXP/QXN segment between MV2P and MV2N,
  PMOS fingers of one 20 um unit, `chanside`, `pinspan`, see issue 7; lin:
  HBT grid with QPA in the middle of the 8 QPB units, QR/QE, QD1/QD23,
  QPS1/QPS2 mirrored, QCL under QD23, `width fit`, VSS tracks 0.8 um, pins
  right of hcs (`pinxmin`); osloop: CINT and COS over the devices, CLP at
  the far edge, width 100; pins by `pinx`).
* `vga_core.tcl`, `run_core.tcl`: two bands around one channel, slots
  abutting (guard rings touching, Metal1 joined) and abutting the core ring:
  bottom (pins up) the stack {hcs lin} (hcs against the channel, lin's pins
  rise right of it, `core::pinxmin`), osloop; top (pins down) the stack
  {tas tis} (tis sits on tas, its pins drop past tas into the channel),
  bias.
  Instance connections from the vga_core generator; core pins on Metal4 at
  the core's left (inp inn vctrl en) and right (outp outn VDD) edges, VSS =
  core guard ring; pin order forced to xschem's (`port index`).
* `xs2lvs.tcl`: xschem LVS netlist -> KLayout: joins `+` lines, evaluates
  the rppd `expr_eng(...)` value, `m=@Nx` -> `m=1`, adds the dummy HBTs
  (`<b>.dummies`) and **splits folded resistors into their series segments**
  (`<b>.series`, lines `<cell> <res> <n> <l_um>` written by the layout):
  `R<name>_s1..sn` with internal nodes `<name>_n1...`.  KLayout combines the
  series segments on both sides.
* `pex_wrap.tcl`: C netlist header put in xschem's order; R+C flat subcircuit
  renamed `vga_core_rcflat` and wrapped in `.subckt vga_core` (the extra
  anchor ports stay internal).  `pex_op.tcl`: the `pex-op` deck.
* `layout_png.py`: the `layout-png` picture (KLayout Python, draws nothing).
* `pex_probe.tcl`: diagnostic copies of the flat R+C netlist (`-rzero`,
  `-rkeep`, `-rmin`, `-czero`, `-cpair`, `-cscale`, `-cdedup`, `-sum`), used
  with `spec_check.tcl --dut <copy>` to rank parasitics (issue 6).

### Pitfalls found while drawing the core

13. **Kit rppd generator rounds l**: it centres the device on its origin, so an
    odd number of 5 nm steps (l = 4.525 um) came out 4.53 um and LVS failed
    (KLayout compares l exactly).  rppd/rhigh are drawn directly
    (`blk::rppd_draw`, same geometry).
14. **rhigh had no nSD** in Magic's GDS (same `bloat-all` defect as pitfall 2):
    KLayout extracted every rhigh as rppd.  Tech fix 3c (`patch_tech.tcl`):
    separate resistor-poly templayers for rppd/rhigh/rsil; `techcheck-test`
    now checks nSD on rhigh and not on rppd (fails on the stock tech).
15. Dummy HBTs must be in the LVS reference (KLayout does not drop devices
    with all terminals shorted): `xs2lvs.tcl` adds them.
16. LU.b (N+ active within 20 um of a p-tap) fired for NMOS far from the
    ring: p-tap strips along every NMOS row of the auto blocks.
17. The npn13G2 PCell pSD of neighbours may abut (6.7 x 7.11 um pitch, DRC
    clean); 0.3 um apart violates pSD.b.
18. Labels over the guard ring made the ring check pick the ring net
    (`select net`): pin labels are placed 0.7 um inside the edge.
19. extresist on the whole core: nets anchored on HBT emitters still fail
    (pitfall 7); promoting *all* labels to ports crashed Magic.  `make pex`
    iterates: each pass anchors the nets the previous pass failed on (21 nets
    in the end), the last pass is clean.
20. `select top cell; delete` does not empty a cell: a second build of the
    same cell in one session painted over the first.  `blk::clear` selects
    the whole area and deletes it (and the labels).
21. Column spacing compared in floating point: two columns exactly `colsep`
    apart were "not free" in the core (pin x from label centres).  1e-6
    tolerance.
22. A Metal2 strap of an NMOS drain to the top ring crossed the gate access
    bar level; a gate column's via stack landed on it (gate shorted to VSS,
    LVS).  The straps are `rt::blockage`s.  Likewise the core ring ties keep
    clear of a block's via1s onto its bottom ring band (`blk::ringvias`).
23. Two blocks' guard rings abutting leave their Metal1 bands 0.2 um apart
    (M1.e for wide metal): the core joins them with Metal1; a gap of less
    than 2 um to the core ring is filled with tap.
24. See "The R+C finding" (router merged parallel columns; labels of the
    same name merged distant points; rppd heads counted twice).
25. **Extraction netlists differed between two clean builds** of the same
    commit (same geometry): order of devices and capacitors, extresist's tap
    node numbers (`net.tN`), the last digit of summed capacitances, and the
    R+C port list (which HBT-emitter nets extresist failed on in pass 1, so
    which got anchored: `xlin.B`, `xlin.k1`, `xlin.ps0` came and went).
    Cause: Magic 8.3.629 keys hash tables by pointer (coupling caps in
    extract, node/cap tables in ext2spice, extresist's tables) and walks
    them in bucket order, so heap addresses decide: address randomisation
    changed them every run; without it, the environment, the argument paths
    and even the length of the checkout path (Magic reads cells by absolute
    path; Tcl resolves links in the paths it opens) still moved them.  Not
    the generator cell names: `sg13_hv_nmos_4QBFZU` is a hash of the
    parameters (`magic::get_gencell_hash`), the same every run; the `.mag`
    files of two builds differ only in their `timestamp` lines, the GDS only
    in its date records.  Fix: every Magic run goes through `magic_run.tcl`
    (`LAY_MAGIC`): `setarch -R`, `env -i` with a fixed environment, in a
    scratch folder of fixed path length (`/tmp/tgmagic_XXXXXX/_w`) with
    copies of the run folder, the tech and the script folder; what the run
    wrote is copied back.  Two clean builds (`/tmp/ya`, `/tmp/yb_longer_folder_name`,
    `/work/wt-x`): `vga_core_pex_rc.spice` md5 dfc4f9cf..., `vga_core_pex_c.spice`
    5e43fffe..., all `.ext` files identical; KLayout's LVS netlist
    (`lvs/vga_core_extracted.cir`) was already identical.  Clean
    `make layout pex`: 15 s (pinned to 4 cores, tech and HBT included).
    The bytes hold for the same invocation only: a job variable more (e.g.
    `TG_PEX_PORTS` on a C-only run) moves the heap and the order again.
    Test `layout_pex_repeatable` repeats both extractions of the built core
    in two folders of other path lengths and compares the bytes.  Files
    `magic_run.tcl` copies back are only those the run created or changed.
    KLayout's LVS extracted netlist (`lvs/vga_core_extracted.cir`, the kit's
    deck) is not repeatable either, with or without address randomisation:
    the pin order of a subcircuit changes from run to run on the same GDS
    (bias's `VDD` 4th or last; LVS matches either way), and line 1 holds the
    run's date and minute.  `make lvs` writes `core/vga_core_lvs_extracted.cir`
    beside it (`cir_canon.tcl`): the same netlist with pins in name order,
    calls permuted alike, no date: byte-identical between builds.

## Test-cell infrastructure

## Quick start

The top Makefile includes `layout/layout.mk` (it sets `PDK=ihp-sg13g2` and
`PDK_ROOT`; the login shell here exports another kit's name in `PDK`, which the
layout rules refuse).  Until the include is in place:

    make -f Makefile -f layout/layout.mk layout-all

| target           | what it proves                                                                  | wall time (clean build, this machine) |
|------------------|----------------------------------------------------------------------------------|------|
| `layout-tech`    | patched Magic tech copy in `build/tech/`                                         | <0.1 s |
| `layout-hbt`     | unit npn13G2 (Nx=1, le=0.9u, we=0.07u) GDS from SG13_dev, `build/hbt/hbt_n1.gds` | 2.8 s |
| `layout-test`    | `test_diffpair` drawn by Magic, Magic DRC = 0                                    | 0.8 s |
| `drc-test`       | KLayout DRC (`--no_density --antenna`, every other rule on) = 0 markers; planted DRC fault `tightpitch` caught (5 × pSD.b) | 36 s |
| `lvs-test`       | KLayout LVS (`--run_mode=deep`) match with device parameters; netgen match; planted faults caught: opened enable gate (KLayout), mis-sized rppd (KLayout and netgen) | 14 s |
| `pex-test`       | Magic C-only and flattened R+C extraction, ngspice 45 runs on schematic / C / R+C netlists with the kit models, compared | 1.3 s |
| `ringcheck-test` | ring/shield check passes on the cell, fails on `noring`, `brokenring`, `noshield`, `floatshield` | 4.5 s |
| `lef-test`       | Magic LEF of the cell, 8 pins                                                    | 0.4 s |
| `lib-test`       | DRC (Magic + KLayout, with antenna) of the lib procs not in the test cell: hv pmos nf=2/nf=1 with guard, hv nmos nf=3/nf=1, rppd, cmim | 20 s |
| `techcheck-test` | tech fixes 1–3 work (npn13G2/L/V, rppd EXTBlock, rhigh nSD) AND the check fails on the stock kit tech (fix 4 is a value edit, not tested here) | 10 s |
| `layout-all`     | all of the above                                                                 | ≈ 90 s |
| `layout-clean`   | removes `build/tech build/hbt build/layout`                                      |      |

Variables: `BUILD ?= build`, `PDK_ROOT`, `PDK`; tools `MAGIC KLAYOUT NETGEN
NGSPICE TCLSH`; the kit's `run_drc.py`/`run_lvs.py` run under `$(PYTHON_EXE)`
(from the environment: the Python with KLayout's module); every KLayout rule
first fails in one line if it is unset or cannot `import klayout.db`.

## Measured results (test_diffpair, 65.3 × 27.0 µm)

* Magic DRC: 0.  KLayout DRC (main + maximal/extra tables + antenna, no
  density): **0 markers** (893 categories in the database).
* KLayout LVS deep: **"Congratulations! Netlists match"**, devices
  `npn13G2 we=70n le=900n` (units combined, m=2), `rppd w=0.5u l=5u`,
  `sg13_hv_nmos L=0.5u W=4u` (2 fingers), `cap_cmim w=5u l=5u`.
* netgen: "Circuits match uniquely", no property errors.
* Planted faults: `openen` → KLayout LVS mismatch; RN l=4u in the schematic →
  KLayout mismatch and netgen "Property errors were found" (l 5e-06 vs 4e-06);
  `tightpitch` → 5 × pSD.b.
* ngspice (VCC 3.3 V, VBIAS 1.3 V, EN 3.3 V, input CM 2.2 V, typ corners):

  | netlist | gain (1 MHz) | f−3dB | I(VCC) |
  |---|---|---|---|
  | schematic (`cdl2spice -sim`) | 18.92 dB | 10.74 GHz | 193.0 µA |
  | Magic C-only (hierarchical)  | 18.92 dB | 6.03 GHz  | 193.0 µA |
  | Magic R+C (flattened)        | 18.98 dB | 5.30 GHz  | 192.1 µA |

## Exact commands (what the make rules run)

All with `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`; `RC=build/tech/ihp-sg13g2.magicrc`.
Every `magic -dnull -noconsole -rcfile $RC <script>` below is run by the rules as
`tclsh layout/magic_run.tcl magic $RC <script>` (same variables): Magic without
address randomisation, fixed environment, in a scratch folder of fixed path
length (pitfall 25 of the core); the plain command gives the same layout, but
extraction netlists in another order.

    tclsh layout/tech/patch_tech.tcl $PDK_ROOT/ihp-sg13g2/libs.tech/magic build/tech
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hbt_pcell.py \
        -rd nx=1 -rd le=0.9u -rd we=0.07u -rd cell=hbt_n1 -rd out=build/hbt/hbt_n1.gds
    cd build/layout/base && TG_HBT_GDS=$PWD/../../hbt/hbt_n1.gds \
        magic -dnull -noconsole -rcfile $RC ../../../layout/test_diffpair.tcl       # TG_VARIANT=... for faults
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=test_diffpair.gds --topcell=test_diffpair --no_density --antenna --run_dir=drc > drc.log 2>&1; echo $? > drc.exit
    tclsh layout/signoff.tcl drc base drc drc.log drc.exit -- --no_density --antenna    # the verdict
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=test_diffpair.gds --netlist=layout/test_diffpair_lvs.spice --topcell=test_diffpair \
        --run_mode=deep --run_dir=lvs_ok > lvs_ok.log 2>&1; echo $? > lvs_ok.exit
    tclsh layout/signoff.tcl lvs base/ok lvs_ok.log lvs_ok.exit                         # the verdict
    TG_CELL=test_diffpair TG_MODE=lvs|c|rc|lef [TG_PEX_PORTS=TAIL] magic -dnull -noconsole -rcfile $RC layout/extract.tcl
    tclsh layout/cdl2spice.tcl layout/test_diffpair_lvs.spice sch.spice            # netgen form
    netgen -batch lvs "test_diffpair_lvs.spice test_diffpair" "sch.spice test_diffpair" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl netgen.out
    tclsh layout/sim_bench.tcl <netlist> <subckt> deck.cir <tag>; cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .; ngspice -b deck.cir
    TG_CELL=test_diffpair TG_RING_NET=VSS TG_CONTROL_NETS=EN magic -dnull -noconsole -rcfile $RC layout/check_ring_shield.tcl

## Files

| file | what it does |
|---|---|
| `tech/patch_tech.tcl` | copies the kit's Magic `*.tech` to `build/tech/` and applies the four fixes (each edit must match the kit text exactly, else it stops). Comments say why. |
| `tech/magicrc` | startup file for batch Magic: patched tech from its own directory, kit device generators; `THISTLE_STOCK_TECH=1` loads the stock tech instead (used to prove the fixes matter). |
| `tech/check_tech.tcl` | regression test of the fixes: extracts npn13G2/L/V placed from SG13_dev and an rppd, checks terminals, model, le/we, and EXTBlock in Magic's GDS (own small GDS reader). |
| `hbt_pcell.py` | the only KLayout Python: one npn13G2 (Nx/le/we as strings) from SG13_dev, placed R0, flattened into a cell that is not named npn13G2 (`hbt_n1`), GDS under build/. `dev=` only for the tech test. |
| `lib.tcl` | Magic Tcl procs, namespace `tg::` (below). |
| `test_diffpair.tcl` | the test cell; `TG_VARIANT` = `noring brokenring noshield floatshield openen tightpitch` draws planted faults. |
| `test_diffpair_lvs.spice` | hand-written CDL-style schematic netlist (KLayout LVS format: `Q … npn13G2 le= we=`, `R … $SUB= $[rppd]`, `M … ng=`, `C … cap_cmim`). |
| `cdl2spice.tcl` | CDL → subcircuit-call form for netgen (MOS `ng` dropped: netgen adds finger widths) and, with `-sim`, for ngspice (keeps `ng`). |
| `extract.tcl` | Magic extraction modes `lvs`, `c`, `rc` (flattened, extresist; HBT terminal labels and the `.res.ext` rewrite of issue 13), `lef`. |
| `check_extlog.tcl` | fails on any extraction error message and on every device terminal extresist left unwired: an npn13g2 terminal/gate message must be answered by extract.tcl's `HBTTERM` line, three per HBT in rc mode; npn13g2 substrate messages counted as known (pitfall 7, issue 13). |
| `hbt_wiring.tcl` | resistance from every npn13g2 terminal to its net's own node in an R+C netlist (`HBTWIRE` lines); fails on a terminal at 0 ohm (`-nets`, `-min`). |
| `sim_bench.tcl` / `check_sim.tcl` | ngspice deck with ports mapped by name; comparison of schematic vs C vs R+C (gain ±1.5 dB, current ±5 %, extracted bandwidth below schematic, R+C ≤ C). |
| `check_ring_shield.tcl` | ring/shield layout check (below). |
| `test_libzoo.tcl` | DRC smoke test of the remaining device procs. |
| `layout.mk` | make rules. |
| `cir_canon.tcl` | canonical copy of KLayout's LVS extracted netlist for `lvs` (`core/vga_core_lvs_extracted.cir`): date line replaced, pins of each subcircuit in name order and every call permuted the same way (KLayout 0.30.8 changes the pin order from run to run on the same GDS). |
| `magic_run.tcl` | runs every Magic job of `layout.mk` (`LAY_MAGIC`) repeatably: `setarch -R`, `env -i` (PDK_ROOT, PDK, THISTLE_STOCK_TECH, TG_* passed on), in a scratch folder `/tmp/tgmagic_XXXXXX/_w` of fixed path length with copies of the run folder, the tech and the script folder; copies back what the run created or changed, passes the exit status on. Two clean builds give byte-identical extraction netlists (pitfall 25 of the core). |
| `signoff.tcl` | the one judge of every DRC, LVS (KLayout and netgen) and area result of `layout.mk`: takes the runner's log, its recorded exit status (`<run>.exit`) and reports, prints one line `KLAYOUT-DRC / KLAYOUT-LVS / NETGEN-LVS / AREA <label>: PASS|FAIL <reason>`. DRC passes only for a finished run (exit status recorded and agreeing with the runner's verdict line; every deck the options ask for ran, left its log and was not dropped; the report exists and parses as a report database) with 0 markers; LVS only on the deck's explicit "Netlists match" with the runner's summary (exit 0); netgen only on "Circuits match uniquely." without property errors, "LVS Done." in its log; area = the bounding box of Magic's `CORE-AREA` line against spec row `area` (`spec::judge`). Planted faults (`--expect markers|mismatch`) count as caught only for a finished run with markers / an explicit mismatch. Tested on synthetic runs by `tests/t_35_signoff_gates.tcl`. |
| `route.tcl`, `blk.tcl`, `auto.tcl` | channel router, device access and block helpers, netlist-driven block builder (see "How the blocks are drawn") |
| `hcs.tcl` `tas.tcl` `tis.tcl` `bias.tcl` `lin.tcl` `osloop.tcl` | the blocks (`build_<b> pinside`) |
| `run_block.tcl` | builds one block (`TG_BLOCK`; pin side from the core floorplan, `TG_PINSIDE` overrides), ring, Magic DRC, GDS, `<b>.dummies`, `<b>.series` |
| `vga_core.tcl`, `run_core.tcl` | core assembly; builds blocks + core in one session, prints the area |
| `xs2lvs.tcl` | xschem LVS netlist fix-up for KLayout (values, `m=@Nx`, dummies, series segments) |
| `pex_wrap.tcl` | drop-in `vga_core` wrappers for the extracted netlists |
| `pex_op.tcl` | DC operating-point deck for `pex-op` |
| `layout_png.py` | KLayout picture for `layout-png` |

### lib.tcl procedures

* Basics: `tg::rect layer x1 y1 x2 y2`, `tg::hwire`, `tg::vwire`, `tg::via via1..via5 x y`
  (both metals padded 0.05 µm beyond the cut area: end-cap rules), `tg::stack x y m1 m6`
  (via stack with min-area pads; TopMetal1 pad 1.8 µm), `tg::pin name layer rect ?use?`,
  `tg::netlabel`, `tg::place def inst x y` (origin on x,y), `tg::term inst label`
  (errors if the label does not exist), `tg::drc_report`.
* Devices: `tg::nmos` / `tg::pmos name x y w l nf ?generator args?` (viagate 0,
  conn_gates 1; every drain column joined by an M2 bar above, every source column by
  one below — this wires the unlabelled second drain of nf>1; one M1 gate strip;
  returns D/S/G rects and B when `guard 1`), `tg::rppd name x y w l` (vias 0, guard 0,
  M1 pads enclosing the head ContBar: fixes M2.d, M1.d and CntB.h1),
  `tg::cmim name x y w l` (returns the Metal5 plate and the MIM top contact).
* HBTs: `tg::load_hbt gds cell` (read-only GDS, written back verbatim), `tg::hbt_terms`,
  `tg::hbt_row cell x0 y pitch {D A B B A D}` (refuses a pattern that is not
  common-centroid or lacks end dummies; all R0), `tg::hbt_tie_dummy`.
* `tg::guard_ring x1 y1 x2 y2 ?wid? ?net? ?gap?` — closed p+ tap ring, continuous
  contact band, Metal1 over it, port `VSS` (use ground).
* `tg::shielded_hline` / `tg::shielded_vline` — control line plus two shield lines on
  the same layer; the caller grounds them (in the test cell: via1 onto the ring where
  they cross it).

### test_diffpair

Row `D A B B A D` of unit npn13G2 at 7.1 µm pitch (A = Q1: INP→OUTN, B = Q2:
INN→OUTP; dummies with C=B=E on VSS via the ring), Metal2 input/output buses,
Metal3 emitter (TAIL) bus, rppd 0.5 × 5 µm loads to VCC, tail `sg13_hv_nmos`
2 × 2 µm / 0.5 µm (gate VBIAS) in series with the enable switch (same size, gate
EN), `cap_cmim` 5 × 5 µm VBIAS–VSS (via stack to TopMetal1, Metal5 plate tab to
the ring), 0.6 µm p+ guard ring, EN in Metal2 between two grounded Metal2
shields, out across the ring to its pin.

### Ring / shield check

`check_ring_shield.tcl` flattens the cell, dumps it and the nets of the ring net
and every control net (`select net`, so only shapes that are *connected* count)
and then, in plain Tcl:

* **ring**: p+ tap contact shapes on the ring net are rasterised on a compressed
  grid; a flood fill from outside must not reach any device shape (npn, MOS
  channel, resistor body, MIM).  Missing, cut or floating ring → FAIL.
* **shield**: every straight run ≥ 2 µm of a control net on Metal2…TopMetal1 must
  have ring-net metal on the same layer on both sides, within 1 µm and at least
  0.3 µm wide, over its whole length (the rule: "Shields" above).  Removed,
  ungrounded or too thin shield → FAIL; a control net with no such run
  → FAIL (the check does not pass by not seeing the line).
  Parameters: `TG_RING_NET`, `TG_CONTROL_NETS` (`none`: ring only); the rule's numbers are not parameters.
* Runs lying within 0.7 um of a MOS active area over their whole length (a
  transistor's own drain columns and drain bar, when a control net is a MOS
  drain) are counted and reported, not checked.

## Pitfalls found (and what the flow does about them)

1. **Tech fix 1 is not a one-liner.** Adding `gec nemitter metal1` next to
   `nec nemitter metal1` connects the emitter, but two contacts with identical
   residues are merged by Magic and every npn13G2 extracts as `npn13g2l`.  The
   patch gives gec its own residue type `gemitter`.  With it, the flow-notes'
   advice to read the HBT GDS with the stock tech is not needed (checked).
2. **Tech fix 3: `bloat-all` works once.** In Magic 8.3.629 a second `bloat-all`
   over tiles already bloated by an earlier rule (PSD) outputs nothing; EXTBLOCK
   came after PSD.  Moving EXTBLOCK first breaks PSD instead (verified: the rppd
   lost its pSD).  The patch computes the resistor poly once in templayers.
   The `NSD` rule for rhigh still has a second `bloat-all` (not used here, untested).
3. `gds flatglob *` empties the read-only HBT cell; `getcell` places the cell's
   lower-left corner at the box unless `child 0 0 parent x y` is given.
4. `findlabel` of a missing label only prints a message and leaves the box where
   it was: `tg::term` parks the box on a sentinel and errors out.
5. Magic DRC does not see layers generated inside the read-only GDS (e.g. pSD of
   neighbouring HBTs at 7.0 µm pitch, pSD.b): KLayout DRC is the sign-off, Magic
   DRC a fast first check.  npn13G2 PCell pSD spans ±3.35 µm: pitch ≥ 7.02 µm.
6. `run_drc.py`'s summary line does not cover every table (CntB.h1 markers were
   missing from it in a trial): `signoff.tcl` counts the `<item>`s of the
   lyrdb.  Its exit status does not tell markers from a crash either: 1 for
   both (0 only when clean).  The rules used to run it with `|| true` and count
   whatever report was there, so a run that stopped early (bad `--path`, a deck
   that crashed) could pass; now `signoff.tcl` (below) fails every unfinished run.
7. **extresist and HBTs** (Magic 8.3.629): a net touching an npn13G2 emitter is
   anchored on the emitter contact and extresist fails on it ("Error in extracting
   node", net left without R).  Fix: a port label on metal for such nets
   (`TG_PEX_PORTS=TAIL`, made a port only on the throw-away flat copy).
   extresist also prints "Missing terminal/gate/substrate connection" for every
   npn13g2 terminal (device on the well plane, terminals on the active plane) and
   ties the terminal to the net's label node.  Fixed in issue 13: a label on each
   HBT terminal's contact and a rewrite of the `.res.ext` move the terminal onto
   its own node of the network (section "Issue 13" above); `check_extlog.tcl`
   fails on a terminal message that no `HBTTERM` line answers (substrate counted
   as known).
8. The rppd body area is extracted as a node with only capacitance: the bench sets
   `.option rshunt=1e12`.  ngspice R+C run shows "Dynamic gmin stepping failed"
   and then converges.
9. netgen does not read the CDL `Q`/`$SUB=`/`$[rppd]` cards (a Q card with four
   nodes became a device class "VSS"): `cdl2spice.tcl`.  Model names lower-case.
10. KLayout combines the parallel unit HBTs (m=2) and dummies; the schematic lists
    units one by one and still matches.  Labels on internal nets (TAIL) become net
    names, not a port error.
11. make: in `define`s used through `$(call)` in a recipe write `$$`, in those
    expanded through `$(eval)` write `$$$$`.  Tcl `file copy` keeps the source
    mtime (the tech rule stamps its target).
12. ngspice `$&var` values vanish after the next analysis: the bench `set`s them.

## Open points

* The R+C netlist merges every labelled point of a net into the net's origin
  (Magic ext2spice); the HBT terminals are kept apart (issue 13), the other 381
  labelled points of the core only with `PEX_LABEL_NODES=all`, with which the
  typical-corner operating point fails (section "Issue 13").
* The LVS schematic is hand-written; once xschem writes the LVS netlist
  (`lvs_netlist 1`), check its rppd value / `m=@Nx` issues noted in flow-notes.
* Density/fill is not checked (finished tile only, as agreed).

## Open points (gain core)

* **Issue 6 residue** (old circuit): R+C lin_err 1.49 dB (limit 1) at
  typical: HCS RD branches +13 ohm and lin's RP ground 23 ohm (both partly
  pitfall 7) moved the control law.  The RD are gone with issue 7: R+C
  lin_err 0.36 dB at typical now.  `make pex` applies the coupling
  correction (`pex_probe.tcl -cdedup`, Magic issue #550).
* Area 0.0476 mm2 of 0.05 (osloop with the fast transconductor): the
  bottom band ({hcs lin} 158.0 + osloop 105.9 um) sets the width, osloop
  (83.8 um) the bottom band height, bias (62.5 um) the top band height; the
  top band has 38 um of width to spare, the strip over lin right of hcs
  (78 x 15 um) is empty.
* Minimum gain at 1 GHz (issue 6: -25.8 dB, 20 MHz -30.3 dB) not
  re-measured on the issue 7 circuit: the same-side cp-v2p / cn-v2n
  coupling is 0.41 / 0.40 fF (0.12 of it inside hcs, Q1 emitter and
  collector stacks), the cross terms that partly cancelled it before are
  gone (0.00 / 0.01 fF).
* v2p/v2n core tracks 172 um (x 50..222): osloop's injection pins sit
  52-64 um into osloop; bias's v2p/v2n pins are right over MV2P/QXP and
  QXN/MV2N now.  outp/outn core tracks 212 um (tis at the left end of the
  top band).

* **Supply and via resistance** (see "The R+C finding"): single-cut via
  stacks (9 ohm per cut in Magic's kit values) at every terminal except the
  ones given parallel columns or via arrays (the TAS bases and emitters,
  the TIS QS collectors and emitters, lin's B/K/P, issue 13); supplies on
  0.3 um Metal3 columns and 0.6–2 um Metal4 tracks.  The TIS supply path is
  23 ohm (18 mV of output common mode).  Thick-metal supply straps and
  multi-cut vias would lower it.
* **HBT terminals in the R+C netlist** (pitfall 7): each on its own node of
  its net's network since issue 13.  With via arrays and emitter straps at
  the TAS and TIS pairs and lin's B/K/P (section "Issue 13"): input bases
  6.6-7.8 ohm, TAS emitters 2.1-2.6 ohm (0.46 ohm half to half), every R+C
  row passes (vbc_max 0.3706 V, noise_in 3.40 nV/rtHz, g_max 28.31 dB,
  bw_min 1.098 GHz).  Still single-cut: the TIS bases v2p/v2n (43-47 ohm),
  the TAS collectors cp/cn (70-77 ohm), lin's QE collector qc (35 ohm; wider
  columns there need 8 um more lin width) and base ne (46 ohm).
* Electromigration not checked: tails (et, es 2 mA) use two parallel columns
  per terminal now; supply tracks 0.6–2 um.
* The design sources change while the layout is built: the flow re-reads
  them, but a few block choices are numbers (osloop width 100, bias width 160
  and its `mosrows` device names, lin's HBT grid names, tis pin range 49.4 um
  = tas width + ring, lin's pin limit `core::pinxmin` 81.5 um = hcs width +
  ring clearance: the assembly stops if a lin pin would cross hcs).  A new device in bias or a new HBT in lin stops the
  build with a clear message; routing failures of auto blocks are retried
  wider (the core grows).
* RVT and RVB (lin's control reference divider) are folded with different
  segment lengths (10.065 / 11.890 um, 10 and 8 segments): their ratio
  carries the head-resistance tolerance of 18 heads; interleaving equal
  segments would match better.
* hcs has no full dummy rows any more (end dummies kept); if the designer
  wants them back: one row above and below, +1.3k um2 at 4 x 8.
* The ring check does not look at control-net metal inside MOS devices (lin's
  MPX1 drain = v1, MNX2/MPY drains = v2); those runs are counted and
  reported, every routing run is checked.
* No dummy poly beside the matched resistors (RXP/RXN, R1/R2, RLP/RSD).

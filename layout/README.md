# layout/ — layout flow for the thistle-gain VGA core (IHP SG13G2)

Layouts are Magic Tcl scripts; KLayout Python is used only to place the
npn13G2 PCell (`hbt_pcell.py`).  Everything generated goes to `$(BUILD)`
(default `build/`, git-ignored): no GDS, `.ext`, extracted netlists or DRC/LVS
databases are committed.  Every size comes from `design/sizes.tcl` (`::sz`);
lin and osloop (and the core's instance list) are read from their xschem
generators at every build.

## The gain core (vga_core)

    make -f Makefile -f layout/layout.mk blocks        # per block: layout, KLayout DRC, LVS, ring/shield
    make -f Makefile -f layout/layout.mk layout drc lvs pex ringcheck lef

(The top Makefile does not include `layout/layout.mk` yet; it sets `PDK` and
`PDK_ROOT`, which every rule needs — the login shell exports `PDK=sky130A`.)

| target | what it does | output (under `build/layout/`) |
|---|---|---|
| `layout-<b>` `drc-<b>` `lvs-<b>` `ring-<b>` `block-<b>` | one block `<b>` = `hcs tas tis bias lin osloop`: Magic build + Magic DRC 0; KLayout DRC (no density, antenna on) 0 markers; KLayout LVS deep vs xschem's LVS netlist; guard ring / shield check | `<b>/<b>.gds` |
| `blocks` | `block-<b>` for all six | |
| `layout` | all blocks + assembly in one Magic session, Magic DRC 0, bounding box printed in um2 and mm2 | `core/vga_core.gds` |
| `drc` | KLayout DRC of the core (full deck minus density/fill, antenna on) | `core/drc/` |
| `lvs` | KLayout LVS deep, hierarchical (6 blocks + top), device parameters | `core/lvs/` |
| `pex` | Magic C-only (hierarchical) and R+C (flat, extresist) netlists, each a drop-in `.subckt vga_core inp inn vctrl en outp outn VDD VSS` | `core/vga_core_pex_c.spice`, `core/vga_core_pex_rc.spice` |
| `ringcheck` | core guard ring closed around every device; vctrl, en, v1, v2 shielded by grounded metal | |
| `lef` | Magic LEF abstract, 8 pins | `core/vga_core.lef` |

### Results (this machine, clean build, `make -j4 blocks` then the core targets)

| block | size (um) | area (um2) | Magic DRC | KLayout DRC | KLayout LVS | ring / shields | DRC / LVS time |
|---|---|---|---|---|---|---|---|
| hcs    | 81.8 x 80.8  | 6 612  | 0 | 0 | match | pass (v1, v2) | 38 s / 9 s |
| tas    | 48.2 x 19.8  |   954  | 0 | 0 | match | pass | 30 s / 9 s |
| tis    | 64.0 x 30.1  | 1 926  | 0 | 0 | match | pass | 30 s / 9 s |
| bias   | 124.1 x 57.4 | 7 121  | 0 | 0 | match | pass (en) | 47 s / 10 s |
| lin    | 114.5 x 97.5 | 11 164 | 0 | 0 | match | pass (vctrl, v1, v2) | 50 s / 13 s |
| osloop | 129.0 x 113.2 | 14 604 | 0 | 0 | match | pass | 50 s / 10 s |
| **vga_core** | **321.0 x 249.3** | **80 032 = 0.0800 mm2** | 0 | 0 | match (hier.) | pass (vctrl, en, v1, v2) | 49 s / 6 s |

Wall times: `make -j4 blocks` 84 s (each Magic block build 0.7–1.6 s); core
`layout` 4.8 s, `drc` 49 s, `lvs` 5.7 s, `pex` 5.2 s (C 1.9 s, R+C 3.3 s),
whole core sequence 67 s.  **The core is 0.080 mm2, over the 0.05 mm2 limit**
(see open points).

PEX sanity check (ngspice op, typ corners, VDD 3.3 V, en 3.3 V, vctrl 1.5 V,
inputs open; by hand, not a make rule): schematic I(VDD) 3.409 mA,
V(outp/outn) 2.678/2.672 V; C-only 3.410 mA, 2.678/2.672 V; R+C 3.439 mA,
2.578/2.574 V (see open points).

### How the blocks are drawn

* `route.tcl` — channel router (namespace `rt::`).  Metal1/2 device level,
  Metal3 vertical columns (one per terminal access point), Metal4 horizontal
  tracks (one per net per channel), Metal5 trunks joining a net's tracks in
  several channels.  Columns of different nets are kept apart where their
  y-ranges overlap; same-net columns share an x.  Control nets (`rt::shield`)
  get VSS tracks beside their tracks, VSS columns (0.4 um gaps) beside their
  columns and VSS trunks beside their trunks.  VSS tracks are tied to the
  guard ring.  Block pins leave as Metal3 columns at the block edge facing the
  core's channel; fixed-x terminals that collide get a Metal2 dogleg (core).
  Every routed net is labelled on its track.
* `blk.tcl` — device access (unit HBT C/B/E access with straps, MOS with the
  gate brought above the drain bar, rppd drawn directly, n/p tap strips),
  `blk::cc_array` (point-symmetric common-centroid 2-D arrangement, checked),
  `blk::mos_row`.
* `hcs.tcl` (hand): 32 units (n_q1/n_q2/n_q3 per side) in a 4 x 8
  point-symmetric array, both sides' Q1/Q2/Q3 interleaved; one dummy at each
  row end and a full dummy row above and below (28 dummies); RD resistors in
  one row, mirrored RD2P RD3N RD3P RD2N; C/E to the channel above each row,
  B to the one below.
* `tas.tcl`, `tis.tcl` (hand): one HBT row each, common centroid (ABBA),
  followers mirrored, end dummies; resistors mirrored about the row centre.
* `bias.tcl` (hand): NMOS row (sources strapped onto the ring), PMOS row in
  one NWell between n-tap strips, RREF horizontal; m > 1 drawn as nf = m
  fingers of the unit width (KLayout LVS adds the finger widths and compares
  with m x w: checked).
* `auto.tcl` + `lin.tcl`, `osloop.tcl`: built from the generators
  (`blk::parse_gen` sources `xschem/gen/<b>.tcl` with recording `xsch::`
  procs).  One channel per block; MOS rows (fingers of <= 10 um, p-tap and
  n-tap strips), HBT rows, short resistors vertical, long (> 20 um)
  horizontal, MIM caps drawn directly (the kit generator stops at 30 um),
  smaller caps stacked.  lin's HBT grid (2 x 9, QPA in the middle of the QPB
  units, pairs mirrored) is the only block-specific data: a new HBT name in the
  generator stops the build with a clear message.
* `vga_core.tcl`, `run_core.tcl`: builds the six blocks in one session and
  places them in two bands around one channel (bottom: bias, osloop with pins
  up; top: tas, hcs, tis, lin with pins down); instance connections from the
  vga_core generator; core pins on Metal4 at the core's left (inp inn vctrl en)
  and right (outp outn VDD) edges, VSS = core guard ring; pin order forced to
  xschem's (`port index`).
* `xs2lvs.tcl`: xschem LVS netlist -> KLayout: joins `+` lines, evaluates the
  rppd/rhigh `expr_eng(...)` value, `m=@Nx` -> `m=1` (every HBT is a unit),
  adds the dummy HBTs (C=B=E=S=VSS; count written by the layout,
  `<b>.dummies`) to each subcircuit.
* `pex_wrap.tcl`: C netlist header put in xschem's order; R+C flat subcircuit
  renamed `vga_core_rcflat` and wrapped in `.subckt vga_core` (the extra
  anchor ports stay internal).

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

## Test-cell infrastructure

## Quick start

The top Makefile includes `layout/layout.mk` (it sets `PDK=ihp-sg13g2` and
`PDK_ROOT`; the login shell here exports `PDK=sky130A`, which the layout rules
refuse).  Until the include is in place:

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
| `techcheck-test` | the three tech fixes work (npn13G2/L/V, rppd EXTBlock) AND the check fails on the stock kit tech | 10 s |
| `layout-all`     | all of the above                                                                 | ≈ 90 s |
| `layout-clean`   | removes `build/tech build/hbt build/layout`                                      |      |

Variables: `BUILD ?= build`, `PDK_ROOT`, `PDK`; tools `MAGIC KLAYOUT NETGEN
NGSPICE TCLSH` and `KPYTHON ?= /opt/eda/bin/python` (the Python that runs the
kit's `run_drc.py`/`run_lvs.py`).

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

    tclsh layout/tech/patch_tech.tcl $PDK_ROOT/ihp-sg13g2/libs.tech/magic build/tech
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hbt_pcell.py \
        -rd nx=1 -rd le=0.9u -rd we=0.07u -rd cell=hbt_n1 -rd out=build/hbt/hbt_n1.gds
    cd build/layout/base && TG_HBT_GDS=$PWD/../../hbt/hbt_n1.gds \
        magic -dnull -noconsole -rcfile $RC ../../../layout/test_diffpair.tcl       # TG_VARIANT=... for faults
    /opt/eda/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=test_diffpair.gds --topcell=test_diffpair --no_density --antenna --run_dir=drc
    /opt/eda/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=test_diffpair.gds --netlist=layout/test_diffpair_lvs.spice --topcell=test_diffpair \
        --run_mode=deep --run_dir=lvs_ok
    TG_CELL=test_diffpair TG_MODE=lvs|c|rc|lef [TG_PEX_PORTS=TAIL] magic -dnull -noconsole -rcfile $RC layout/extract.tcl
    tclsh layout/cdl2spice.tcl layout/test_diffpair_lvs.spice sch.spice            # netgen form
    netgen -batch lvs "test_diffpair_lvs.spice test_diffpair" "sch.spice test_diffpair" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl netgen.out
    tclsh layout/sim_bench.tcl <netlist> <subckt> deck.cir <tag>; cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .; ngspice -b deck.cir
    TG_CELL=test_diffpair TG_RING_NET=VSS TG_CONTROL_NETS=EN magic -dnull -noconsole -rcfile $RC layout/check_ring_shield.tcl

## Files

| file | what it does |
|---|---|
| `tech/patch_tech.tcl` | copies the kit's Magic `*.tech` to `build/tech/` and applies the three fixes (each edit must match the kit text exactly, else it stops). Comments say why. |
| `tech/magicrc` | startup file for batch Magic: patched tech from its own directory, kit device generators; `THISTLE_STOCK_TECH=1` loads the stock tech instead (used to prove the fixes matter). |
| `tech/check_tech.tcl` | regression test of the fixes: extracts npn13G2/L/V placed from SG13_dev and an rppd, checks terminals, model, le/we, and EXTBlock in Magic's GDS (own small GDS reader). |
| `hbt_pcell.py` | the only KLayout Python: one npn13G2 (Nx/le/we as strings) from SG13_dev, placed R0, flattened into a cell that is not named npn13G2 (`hbt_n1`), GDS under build/. `dev=` only for the tech test. |
| `lib.tcl` | Magic Tcl procs, namespace `tg::` (below). |
| `test_diffpair.tcl` | the test cell; `TG_VARIANT` = `noring brokenring noshield floatshield openen tightpitch` draws planted faults. |
| `test_diffpair_lvs.spice` | hand-written CDL-style schematic netlist (KLayout LVS format: `Q … npn13G2 le= we=`, `R … $SUB= $[rppd]`, `M … ng=`, `C … cap_cmim`). |
| `cdl2spice.tcl` | CDL → subcircuit-call form for netgen (MOS `ng` dropped: netgen adds finger widths) and, with `-sim`, for ngspice (keeps `ng`). |
| `extract.tcl` | Magic extraction modes `lvs`, `c`, `rc` (flattened, extresist), `lef`. |
| `check_extlog.tcl` | fails on any extraction error message; counts the one known npn13g2 extresist message (see pitfalls). |
| `sim_bench.tcl` / `check_sim.tcl` | ngspice deck with ports mapped by name; comparison of schematic vs C vs R+C (gain ±1.5 dB, current ±5 %, extracted bandwidth below schematic, R+C ≤ C). |
| `check_ring_shield.tcl` | ring/shield layout check (below). |
| `test_libzoo.tcl` | DRC smoke test of the remaining device procs. |
| `layout.mk` | make rules. |
| `route.tcl`, `blk.tcl`, `auto.tcl` | channel router, device access and block helpers, netlist-driven block builder (see "How the blocks are drawn") |
| `hcs.tcl` `tas.tcl` `tis.tcl` `bias.tcl` `lin.tcl` `osloop.tcl` | the blocks (`build_<b> pinside`) |
| `run_block.tcl` | builds one block (`TG_BLOCK`, `TG_PINSIDE`), ring, Magic DRC, GDS, `<b>.dummies` |
| `vga_core.tcl`, `run_core.tcl` | core assembly; builds blocks + core in one session, prints the area |
| `xs2lvs.tcl` | xschem LVS netlist fix-up for KLayout (values, `m=@Nx`, dummies) |
| `pex_wrap.tcl` | drop-in `vga_core` wrappers for the extracted netlists |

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
  have ring-net metal on the same layer on both sides within 1 µm over its whole
  length.  Removed or ungrounded shield → FAIL; a control net with no such run
  → FAIL (the check does not pass by not seeing the line).
  Parameters: `TG_RING_NET`, `TG_CONTROL_NETS` (`none`: ring only), `TG_SHIELD_MINLEN`, `TG_SHIELD_MAXGAP`.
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
   missing from it in a trial): the make rule counts `<item>`s in the lyrdb.
7. **extresist and HBTs** (Magic 8.3.629): a net touching an npn13G2 emitter is
   anchored on the emitter contact and extresist fails on it ("Error in extracting
   node", net left without R).  Fix: a port label on metal for such nets
   (`TG_PEX_PORTS=TAIL`, made a port only on the throw-away flat copy).
   Remaining, **open**: extresist prints "Missing terminal connection" for every
   npn13g2 terminal (device on the well plane, terminals on the active plane); the
   HBT terminal is tied to the net's label node, so the wire resistance from each
   HBT to its net's label is not in the R+C netlist (a few ohms here).
   `check_extlog.tcl` accepts exactly these (verified against the `.ext` device
   list, counted: 16 here) and fails on anything else.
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

* R of the HBT-to-net wiring is missing from the R+C netlist (pitfall 7); for the
  core, keep HBT terminal straps short and check with C-only vs R+C comparison.
* The LVS schematic is hand-written; once xschem writes the LVS netlist
  (`lvs_netlist 1`), check its rppd value / `m=@Nx` issues noted in flow-notes.
* Density/fill is not checked (finished tile only, as agreed).

## Open points (gain core)

* **Area: 0.0800 mm2 against the 0.05 mm2 limit.**  The blocks alone are
  42.4k um2 (osloop 14.6k, of which MIM 4.7k; lin 11.2k; bias 7.1k; hcs 6.6k);
  the two-band floorplan wastes ~30k um2 (blocks of very different heights,
  tas/tis short and wide).  What would close it, roughly in order of gain:
  a floorplan with two more channels (bias and tis stacked under one channel,
  tas over hcs under another) which needs bias narrower (two NMOS rows) and
  pins on either side for hcs/tas/tis; denser auto blocks (several MOS rows
  beside the caps failed on column congestion in one channel); dropping hcs's
  full dummy rows (-1.3k um2); folding the long rppd (RREF, RVT/RVB, RLP,
  RSD) into series segments, which changes R by one extra head resistance
  (~0.3 %) and needs the designer's consent.
* **R+C DC shift**: the R+C netlist gives 100 mV lower output common mode and
  +0.9 % supply current than the schematic and the C-only netlist (which agree
  to 0.1 mV); supply drops in the R+C netlist are <= 18 mV (VDD) and <= 4 mV
  (VSS), so the cause is elsewhere (bias nb +9 mV, P -42 mV): not yet found;
  suspect the extresist artefacts (pitfalls 7, 19) before trusting R+C numbers.
* The ring check does not look at control-net metal inside MOS devices (lin's
  MPX1 drain = v1, MNX2/MPY drains = v2: their drain columns and bars); those
  runs are counted and reported, every routing run is checked.
* Electromigration not checked: tails (et, es ~1 mA) use two 0.3 um Metal3
  columns / single vias per terminal; supply tracks 0.6–1.0 um.
* No dummy poly beside the matched resistors (RD, R1/R2, RLP/RSD).
* lin and osloop follow their generators; lin's HBT grid names
  (QPS1 QD1 QPB QPG QD23 QPS2 / QK1 QR QPA QE QK2) must be updated in
  `lin.tcl` if the generator renames or adds HBTs.

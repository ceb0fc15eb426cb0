# layout/ — layout flow for the thistle-gain VGA core (IHP SG13G2)

Layout infrastructure, proved on a small test cell (`test_diffpair`) so that the
full gain core can be drawn quickly once the schematic is frozen.  Layouts are
Magic Tcl scripts; KLayout Python is used only to place the npn13G2 PCell.
Everything generated goes to `$(BUILD)` (default `build/`, git-ignored):
no GDS, `.ext`, extracted netlists or DRC/LVS databases are committed.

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
  Parameters: `TG_RING_NET`, `TG_CONTROL_NETS`, `TG_SHIELD_MINLEN`, `TG_SHIELD_MAXGAP`.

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

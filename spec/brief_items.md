# What the brief asks for, and where each thing stands

One row for every figure, block, corner set, fault and rule of the customer's brief
(`../shared/brief/vga-brief.md`: items 1-6, the next release, the acceptance list and the CI paragraph). `make check`
ends with the list headed `UNMET`, made from this file and from the spec rows measured in the same run
(`scripts/lib/unmet.tcl`):

* **kind `row`**: a row of `spec/vga_core_spec.md` (named in **check**); it is unmet unless this run measured it and it
  passed, on the schematic (`t_50`) and on the R+C extraction (`t_55`).
* **kind `build`**: **status** `met` (built, and held in `make check` by the tests named in **check**), `open` (not
  built or not yet honest: printed in `UNMET` with the note) or `n/a` (does not apply to this design: the note says
  why).

**brief** quotes the brief word for word (a test finds each quote in the brief, and fails if a clause of the brief
holds no quote of this table: `tests/t_12_scope.tcl`).

| item | brief | kind | status | check | note |
|------|-------|------|--------|-------|------|
| hand_script | Hand analysis as a script before any schematic | build | met | analysis_runs | analysis/hand.tcl |
| hand_eqs | It computes Av = Gm·Zt, the TIS output impedance and the dominant pole | build | met | analysis_runs, hcs_cell_matches_hand_analysis | analysis/model.tcl |
| hand_beside | Its predicted gain-versus-control curve is printed beside the ngspice curve | build | met | spec_sch_run | printed beside the simulation at every CI corner |
| hand_judged | Its predicted gain-versus-control curve is printed beside the ngspice curve | build | open | | no figure is yet held against an independent computation with a tolerance: the hand gain curve sits up to 5.4 dB from the simulation (typical, VCTRL 1.2 V) and the hand offset-loop corner is 265 kHz against 0.55-0.75 MHz simulated (issue 16) |
| limits_once | At the first milestone it confirms or revises the limits below once, with reasons | build | met | spec_rows_complete | docs/milestone-1.md |
| limits_fixed | They are fixed after that | build | met | config_limits_not_eased | no limit differs from the brief's figure |
| core | One gain core on a single 3.3 V supply | build | met | spec_sch_run, layout_core_klayout_lvs | |
| vce | Every npn13G2 keeps VCE below 1.5 V at every corner | row | | vce_max | at the CI corners; every corner: item pvt_full |
| gain_range | gain range ≥ 40 dB | row | | gain_range | |
| lin_err | linear-in-dB error within ±1 dB over 35 dB of control | row | | lin_err | |
| bw | 3-dB bandwidth ≥ 1 GHz at every gain setting | row | | bw_min | |
| noise | input noise ≤ 4 nV/√Hz at maximum gain | row | | noise_in | |
| s11 | S11 ≤ −10 dB to 1 GHz | row | | s11 | |
| vos | output offset ≤ 10 mV after the loop (Monte Carlo) | row | | vos_out | |
| hpf | offset-loop high-pass corner ≤ 1 MHz | row | | f_hpf | |
| i_on | current ≤ 8 mA on | row | | i_on | |
| i_off | ≤ 1 µA disabled | row | | i_off | |
| area | core area ≤ 0.05 mm² | row | | area | |
| t_gain | from EN rising, gain settles within 0.5 dB | row | | t_gain | |
| t_offset | the offset settles below 10 mV within 2 µs | row | | t_offset | |
| wake_drivers | Duty-cycled use | build | open | | the wake-up bench drives the inputs from sources that follow the core's own centre-tap node; with an AC-coupled 50 ohm source (100 pF to 1 nF) an independent bench found t_gain 3.7 us to > 6 us at minimum gain (issue 17) |
| fast_settle | A fast-settle switch shortens the loop's time constant during wake-up | build | met | spec_sch_t_offset | osloop one-shot window |
| layout_whole | Layout of the whole core: common-centroid HBT pairs, dummies, a guard ring and shielded control lines | build | met | layout_core_ring_and_shields | |
| ring_check | a layout check that fails if the ring or shield is removed | build | met | layout_core_ring_and_shields | the core and each block cell on its own; shields by width (>= 0.3 um), gap (<= 1 um), layer and coverage (100 %); faults f8, f12 (one block's ring), f13 (thin shield), f14 (shield gap) (issue 13) |
| pex_item3 | Magic extraction and re-simulation must meet item 3 | build | open | spec_pex_rc_run, layout_pex_hbt_wiring | the HBT terminals are wired in the R+C netlist since issue 13 (layout/README.md), but Magic still merges every other labelled point of a net (381 block labels) into the net's origin, and keeping them apart (make pex PEX_LABEL_NODES=all) makes the typical-corner operating point fail; the rows' post-layout figures are in the row items |
| symbol | Hand-over views: symbol | build | met | views_symbol | |
| lef | LEF | build | met | views_lef | |
| va_model | a Verilog-A model compiled by OpenVAF that agrees with the extracted gain curve within 1 dB | build | met | views_model_vs_extraction | |
| datasheet | a datasheet generated from CACE | build | met | cace_short_pass | make datasheet |
| cascade | two cascaded cores, aiming at the paper's 80 dB range | build | open | | not built (issues 18, 19, 20) |
| attenuator | a thermometer-coded attenuator option | build | open | | not built |
| cace_benches | The CACE datasheet runs AC sweeps over control voltage, .noise, S-parameter, start-up .tran and offset Monte Carlo benches | build | met | cace_short_pass, cace_consistency | |
| pvt_full | Corners come from cornerHBT, cornerMOShv, cornerRES and cornerCAP at −40, 27 and 125 °C | build | open | | the 405-combination cross product (`make corners`) has never been run to the end on this design (issue 15); CI runs three combinations |
| selfheat | Corners come from cornerHBT | build | open | | the kit's models are not used as shipped: every bench runs npn13G2 with its self-heating network off (selft=0, scripts/lib/bench.tcl; issue 14) |
| spiceinit | with the kit's .spiceinit beside each deck | build | met | spec_sch_run | scripts/lib/bench.tcl copies it |
| mc_ci | Monte Carlo runs 30 seeded samples in CI | build | open | spec_sch_mc_mismatch_active, config_mc_seeds | the 30 samples run, but bench/mc.ctl's check that each AC point's operating point is a DC solution never runs: `reset` (every sample) drops `option keepopinfo`, so it reads a missing plot and passes; fixed on branch integ (issue 14, docs/issue14-status.md), not on main |
| mc_long | make mc-long runs more | build | met | config_mc_seeds | 200 samples (spec/: mc_samples_long) |
| drc_lvs | The KLayout SG13G2 DRC and LVS decks are clean | build | met | layout_core_klayout_drc, layout_core_klayout_lvs | |
| faults | Planted faults must each fail | build | met | faults_all_caught | |
| fault_cmim | the offset-loop cap_cmim cut to a tenth | build | met | faults_all_caught | f1 |
| fault_rf | the TIS feedback resistor halved | build | met | faults_all_caught | f2 |
| fault_en | the enable gate opened in layout (LVS) | build | met | faults_all_caught | f3 |
| fault_emitter | a cut in the spacing between emitter windows (DRC) | build | met | faults_all_caught | f4 |
| fixtures | Keep test inputs that the project writes itself in tests/cases/ | build | met | | tests/cases/, tests/fixtures/ |
| ci_short | ngspice runs the short form of every test bench | build | met | spec_sch_run, config_ci_corners | |
| ci_corners | at typical and at least two extreme corners | build | met | config_ci_corners | spec/: CI corners |
| ci_mc | plus a short fixed-seed Monte Carlo where matching matters | build | met | config_mc_seeds | |
| rows_stay | every row of this brief's table stays | build | met | spec_rows_complete, scope_items_cover_brief | |
| figure_beside | the brief's figure is printed beside it | build | met | spec_sch_run | |
| laid_whole | The central block is laid out whole | build | met | layout_core_magic_drc_area | |
| signoff | each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile) | build | met | layout_core_klayout_drc | |
| lvs_sizes | matches its schematic in LVS with pins and device sizes | build | met | layout_core_klayout_lvs | the reference from the schematic and design/sizes.tcl: a folded resistor's segment length from the schematic card (::sz::rfold_len), the layout gives the count only; fault f11 (issue 13) |
| memories | memories also pass a transistor-level write-and-read pattern test | build | n/a | | the design holds no memory |
| ci_faults | CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut) | build | met | faults_all_caught | f5, f6, f7, f4 |
| ci_60min | ends within 60 minutes | build | met | | 1491 s on 2 cores (README) |

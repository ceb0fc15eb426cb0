# views/ — hand-over views of `vga_core`

| view | file | made by |
|---|---|---|
| symbol | `xschem/vga_core.sym` (8 pins: `inp inn vctrl en` in, `outp outn` out, `VDD VSS` inout; no bias pin, the bias is internal) | `xschem/gen/vga_core.tcl`; `make views` checks that the committed file is what the generator writes (rewrites it if not) |
| LEF | `views/vga_core.lef` (committed) | Magic from the real layout (`views/lef.tcl` on `build/layout/core/vga_core.mag`), `lef write -hide` |
| model | `views/vga_core.va` (Verilog-A) + `views/vga_core_model.spice` (fitted parameters, committed) | OpenVAF → `build/views/vga_core.osdi`; parameters by `scripts/va_fit.tcl` |

    make views         symbol check, LEF, model compile (~10 s once the layout exists; builds it if not)
    make views-fit     re-fit the model to the R+C extraction (~5–8 min with BENCH_JOBS=2)
    make views-check   views + pex + tests/t_80_views.tcl (~75 s); `make check` runs the same tests
    make views-lef-build  Magic's LEF of the current layout into build/views/vga_core.lef only (0.5 s; the
                       layout first when its sources changed, ~10 s); the test views_lef runs it every time and
                       fails when the committed views/vga_core.lef differs from it

## Instantiating the block

* **Schematic**: place `vga_core.sym`; the benches `bench/tb_*.sch` all do.
* **Layout / P&R**: `views/vga_core.lef`: `SIZE 265.130 BY 179.360` (the layout's bounding box), pins on
  Metal4 at the left edge (`inp inn vctrl en`, `DIRECTION INPUT`) and right edge (`outp outn` `OUTPUT`, `VDD`
  `USE POWER`), `VSS` (`USE GROUND`) is the core guard ring, its pin the bottom Metal1 band; obstructions over
  the whole area on GatPoly, Metal1–5, TopMetal1 (`-hide`), pins cut out.
* **Simulation with the model** (ngspice 45): load the compiled model and include the wrapper, which defines
  the drop-in `.subckt vga_core inp inn vctrl en outp outn VDD VSS`:

      .control
      pre_osdi /path/to/build/views/vga_core.osdi     (or `osdi ...` in .spiceinit, as the project's runs do)
      .endc
      .include /path/to/views/vga_core_model.spice
      xdut inp inn vctrl en outp outn vdd 0 vga_core

  The project's benches take it as a DUT like the extraction (`bench::dut`; `vw::prepare model ...` in
  `views/views_lib.tcl` adds the `osdi` line to the run folder's `.spiceinit`). The node `P` (input common
  mode) exists inside the wrapper, as in the schematic, for `tb_wake`'s `v(xdut.P)`.

## What the model has (views/vga_core.va) and where each parameter comes from

All fitted by `scripts/va_fit.tcl` from the R+C extraction (`build/layout/core/vga_core_pex_rc.spice`) at the
typical corner, 27 °C, 3.3 V, on the project's own benches; none is typed by hand.

| figure | model | parameters | bench (extracted netlist) |
|---|---|---|---|
| gain vs VCTRL | monotone cubic (PCHIP) in dB through 13 knots, VCTRL 1.2…2.4 V | `g0..g12` | `views/fit_ac.ctl` on tb_core: full AC response per knot, gain at 20 MHz corrected for the model's own HP/LP shape |
| bandwidth | second-order low-pass per knot (ln-interpolated), output pole `rout/2` × (`cside`+load) | `f0..f12`, `q0..q12` | same runs: q by least squares on the shape from 20 MHz to 2×bw, f0 so that the -3 dB point equals the extraction's |
| input impedance | `rin` ∥ `cin` differential, to `P` at `vicm` | `rin cin vicm` | same runs (from the 2×50 Ω source), op bench |
| output impedance | `rout` differential, `cside` per side | `rout cside vocm dvoff` | same runs with a 1 A test source at knots 0, 6, 12; op bench |
| input noise | white `en_in` at the input + `en_out` entering with the low-pass | `en_in en_out` | `noise` at VCTRL max and min (20 MHz) |
| offset-loop high-pass | first order, DC gain 0 | `fhp` | `ac_hpf` |
| EN wake-up | timer since EN rose: gain envelope (delay, τ), fast-settle interval with corner `fhp_fs`, output offset at EN (`vk0`, `tau0`) and the offset step when the switch opens (`vk`, `tau_k`) | `td_on tau_on tfs fhp_fs vk0 tau0 vk tau_k` | `tran_wake` at VCTRL max (sine envelope and mean, fitted by `fit_wake`) |
| supply current | `ioff` + enable × (`ion_min`…`ion_max` linear in VCTRL) | `ion_min ion_max ioff` | `op` |

Not modelled: corners and temperature, mismatch/offset statistics, large-signal compression (the extracted
core's gain moves with a large output offset during wake-up), S22/common-mode behaviour beyond the fitted
values, the shape of the strongly peaked low-gain responses beyond their -3 dB point (shape rms error
4.8–5.6 dB at VCTRL ≤ 1.4 V, ≤ 0.9 dB from 1.6 V up).

## Measured agreement (this design state, `build/views/fit_report.txt`)

Design sources of commit `fa5245b` plus the working-tree changes of 16 Dec (osloop), R+C extraction.

| figure | model | extraction |
|---|---|---|
| gain, 25 VCTRL settings (ac_vctrl, same netlist and control script) | worst \|Δ\| **0.107 dB** (VCTRL 1.35 V) | −18.3 … +31.9 dB |
| 3-dB bandwidth | largest difference +3.0 % (1.10 vs 1.07 GHz at 1.55 V); lowest 0.798 GHz | lowest 0.798 GHz |
| input noise, 20 MHz, max gain | 2.28 nV/√Hz | 2.28 nV/√Hz |
| input noise, max 10 MHz–1 GHz | 2.29 nV/√Hz | 2.39 nV/√Hz |
| high-pass corner | 710 kHz | 707 kHz |
| I(VDD) at VCTRL max | 3.548 mA | 3.548 mA |
| wake-up t_gain / t_offset, max gain | 1.80 / 3.1 µs | 1.75 / 3.1 µs (offset not settled within the run) |

Wall time: `tests/t_80_views.tcl` 72 s (the extracted ac_vctrl run; the model's runs take about 1 s), the fit
5–8 min (dominated by the extracted `tran_wake`, about 4 min alone; machine load varies), `make views` < 15 s.
The gain comparison fails above 1 dB; when the design changes, the test says "fitted to another device
list" and `make views-fit` brings the parameters back (the fit is a script, rerunnable at any design state).

## Files

`vga_core.va` model · `vga_core_model.spice` fitted wrapper (written by va_fit) · `vga_core.lef` LEF ·
`lef.tcl` Magic script of the LEF · `fit_ac.ctl` the fit's AC control script (ac_vctrl's bench) ·
`views_lib.tcl` shared Tcl (DUT files, readers, model algebra) · `views.mk` make targets.

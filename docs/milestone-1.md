# Milestone 1: hand analysis and the specification limits

The numbers below are printed by `make analysis` (`analysis/hand.tcl`; full output in `docs/hand-analysis.md`),
device data characterised from the kit by ngspice at the typical corner, circuit values from `design/sizes.tcl`.
Brief item 1 allows one revision of the limits, here; **every limit is confirmed**, none is revised. From now on
a change needs a new written engineering reason in the table's reason column.

## The design the analysis describes

* TAS: npn13G2 pair, 2 unit HBTs per side, 1.0 mA tail; 100 ohm rppd termination whose centre tap biases the
  inputs from the replica node P.
* HCS: 2:1:1 cell of unit HBTs (Q1 = 8, Q2 = 4, Q3 = 4 per side). The kit's mismatch model gives every npn13G2
  instance a 10 % sigma on emitter area; the undegenerated cell's minimum gain rests on the Q2/Q3 cancellation,
  whose residual would be 2.5e-2 (-32 dB) sigma: no 40 dB range in Monte Carlo. Each Q2 and Q3 group therefore
  has an rppd emitter degeneration (0.31 V drop at minimum gain, c = I0*Rd/2VT = 12). It reduces the residual
  by (re/(re+Rd))^2 to 1.5e-4 (-77 dB) sigma. It also bends the top ~20 dB of the control law (the small-signal
  split follows conductances, not currents); the 35 dB linear window lies below the bend and far above the floor.
* Control: an hv NMOS V-to-I (rhigh degeneration against an rppd R_a: dV nearly PTAT), an exponential current
  generator (QE against diode QR) and the curvature correction (the complement I0r - Ix) that makes the replica
  set the HCS's exponential law of eq. (11) exactly in its DC currents.
* TIS: Cherry-Hooper with emitter-follower shunt feedback, R1 = 200, R2 = 1000, Rf = 350 ohm, 2 units per side,
  1.0 mA tail; hv PMOS sources at the TIS inputs carry the TAS current (headroom: three VBE in the stack).
* Offset loop: rppd/cap_cmim low-pass, hv NMOS integrating error amplifier (3.3 pF), hv NMOS injection pair at
  the TIS inputs; fast-settle switch shorts the low-pass and the amplifier's degeneration after EN rises.

## Row by row

| row | brief | hand analysis (27 C typical unless stated) | decision |
|-----|-------|--------------------------------------------|----------|
| gain_range | >= 40 dB | 67.7 dB at 27 C, 52.7 dB at 125 C, 86.2 dB at -40 C over VCTRL 1.2..2.4 V | confirmed |
| lin_err | <= 1 dB over 35 dB | 0.05 dB nominal; 0.72 dB worst (125 C) with a 2.4-sigma HCS residual | confirmed |
| bw_min | >= 1 GHz | 2.04 GHz lowest over 25 settings (w0/2pi 2.77 GHz, Q 0.62; VN pole >= 4 GHz) | confirmed |
| noise_in | <= 4 nV/rtHz | 2.07 nV/rtHz at the pins, max gain (TAS 1.66, termination 0.64, Rf 0.66, PMOS 0.73) | confirmed |
| s11 | <= -10 dB | 99.9 ohm rppd termination; input capacitance ~20 fF per side: well below -20 dB to 1 GHz | confirmed |
| vos_out | <= 10 mV | open-loop offset 94 mV sigma; loop DC gain 53 -> 1.8 mV sigma plus error-amp offset | confirmed |
| f_hpf | <= 1 MHz | 302 kHz (unity loop gain) | confirmed |
| i_on | <= 8 mA | 3.37 mA | confirmed |
| i_off | <= 1 uA | every current source and the reference cut by EN; MOS leakage only | confirmed |
| area | <= 0.05 mm2 | estimate 0.030 mm2 (56 HBT units, 3.5e3 um2 of cap_cmim, x3 for routing and ring) | confirmed |
| t_gain | <= 2 us | bias settling; the gain path has no slow node | confirmed |
| t_offset | <= 2 us | 0.26 us estimate: 2 V slew at 12 V/us, then fast-settle tau 29 ns | confirmed |
| vce_max | < 1.5 V | 1.47 V highest (linearizer QE at 125 C); the signal path stays <= 1.25 V | confirmed |
| vbc_max (ours) | -- | +0.31 V highest forward bias (QE, -40 C); HCS Q2/Q3 +0.22 V | set at 0.4 V |

Definitions fixed with the limits (spec table, "condition" column): the gain range is max minus min gain over
the VCTRL range 1.2..2.4 V; the linear-in-dB error is the largest deviation from a least-squares line over the
best run of control settings spanning 35 dB; noise is referred to the differential input pins with the 50 ohm
source resistors noiseless; the output load is 250 fF per side.

## Risks the analysis leaves to the benches

* The linearizer's QE sits 30 mV under the VCE limit at 125 C: the operating-point bench decides, at every
  corner; K (two diodes plus R_k) is the knob.
* The HCS residual estimate assumes unit-to-unit mismatch only; the Monte Carlo bench measures it.
* The HCS cell check (`make hcs-check`) agrees with the degenerated law within 0.43 dB down to -57 dB.

## Later design changes (limits unchanged)

The limits above stay as confirmed; the design they were confirmed for changed twice since, each time because a
bench showed a row failing, not to move a limit:

* **HCS cell** (`docs/hcs-return.md`): the Q2/Q3 cancellation, degenerated or not, floored the minimum gain at
  about -40 dB of the maximum in the 30-sample Monte Carlo (HBT area and rppd mismatch alike; the degeneration
  reduces the HBT part only in first order, VT/(VT + I Rd), not squared as assumed above). The Q2/Q3 collectors
  of both sides now meet at one node whose current a return mirror gives back to the two outputs in equal halves:
  the signal cancels there by Kirchhoff's law, the residual is second order. RD and the replica resistor RR are
  gone; the 2:1:1 law G_I = alpha1 (eq. (11)) holds without the degeneration's bend at the top.
* **Fast-settle** (`xschem/gen/osloop.tcl`): the window's extra tail and load units in the error amplifier left a
  10-15 mV step when the window closed (Monte Carlo t_offset 2.4-2.65 us, found once the Monte Carlo wake-up was
  actually measured); a separate fast transconductor, switched into the integrator for the window, replaced them.

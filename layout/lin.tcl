# lin.tcl -- layout of the gain-control linearizer (xschem/gen/lin.tcl), cell
# `lin`, built by blk::auto from the generator itself (the topology may still
# change: devices, connections and sizes are re-read on every build).
# Block-specific choices only:
#   * control nets vctrl, v1, v2 shielded;
#   * HBT grid, two rows (nearest the channel first): the 8 QPB units 4 + 4
#     symmetric about the column of the PTAT unit QPA (x centroid exact, y
#     offset half a row pitch); QR/QE, QD1/QD23, QPS1/QPS2 mirrored about that
#     column; QPG above QPA, QK1 at the end of the second row; dummies at the
#     row ends (blk::auto);
#   * long resistors folded (blk::rfold), MOS rows packed to the block width;
#   * VSS tracks 0.8 um (via-array ties to the ring): the PTAT resistor RP
#     (54 mV across 1.08 kohm; its ground end gets a via-array column, see
#     blk::rfold) returns to VSS through them, and every ohm there is an
#     error of the PTAT current that sets the control law;
#   * the diodes' and QE's nets B, K, P and qc (issue 13: every via cut is
#     9 ohm; the wiring of QR and QE moved the bias of QE's base-collector
#     junction): 1.0 um columns (2-cut via arrays at every level), 0.72 um
#     tracks (2 x 2 cut Via3);
#   * HBT grid: QCL (the v2 clamp, E v2, C/B ps1) at the end of the second
#     row, under QD23 (v2) and next to QPS2 (ps1);
#   * pins: the core stacks hcs on lin (left end of the bottom band): every
#     pin right of hcs (core::pinxmin); vctrl first (the core input side),
#     v1/v2 next to the HCS control pins, P towards the TAS.
# blk::auto's options for lin (also read by layout/check_emit.tcl: the HBT grid)
proc lin_opts {} {
    return {
        ctrl {vctrl v1 v2}
        wide {VDD 0.6 VSS 0.8 qc 0.72 B 0.72 K 0.72 P 0.72}
        colw {B 1.0 K 1.0 P 1.0}
        ncol {VDD 2}
        lseg 12.5
        gap 1.5
        width fit
        pinx {vctrl 0 v1 0.25 v2 0.37 P 0.62}
        grid {
            {QD1 QPS1 QPB QPB QPG QPB QPB QPS2 QD23}
            {QK1  QR  QPB QPB QPA QPB QPB QE   QCL}
        }
    }
}
proc build_lin {{pinside bottom}} {
    set opts [lin_opts]
    # the core stacks hcs on lin: every lin pin right of it
    dict set opts pinxmin [core::pinxmin lin]
    return [blk::auto lin $pinside $opts]
}

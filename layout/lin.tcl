# lin.tcl -- layout of the gain-control linearizer (xschem/gen/lin.tcl), cell
# `lin`, built by blk::auto from the generator itself (the topology may still
# change: devices, connections and sizes are re-read on every build).
# Block-specific choices only:
#   * control nets vctrl, v1, v2 shielded;
#   * one HBT row (common centroid in 1-D): the PTAT unit QPA in the middle
#     of the 8 QPB units; QR/QE, QD1/QD23, QK1/QK2, QPS1/QPS2 mirrored about
#     that centre; dummies at the row ends (added by blk::auto).
proc build_lin {{pinside bottom}} {
    return [blk::auto lin $pinside {
        ctrl {vctrl v1 v2}
        wide {VDD 0.6}
        ncol {VDD 2}
        grid {
            {QPS1 QK1 QD1 QR QPB QPB QPB QPB QPA QPB QPB QPB QPB QE QD23 QK2 QPS2 QPG}
        }
    }]
}

# bias.tcl -- layout of bias and enable (xschem/gen/bias.tcl), cell `bias`,
# built by blk::auto from the generator (devices, connections and sizes
# re-read on every build).  Block-specific choices only:
#   * `en` is a control line: shielded;
#   * wide tracks for the supplies and the tail currents (et, es);
#   * PMOS fingers of one 20 um unit each (mp_w), NMOS fingers of one 10 um
#     unit (mn_w): every mirror is made of identical fingers;
#   * the channel on the pin edge (chanside): the pins go straight into it,
#     no pin column crosses the MOS rows;
#   * two rows (mosrows), the first next to the channel: the TIS-input
#     sources MV2P | the HCS return cascodes QXP/QXN interleaved (one
#     segment, dummies at the ends) | MV2N, the return mirror's PMOS, the
#     reference and logic devices and RREF (folded); next to the guard ring
#     the NMOS current sinks (sources strapped onto the ring) and the return
#     sinks MXNP RXP RXD RXN MXNN, symmetric about RXD (the return resistors'
#     ground ends strapped onto the ring);
#   * v2p/v2n, the nodes that set the TIS input pole: MV2P/MV2N drains and
#     the QXP/QXN collectors next to the channel, their pins above them, at
#     the left end (the core puts bias right of the TIS).
# blk::auto's options for bias (also read by layout/check_emit.tcl: the QXP/QXN segment of the first row)
proc bias_opts {} {
    return {
        ctrl {en}
        wide {VDD 0.8 VSS 0.6 et 0.6 es 0.6}
        ncol {VDD 2 et 2 es 2}
        wfmaxp 20
        gap 1.5
        width 160
        chanside 1
        pinspan 4.0
        clear {v2p 0.5 v2n 0.5}
        mosrows {
            {MXD MXO MV2P QXP QXN QXP QXN MV2N MPR MPU MSR MIP MIN MPD MNR MNP RREF}
            {MXB MEFP MTIS MEFN MTAS MINJ MEA MXND MXNP RXP RXD RXN MXNN}
        }
    }
}
proc build_bias {{pinside bottom}} {
    return [blk::auto bias $pinside [bias_opts]]
}

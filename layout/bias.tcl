# bias.tcl -- layout of bias and enable (xschem/gen/bias.tcl), cell `bias`,
# built by blk::auto from the generator (devices, connections and sizes
# re-read on every build).  Block-specific choices only:
#   * `en` is a control line: shielded;
#   * wide tracks for the supplies and the tail currents (et, es);
#   * PMOS fingers of one 20 um unit each (mp_w), NMOS fingers of one 10 um
#     unit (mn_w): every mirror is made of identical fingers;
#   * two MOS rows: next to the channel the logic/reference NMOS, RREF
#     (folded) and every PMOS; next to the guard ring the NMOS current
#     sinks (sources strapped onto the ring);
#   * the TIS-input sources MV2P/MV2N, the TIS sinks and their pins at the
#     left end (the core puts bias right of the TIS): v2p/v2n, the nodes that
#     set the TIS pole, stay short.
proc build_bias {{pinside bottom}} {
    return [blk::auto bias $pinside {
        ctrl {en}
        wide {VDD 0.8 VSS 0.6 et 0.6 es 0.6}
        ncol {VDD 2 et 2 es 2}
        resrow 1
        wfmaxp 20
        gap 1.5
        width 110
        pinx {v2p 0 v2n 0.08 efp 0.17 es 0.25 efn 0.33 et 0.42}
        mosrows {
            {MV2P MV2N MIN MPD MNR MNP MEA MIP MSR MPU MPR}
            {MEFP MTIS MEFN MTAS MINJ}
        }
    }]
}

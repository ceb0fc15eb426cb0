# osloop.tcl -- layout of the DC-offset loop (xschem/gen/osloop.tcl), cell
# `osloop`, built by blk::auto from the generator itself (topology may still
# change).  No HBTs.  Caps: CINT (bottom plate VSS) in the left column over
# the devices and routing; CLP (both plates signal) at the far edge of the
# second column over free substrate, COS (bottom plate VSS) below it, over
# devices.  Pins at the top edge; outp/outn/v2p/v2n at its left end (the
# core puts osloop right of lin, under the TIS and bias: short output and
# TIS-input tracks).
proc build_osloop {{pinside top}} {
    return [blk::auto osloop $pinside {
        wide {VDD 0.6}
        ncol {VDD 2}
        caps {{CINT} {CLP COS}}
        lseg 18
        gap 1.5
        width 100
        pinx {outp 0 outn 0.08 v2p 0.16 v2n 0.24}
    }]
}

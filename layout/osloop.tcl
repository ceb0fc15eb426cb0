# osloop.tcl -- layout of the DC-offset loop (xschem/gen/osloop.tcl), cell
# `osloop`, built by blk::auto from the generator itself (topology may still
# change).  No HBTs; MIM caps drawn beside each other at the bottom, pins at
# the top edge.
proc build_osloop {{pinside top}} {
    return [blk::auto osloop $pinside {
        wide {VDD 0.6}
        ncol {VDD 2}
    }]
}

# extract.tcl -- Magic extraction of a finished layout (run in its build dir).
#
#   cd $BUILD/layout/base && TG_CELL=test_diffpair TG_MODE=<mode> [TG_PEX_PORTS="TAIL"] \
#   magic -dnull -noconsole -rcfile $BUILD/tech/ihp-sg13g2.magicrc <repo>/layout/extract.tcl
#
# TG_MODE
#   lvs  hierarchical netlist, no parasitics          -> <cell>_lvs.spice (netgen)
#   c    hierarchical, all coupling/ground C kept     -> <cell>_c.spice
#   rc   flattened copy <cell>_flat, R (extresist) + C -> <cell>_rc.spice
#   lef  abstract view                                  -> <cell>.lef
#
# TG_PEX_PORTS (rc mode): labelled internal nets turned into ports on the flat
# copy before extraction.  Needed for every net that touches an npn13G2
# emitter: Magic 8.3.629 anchors such a net on the emitter contact (gec) and
# extresist then fails with "Error in extracting node" (the net silently gets
# no resistor network).  A port label on metal anchors the net there.
# Magic reports extraction problems only as messages: the make rule greps the
# log for them (see layout.mk) and fails.

set cell $env(TG_CELL)
set mode $env(TG_MODE)
set pexports {}
if {[info exists env(TG_PEX_PORTS)]} {set pexports $env(TG_PEX_PORTS)}

load $cell
select top cell
switch $mode {
    lvs {
        extract all
        ext2spice lvs
        ext2spice -o ${cell}_lvs.spice
    }
    c {
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o ${cell}_c.spice
    }
    rc {
        # promote labels to ports on the (never saved) loaded cell, then flatten
        foreach p [expr {[string index $pexports 0] eq "@" ? {} : $pexports}] {
            select top cell
            findlabel $p
            port make
        }
        select top cell
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        # TG_PEX_PORTS=@file: the net labels listed in the file (one per
        # line, flattened names such as xhcs.e2p) become ports of the flat
        # copy: every routed net is then anchored on its track for extresist.
        # The extra ports are hidden again by a wrapper (pex_wrap.tcl).
        if {[string index $pexports 0] eq "@"} {
            set fh [open [string range $pexports 1 end]]
            set names [split [string trim [read $fh]] \n]
            close $fh
            set i [expr {[port last] + 1}]
            foreach p $names {
                select top cell
                box values -9999 -9999 -9998 -9998
                findlabel $p
                if {[lindex [box values] 0] == -9999} {puts "extract.tcl: no label $p"; continue}
                if {[catch {port make $i}]} continue
                incr i
            }
        }
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o ${cell}_rc.spice
    }
    lef {
        select top cell
        # the outline the build stored (vga_core: run_core.tcl), else the bounding box of the paint
        if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} {property FIXED_BBOX [box values]}
        lef write ${cell}.lef -hide
    }
    default {puts stderr "extract.tcl: unknown TG_MODE $mode"}
}
puts "EXTRACT_DONE $cell $mode"
quit -noprompt

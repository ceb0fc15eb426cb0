#!/usr/bin/env tclsh
# patch_tech.tcl -- build a PATCHED COPY of the kit's Magic tech files.
#
#   tclsh layout/tech/patch_tech.tcl <kit magic dir> <out dir>
#   e.g. tclsh layout/tech/patch_tech.tcl $PDK_ROOT/ihp-sg13g2/libs.tech/magic build/tech
#
# The kit is never edited.  All *.tech files are copied to <out dir>, four
# defects are fixed in the copy, and our magicrc (layout/tech/magicrc) is
# copied beside them, so `magic -rcfile <out dir>/ihp-sg13g2.magicrc` loads
# the patched tech together with the kit's own device generators.
#
# Every edit must match the kit text EXACTLY the expected number of times;
# if the kit changes (e.g. a defect fixed upstream) the script stops with an
# error instead of silently doing nothing.  Re-check the fix then.
# layout/tech/check_npn_extract.tcl proves the fixes (and fails on the stock
# tech): see layout/README.md.
#
# WHY each fix (all found on test cells, Magic 8.3.629, kit magic tech 2026):
#
#  1. gec (npn13G2 emitter contact, active plane) exists as a tile type and is
#     drawn as a contact, but is missing from the `contact` section, so Magic
#     never connects it to metal1: the extracted npn13G2 emitter is a floating
#     node (kit issue "npn13g2: missing emitter connectivity").
#     It cannot simply copy its sibling `nec nemitter metal1`: two contact
#     types with the SAME residues are merged by Magic's paint tables, and
#     every npn13G2 then extracts as npn13g2l.  So the fix adds a dedicated,
#     non-electrical residue type `gemitter` (same display style as nemitter)
#     and declares `gec gemitter metal1`.  npn13G2, npn13G2L and npn13G2V then
#     all extract with the right model and all three terminals.
#
#  2. The npn13g2/npn13g2l/npn13g2v device lines of the extract section map
#     `w1=we l1=le`; Magic measures the bjt terminal the other way round, so
#     the netlist got le=70n we=0.9u (kit issue "npn13g2*: emitter width and
#     length parameters are swapped").  Map `w1=le l1=we`.
#
#  3. The cifout rule for EXTBLOCK (GDS 111/0) is `bloat-all pres,xres,nres
#     (*poly)/a`, and it outputs NOTHING: rppd/rsil written by Magic carry no
#     EXTBlock, so the KLayout LVS deck (PolyRes & EXTBlock) sees no resistor.
#     Cause (isolated by bisection): in this Magic, a `bloat-all` over tiles
#     already visited by an earlier `bloat-all` in the same style yields
#     nothing, and the PSD rule before it already bloats pres into poly.
#     Writing the rule in PSD's syntax does not help; moving it before PSD
#     makes it work but then PSD loses the rppd (checked).  Fix: compute the
#     resistor poly ONCE in two templayers placed before PSD (res_ppoly for
#     rppd/rhigh, res_npoly for rsil), let PSD use res_ppoly (unchanged
#     result) and EXTBLOCK use both (then grown 180 nm as in the kit, which
#     gives the 0.18 um GatPoly enclosure of rule Rppd.d).
#     The same defect hit rhigh: its nSD (GDS 7/0, `bloat-all xres poly`
#     after the PSD rule) came out empty, so KLayout LVS extracted every
#     rhigh as rppd (rhigh = PolyRes & pSD & nSD & SalBlock).  The resistor
#     poly is therefore split into res_ppoly (rppd), res_xpoly (rhigh) and
#     res_npoly (rsil): PSD uses the first two, nSD res_xpoly, EXTBLOCK all.
#
#  4. R+C extraction double-counted the rppd head resistance: the kit model
#     (r3_cmc, rc = rzspec/w = 35e-6/w per end) contains each head's contact
#     and end resistance, and extresist added `contact pc` 15 ohm per cut
#     at each head ContBar again: ~30 ohm per end at every width, ~60 ohm per
#     resistor (TIS R1 200 ohm +30 %, its output 60 mV low).  The poly
#     contact resistance is set to 0 in every variant; the only other poly
#     contacts are MOS gate contacts, which carry no DC current.

if {$argc != 2} {
    puts stderr "usage: tclsh patch_tech.tcl <kit magic dir> <out dir>"
    exit 2
}
lassign $argv kitdir outdir
file mkdir $outdir

proc readf {f} {set fh [open $f r]; set d [read $fh]; close $fh; return $d}
proc writef {f d} {set fh [open $f w]; puts -nonewline $fh $d; close $fh}

# literal replacement of `old` by `new`, which must occur exactly `count` times
proc patch {file old new count why} {
    set d [readf $file]
    set n 0
    set i 0
    while {[set j [string first $old $d $i]] >= 0} { incr n; set i [expr {$j + [string length $old]}] }
    if {$n != $count} {
        puts stderr "patch_tech: [file tail $file]: expected $count match(es), found $n: $why"
        puts stderr "  text: [string map {\n \\n \t \\t} $old]"
        exit 1
    }
    writef $file [string map [list $old $new] $d]
    puts "patch_tech: [file tail $file]: $why ($n edit(s))"
}

foreach f [glob -directory $kitdir *.tech] {
    file copy -force $f [file join $outdir [file tail $f]]
}
set tech    [file join $outdir ihp-sg13g2.tech]
set extract [file join $outdir ihp-sg13g2-extract.tech]
set cifout  [file join $outdir ihp-sg13g2-cifout.tech]

# ---- fix 1: gec -> metal1 contact, with its own residue type ----
patch $tech "  active nemitter,nemit,ne\n" \
    "  active nemitter,nemit,ne\n  active gemitter,gemit\n" 1 \
    "fix 1a: new residue type gemitter for the npn13G2 emitter contact"
patch $tech "  nec\t   nemitter   metal1\n" \
    "  nec\t   nemitter   metal1\n  gec\t   gemitter   metal1\n" 1 \
    "fix 1b: gec contacts metal1"
patch $tech "  nemitter  emitter\n" \
    "  nemitter  emitter\n  gemitter  emitter\n" 1 \
    "fix 1c: display style for gemitter"

# ---- fix 2: le/we mapping, npn13g2 / npn13g2l / npn13g2v, both styles ----
patch $extract "space/w error w1=we l1=le" "space/w error w1=le l1=we" 6 \
    "fix 2: npn13g2* le/we mapping"

# ---- fix 3: EXTBLOCK for rppd/rsil/rhigh ----
patch $cifout \
    " layer PSD\n\t# PSD covers rppd and righ resistors\n\tbloat-all pres,xres poly\n" \
    " # thistle-gain patch: resistor poly computed once (a 2nd bloat-all over\n # the same tiles yields nothing in Magic 8.3.629)\n templayer res_ppoly\n\tbloat-all pres poly\n\n templayer res_xpoly\n\tbloat-all xres poly\n\n templayer res_npoly\n\tbloat-all nres poly\n\n layer PSD\n\t# PSD covers rppd and righ resistors\n\tor res_ppoly,res_xpoly\n" \
    1 "fix 3a: resistor poly templayers, PSD uses res_ppoly"
patch $cifout \
    " layer EXTBLOCK\n\tbloat-all pres,xres,nres (*poly)/a\n" \
    " layer EXTBLOCK\n\tor res_ppoly,res_xpoly,res_npoly\n" \
    1 "fix 3b: EXTBLOCK emitted for rppd/rsil/rhigh"
patch $cifout \
    " layer NSD\n\tbloat-all xres poly\n" \
    " layer NSD\n\tor res_xpoly\n" \
    1 "fix 3c: nSD emitted for rhigh"

# ---- fix 4: no poly-contact resistance in R+C extraction ----
# The rppd model already contains each head's contact/end resistance (r3_cmc
# rc = 35e-6/w per end); Magic's extresist added `contact pc` (15 ohm per
# cut) at every head again: ~30 ohm per end, ~60 ohm per resistor (R+C
# outputs 60 mV low, see README).  Poly contacts elsewhere carry no DC
# current (MOS gates).
foreach {v} {15000 20000 8000} {
    patch $extract " contact pc            $v\n" " contact pc            1\n" 1 \
        "fix 4: contact pc $v -> 1 mohm (rppd heads counted by the model)"
}

# our startup script, loading the patched tech from this directory
set here [file dirname [file normalize [info script]]]
file copy -force [file join $here magicrc] [file join $outdir ihp-sg13g2.magicrc]
# file copy keeps the source mtime: stamp it now, make uses it as the target
file mtime [file join $outdir ihp-sg13g2.magicrc] [clock seconds]
puts "patch_tech: patched tech in $outdir"

# hbt_pcell.py -- place one npn13G2 from the kit's SG13_dev PCell library and
# write it, flattened, as a GDS under build/.
#
# The ONLY KLayout Python in the layout flow (Magic's own npn13g2 generator is
# unusable: floating emitter, swapped parameters, DRC errors).
#
# Run:
#   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 \
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/hbt_pcell.py \
#       -rd nx=1 -rd le=0.9u -rd we=0.07u -rd cell=hbt_n1 -rd out=build/hbt/hbt_n1.gds
#
# Parameters are passed to the PCell as STRINGS ('0.9u'), as the PCell expects.
# The flattened cell must NOT be called npn13G2: Magic would treat a cell of that
# name as a subcircuit of the same name as the model and ext2spice would hide it.
# The device is placed unrotated (R0); every HBT in our layouts keeps this
# orientation (rotated npn13G2 have shown wrong le/we extraction).
import os
import sys
import pya

g = globals()
nx   = str(g.get("nx", "1"))
le   = str(g.get("le", "0.9u"))
we   = str(g.get("we", "0.07u"))
cell = str(g.get("cell", "hbt_n1"))
out  = str(g.get("out", "build/hbt/%s.gds" % cell))
# dev: PCell name; npn13G2 for the project. npn13G2L/npn13G2V only serve the
# tech-patch regression test (tech/check_npn_extract.tcl).
dev  = str(g.get("dev", "npn13G2"))

if cell.lower() in ("npn13g2", "npn13g2l", "npn13g2v"):
    sys.stderr.write("hbt_pcell.py: cell name must not be a device model name\n")
    sys.exit(2)

lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
if lib is None:
    lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    sys.stderr.write("hbt_pcell.py: SG13_dev library not found; set KLAYOUT_PATH\n")
    sys.exit(2)

ly = pya.Layout()
ly.dbu = 0.001
tech = pya.Technology.technology_by_name("sg13g2")
if tech is not None:
    ly.technology_name = "sg13g2"

top = ly.create_cell(cell)
params = {"Nx": int(nx), "le": le, "we": we}
pc = ly.create_cell(dev, "SG13_dev", params)
if pc is None:
    sys.stderr.write("hbt_pcell.py: cannot create npn13G2 PCell variant\n")
    sys.exit(2)
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(pya.Trans.R0, 0, 0)))
top.flatten(True)           # flatten and prune the PCell variant
# drop anything left that is not the top cell
for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
    if ly.is_valid_cell_index(ci):
        ly.delete_cell(ci)

d = os.path.dirname(out)
if d:
    os.makedirs(d, exist_ok=True)
ly.write(out)
bb = top.dbbox()
print("hbt_pcell.py: wrote %s cell %s (%s) Nx=%s le=%s we=%s bbox=%s" % (out, cell, dev, nx, le, we, bb))

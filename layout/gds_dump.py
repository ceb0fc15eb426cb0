# gds_dump.py -- the facts of a GDS that the Tcl layout checks need, as text (KLayout reads the GDS as the
# foundry will; Magic maps only the layers of its tech and computes its bounding box from its own paint).
#
#   klayout -zz -r layout/gds_dump.py -rd gds=<file.gds> -rd cell=<top cell> -rd out=<dump.txt> [-rd emit=33/0]
#
# Lines of the dump (coordinates in um, in the top cell):
#   DUMP <cell> <gds file>
#   DBU <database unit, um>
#   BBOX <x1> <y1> <x2> <y2>          the top cell's bounding box over every layer (KLayout's Cell.bbox)
#   LAYER <l/d> <x1> <y1> <x2> <y2>   each layer that has shapes (which layer sets the bounding box)
#   INST <cell> <x> <y>               every instance in the top cell (cell name, origin)
#   EMIT <block> <cx> <cy> <w> <h>    every emitter window (EmWind, 33/0; npn13G2): centre and size; <block> is the
#                                     cell of the top-level instance it lies in, "-" if drawn in the top cell itself
#   END <number of EMIT lines>
# Read by layout/check_emit.tcl (emitter pitch and centroid) and layout/check_outline.tcl (outline vs area/LEF).
import sys
import klayout.db as db

g = globals()
def arg(name, default=None):
    v = g.get(name, default)
    if v is None:
        sys.stderr.write("gds_dump.py: -rd %s=... missing\n" % name)
        sys.exit(2)
    return str(v)

gds = arg("gds"); cellname = arg("cell"); out = arg("out"); emit = arg("emit", "33/0")
ly = db.Layout()
try:
    ly.read(gds)
except Exception as e:
    sys.stderr.write("gds_dump.py: cannot read %s: %s\n" % (gds, str(e).splitlines()[0]))
    sys.exit(2)
top = ly.cell(cellname)
if top is None:
    sys.stderr.write("gds_dump.py: no cell %s in %s\n" % (cellname, gds))
    sys.exit(2)
dbu = ly.dbu
el, ed = [int(x) for x in emit.split("/")]
EMW = ly.find_layer(el, ed)

def um(v):
    return "%.4f" % (v * dbu)
def box(b):
    return "%s %s %s %s" % (um(b.left), um(b.bottom), um(b.right), um(b.top))

lines = ["DUMP %s %s" % (cellname, gds), "DBU %.6f" % dbu, "BBOX " + box(top.bbox())]
for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
    b = top.bbox_per_layer(li)
    if not b.empty():
        info = ly.get_info(li)
        lines.append("LAYER %d/%d %s" % (info.layer, info.datatype, box(b)))
for inst in top.each_inst():
    t = inst.trans
    lines.append("INST %s %s %s" % (inst.cell.name, um(t.disp.x), um(t.disp.y)))
n = 0
if EMW is not None:
    def emit_line(block, b):
        return "EMIT %s %s %s %s %s" % (block, "%.4f" % (b.center().x * dbu), "%.4f" % (b.center().y * dbu),
                                        um(b.width()), um(b.height()))
    for s in top.shapes(EMW).each():
        lines.append(emit_line("-", s.bbox())); n += 1
    for inst in top.each_inst():
        # every placement of an array instance, each with its own transformation
        for ia in inst.cell_inst.each_trans() if inst.is_regular_array() else [inst.trans]:
            it = db.RecursiveShapeIterator(ly, inst.cell, EMW)
            while not it.at_end():
                b = it.shape().bbox().transformed(it.trans()).transformed(ia)
                lines.append(emit_line(inst.cell.name, b)); n += 1
                it.next()
lines.append("END %d" % n)
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n")
print("gds_dump.py: %s (%s): %d emitter windows, bbox %s -> %s" % (gds, cellname, n, box(top.bbox()), out))

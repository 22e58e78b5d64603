# ota_fix.py: run by layout/ota.tcl after Magic has written build/layout/ota.gds (klayout -b -r, in
# build/layout/). It adds the one layer Magic leaves out of this cell's GDS: EXTBlock (111/0) over the
# rppd resistor RZ, without which the kit's LVS deck and the DRC deck do not see an rppd (signoff help
# drawn, traps). The shape is the one Magic's own cifoutput rule describes: the resistor (its body,
# PolyRes 128/0 under SalBlock 28/0, and the GatPoly heads that touch it) grown by 0.18 um.
import klayout.db as db

ly = db.Layout()
ly.read("ota.gds")
top = ly.top_cell()
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
salblock = db.Region(top.begin_shapes_rec(ly.layer(28, 0)))
body = db.Region(top.begin_shapes_rec(ly.layer(128, 0))).interacting(salblock)
ext = (body + poly.interacting(body)).merged().sized(int(round(0.18 / ly.dbu))).merged()
if ext.is_empty():
    raise SystemExit("ota_fix.py: no rppd poly under SalBlock found in ota.gds")
top.shapes(ly.layer(111, 0)).insert(ext)
ly.write("ota.gds")
print("ota_fix.py: EXTBlock added, %d shape(s)" % ext.count())

# render_png.py: draws a layout's PNG for the datasheet and README with KLayout's own viewer, the
# kit's layer colours (sg13g2.lyp), all levels of hierarchy. Run by `make layout-png`:
#   klayout -b -r layout/render_png.py -rd gds=build/layout/CELL.gds -rd png=doc/img/CELL_layout.png
# The PNG is committed (small); the GDS never is.
import os
import pya

lv = pya.LayoutView()
lv.load_layout(gds, True)  # noqa: F821 (gds and png come from -rd)
lv.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
lv.max_hier()
lv.zoom_fit()
box = lv.cellview(0).layout().top_cell().dbbox()
width = 1000
height = max(200, int(width * box.height() / box.width()))
lv.save_image(png, width, height)  # noqa: F821
print("render_png.py: wrote %s (%d x %d)" % (png, width, height))  # noqa: F821

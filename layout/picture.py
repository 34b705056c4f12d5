# generates the layout picture doc/comparator_layout.png from build/layout/comparator.gds:
# klayout -zz -r layout/picture.py [-rd gds=FILE -rd png=FILE -rd width=PIXELS -rd box=X1,Y1,X2,Y2]
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/comparator.gds")
png = globals().get("png", "doc/comparator_layout.png")
width = int(globals().get("width", "900"))
area = globals().get("box", "")

if not os.path.isfile(gds):
    raise SystemExit(f"picture: {gds} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(layer_properties):
    view.load_layer_props(layer_properties)
view.max_hier()

if area:
    bounds = db.DBox(*(float(value) for value in area.split(",")))
else:
    bounds = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)

height = max(1, int(width * bounds.height() / max(bounds.width(), 1e-9)))
view.resize(width, height)
view.zoom_box(bounds)
view.save_image(png, width, height)
print(f"picture: wrote {png}, {width} x {height} pixels")

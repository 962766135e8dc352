import sys

import klayout.db as db
import klayout.lay as lay

source, target, image = sys.argv[1:4]

layout = db.Layout()
layout.read(source)
top = layout.cell("wavzero_core")

# RHIGH LAYERS
# Magic writes rhigh without nSD and EXTBlock; both must equal the resistor's pSD.
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
cover = implant.interacting(bodies)
if cover.is_empty():
    sys.exit(f"{source}: no rhigh body found")
top.shapes(layout.layer(7, 0)).insert(cover)
top.shapes(layout.layer(111, 0)).insert(cover)
layout.write(target)

# PICTURE
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(target)
view.max_hier()
view.add_missing_layers()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    layer.next()
view.zoom_fit()
view.save_image(image, 640, 720)

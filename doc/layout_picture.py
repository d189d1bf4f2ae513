# Renders build/tia/CELL.gds to doc/CELL_layout.png: klayout -zz -rd cell=CELL -r doc/layout_picture.py
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(f"build/tia/{cell}.gds", True)

# Routing and device layers only, so the floorplan reads at this size
shown = {
    (64, 20): ("#7fbf7f", 1), (65, 20): ("#3f9f3f", 0), (65, 44): ("#9f6f1f", 0),
    (66, 20): ("#df3f3f", 0), (68, 20): ("#3f5fdf", 2), (69, 20): ("#bf3fbf", 3),
    (70, 20): ("#1fafaf", 2), (71, 20): ("#8f8f1f", 3), (89, 44): ("#2f2f2f", 1),
    (66, 13): ("#ff9f00", 0),
}
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in shown:
        continue
    colour, pattern = shown[key]
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

view.max_hier()
view.zoom_fit()

# 1100 pixels on the short side, the long side in the cell's proportion
box = layout.top_cell().dbbox()
short = 1100
if box.width() >= box.height():
    size = (round(short * box.width() / box.height()), short)
else:
    size = (short, round(short * box.height() / box.width()))
view.save_image(f"doc/{cell}_layout.png", *size)

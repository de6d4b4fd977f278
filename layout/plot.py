# tdc_slice layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tdc_slice.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tdc_slice_layout.png"

# Show the drawing layers that carry the structure
layers = [
    ((64, 20), 0x8080ff, "nwell"),
    ((65, 20), 0x00c000, "diff"),
    ((65, 44), 0x80c080, "tap"),
    ((66, 20), 0xd00000, "poly"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xe0a000, "met2"),
    ((70, 20), 0x00a0a0, "met3"),
    ((89, 44), 0xa000a0, "capm"),
    ((71, 20), 0x806040, "met4"),
]

print(f"plot: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), color, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# Write a small picture, sized to the cell's aspect ratio
box = layout.top_cell().dbbox()
width = 1200
height = max(200, int(width * box.height() / box.width()))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")

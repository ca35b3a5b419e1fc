import os
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS, cell, output, width and height in pixels, layers shown)
VIEWS = [
    ("array.gds", "dp10_pair", "layout_tile.png", 700, 800, None),
    ("array.gds", "array", "layout_array.png", 560, 1000, {"met1", "met2", "met3", "via", "via2", "nwell"}),
]


def render(gds, cell, output, width, height, layer_names, layer_file):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if layer_names is not None:
        # keep the big array readable: wiring layers only
        for layer in view.each_layer():
            name = layer.name.split(".")[0].split(" ")[0].lower()
            layer.visible = name in layer_names
    view.zoom_fit()
    view.save_image(output, width, height)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py GDS_FOLDER OUTPUT_FOLDER")
    gds_folder, out_folder = sys.argv[1:]
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for gds, cell, output, width, height, layers in VIEWS:
        path = os.path.join(out_folder, output)
        render(os.path.join(gds_folder, gds), cell, path, width, height, layers, layer_file)
        if os.path.getsize(path) > 200_000:
            sys.exit(f"{path} is over 200 kB")


if __name__ == "__main__":
    main()

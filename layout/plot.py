"""Draws build/gds/{zcd,ramp_source,out_switch}.gds side by side into doc/core.png."""

import os

import pya

BLOCKS = ["zcd", "ramp_source", "out_switch"]
GAP = 12.0
WIDTH = 1600
HEIGHT = 700

# plain palette for when the kit's layer properties are not found
PALETTE = {
    (31, 0): "#268c6b", (1, 0): "#00ff00", (14, 0): "#ccb899", (7, 0): "#00cc66",
    (5, 0): "#bf4026", (6, 0): "#00ffff", (8, 0): "#39bfff", (19, 0): "#ccccff",
    (10, 0): "#ccccd9", (29, 0): "#ff3736", (30, 0): "#d80000", (49, 0): "#9ba940",
    (50, 0): "#93e837", (66, 0): "#deac5e", (67, 0): "#dcd146", (36, 0): "#268c6b",
    (129, 0): "#ffe6bf", (125, 0): "#ffe6bf", (126, 0): "#ffe6bf",
}

here = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.path.join(os.getcwd(), "layout")
root = os.path.dirname(here)


def combine():
    """Copies each block under one top cell, bottoms aligned, left to right."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    cursor = 0.0
    for name in BLOCKS:
        path = os.path.join(root, "build", "gds", f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing: run make layout first")
        source = pya.Layout()
        source.read(path)
        block = layout.create_cell(name)
        block.copy_tree(source.cell(name))
        box = block.dbbox()
        shift = pya.DTrans(cursor - box.left, -box.bottom)
        top.insert(pya.DCellInstArray(block.cell_index(), shift))
        cursor += box.width() + GAP
    return layout, top


def layer_properties(view):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
        view.remove_unused_layers()
        return
    view.clear_layers()
    for (number, datatype), colour in PALETTE.items():
        node = pya.LayerPropertiesNode()
        node.source = f"{number}/{datatype}"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.remove_unused_layers()


def main():
    layout, top = combine()
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    layer_properties(view)
    view.max_hier()
    view.zoom_fit()

    folder = os.path.join(root, "doc")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "core.png")
    view.save_image(path, WIDTH, HEIGHT)
    print(f"{os.path.relpath(path, root)}: {os.path.getsize(path) // 1024} kB")


main()

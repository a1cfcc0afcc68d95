"""Drawing primitives shared by the block layouts (SG13G2, coordinates in um)."""

import os
import sys

import pya

# layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

PIN_DATATYPE = 2

# metal stack from bottom to top, with the cut above each level
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3",
             "Metal4": "Via4", "Metal5": "TopVia1"}

# cut sizes and the square pad drawn around each cut
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19,
            "Via4": 0.19, "TopVia1": 0.42}
PAD_BELOW = {"Cont": 0.30, "Via1": 0.38, "Via2": 0.38, "Via3": 0.38,
             "Via4": 0.38, "TopVia1": 0.62}
PAD_ABOVE = {"Cont": 0.30, "Via1": 0.38, "Via2": 0.38, "Via3": 0.38,
             "Via4": 0.38, "TopVia1": 1.64}

DBU = 0.001


def _library():
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        # Outside the KLayout application the kit's autorun macro has not run.
        root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
            if path not in sys.path:
                sys.path.append(path)
        import sg13g2_pycell_lib  # noqa: F401
        library = pya.Library.library_by_name("SG13_dev")
    return library


def new_layout():
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    _library()
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    return cell


def _nm(value):
    return int(round(value / DBU))


def place(top, cell, x, y, rot=0, mirror=False):
    """Rotation in degrees (multiples of 90); mirror flips about the x axis before rotating."""
    trans = pya.Trans(int(rot) // 90 % 4, mirror, _nm(x), _nm(y))
    return top.insert(pya.CellInstArray(cell.cell_index(), trans))


def _layer(top, layer, datatype=None):
    number, default = LAYERS[layer]
    return top.layout().layer(number, default if datatype is None else datatype)


def rect(top, layer, x1, y1, x2, y2):
    box = pya.Box(_nm(min(x1, x2)), _nm(min(y1, y2)), _nm(max(x1, x2)), _nm(max(y1, y2)))
    top.shapes(_layer(top, layer)).insert(box)
    return box


def _square(top, layer, x, y, size):
    rect(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(top, x, y, bottom, top_layer):
    """One cut per level from bottom up to top_layer, centred on (x, y).

    bottom may also be 'GatPoly' or 'Activ' for a single contact up to Metal1. A
    diffusion contact needs its implant from the caller.
    """
    if bottom in ("GatPoly", "Activ"):
        _square(top, bottom, x, y, PAD_BELOW["Cont"])
        _square(top, "Cont", x, y, CUT_SIZE["Cont"])
        _square(top, "Metal1", x, y, PAD_ABOVE["Cont"])
        bottom = "Metal1"
    low = STACK.index(bottom)
    high = STACK.index(top_layer)
    for level in range(low, high):
        metal = STACK[level]
        cut = CUT_ABOVE[metal]
        _square(top, metal, x, y, PAD_BELOW[cut])
        _square(top, cut, x, y, CUT_SIZE[cut])
        _square(top, STACK[level + 1], x, y, PAD_ABOVE[cut])


def via(top, cut, x, y, below=None, above=None):
    """One cut centred on (x, y), with pads of (width, height) on the metals below and above."""
    lower = [metal for metal, above_cut in CUT_ABOVE.items() if above_cut == cut][0]
    upper = STACK[STACK.index(lower) + 1]
    _square(top, cut, x, y, CUT_SIZE[cut])
    for metal, pad in ((lower, below), (upper, above)):
        if pad:
            rect(top, metal, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def wire(top, layer, points, width):
    """Manhattan wire through points, each segment extended by half its width at both ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        rect(top, layer, min(x1, x2) - half, min(y1, y2) - half,
             max(x1, x2) + half, max(y1, y2) + half)


def label(top, layer, x, y, text):
    """Port label on the layer's pin purpose; (x, y) must lie on metal of that layer."""
    top.shapes(_layer(top, layer, PIN_DATATYPE)).insert(pya.Text(text, pya.Trans(_nm(x), _nm(y))))

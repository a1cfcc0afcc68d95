"""Latch-up spacing of the drawn core blocks.

The kit's rule LU.b bounds the space from n+ diffusion outside an n well to a substrate tie. The
kit's own deck flags only a diffusion with no tie in reach at all; this test holds every part of
each diffusion to the bound, so a long device tied at one end only is caught at its far end.
"""

import ast
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
RULES = KLAYOUT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def bound_um():
    """LU.b from the kit's rule values."""
    return float(json.loads(RULES.read_text())["drc_rules"]["LU_b"])


def blocks():
    """The drawn blocks, as layout/core.py lists them."""
    tree = ast.parse((ROOT / "layout" / "core.py").read_text())
    return next(ast.literal_eval(node.value) for node in tree.body
                if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "BLOCKS")


def far_parts(layout, cell, bound):
    """Parts of n+ diffusion outside an n well farther than bound (um) from every substrate tie,
    as boxes in um. The reach is a 64-sided polygon inside the circle, so it never passes a part
    that lies beyond the bound."""
    def region(name):
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return pya.Region()
        return pya.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    pwell = pya.Region(cell.bbox().enlarged(1, 1)) - nwell
    n_plus = (activ - psd) & pwell
    ties = (activ & psd) & pwell
    radius = bound / layout.dbu
    circle = pya.Polygon([pya.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                    round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = pya.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    return [part.bbox().to_dtype(layout.dbu) for part in (n_plus - reach.merged()).each()]


def strip_layout(tie_ends):
    """A 0.3 um by 30 um n+ strip on the substrate with a substrate tie beside the named ends."""
    layout = kit.new_layout()
    cell = layout.create_cell("strip")
    kit.rect(cell, "Activ", 0, 0, 0.3, 30)
    for end in tie_ends:
        y = 0 if end == "bottom" else 29.22
        kit.rect(cell, "Activ", 1.0, y, 1.78, y + 0.78)
        kit.rect(cell, "pSD", 0.97, y - 0.03, 1.81, y + 0.81)
    return layout, cell


def test_strip_tied_at_one_end_has_a_far_part():
    layout, cell = strip_layout(["bottom"])
    parts = far_parts(layout, cell, bound_um())
    assert len(parts) == 1
    assert parts[0].top == 30 and 20 < parts[0].bottom < 21


def test_strip_tied_at_both_ends_has_none():
    layout, cell = strip_layout(["bottom", "top"])
    assert far_parts(layout, cell, bound_um()) == []


def test_drawn_blocks_keep_every_part_of_n_plus_within_reach_of_a_tie():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True, timeout=300)
    bound = bound_um()
    misses = {}
    for name in blocks():
        layout = pya.Layout()
        layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        parts = far_parts(layout, layout.top_cell(), bound)
        if parts:
            misses[name] = parts
    assert not misses, f"n+ farther than {bound} um from a substrate tie: {misses}"

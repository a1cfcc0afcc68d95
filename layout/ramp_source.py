"""Ramp source layout: the two source rows face each other across one channel, the logic rows across another."""

import pya

import kit

NAME = "ramp_source"
PORTS = ["ibias", "outp", "outn", "ph_p", "ph_t", "trip", "vbn", "vdd", "vss"]

PITCH = 0.6
WIRE = 0.2
GAP = 0.4

# name: kind, drain, gate, source, w, l, ng (body on vss for nmos, vdd for pmos)
DEVICES = {
    # bias cascodes and diodes
    "Mnref_cas": ("nmos", "vgn", "ibias", "nref", 2, 1, 1),
    "Mvbn": ("nmos", "vbn", "vbn", "vss", 2, 1, 1),
    "Mcasp_diode": ("pmos", "vcasp", "vcasp", "vdd", 0.3, 6, 1),
    "Mpref_cas": ("pmos", "vgp", "vcasp", "pref", 2, 1, 1),
    "Mnfeed_cas": ("pmos", "vgn", "vcasp", "nfeed", 1, 1, 1),
    "Mvbn_feed_cas": ("pmos", "vbn", "vcasp", "vbn_feed", 2, 1, 2),

    # the output cascodes' own lines, each device a pair of units in series
    "Mcasn_out_feed_a": ("pmos", "casn_out_feed_mid", "vgp", "vdd", 1, 4, 1),
    "Mcasn_out_feed_b": ("pmos", "casn_out_feed", "vgp", "casn_out_feed_mid", 1, 4, 1),
    "Mcasn_out_feed_cas": ("pmos", "vcasn_out", "vcasp", "casn_out_feed", 1, 2, 1),
    "Mcasn_out_diode_a": ("nmos", "casn_out_mid", "vcasn_out", "vss", 0.3, 24, 1),
    "Mcasn_out_diode_b": ("nmos", "vcasn_out", "vcasn_out", "casn_out_mid", 0.3, 24, 1),
    # start-up comparator and follower on vcasn_out
    "Mkick_tail_a": ("nmos", "kick_tail_mid", "ibias", "vss", 0.3, 24, 1),
    "Mkick_tail_b": ("nmos", "kick_tail", "ibias", "kick_tail_mid", 0.3, 24, 1),
    "Mkick_ref": ("nmos", "kick_ref", "ibias", "kick_tail", 0.3, 4, 1),
    "Mkick_sense": ("nmos", "kick_n", "vcasn_out", "kick_tail", 1.2, 4, 4),
    "Mkick_mirror": ("pmos", "kick_ref", "kick_ref", "vdd", 0.3, 2, 1),
    "Mkick_load": ("pmos", "kick_n", "kick_ref", "vdd", 0.3, 2, 1),
    "Mkick": ("nmos", "vdd", "kick_n", "vcasn_out", 0.3, 8, 1),
    "Mcasp_out_feed_a": ("nmos", "casp_out_feed_mid", "ibias", "vss", 0.3, 24, 1),
    "Mcasp_out_feed_b": ("nmos", "vcasp_out", "ibias", "casp_out_feed_mid", 0.3, 24, 1),
    "Mcasp_out_diode_a": ("pmos", "casp_out_mid", "vcasp_out", "vdd", 0.3, 6, 1),
    "Mcasp_out_diode_b": ("pmos", "vcasp_out", "vcasp_out", "casp_out_mid", 0.3, 6, 1),

    # run and refresh decode
    "Mtrip_n": ("nmos", "trip_b", "trip", "vss", 0.3, 0.13, 1),
    "Mtrip_p": ("pmos", "trip_b", "trip", "vdd", 0.6, 0.13, 1),
    "Mrun_n1": ("nmos", "run_b", "ph_t", "run_mid", 0.6, 0.13, 1),
    "Mrun_n2": ("nmos", "run_mid", "trip_b", "vss", 0.6, 0.13, 1),
    "Mrun_p1": ("pmos", "run_b", "ph_t", "vdd", 0.6, 0.13, 1),
    "Mrun_p2": ("pmos", "run_b", "trip_b", "vdd", 0.6, 0.13, 1),
    "Mrun_n": ("nmos", "run", "run_b", "vss", 0.3, 0.13, 1),
    "Mrun_p": ("pmos", "run", "run_b", "vdd", 0.6, 0.13, 1),
    "Midle_n1": ("nmos", "idle", "ph_t", "vss", 0.3, 0.13, 1),
    "Midle_p1": ("pmos", "idle", "ph_t", "vdd", 0.6, 0.13, 1),
    "Mrefresh_n1": ("nmos", "refresh_b", "ph_p", "vss", 0.3, 0.13, 1),
    "Mrefresh_n2": ("nmos", "refresh_b", "idle", "vss", 0.3, 0.13, 1),
    "Mrefresh_p1": ("pmos", "refresh_mid", "ph_p", "vdd", 1.2, 0.13, 1),
    "Mrefresh_p2": ("pmos", "refresh_b", "idle", "refresh_mid", 1.2, 0.13, 1),
    "Mrefresh_n": ("nmos", "refresh", "refresh_b", "vss", 0.3, 0.13, 1),
    "Mrefresh_p": ("pmos", "refresh", "refresh_b", "vdd", 0.6, 0.13, 1),
    "Mpre_bn": ("nmos", "pre_b", "ph_p", "vss", 0.3, 0.13, 1),
    "Mpre_bp": ("pmos", "pre_b", "ph_p", "vdd", 0.6, 0.13, 1),
    "Mpre_n": ("nmos", "pre", "pre_b", "vss", 0.3, 0.13, 1),
    "Mpre_p": ("pmos", "pre", "pre_b", "vdd", 0.6, 0.13, 1),

    # Held bottom gates. A device's gate bar lies under its source comb, so each switch has its held
    # node as source, as its dummy has on both sides: refresh and refresh_b then reach the held node
    # about equally (with the mirror side there, refresh_b reached hold_n by 0.55 fF and refresh by
    # 0.06 fF).
    "Mhold_n": ("nmos", "vgn", "refresh", "hold_n", 0.3, 0.13, 1),
    "Mhold_n_dummy": ("nmos", "hold_n", "refresh_b", "hold_n", 0.15, 0.13, 1),
    "Mhold_p": ("pmos", "vgp", "refresh_b", "hold_p", 0.6, 0.13, 1),
    "Mhold_p_dummy": ("pmos", "hold_p", "refresh", "hold_p", 0.3, 0.13, 1),

    # N source path
    "Mn_switch_out": ("nmos", "cas_n", "run", "steer_n", 1, 0.13, 1),
    "Mn_switch_dump": ("nmos", "dump_n", "refresh", "steer_n", 1, 0.13, 1),
    "Mn_cas_out": ("nmos", "outn", "vcasn_out", "cas_n", 20, 1, 10),
    "Mn_cas_dump": ("nmos", "vdd", "vcasn_out", "dump_n", 20, 1, 10),
    "Mn_park_dump": ("pmos", "dump_n", "refresh", "vdd", 0.6, 0.13, 1),

    # P source path
    "Mp_switch_out": ("pmos", "cas_p", "run_b", "steer_p", 2, 0.13, 1),
    "Mp_switch_dump": ("pmos", "dump_p", "refresh_b", "steer_p", 2, 0.13, 1),
    "Mp_cas_out": ("pmos", "outp", "vcasp_out", "cas_p", 10, 1, 10),
    "Mp_cas_dump": ("pmos", "vss", "vcasp_out", "dump_p", 10, 1, 10),
    "Mp_park_dump": ("nmos", "dump_p", "refresh_b", "vss", 0.3, 0.13, 1),

    # drain dummies and precharge
    "Mn_dummy": ("nmos", "outp", "vss", "outp", 10, 1, 5),
    "Mp_dummy": ("pmos", "outn", "vdd", "outn", 5, 1, 5),
    "Mpre_outp": ("nmos", "outp", "pre", "pre_mid_n", 1, 0.3, 1),
    "Mpre_outp2": ("nmos", "pre_mid_n", "pre", "vss", 1, 0.3, 1),
    "Mpre_outn": ("pmos", "outn", "pre_b", "pre_mid_p", 2, 0.3, 1),
    "Mpre_outn2": ("pmos", "pre_mid_p", "pre_b", "vdd", 2, 0.3, 1),
    "Mpre_dummy_p": ("pmos", "outp", "vdd", "vss", 2, 0.3, 1),
    "Mpre_dummy_n": ("nmos", "outn", "vss", "vdd", 1, 0.3, 1),
}

# Mirror units, one finger each: (drain, gate) per unit, None for a dummy tied to the rail. Each
# reference is common-centroid with what it mirrors: the two vgp feed units between the two ibias
# diode units, nref at the middle of the N bottoms, and in the P array nfeed at the middle, the two
# pref units and the two vbn units each a pair about it.
IBIAS_UNITS = [None, ("vcasp", "ibias"), ("ibias", "ibias"), ("vgp", "ibias"), ("vgp", "ibias"), ("ibias", "ibias"),
               None]
N_UNITS = [None] + [("steer_n", "hold_n")] * 5 + [("nref", "vgn")] + [("steer_n", "hold_n")] * 5 + [None]
P_UNIT = ("steer_p", "hold_p")
P_VBN = ("vbn_feed", "vgp")
P_REF = ("pref", "vgp")
P_HALF = [P_UNIT, P_UNIT, P_VBN, P_UNIT, P_UNIT, P_REF, P_UNIT]
P_UNITS = [None] + P_HALF + [("nfeed", "vgp")] + P_HALF[::-1] + [None]

# MIM capacitors, each 10 um square, in a row over the source row of their bottom plate's well,
# from the left: name, top plate, bottom plate
CAPACITORS = [
    ("Ccasn", "ibias", "vss"),
    ("Cvbn", "vbn", "vss"),
    ("Chold_n", "hold_n", "vss"),
    ("Ccasn_out", "vcasn_out", "vss"),
    ("Ccasn_out2", "vcasn_out", "vss"),
    ("Ccasn_out3", "vcasn_out", "vss"),
    ("Ccasn_out4", "vcasn_out", "vss"),
    ("Ccasp", "vcasp", "vdd"),
    ("Cvgp", "vgp", "vdd"),
    ("Chold_p", "hold_p", "vdd"),
    ("Ccasp_out", "vcasp_out", "vdd"),
]
CAP_PITCH = 11.8
# plates whose stubs run down a strap of their own net where one lies under the capacitor
PLATES_ON_STRAPS = ["hold_n", "hold_p"]

# Rows from the bottom. Each item is a device (with a placement), a mirror array or a tap.
# Straps run up or down to the named channel. The logic rows share one channel and the source
# rows the other, so the outputs never leave theirs.
ROWS = [
    ("n", "up", "logic", [
        ("tap",), ("Mtrip_n", "R0"), ("Mrun_n1", "R0"), ("Mrun_n2", "R0"), ("Mrun_n", "R0"),
        ("Midle_n1", "R0"), ("tap",), ("Mrefresh_n1", "R0"), ("Mrefresh_n2", "R0"),
        ("Mrefresh_n", "R0"), ("Mpre_bn", "R0"), ("Mpre_n", "R0"), ("tap",),
    ]),
    ("p", "down", "logic", [
        ("tap",), ("Mtrip_p", "R0"), ("Mrun_p1", "R0"), ("Mrun_p2", "R0"), ("Mrun_p", "R0"),
        ("Midle_p1", "R0"), ("tap",), ("Mrefresh_p1", "R0"), ("Mrefresh_p2", "R0"),
        ("Mrefresh_p", "R0"), ("Mpre_bp", "R0"), ("Mpre_p", "R0"), ("tap",),
    ]),
    ("p", "up", "sources", [
        ("tap",), ("Mcasp_diode", "R90"), ("Mcasp_out_diode_a", "R90"), ("Mcasp_out_diode_b", "R90"),
        ("Mpref_cas", "R0"), ("Mnfeed_cas", "R0"), ("Mvbn_feed_cas", "R0"), ("Mcasn_out_feed_a", "R90"),
        ("Mcasn_out_feed_b", "R90"), ("Mcasn_out_feed_cas", "R90"), ("Mkick_mirror", "R0"), ("Mkick_load", "R0"),
        ("tap",), ("array", "p"), ("tap",),
        ("Mhold_p", "R0"), ("Mhold_p_dummy", "R0"), ("tap",),
        ("Mn_park_dump", "R0"), ("Mp_switch_dump", "R0"), ("Mp_switch_out", "MY"), ("tap",),
        ("Mp_cas_dump", "MR90"), ("Mp_cas_out", "R90"), ("Mp_dummy", "MR90"), ("tap",),
        ("Mpre_dummy_p", "MY"), ("Mpre_outn", "R0"), ("Mpre_outn2", "R0"), ("tap",),
    ]),
    ("n", "down", "sources", [
        ("tap",), ("array", "ibias"), ("tap",), ("Mcasp_out_feed_a", "R90"), ("Mcasp_out_feed_b", "R90"),
        ("Mcasn_out_diode_a", "R90"), ("Mcasn_out_diode_b", "R90"), ("tap",), ("Mkick_tail_a", "R90"),
        ("Mkick_tail_b", "R90"), ("Mkick_ref", "R0"), ("Mkick_sense", "R0"), ("Mkick", "R0"), ("tap",),
        ("Mnref_cas", "R0"), ("Mvbn", "R0"),
        ("tap",), ("array", "n"),
        ("tap",), ("Mhold_n", "R0"), ("Mhold_n_dummy", "R0"), ("tap",),
        ("Mp_park_dump", "R0"), ("Mn_switch_dump", "R0"), ("Mn_switch_out", "MY"), ("tap",),
        ("Mn_cas_dump", "MR90"), ("Mn_cas_out", "R90"), ("Mn_dummy", "MR90"), ("tap",),
        ("Mpre_dummy_n", "MY"), ("Mpre_outp", "R0"), ("Mpre_outp2", "R0"), ("tap",),
    ]),
]

# Channel order, bottom up. Each held gate lies between rails next to the row that holds its
# switch, the two outputs lie side by side between rails, and the bias lines are packed together
# ("quiet") away from the switching lines ("busy"). A name with stars is a bare rail track that
# shields its neighbours.
RAILS = ["vss", "vdd"]
QUIET = ["vgn", "vgp", "ibias", "vcasp", "vbn", "nref", "pref", "nfeed", "vbn_feed"]
ORDER = {
    "logic": ["vss", "vgn", "vss*", "quiet", "vss**", "busy", "vdd*", "vgp", "vdd"],
    "sources": ["vdd", "hold_p", "vgp", "vdd*", "outp", "outn", "vss*", "busy", "vss**", "quiet", "vss***",
                "vgn", "hold_n", "vss"],
}

# Spine order from the rows outward, for the nets that join the two channels
SPINES = ["vss", "vdd", "pre", "pre_b", "run", "run_b", "refresh", "refresh_b"]

ORIENTATIONS = {"R0": (0, False), "MY": (2, True), "R90": (1, False), "MR90": (1, True), "MX": (0, True)}


def snap(value):
    return round(value / 0.005) * 0.005


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def device_cell(layout, name):
    """One device with its source comb below, drain comb above and gate bar under the source comb."""
    kind, drain, gate, source, width, length, fingers = DEVICES[name]
    cell = layout.create_cell(f"{NAME}_{name}")
    unit = kit.pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng=fingers)
    kit.place(cell, unit, 0, 0)
    strips = boxes(unit, "Metal1")
    polys = boxes(unit, "GatPoly")
    bottom = min(box.bottom for box in strips)
    top = max(box.top for box in strips)
    centres = [snap((box.left + box.right) / 2) for box in strips]
    sources, drains = strips[0::2], strips[1::2]

    y_source = snap(bottom - 0.40)
    y_gate = snap(y_source - 0.60)
    y_drain = snap(top + 0.40)
    x_source = centres[0]
    x_gate = snap(x_source - 0.60)
    x_drain = max(max(centres[1::2]), snap(x_source + 0.60))

    # source comb
    kit.rect(cell, "Metal1", x_source - 0.19, y_source - 0.19, max(box.right for box in sources), y_source + 0.19)
    for box in sources:
        kit.rect(cell, "Metal1", box.left, y_source, box.right, box.bottom)

    # drain comb
    kit.rect(cell, "Metal1", min(box.left for box in drains), y_drain - 0.19, x_drain + 0.19, y_drain + 0.19)
    for box in drains:
        kit.rect(cell, "Metal1", box.left, box.top, box.right, y_drain)

    # gate bar
    neck = length if length <= 1 else 0.5
    for box in polys:
        middle = (box.left + box.right) / 2
        kit.rect(cell, "GatPoly", snap(middle - neck / 2), y_gate, snap(middle + neck / 2), box.bottom)
    kit.rect(cell, "GatPoly", x_gate - 0.15, y_gate - 0.15, max(box.right for box in polys), y_gate + 0.15)
    kit.via_stack(cell, x_gate, y_gate, "GatPoly", "Metal1")

    access = [(gate, x_gate, y_gate), (source, x_source, y_source), (drain, x_drain, y_drain)]
    for _, x, y in access:
        kit.via_stack(cell, x, y, "Metal1", "Metal2")
    return cell, access


ARRAYS = {
    # kind, finger width, length, pitch, source, units
    "ibias": ("nmos", 0.3, 24, 1.2, "vss", IBIAS_UNITS),
    "n": ("nmos", 0.5, 8, 1.4, "vss", N_UNITS),
    "p": ("pmos", 1.0, 4, 1.9, "vdd", P_UNITS),
}


def array_cell(layout, name):
    """Single-finger units side by side, gates horizontal, drains up and a common source bus below."""
    kind, width, length, pitch, source, units = ARRAYS[name]
    cell = layout.create_cell(f"{NAME}_array_{name}")
    unit = kit.pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng=1)
    count = len(units)
    y_drain = snap(length + 0.60)
    y_strip = snap(length + 0.41)
    y_top = snap(length + 0.57)
    gate_nets = []
    for entry in units:
        if entry and entry[1] not in gate_nets:
            gate_nets.append(entry[1])
    middle = snap(0.34 + length / 2)
    y_bus = {net: snap(middle + PITCH * (index - (len(gate_nets) - 1) / 2)) for index, net in enumerate(gate_nets)}

    access = []
    contacts = {net: [] for net in gate_nets}
    for index, entry in enumerate(units):
        centre = snap(index * pitch)
        kit.place(cell, unit, centre + width / 2, 0, rot=90)
        if entry is None:
            # dummy: gate, drain and source on the rail, tied on the outer side
            side = -1 if index == 0 else 1
            x_contact = snap(centre + side * (width / 2 + 0.30))
            kit.via_stack(cell, x_contact, middle, "GatPoly", "Metal1")
            kit.rect(cell, "Metal1", x_contact - 0.15, -0.15, x_contact + 0.15, y_top)
            kit.rect(cell, "Metal1", centre, y_strip, x_contact, y_top)
            continue
        drain, gate = entry
        x_contact = snap(centre + width / 2 + 0.30)
        kit.via_stack(cell, x_contact, y_bus[gate], "GatPoly", "Metal1")
        contacts[gate].append(x_contact)
        kit.via_stack(cell, centre, y_drain, "Metal1", "Metal2")
        access.append((drain, centre, y_drain))

    # source bus, strapped in the two outer gaps
    kit.rect(cell, "Metal1", snap(-width / 2 - 0.45), -0.15, snap((count - 1) * pitch + width / 2 + 0.45), 0.23)
    for gap in (0, count - 2):
        x = snap((gap + 0.5) * pitch)
        kit.via_stack(cell, x, 0.04, "Metal1", "Metal2")
        access.append((source, x, 0.04))

    # gate buses, each strapped in its own gap
    for index, net in enumerate(gate_nets):
        x = snap((index + 1.5) * pitch)
        xs = contacts[net] + [x]
        kit.rect(cell, "Metal1", min(xs) - 0.15, y_bus[net] - 0.15, max(xs) + 0.15, y_bus[net] + 0.15)
        kit.via_stack(cell, x, y_bus[net], "Metal1", "Metal2")
        access.append((net, x, y_bus[net]))

    if kind == "pmos":
        kit.rect(cell, "pSD", -width / 2 - 0.18, -0.30, (count - 1) * pitch + width / 2 + 0.18, length + 0.98)
    return cell, access


def tap_cell(layout, well, height, end):
    """A substrate or well tie. An nmos row's ties run the height of its tallest device, so every
    part of each n+ diffusion in the row, the far end of a 24 um device too, lies within a few um
    of one and well inside the kit's latch-up spacing (LU.b, 20 um); the via up to Metal2 sits at
    the channel's end."""
    centre = 0.39 if well == "n" else 0.5
    rail = "vss" if well == "n" else "vdd"
    length = max(snap(height - 0.1), 0.78) if well == "n" else 0.78
    y_via = centre if end == "bottom" else snap(length - centre)
    name = f"{NAME}_tap_{well}" + (f"_{round(length * 1000)}_{end}" if length > 0.78 else "")
    if layout.has_cell(name):
        return layout.cell(name), [(rail, centre, y_via)]
    cell = layout.create_cell(name)
    if well == "n":
        kit.place(cell, kit.pcell(layout, "ptap1", w="0.78u", l=f"{length}u"), 0, 0)
    else:
        # a 1 um ntap1 keeps its buried n layer wide enough
        kit.place(cell, kit.pcell(layout, "ntap1", w="1u", l="1u"), 0, 0)
    kit.via_stack(cell, centre, y_via, "Metal1", "Metal2")
    return cell, [(rail, centre, y_via)]


def orient(orientation):
    rot, mirror = ORIENTATIONS[orientation]
    return pya.DCplxTrans(1, rot * 90, mirror, 0, 0)


def shield(net):
    return net.endswith("*")


def left_edge(spans):
    """Nets whose spans do not overlap share a track."""
    tracks, ends = [], []
    for net in sorted(spans, key=lambda net: spans[net][0]):
        left, right = spans[net]
        for index, end in enumerate(ends):
            if end + 1.0 <= left:
                tracks[index].append(net)
                ends[index] = right
                break
        else:
            tracks.append([net])
            ends.append(right)
    return tracks


def pack(channel, spans):
    """The channel's tracks bottom up, each a list of nets; shields only where they guard something."""
    named = [name for name in ORDER[channel] if name not in ("quiet", "busy") and not shield(name)]
    quiet = {net: span for net, span in spans.items() if net in QUIET and net not in named}
    busy = {net: span for net, span in spans.items() if net not in QUIET and net not in named}
    groups = []
    for name in ORDER[channel]:
        if name == "quiet":
            groups.append(left_edge(quiet))
        elif name == "busy":
            groups.append(left_edge(busy))
        else:
            groups.append([[name]] if name in spans or shield(name) else [])
    tracks = []
    for index, group in enumerate(groups):
        if group and shield(group[0][0]):
            below = next((other for other in reversed(groups[:index]) if other), [["vss"]])
            above = next((other for other in groups[index + 1:] if other), [["vss"]])
            if not all(track[0] not in RAILS and not shield(track[0]) for track in below[-1:] + above[:1]):
                continue
        tracks += group
    return tracks


def draw(layout):
    top = layout.create_cell(NAME)

    # cells, orientations and x placement
    rows = []
    for well, direction, channel, items in ROWS:
        shared = sum(1 for row in ROWS if row[2] == channel) > 1
        row = {"well": well, "direction": direction, "channel": channel, "items": [],
               # Straps that come down into a channel shared with the row below run on Metal4,
               # so the two rows' straps never meet.
               "layer": "Metal4" if direction == "down" and shared else "Metal2"}
        built = []
        for item in items:
            if item[0] == "tap":
                built.append(None)
                continue
            if item[0] == "array":
                cell, access = array_cell(layout, item[1])
                trans = orient("R0" if direction == "up" else "MX")
            else:
                cell, access = device_cell(layout, item[0])
                trans = orient(item[1])
            built.append((cell, access, trans))
        tallest = max((trans * cell.dbbox()).height() for cell, _, trans in filter(None, built))
        x = 0.0
        for entry in built:
            if entry is None:
                cell, access = tap_cell(layout, well, tallest, "bottom" if direction == "down" else "top")
                trans = orient("R0")
            else:
                cell, access, trans = entry
            box = trans * cell.dbbox()
            trans = pya.DCplxTrans(snap(x - box.left), 0) * trans
            row["items"].append((cell, trans, access))
            x = (trans * cell.dbbox()).right + GAP
        row["left"], row["right"] = 0.0, x - GAP
        row["height"] = max((trans * cell.dbbox()).height() for cell, trans, _ in row["items"])
        rows.append(row)
    right = max(row["right"] for row in rows)

    # spines, for nets that join the channels
    xs_of = {}
    for row in rows:
        for cell, trans, access in row["items"]:
            for net, ax, ay in access:
                xs_of.setdefault((row["channel"], net), []).append(snap((trans * pya.DPoint(ax, ay)).x))
    channels_of = {}
    for channel, net in xs_of:
        channels_of.setdefault(net, []).append(channel)
    missing = [net for net in channels_of if len(channels_of[net]) > 1 and net not in SPINES]
    if missing:
        raise ValueError(f"no spine for {' '.join(sorted(missing))}")
    spine_nets = [net for net in SPINES if len(channels_of.get(net, [])) > 1]
    spine_x = {net: snap(right + 1.0 + PITCH * index) for index, net in enumerate(spine_nets)}

    # Capacitors lie over the source rows, and each plate drops to its track on a Metal4 stub. The
    # stubs keep clear of the Metal4 straps that come down into the same channel, or run down one
    # of their own net's straps, which a held gate's plate must: a stub of its own beside the busy
    # straps coupled hold_n to dump_n by 0.33 fF.
    blocked = [(x, net) for row in rows if row["layer"] == "Metal4" and row["channel"] == "sources"
               for _, trans, access in row["items"] for net, ax, ay in access
               for x in [snap((trans * pya.DPoint(ax, ay)).x)]]
    capacitors = []
    for well, rail in (("n", "vss"), ("p", "vdd")):
        x_cap = 0.6
        for plate in [entry[1] for entry in CAPACITORS if entry[2] == rail]:
            while True:
                x_plate = free_x(blocked, x_cap + 0.82, x_cap + 10 - 0.82, plate)
                x_rail = free_x(blocked + [(x_plate, plate)], x_cap + 0.82, x_cap + 10 - 0.82, rail)
                if x_plate is not None and x_rail is not None:
                    break
                x_cap = snap(x_cap + PITCH)
                if x_cap + 10 > right:
                    raise ValueError(f"no room for the capacitor on {plate}")
            blocked += [(x_plate, plate), (x_rail, rail)]
            capacitors.append((well, x_cap, plate, rail, (x_plate, x_rail)))
            xs_of[("sources", plate)].append(x_plate)
            xs_of[("sources", rail)].append(x_rail)
            x_cap = snap(x_cap + CAP_PITCH)

    # tracks
    tracks = {}
    for channel in dict.fromkeys(row["channel"] for row in rows):
        spans = {}
        for (name, net), xs in xs_of.items():
            if name == channel:
                xs = xs + ([spine_x[net]] if net in spine_x else [])
                spans[net] = (min(xs), max(xs))
        tracks[channel] = pack(channel, spans)

    # rows and channels from the bottom up
    track_y = {}
    y = 0.0
    below = None
    for row in rows:
        if row["direction"] == "down" and row["channel"] not in track_y:
            y = place_channel(track_y, tracks, row["channel"], y)
        height = row["height"]
        if below is not None and below["direction"] == "down" and row["direction"] == "up":
            # Only the items over the shorter row below set the height, so the taller ones reach
            # down past its end.
            height = max((trans * cell.dbbox()).height() for cell, trans, _ in row["items"]
                         if (trans * cell.dbbox()).left < below["right"] + 1.0)
        row["top"] = y + height
        row["bottom"] = row["top"] - row["height"]
        y += height
        if row["direction"] == "up":
            y = place_channel(track_y, tracks, row["channel"], y)
        else:
            y += 1.0
        below = row

    # devices, straps and tracks
    track_span = {}
    strap_ys = {}
    for row in rows:
        channel, layer = row["channel"], row["layer"]
        for cell, trans, access in row["items"]:
            box = trans * cell.dbbox()
            dy = row["top"] - box.top if row["direction"] == "up" else row["bottom"] - box.bottom
            placed = pya.DCplxTrans(0, snap(dy)) * trans
            top.insert(pya.DCellInstArray(cell.cell_index(), placed))
            for net, ax, ay in access:
                point = placed * pya.DPoint(ax, ay)
                x, y = snap(point.x), snap(point.y)
                yt = track_y[channel][net]
                kit.wire(top, layer, [(x, y), (x, yt)], WIRE)
                if layer == "Metal2":
                    kit.via_stack(top, x, yt, "Metal2", "Metal3")
                else:
                    kit.via_stack(top, x, y, "Metal2", "Metal4")
                    kit.via_stack(top, x, yt, "Metal3", "Metal4")
                    strap_ys.setdefault((channel, x), []).append(y)
                track_span.setdefault((channel, net), []).append(x)

    for _, _, plate, rail, (x_plate, x_rail) in capacitors:
        track_span[("sources", plate)].append(x_plate)
        track_span[("sources", rail)].append(x_rail)

    # outputs equal in length, shields as long as what they guard
    for channel in track_y:
        if (channel, "outp") in track_span and (channel, "outn") in track_span:
            left = min(track_span[(channel, "outp")] + track_span[(channel, "outn")])
            track_span[(channel, "outp")].append(left)
            track_span[(channel, "outn")].append(left)
        order = tracks[channel]
        for index, track in enumerate(order):
            if not shield(track[0]):
                continue
            xs = [spine_x[track[0].rstrip("*")]]
            for other in order[max(index - 1, 0):index + 2]:
                for net in other:
                    if not shield(net):
                        xs += track_span[(channel, net)] + ([spine_x[net]] if net in spine_x else [])
            track_span[(channel, track[0])] = [min(xs), max(xs)]

    spine_span = {net: [] for net in spine_nets}
    for (channel, net), xs in track_span.items():
        yt = track_y[channel][net]
        rail = net.rstrip("*")
        if rail in spine_x:
            xs = xs + [spine_x[rail]]
            kit.via_stack(top, spine_x[rail], yt, "Metal3", "Metal4")
            spine_span[rail].append(yt)
        kit.wire(top, "Metal3", [(min(xs), yt), (max(xs), yt)], WIRE)
        xs = sorted(xs)
        for low, high in zip(xs, xs[1:]):
            if high - low < 0.6:
                kit.rect(top, "Metal3", low, yt - 0.19, high, yt + 0.19)

    # capacitors: a TopMetal1 tab from the top plate to a TopVia1 beside the bottom plate, then stubs
    for well, x_cap, plate, rail, (x_plate, x_rail) in capacitors:
        row = next(row for row in rows if row["channel"] == "sources" and row["well"] == well)
        toward = -1 if row["direction"] == "down" else 1
        edge = row["bottom"] if toward < 0 else row["top"]
        y_cap = snap(edge + 1.2 if toward < 0 else edge - 11.2)
        kit.place(top, kit.pcell(layout, "cmim", w="10u", l="10u"), x_cap, y_cap)
        y_via = snap(edge + 0.08 * -toward)
        y_side = y_cap if toward < 0 else y_cap + 10
        kit.rect(top, "TopMetal1", x_plate - 0.82, y_via, x_plate + 0.82, y_side)
        kit.via_stack(top, x_plate, y_via, "Metal5", "TopMetal1")
        kit.via_stack(top, x_plate, y_via, "Metal4", "Metal5")
        y_drop = snap(y_side + 0.3 * toward)
        kit.via_stack(top, x_rail, y_drop, "Metal4", "Metal5")
        for x, y, net in ((x_plate, y_via, plate), (x_rail, y_drop, rail)):
            y_track = track_y["sources"][net]
            kit.wire(top, "Metal4", [(x, y), (x, y_track)], WIRE)
            kit.via_stack(top, x, y_track, "Metal3", "Metal4")
            # a stub that runs down a strap of its own: no notch between the two vias' pads
            for y_strap in strap_ys.get(("sources", x), []):
                if abs(y_strap - y) < 1.0:
                    kit.rect(top, "Metal4", x - 0.19, min(y, y_strap), x + 0.19, max(y, y_strap))

    for net, ys in spine_span.items():
        ys = sorted(ys)
        kit.wire(top, "Metal4", [(spine_x[net], ys[0]), (spine_x[net], ys[-1])], WIRE)
        # Two vias closer than a pad and a space would leave a notch between their pads; fill it.
        for low, high in zip(ys, ys[1:]):
            if high - low < 0.6:
                kit.rect(top, "Metal4", spine_x[net] - 0.19, low, spine_x[net] + 0.19, high)

    # n well over each pmos row, the upper one reaching down over the lower
    for row in rows:
        if row["well"] == "p":
            kit.rect(top, "NWell", row["left"] - 0.6, row["bottom"] - 0.3, row["right"] + 0.6, row["top"] + 0.3)

    # port labels on their Metal3 tracks
    for net in PORTS:
        channel = channels_of[net][0]
        kit.label(top, "Metal3", min(track_span[(channel, net)]), track_y[channel][net], net)
    return top


def free_x(blocked, low, high, net=None):
    """An x from low to high for a stub of net: for a held plate, a strap of its own net if one lies
    there (the stub then runs down that strap); else the first x at least a pitch away from every
    blocked x; None if there is neither."""
    def clear(x):
        return all(abs(x - other) >= PITCH or (owner == net in PLATES_ON_STRAPS and abs(x - other) < 0.001)
                   for other, owner in blocked if other is not None)
    for other, owner in sorted((item for item in blocked if item[0] is not None), key=lambda item: item[0]):
        if owner == net and net in PLATES_ON_STRAPS and low <= other <= high and clear(other):
            return other
    x = snap(low)
    while x <= high:
        if clear(x):
            return x
        x = snap(x + 0.05)
    return None


def place_channel(track_y, tracks, channel, y):
    """Tracks of one channel from y upward; returns the y above the channel."""
    y = snap(y + 0.8)
    track_y[channel] = {}
    for index, nets in enumerate(tracks[channel]):
        for net in nets:
            track_y[channel][net] = snap(y + index * PITCH)
    return snap(y + (len(tracks[channel]) - 1) * PITCH + 0.8)

"""out_switch layout: switch rows with a track channel, standard-cell style logic, delay capacitor."""

import kit

# switch rows (um)
N_TOP = 0.0
STRAP_WIDTH = 0.2
TRACK_WIDTH = 0.2
DEVICE_GAP = 0.4
PAD_ROOM = 0.6
GATE_OFFSET = 0.3
RAIL_OFFSET = 0.85
RAIL_HEIGHT = 0.5
TAP_HEIGHT = 0.36

# logic: nMOS tops at N_TOP, pMOS bottoms at LOGIC_P, pins between them at LOGIC_PIN
LOGIC_P = 1.0
LOGIC_PIN = 0.45
LOGIC_GAP = 0.4
SECTION_GAP = 1.5

# Track heights. Below the switch row sarp and sarn lie between two vcmo shields (vcmo_upper
# takes the pMOS straps) that run their full length. The gate nets sit above the shields, so
# their straps end before those of sarp and sarn and couple to both alike. Tracks that share a
# height never overlap in x.
# sarp and sarn are a free track apart, and a free track from each shield, because a coupling
# between the plates counts twice in the SAR's differential load.
TRACK_Y = {
    "vcmo": 2.04, "sarp": 2.88, "sarn": 3.72, "vcmo_upper": 4.56,
    "main_b": 4.98, "join_b": 5.4,
    "slow": 2.04, "keep": 2.46, "keep_late": 2.88, "ph_p": -0.48, "trip": -0.9,
}
P_TRACK = {"vcmo": "vcmo_upper"}
SHIELDS = ["vcmo", "vcmo_upper"]
P_BASE = max(TRACK_Y.values()) + 0.8

# vss rail of the logic and the delay capacitor
VSS_RAIL = N_TOP - 1.0 - RAIL_OFFSET

PORTS = ["sarp", "sarn", "vcmo", "ph_p", "trip"]

# joining halves, wired as one comb
JOINING = {"join_p1", "join_p2"}


def device(name, w, l, nets, gate, pad="right"):
    return {"name": name, "w": w, "l": l, "nets": nets, "gate": gate, "pad": pad, "dummy": False}


def dummy(finger, l, pad):
    return {"name": "dummy", "w": finger, "l": l, "nets": None, "gate": None, "pad": pad, "dummy": True}


# Switch row, left to right. The sarn hold switch sits left of the joining pair and the sarp one
# right of it, and each plate leaves the pair from its own end, so the sarp and sarn tracks never
# run side by side. There are no nMOS on the plates: after a clipped pixel a plate can sit at
# ground, where an off nMOS leaks tens of nA at ff_hot.
P_ROW = [
    dummy(2.0, 0.26, "left"),
    device("hold_np", 4.0, 0.26, ["vcmo", "sarn", "vcmo"], "main_b", "left"),
    dummy(2.0, 0.26, "right"),
    dummy(0.75, 0.26, "left"),
    device("join_p1", 3.0, 0.26, ["sarn", "sarp", "sarn", "sarp", "sarn"], "join_b", "left"),
    device("join_p2", 3.0, 0.26, ["sarp", "sarn", "sarp", "sarn", "sarp"], "join_b", "right"),
    dummy(0.75, 0.26, "right"),
    dummy(2.0, 0.26, "left"),
    device("hold_pp", 4.0, 0.26, ["vcmo", "sarp", "vcmo"], "main_b", "right"),
    dummy(2.0, 0.26, "right"),
]


def gate(name, p, n, net, contact):
    """One poly line: p and n are (w, l, [left net, right net]); contact is the side of its poly contact."""
    return {"name": name, "p": p, "n": n, "gate": net, "contact": contact}


# Logic, left to right. The delay chain runs from d1 on the right towards the gates on the left.
# main_m and join_m join their two pMOS on a Metal1 bar above them.
LOGIC = [
    gate("m1", (2.0, 0.13, ["vdd", "main_m"]), (0.5, 0.13, ["main_b", "vss"]), "ph_p", "right"),
    gate("m2", (2.0, 0.13, ["main_m", "main_b"]), (0.5, 0.13, ["vss", "main_b"]), "keep", "left"),
    gate("j1", (2.0, 0.13, ["vdd", "join_m"]), (0.5, 0.13, ["join_b", "vss"]), "ph_p", "right"),
    gate("j2", (2.0, 0.13, ["join_m", "join_b"]), (0.5, 0.13, ["vss", "join_b"]), "keep_late", "left"),
    gate("k2", (0.6, 1.0, ["keep_late", "vdd"]), (0.3, 1.0, ["keep_late", "vss"]), "keep_b", "right"),
    gate("k1", (0.6, 1.0, ["keep_b", "vdd"]), (0.3, 1.0, ["keep_b", "vss"]), "keep", "right"),
    gate("d3", (1.0, 0.13, ["keep", "vdd"]), (0.5, 0.13, ["keep", "vss"]), "trip_d", "right"),
    gate("d2", (1.0, 0.13, ["trip_d", "vdd"]), (0.5, 0.13, ["trip_d", "vss"]), "slow", "right"),
    gate("d1", (1.0, 0.13, ["slow", "vdd"]), (0.3, 4.0, ["slow", "vss"]), "trip", "right"),
]
BAR_NETS = {"main_m", "join_m"}

# nets that leave the logic on a track even where Metal1 could join them
TRACKED = {"main_b", "join_b", "ph_p", "trip", "slow"}


def activ_box(cell):
    return cell.dbbox_per_layer(cell.layout().layer(*kit.LAYERS["Activ"]))


def column_centres(cell):
    layout = cell.layout()
    metal = layout.layer(*kit.LAYERS["Metal1"])
    columns = set()
    shapes = cell.begin_shapes_rec(metal)
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        columns.add(round(box.center().x, 3))
        shapes.next()
    return sorted(columns)


def mos(layout, kind, w, l, ng=1):
    return kit.pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)


class Wiring:
    """Strap and pin positions of every net, turned into Metal3 tracks at the end."""

    def __init__(self, top):
        self.top = top
        self.straps = {}

    def strap(self, layer, x, start, track):
        """Vertical strap from start to a track, with the via onto the track."""
        end = TRACK_Y[track]
        kit.via(self.top, "Via2" if layer == "Metal2" else "Via3", x, end)
        end += 0.145 if end > start else -0.145
        kit.rect(self.top, layer, x - STRAP_WIDTH / 2, start, x + STRAP_WIDTH / 2, end)
        self.straps.setdefault(track, []).append(x)

    def tracks(self):
        drawn = []
        for net, xs in self.straps.items():
            y = TRACK_Y[net]
            x1 = min(xs) - 0.245
            x2 = max(max(xs) + 0.245, x1 + 0.8)
            for other, (ox1, ox2, oy) in drawn:
                if oy == y and x1 < ox2 + 0.21 and ox1 < x2 + 0.21:
                    raise ValueError(f"tracks {net} and {other} overlap")
            drawn.append((net, (x1, x2, y)))
            kit.rect(self.top, "Metal3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
            if net in PORTS:
                kit.label(self.top, "Metal3", x1 + 0.1, y, net)


class Row:
    """One row of pMOS switch devices, their terminals down to the tracks on Metal2."""

    def __init__(self, top, wiring):
        self.top = top
        self.kind = "pmos"
        self.wiring = wiring
        self.rail = "vdd"
        self.left = None
        self.right = None
        self.outer = 0.0

    def draw(self, specs, base, start=0.0):
        layout = self.top.layout()
        cursor = start
        placed = []
        for spec in specs:
            fingers = 1 if spec["dummy"] else len(spec["nets"]) - 1
            finger = spec["w"] / fingers
            cell = mos(layout, self.kind, spec["w"], spec["l"], fingers)
            activ = activ_box(cell)
            if spec["pad"] == "left":
                cursor += PAD_ROOM
            y = base
            kit.place(self.top, cell, cursor - activ.left, y)
            x1, x2 = cursor, cursor + activ.width()
            placed.append((spec, x1, x2, y, finger, [cursor - activ.left + c for c in column_centres(cell)]))
            cursor = x2 + DEVICE_GAP + (PAD_ROOM if spec["pad"] == "right" else 0.0)
            self.left = x1 if self.left is None else min(self.left, x1)
            self.right = x2
        far = max(finger for _, _, _, _, finger, _ in placed)
        self.outer = base + far + RAIL_OFFSET
        joined = []
        for spec, x1, x2, y, finger, columns in placed:
            self.wire(spec, x1, x2, y, finger, columns, base)
            if spec["name"] in JOINING:
                joined += [(x, net, finger) for x, net in zip(columns, spec["nets"])]
        self.join(joined, base)

    def wire(self, spec, x1, x2, y, finger, columns, base):
        nets = [self.rail] * len(columns) if spec["dummy"] else spec["nets"]
        if spec["name"] in JOINING:
            nets = []
        for x, net in zip(columns, nets):
            if net == self.rail:
                kit.rect(self.top, "Metal1", x - 0.08, y + finger - 0.1, x + 0.08, self.outer)
            else:
                self.terminal(x, base + 0.145, net)

        # gate bar on the channel side, or on the rail side for a dummy
        inside = y + finger if spec["dummy"] else y
        sign = 1 if spec["dummy"] else -1
        gate_x = x1 - GATE_OFFSET if spec["pad"] == "left" else x2 + GATE_OFFSET
        gate_y = inside + sign * 0.25
        poly_left = min(x1 + 0.34, gate_x - 0.15)
        poly_right = max(x2 - 0.34, gate_x + 0.15)
        kit.rect(self.top, "GatPoly", poly_left, inside + sign * 0.1, poly_right, inside + sign * 0.4)
        kit.rect(self.top, "Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        kit.rect(self.top, "Metal1", gate_x - 0.155, gate_y - 0.155, gate_x + 0.155, gate_y + 0.155)
        if spec["dummy"]:
            kit.rect(self.top, "Metal1", gate_x - 0.08, gate_y, gate_x + 0.08, self.outer)
        else:
            kit.via(self.top, "Via1", gate_x, gate_y)
            self.wiring.strap("Metal2", gate_x, gate_y + 0.145, spec["gate"])

    def terminal(self, x, y, net):
        """S/D column down to its track on Metal2."""
        # long enough for the Metal1 area on a narrow device
        kit.rect(self.top, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.305)
        kit.via(self.top, "Via1", x, y)
        self.wiring.strap("Metal2", x, y + 0.145, P_TRACK.get(net, net))

    def join(self, columns, base):
        """Both joining halves as one comb. The plate of the leftmost column is barred at the
        channel edge and leaves from the left end, the other is barred at the rail edge and
        leaves from the right end.
        """
        sign = 1
        finger = columns[0][2]
        first, last = columns[0][1], columns[-1][1]
        bars = ((first, base + sign * 0.145, 0), (last, base + sign * (finger - 0.145), -1))
        for net, y, end in bars:
            xs = [x for x, other, _ in columns if other == net]
            for x in xs:
                kit.rect(self.top, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                kit.via(self.top, "Via1", x, y)
            kit.rect(self.top, "Metal2", xs[0] - 0.145, y - STRAP_WIDTH / 2, xs[-1] + 0.145, y + STRAP_WIDTH / 2)
            self.wiring.strap("Metal2", xs[end], y, net)

def draw_logic(top, wiring, x0, vss_rail):
    """Gates left to right from x0, each a pMOS over an nMOS on one poly line.

    Returns the right edge and the height of the logic's own vdd rail.
    """
    layout = top.layout()
    pins = []
    bars = {}
    placed = []
    cursor = x0
    for spec in LOGIC:
        pw, pl, pnets = spec["p"]
        nw, nl, nnets = spec["n"]
        pcell, ncell = mos(layout, "pmos", pw, pl), mos(layout, "nmos", nw, nl)
        pact, nact = activ_box(pcell), activ_box(ncell)

        # align the fingers on the side away from the contact, where the output column is
        if spec["contact"] == "right":
            p_left = n_left = cursor
        else:
            p_left = cursor + max(0.0, nl - pl)
            n_left = cursor + max(0.0, pl - nl)
        kit.place(top, pcell, p_left - pact.left, LOGIC_P)
        kit.place(top, ncell, n_left - nact.left, N_TOP - nw)
        p_right, n_right = p_left + pact.width(), n_left + nact.width()
        placed.append((spec, p_left, p_right, n_left, n_right))

        # poly line from the nMOS finger up to the pMOS finger, contact beside the pMOS finger
        finger_left, finger_right = p_left + 0.34, p_left + 0.34 + pl
        contact_x = finger_right + 0.135 if spec["contact"] == "right" else finger_left - 0.135
        kit.rect(top, "GatPoly", min(finger_left, contact_x - 0.15), N_TOP + 0.1,
                 max(finger_right, contact_x + 0.15), LOGIC_P - 0.1)
        kit.rect(top, "Cont", contact_x - 0.08, LOGIC_PIN - 0.08, contact_x + 0.08, LOGIC_PIN + 0.08)
        kit.rect(top, "Metal1", contact_x - 0.155, LOGIC_PIN - 0.155, contact_x + 0.155, LOGIC_PIN + 0.155)
        pins.append((contact_x, spec["gate"]))

        # columns: rails outwards, bar nets up, the rest down into the pin row
        p_top = LOGIC_P + pw
        for x, net in ((p_left + 0.15, pnets[0]), (p_right - 0.15, pnets[1])):
            if net == "vdd":
                continue
            if net in BAR_NETS:
                bars.setdefault(net, []).append((x, p_top))
            else:
                kit.rect(top, "Metal1", x - 0.08, LOGIC_PIN, x + 0.08, LOGIC_P + 0.1)
                pins.append((x, net))
        for x, net in ((n_left + 0.15, nnets[0]), (n_right - 0.15, nnets[1])):
            if net == "vss":
                kit.rect(top, "Metal1", x - 0.08, N_TOP - nw + 0.1, x + 0.08, vss_rail)
            else:
                kit.rect(top, "Metal1", x - 0.08, N_TOP - 0.1, x + 0.08, LOGIC_PIN)
                pins.append((x, net))
        cursor = max(p_right, n_right) + LOGIC_GAP
    right = cursor - LOGIC_GAP

    # vdd columns up to the rail over the tallest pMOS
    p_high = LOGIC_P + max(spec["p"][0] for spec in LOGIC)
    rail = p_high + RAIL_OFFSET
    for spec, p_left, p_right, _, _ in placed:
        p_top = LOGIC_P + spec["p"][0]
        for x, net in ((p_left + 0.15, spec["p"][2][0]), (p_right - 0.15, spec["p"][2][1])):
            if net == "vdd":
                kit.rect(top, "Metal1", x - 0.08, p_top - 0.1, x + 0.08, rail)

    # Metal1 bars above the series pMOS
    for net, ends in bars.items():
        y = max(p_top for _, p_top in ends) + 0.25
        xs = [x for x, _ in ends]
        for x, p_top in ends:
            kit.rect(top, "Metal1", x - 0.08, p_top - 0.1, x + 0.08, y + 0.1)
        kit.rect(top, "Metal1", min(xs) - 0.08, y - 0.1, max(xs) + 0.08, y + 0.1)

    # pins: a run of one net with no other pin between is joined on Metal1, any other net on a track
    pins = sorted(set(pins))
    order = [net for _, net in pins]
    for net in dict.fromkeys(order):
        where = [index for index, other in enumerate(order) if other == net]
        xs = [pins[index][0] for index in where]
        if net not in TRACKED and where == list(range(where[0], where[-1] + 1)):
            kit.rect(top, "Metal1", min(xs), LOGIC_PIN - 0.1, max(xs), LOGIC_PIN + 0.1)
            continue
        for x in xs:
            kit.rect(top, "Metal1", x - 0.105, LOGIC_PIN - 0.145, x + 0.105, LOGIC_PIN + 0.145)
            kit.via(top, "Via1", x, LOGIC_PIN)
            start = LOGIC_PIN + (0.145 if TRACK_Y[net] < LOGIC_PIN else -0.145)
            wiring.strap("Metal2", x, start, net)
    for (x1, _), (x2, _) in zip(pins, pins[1:]):
        if x2 - x1 < 0.41:
            raise ValueError(f"logic pins at {x1} and {x2} are too close")

    # pMOS implant and well
    p_lefts = [p_left for _, p_left, _, _, _ in placed]
    p_rights = [p_right for _, _, p_right, _, _ in placed]
    kit.rect(top, "pSD", min(p_lefts) - 0.3, LOGIC_P - 0.3, max(p_rights) + 0.3, p_high + 0.3)
    return right, rail


def taps(top, y, kind, x1, x2):
    """Tap strip under a rail: p+ to the substrate or n+ in the well."""
    kit.rect(top, "Metal1", x1, y - RAIL_HEIGHT / 2, x2, y + RAIL_HEIGHT / 2)
    kit.rect(top, "Activ", x1 + 0.1, y - TAP_HEIGHT / 2, x2 - 0.1, y + TAP_HEIGHT / 2)
    if kind == "ptap":
        kit.rect(top, "pSD", x1 + 0.07, y - TAP_HEIGHT / 2 - 0.03, x2 - 0.07, y + TAP_HEIGHT / 2 + 0.03)
    count = int((x2 - x1 - 0.4) / 0.5)
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        x = start + index * 0.5
        kit.rect(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw(layout):
    top = layout.create_cell("out_switch")
    wiring = Wiring(top)

    # switch row
    prow = Row(top, wiring)
    prow.draw(P_ROW, P_BASE)
    left = prow.left - 1.0
    switch_right = prow.right + 1.0

    # vcmo shield tracks joined left of the devices
    link_x = left + 0.4
    shields = sorted(SHIELDS, key=TRACK_Y.get)
    for track in shields:
        kit.via(top, "Via3", link_x, TRACK_Y[track])
        wiring.straps.setdefault(track, []).append(link_x)
    kit.rect(top, "Metal4", link_x - STRAP_WIDTH / 2, TRACK_Y[shields[0]] - 0.145,
             link_x + STRAP_WIDTH / 2, TRACK_Y[shields[-1]] + 0.145)

    # logic, with its vdd rail tied up to the switch row's
    logic_left = switch_right + SECTION_GAP
    logic_right, logic_rail = draw_logic(top, wiring, logic_left, VSS_RAIL)
    right = logic_right + 1.0
    kit.rect(top, "Metal1", switch_right - 0.25, logic_rail, switch_right + 0.25, prow.outer)

    # delay capacitor, its top plate up from the end of the slow track
    island_x = right + 0.6
    island_y = TRACK_Y["slow"]
    cap_x = island_x + 1.3
    cap_y = island_y - 2.0
    kit.place(top, kit.pcell(layout, "cmim", w="4.05u", l="4.05u"), cap_x, cap_y)
    kit.via_stack(top, island_x, island_y, "Metal3", "TopMetal1")
    kit.rect(top, "TopMetal1", island_x - 0.82, island_y - 0.82, cap_x + 1.2, island_y + 0.82)
    wiring.straps["slow"].append(island_x)

    # bottom plate down to the vss rail
    plate_x = cap_x + 2.0
    kit.rect(top, "Metal5", plate_x - 0.3, VSS_RAIL - 0.25, plate_x + 0.3, cap_y - 0.5)
    kit.via_stack(top, plate_x, VSS_RAIL, "Metal1", "Metal5")

    # taps, wells and implants
    taps(top, VSS_RAIL, "ptap", left, cap_x + 4.05)
    taps(top, prow.outer, "ntap", left, switch_right + 0.25)
    kit.rect(top, "Metal1", switch_right - 0.25, logic_rail - RAIL_HEIGHT / 2, logic_left, logic_rail + RAIL_HEIGHT / 2)
    taps(top, logic_rail, "ntap", logic_left - 0.4, right)
    kit.rect(top, "NWell", left - 0.4, P_BASE - 0.5, switch_right + 0.65, prow.outer + RAIL_HEIGHT / 2 + 0.4)
    kit.rect(top, "NWell", switch_right + 0.65, LOGIC_P - 0.31, right + 0.4, P_BASE + 0.3)
    p_high = prow.outer - RAIL_OFFSET
    kit.rect(top, "pSD", prow.left - PAD_ROOM, P_BASE - 0.5, prow.right + PAD_ROOM, p_high + 0.5)

    # shields run the full length of sarp and sarn
    reach = max(wiring.straps["sarp"] + wiring.straps["sarn"])
    for track in SHIELDS:
        wiring.straps[track].append(reach)

    wiring.tracks()
    kit.label(top, "Metal1", left + 0.3, prow.outer, "vdd")
    kit.label(top, "Metal1", left + 0.3, VSS_RAIL, "vss")
    return top

"""Zero-crossing detector layout: rows of the kit's PCells, facing in pairs across shared routing channels."""

import kit

# MOS PCell geometry
CONTACT_WIDTH = 0.30
CONTACT_PITCH = 0.38    # contact column plus its two gate gaps
ROW_GAP = 0.40

# routing
TRACK_WIDTH = 0.20
TRACK_PITCH = 0.56
LINE_WIDTH = 0.20
LINE_PITCH = 0.60
STUB_WIDTH = 0.20
STUB_CLEAR = 0.41       # closest centres of two Metal2 stubs or two vias
CUT = 0.19
ENDCAP = 0.05

# row sections, in um from the gate-side edge of the Activ
GATE_BAR = (-0.58, -0.18)
GATE_CONTACT = -0.40
TAP_GAP = 0.50
TAP_HEIGHT = 0.30

# channel margins from the row edge on each side, and the smallest channel
MARGIN = {"drain": 0.30, "gate": 0.50}
SMALLEST_CHANNEL = 1.2

DEVICE_LEFT = 2.0
TAP_VIA_X = 1.0

# The nets whose load sets the detector delay, and the two inputs, get free tracks on both sides.
QUIET = {"preamp", "sense", "xp", "xn"}


class Unit:
    """One PCell instance whose fingers all belong to one device, or a dummy."""

    def __init__(self, kind, finger, length, fingers, drain, gate, source, flip=False):
        self.kind = kind
        self.finger = finger
        self.length = length
        self.fingers = fingers
        self.drain = drain
        self.gate = gate
        self.source = source
        self.flip = flip
        self.x = 0.0

    @property
    def pitch(self):
        return self.length + CONTACT_PITCH

    @property
    def width(self):
        return self.fingers * self.pitch + CONTACT_WIDTH

    @property
    def diode(self):
        return self.gate == self.drain

    def _at(self, offset):
        return self.x + (self.width - offset if self.flip else offset)

    def diffusions(self):
        """(x, net) of every source and drain contact column."""
        return [(self._at(0.15 + k * self.pitch), self.drain if k % 2 else self.source)
                for k in range(self.fingers + 1)]

    def gates(self):
        return [self._at(0.34 + self.length / 2 + k * self.pitch) for k in range(self.fingers)]

    def gate_contact(self):
        """A diode's gate contact sits under its first drain column and joins it in Metal1."""
        if self.diode:
            return next(x for x, net in self.diffusions() if net == self.drain)
        return self.gates()[0]


def mos(kind, finger, length, fingers, drain, gate, source, flip=False):
    return Unit(kind, finger, length, fingers, drain, gate, source, flip)


def dummy(kind, finger, length, fingers=1):
    rail = "vdd" if kind == "pmos" else "vss"
    return Unit(kind, finger, length, fingers, rail, rail, rail)


def small(kind, drain, gate, source, width=None, fingers=1):
    width = width or (1.0 if kind == "pmos" else 0.5)
    return Unit(kind, width / fingers, 0.13, fingers, drain, gate, source)


def row(kind, units, flip=False):
    x = DEVICE_LEFT
    for unit in units:
        unit.x = x
        x += unit.width + ROW_GAP
    return {"kind": kind, "units": units, "flip": flip}


# tail array, the gate hold switches and the input pair

def tail_rows():
    tail = [mos("nmos", 2.0, 1.0, 12, "tail", "tail_gate", "vss") for _ in range(4)]
    hold = [
        small("nmos", "tail_gate", "hold_on", "vbn"),
        small("nmos", "hold_off", "hold_on", "vss"),
        small("nmos", "hold_on", "ph_t", "vss"),
    ]
    return [row("nmos", tail[:2] + hold), row("nmos", tail[2:], flip=True)]


def pair_row():
    pattern = "ABBAABBAABBA"
    units = [dummy("nmos", 2.5, 1.0)]
    for index, side in enumerate(pattern):
        flip = index >= len(pattern) // 2
        if side == "A":
            units.append(mos("nmos", 2.5, 1.0, 1, "mirror", "xn", "source", flip))
        else:
            units.append(mos("nmos", 2.5, 1.0, 1, "preamp", "xp", "source", flip))
    units.append(dummy("nmos", 2.5, 1.0))
    units.append(small("nmos", "source", "enable", "tail", width=4.0, fingers=2))
    return row("nmos", units)


# mirror loads, centre, banks and half steps as one PMOS array

MIRROR_DEVICES = [
    # name, fingers, finger width, length, drain, gate, source
    ("load_a", 37, 0.30, 1.0, "mirror", "mirror", "vdd"),
    ("centre", 10, 0.49, 1.0, "mirror", "mirror", "vdd"),
    ("load_b", 34, 0.30, 1.0, "preamp", "mirror", "vdd"),
    ("diode_b", 3, 0.30, 1.0, "preamp", "preamp", "vdd"),
    ("bank_a3", 8, 0.40, 1.0, "mirror", "mirror", "bank_a3"),
    ("bank_a2", 4, 0.40, 1.0, "mirror", "mirror", "bank_a2"),
    ("bank_a1", 2, 0.40, 1.0, "mirror", "mirror", "bank_a1"),
    ("bank_a0", 1, 0.40, 1.0, "mirror", "mirror", "bank_a0"),
    ("half_a", 1, 0.40, 2.6, "mirror", "mirror", "bank_ah"),
    ("bank_b3", 8, 0.30, 1.3, "preamp", "mirror", "bank_b3"),
    ("bank_b2", 4, 0.30, 1.3, "preamp", "mirror", "bank_b2"),
    ("bank_b1", 2, 0.30, 1.3, "preamp", "mirror", "bank_b1"),
    ("bank_b0", 1, 0.30, 1.3, "preamp", "mirror", "bank_b0"),
    ("half_b", 1, 0.30, 2.6, "preamp", "mirror", "bank_bh"),
]

# Odd units of the two sides share a twin slot pair, so each side's LSB sits opposite the other's.
SINGLE_TWINS = [("bank_a0", "bank_b0"), ("half_a", "half_b"), ("bank_a1", "bank_b1"),
                ("load_a", "diode_b"), ("centre", "load_b"), ("diode_b", None)]

MIRROR_ROWS = 6
MIRROR_COLUMNS = 11

# Facing rows are offset by SLOT_SHIFT so that their contact columns interleave and
# both rows can land on the same tracks. A slot holds two of bank b's 1.3u fingers.
SLOT = 3.90
SLOT_SHIFT = 0.42


def mirror_rows(extra):
    devices = {entry[0]: entry for entry in MIRROR_DEVICES}

    def unit(name, fingers, flip=False):
        _, _, finger, length, drain, gate, source = devices[name]
        return Unit("pmos", finger, length, fingers, drain, gate, source, flip)

    # two-finger units in twin pairs, and the leftovers
    pairs = {}
    singles = {name: [] for name in devices}
    for name, count, *_ in MIRROR_DEVICES:
        doubles = count // 2
        pairs[name] = doubles // 2
        if doubles % 2:
            singles[name].append(2)
        if count % 2:
            singles[name].append(1)

    # center-out twin slots; a twin is the point reflection through the array centre
    rows, columns = MIRROR_ROWS, MIRROR_COLUMNS
    slots = [(r, c) for r in range(rows) for c in range(columns)
             if (r, c) < (rows - 1 - r, columns - 1 - c)]
    slots.sort(key=lambda s: ((3 * (s[0] - (rows - 1) / 2)) ** 2 + (s[1] - (columns - 1) / 2) ** 2, s))

    twins = []
    for first, second in SINGLE_TWINS:
        twins.append((first, singles[first].pop(0), second, singles[second].pop(0) if second else None))

    # spread the pairs of each device over the array in proportion to their count
    total = sum(pairs.values())
    placed = {name: 0 for name in pairs}
    for step in range(total):
        name = max(pairs, key=lambda n: (pairs[n] * (step + 1) / total - placed[n], pairs[n]))
        placed[name] += 1
        twins.append((name, 2, name, 2))

    grid = [[None] * columns for _ in range(rows)]
    for (r, c), (first, first_fingers, second, second_fingers) in zip(slots, twins):
        grid[r][c] = unit(first, first_fingers)
        if second:
            grid[rows - 1 - r][columns - 1 - c] = unit(second, second_fingers, flip=True)

    # Rows alternate in orientation from the bottom one, which faces the pair row.
    result = []
    for r in range(rows):
        flip = r % 2 == 0
        shift = SLOT_SHIFT if flip else 0.0
        units = [dummy("pmos", 0.30, 1.0, 2)] + [grid[r][c] or dummy("pmos", 0.30, 1.0, 2)
                                                  for c in range(columns)] + [dummy("pmos", 0.30, 1.0, 2)]
        end = None
        for index, item in enumerate(units):
            start = DEVICE_LEFT + index * SLOT + 0.12 + shift
            if shift and item.length > 1.0 and item.fingers == 1:
                # long single: its outer column on the shifted grid, clear of a long neighbour
                start += 2 * (1.0 + CONTACT_PITCH) + CONTACT_WIDTH - item.width
                start = max(start, end + ROW_GAP)
            item.x = round(start, 3)
            end = item.x + item.width
        x = DEVICE_LEFT + len(units) * SLOT + ROW_GAP
        for item in extra.get(r, []):
            item.x = x
            x += item.width + ROW_GAP
        result.append({"kind": "pmos", "units": units + extra.get(r, []), "flip": flip})
    return result


# threshold stage with the PMOS and nMOS logic, facing each other

SELECTS = [(f"select_{side}{bit}", f"off_{side}{bit}" if bit != "h" else f"half_{side}")
           for side in "ab" for bit in "3210h"]


def abba(kind, w, l, a_nets, b_nets, source):
    """Two devices of two fingers each, drawn A B B A between dummies."""
    row = [dummy(kind, w, l)]
    for index, side in enumerate("ABBA"):
        drain, gate = a_nets if side == "A" else b_nets
        row.append(mos(kind, w, l, 1, drain, gate, source, index >= 2))
    return row + [dummy(kind, w, l)]


def stage_rows():
    pmos = abba("pmos", 1.0, 0.5, ("sense", "preamp"), ("refd", "mirror"), "vdd")

    # nMOS mirror, two fingers each
    nmos = abba("nmos", 1.0, 2.0, ("refd", "refd"), ("sense", "refd"), "vss")
    pmos += [
        small("pmos", "latch_b", "ph_pb", "vdd"),
        small("pmos", "latch_b", "detect", "lat_top1", 1.5),
        small("pmos", "lat_top1", "force", "lat_top2", 1.5),
        small("pmos", "lat_top2", "latch", "vdd", 1.5),
        small("pmos", "latch", "latch_b", "vdd"),
        small("pmos", "trip", "latch_b", "vdd", 2.0, 2),
        small("pmos", "tripb", "latch", "vdd", 2.0, 2),
        small("pmos", "ph_pb", "ph_p", "vdd"),
        small("pmos", "armed_b", "ph_pb", "vdd"),
        small("pmos", "armed_b", "ph_t", "arm_top"),
        small("pmos", "arm_top", "armed", "vdd"),
        small("pmos", "armed", "armed_b", "vdd"),
        small("pmos", "force_mid", "armed_b", "vdd"),
        small("pmos", "force", "ph_t", "force_mid"),
        small("pmos", "idle_mid", "ph_p", "vdd"),
        small("pmos", "idle", "ph_t", "idle_mid"),
        small("pmos", "enable_mid", "idle", "vdd"),
        small("pmos", "enable", "latch", "enable_mid"),
        small("pmos", "hold_on", "ph_t", "vdd"),
        small("pmos", "hold_off", "hold_on", "vdd"),
        small("pmos", "tail_gate", "hold_off", "vbn"),
    ]
    nmos += [
        small("nmos", "detect_b", "sense", "vss"),
        small("nmos", "detect", "detect_b", "vss"),
        small("nmos", "latch_b", "ph_pb", "lat_mid"),
        small("nmos", "lat_mid", "detect", "vss"),
        small("nmos", "lat_mid", "force", "vss"),
        small("nmos", "lat_mid", "latch", "vss"),
        small("nmos", "latch", "latch_b", "vss"),
        small("nmos", "trip", "latch_b", "vss", 1.0),
        small("nmos", "tripb", "latch", "vss", 1.0),
        small("nmos", "ph_pb", "ph_p", "vss"),
        small("nmos", "armed_b", "ph_pb", "arm_mid"),
        small("nmos", "arm_mid", "ph_t", "vss"),
        small("nmos", "arm_mid", "armed", "vss"),
        small("nmos", "armed", "armed_b", "vss"),
        small("nmos", "force", "armed_b", "vss"),
        small("nmos", "force", "ph_t", "vss"),
        small("nmos", "idle", "ph_p", "vss"),
        small("nmos", "idle", "ph_t", "vss"),
        small("nmos", "enable", "idle", "vss"),
        small("nmos", "enable", "latch", "vss"),
    ]
    pmos += [small("pmos", out, code, "vdd") for out, code in SELECTS]
    nmos += [small("nmos", out, code, "vss") for out, code in SELECTS]
    return [row("pmos", pmos), row("nmos", nmos, flip=True)]


def switch_row(inverter_x):
    """The sense inverter's PMOS sits here, over its nMOS, so that sense stays between two rows."""
    units = [small("pmos", "detect_b", "sense", "vdd"), small("pmos", "detect", "detect_b", "vdd")]
    for side in "ab":
        for bit, width, fingers in (("3", 4.0, 4), ("2", 2.0, 2), ("1", 1.0, 1), ("0", 0.5, 1), ("h", 0.5, 1)):
            units.append(small("pmos", f"bank_{side}{bit}", f"select_{side}{bit}", "vdd", width, fingers))
    result = row("pmos", units)
    for unit in units:
        unit.x += inverter_x - DEVICE_LEFT
    return result


def floorplan():
    park = [
        small("pmos", "source", "enable", "vdd"),
        small("pmos", "mirror", "enable", "vdd", 0.5),
        small("pmos", "preamp", "enable", "vdd", 0.5),
    ]
    stage = stage_rows()
    inverter = next(unit for unit in stage[1]["units"] if unit.gate == "sense")
    rows = tail_rows() + [pair_row()] + mirror_rows({0: park}) + stage + [switch_row(inverter.x)]
    for item in rows:
        item["right"] = max(unit.x + unit.width for unit in item["units"])
        item["tallest"] = max(unit.finger for unit in item["units"])
    return rows


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


# channels

class Channel:
    """The routing space between two rows; stubs come up from the row below and down from the row above."""

    def __init__(self, index):
        self.index = index
        self.stubs = []         # (x, net, side, unit), side 'below' or 'above', no unit for a tap
        self.keys = {}          # (net, side) -> entry, (net, None) where both sides share a track
        self.edges = set()
        self.spans = {}
        self.tracks = {}
        self.count = 0
        self.y0 = 0.0

    def track_y(self, entry):
        return self.y0 + (self.tracks[entry] + 0.5) * TRACK_PITCH


def collect(plan):
    channels = [Channel(index) for index in range(len(plan) + 1)]
    for number, item in enumerate(plan):
        flip = item["flip"]
        drain_side = channels[number] if flip else channels[number + 1]
        gate_side = channels[number + 1] if flip else channels[number]
        item["drain_channel"], item["gate_channel"] = drain_side, gate_side
        towards_drain = "above" if flip else "below"
        towards_gate = "below" if flip else "above"
        for unit in item["units"]:
            for x, net in unit.diffusions():
                drain_side.stubs.append((x, net, towards_drain, unit))
            if not unit.diode:
                gate_side.stubs.append((unit.gate_contact(), unit.gate, towards_gate, unit))
        rail = "vdd" if item["kind"] == "pmos" else "vss"
        for x in (TAP_VIA_X, item["right"] + 0.9):
            drain_side.stubs.append((x, rail, towards_drain, None))
    return channels


def constraints(channel):
    """Entry pairs (lower, upper) forced by stubs from the two sides that would meet."""
    below = [(x, channel.keys[(net, side)]) for x, net, side, _ in channel.stubs if side == "below"]
    above = [(x, channel.keys[(net, side)]) for x, net, side, _ in channel.stubs if side == "above"]
    edges = set()
    for x_low, low in below:
        for x_high, high in above:
            if low != high and abs(x_low - x_high) < STUB_CLEAR - 1e-6:
                edges.add((low, high))
    return edges


def find_cycle(nodes, edges):
    after = {node: [] for node in nodes}
    for low, high in edges:
        after[low].append(high)
    state = {}
    path = []

    def visit(node):
        state[node] = 1
        path.append(node)
        for following in after[node]:
            if state.get(following) == 1:
                return path[path.index(following):]
            if following not in state:
                found = visit(following)
                if found:
                    return found
        state[node] = 2
        path.pop()
        return None

    for node in nodes:
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def resolve(channel):
    """Share one track per net where the stubs allow it; split a net where they form a cycle.

    A quiet net with only a few stubs on one side is split as well, so that the many
    stubs on the other side land on a track next to their own row.
    """
    split = set()
    for net in QUIET:
        counts = [sum(1 for _, n, side, _ in channel.stubs if n == net and side == which)
                  for which in ("below", "above")]
        if 0 < min(counts) <= 3:
            split.add(net)
    while True:
        channel.keys = {(net, side): (net, side if net in split else None) for _, net, side, _ in channel.stubs}
        edges = constraints(channel)
        cycle = find_cycle(sorted(set(channel.keys.values()), key=str), edges)
        if not cycle:
            channel.edges = edges
            return
        nets = [entry[0] for entry in cycle]
        loud = [net for net in nets if net not in QUIET]
        split.add((loud or nets)[0])


def choose_lines(channels, fixed):
    """One vertical Metal4 line for each net with more than one entry, clear of the others.

    A quiet net's line keeps a free pitch on both sides, as its tracks do.
    """
    reach = {}
    for channel in channels:
        for entry in set(channel.keys.values()):
            net = entry[0]
            low, high, count, xs = reach.get(net, (channel.index, channel.index, 0, []))
            xs = xs + [x for x, n, _, _ in channel.stubs if n == net]
            reach[net] = (min(low, channel.index), max(high, channel.index), count + 1, xs)
    lines = dict(fixed)
    taken = [(x, -1, len(channels) + 1, net) for net, x in fixed.items()]
    order = sorted((net for net in reach if net not in fixed and reach[net][2] > 1),
                   key=lambda n: (reach[n][0] - reach[n][1], n))
    for net in order:
        low, high, _, xs = reach[net]
        xs = sorted(xs)
        target = round(xs[len(xs) // 2] / LINE_PITCH) * LINE_PITCH + LINE_PITCH / 2
        for step in range(400):
            x = target + LINE_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
            if x < DEVICE_LEFT:
                continue
            if all(abs(x - other) >= LINE_PITCH * (2 if net in QUIET or other_net in QUIET else 1) - 1e-6
                   or high < other_low or low > other_high
                   for other, other_low, other_high, other_net in taken):
                break
        else:
            raise ValueError(f"no room for the Metal4 line of {net}")
        lines[net] = snap(x)
        taken.append((x, low, high, net))
    return lines


def assign_tracks(channel, lines):
    """Left-edge assignment under the stub constraints, with free neighbours for quiet nets."""
    spans = {}
    for x, net, side, _ in channel.stubs:
        entry = channel.keys[(net, side)]
        low, high = spans.get(entry, (x, x))
        spans[entry] = (min(low, x), max(high, x))
    for entry, (low, high) in spans.items():
        if entry[0] in lines:
            low, high = min(low, lines[entry[0]]), max(high, lines[entry[0]])
        low, high = low - 0.2, high + 0.2
        if high - low < 0.8:
            middle = (low + high) / 2
            low, high = middle - 0.4, middle + 0.4
        spans[entry] = (snap(low), snap(high))
    channel.spans = spans

    below = {entry: set() for entry in spans}
    for low, high in channel.edges:
        below[high].add(low)

    def overlaps(a, b, margin):
        return spans[a][0] < spans[b][1] + margin and spans[b][0] < spans[a][1] + margin

    # quiet entries reached from above go on the top tracks
    order = sorted(spans, key=lambda e: (e[0] not in QUIET, spans[e][0], str(e)))
    last = [entry for entry in order if entry[0] in QUIET and entry[1] == "above"]
    tracks = []
    for group in ([entry for entry in order if entry not in last], last):
        remaining = group
        while remaining:
            here = []
            previous = tracks[-1] if tracks else []
            for entry in remaining:
                if any(low not in channel.tracks for low in below[entry]):
                    continue
                if any(overlaps(entry, other, 0.35) for other in here):
                    continue
                quiet = entry[0] in QUIET
                if any(overlaps(entry, other, 0.35) and (quiet or other[0] in QUIET) for other in previous):
                    continue
                here.append(entry)
            for entry in here:
                channel.tracks[entry] = len(tracks)
            tracks.append(here)
            remaining = [entry for entry in remaining if entry not in channel.tracks]
    channel.count = len(tracks)


def shield_inputs(channel, lines):
    """A vss track between xp and xn where they share a channel, run out to the vss line.

    xp locks at 230 ns while xn still holds the previous conversion until its own reset
    at 250 ns, so any xp-xn coupling carries the last result into the next one.
    """
    inputs = [entry for entry in channel.tracks if entry[0] in ("xp", "xn")]
    if len(inputs) < 2:
        return
    low, high = sorted(channel.tracks[entry] for entry in inputs)[:2]
    start = snap(min(channel.spans[entry][0] for entry in inputs) - 0.5)
    end = snap(lines["vss"] + 0.2)
    for track in range(low + 1, high):
        busy = any(channel.tracks[other] == track and channel.spans[other][0] < end + 0.35
                   and start < channel.spans[other][1] + 0.35 for other in channel.tracks)
        if not busy:
            entry = ("vss", "shield")
            channel.keys[entry] = entry
            channel.tracks[entry] = track
            channel.spans[entry] = (start, end)
            return
    raise ValueError(f"no free track between xp and xn in channel {channel.index}")


# drawing

def cut(top, layer, x, y):
    kit.rect(top, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def place_unit(top, layout, unit, anchor, flip, cache):
    key = (unit.kind, unit.finger, unit.length, unit.fingers)
    if key not in cache:
        cache[key] = kit.pcell(layout, unit.kind, w=f"{round(unit.finger * unit.fingers, 3):g}u",
                               l=f"{unit.length:g}u", ng=str(unit.fingers))
    if unit.flip:
        kit.place(top, cache[key], unit.x + unit.width, anchor, rot=180, mirror=not flip)
    else:
        kit.place(top, cache[key], unit.x, anchor, rot=0, mirror=flip)


def draw_unit(top, layout, unit, anchor, sign, cache):
    place_unit(top, layout, unit, anchor, sign < 0, cache)

    def span(u1, u2):
        return sorted((anchor + sign * u1, anchor + sign * u2))

    # gate bar and contact on the gate side of the Activ
    gates = unit.gates()
    contact_x = unit.gate_contact()
    half = max(unit.length, 0.30) / 2
    low = min(min(gates) - half, contact_x - 0.15)
    high = max(max(gates) + half, contact_x + 0.15)
    y1, y2 = span(*GATE_BAR)
    kit.rect(top, "GatPoly", low, y1, high, y2)
    contact = anchor + sign * GATE_CONTACT
    kit.rect(top, "Cont", contact_x - 0.08, contact - 0.08, contact_x + 0.08, contact + 0.08)
    kit.rect(top, "Metal1", contact_x - 0.155, contact - 0.155, contact_x + 0.155, contact + 0.155)
    if unit.diode:
        y1, y2 = span(GATE_CONTACT, 0.1)
        kit.rect(top, "Metal1", contact_x - 0.08, y1, contact_x + 0.08, y2)
    else:
        cut(top, "Via1", contact_x, contact)

    # source and drain pads at the far end of each contact column
    for x, _ in unit.diffusions():
        y1, y2 = span(unit.finger - 0.2, unit.finger + 0.25)
        kit.rect(top, "Metal1", x - 0.105, y1, x + 0.105, y2)
        cut(top, "Via1", x, anchor + sign * (unit.finger + 0.025))


def draw_tap(top, kind, x1, x2, y):
    y2 = y + TAP_HEIGHT
    kit.rect(top, "Activ", x1, y, x2, y2)
    if kind == "nmos":
        kit.rect(top, "pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y2 + 0.03)
    kit.rect(top, "Metal1", x1, y, x2, y2)
    x = x1 + 0.07
    while x + 0.16 <= x2 - 0.07 + 1e-6:
        kit.rect(top, "Cont", x, y + 0.07, x + 0.16, y + 0.23)
        x += 0.36


def draw_stub(top, x, from_y, to_y):
    reach = CUT / 2 + ENDCAP
    low, high = sorted((from_y, to_y))
    kit.rect(top, "Metal2", x - STUB_WIDTH / 2, low - reach, x + STUB_WIDTH / 2, high + reach)


def stack(plan, channels):
    """Heights of rows and channels from the bottom up; returns the top."""

    def height(channel, lower, upper):
        inner = channel.count * TRACK_PITCH
        return max(MARGIN[lower] + inner + MARGIN[upper], SMALLEST_CHANNEL), MARGIN[lower]

    y = 0.0
    for number, item in enumerate(plan):
        lower = "gate" if number and plan[number - 1]["flip"] else "drain"
        upper = "drain" if item["flip"] else "gate"
        size, margin = height(channels[number], lower, upper)
        channels[number].y0 = y + margin
        y += size
        extent = item["tallest"] + TAP_GAP + TAP_HEIGHT
        item["bottom"] = y
        if item["flip"]:
            item["anchor"], item["sign"] = y + extent, -1
        else:
            item["anchor"], item["sign"] = y - GATE_BAR[0], 1
        y += extent - GATE_BAR[0]
        item["top"] = y
    size, margin = height(channels[-1], "gate" if plan[-1]["flip"] else "drain", "drain")
    channels[-1].y0 = y + margin
    return y + size


def draw_row(top, layout, number, item, cache):
    anchor, sign = item["anchor"], item["sign"]
    for unit in item["units"]:
        draw_unit(top, layout, unit, anchor, sign, cache)

    # tap strip beyond the pads; PMOS rows get one implant, because the PCells'
    # own pSD leaves notches between units
    tap = anchor + sign * (item["tallest"] + TAP_GAP)
    tap_bottom = tap if sign > 0 else tap - TAP_HEIGHT
    draw_tap(top, item["kind"], TAP_VIA_X - 0.3, item["right"] + 1.2, tap_bottom)
    if item["kind"] == "pmos":
        y1, y2 = sorted((anchor - sign * 0.30, anchor + sign * (item["tallest"] + 0.30)))
        kit.rect(top, "pSD", DEVICE_LEFT - 0.18, y1, item["right"] + 0.18, y2)

    # stubs to the channels on both sides
    for channel, kind in ((item["drain_channel"], "drain"), (item["gate_channel"], "gate")):
        ours = "below" if channel.index > number else "above"
        for x, net, side, unit in channel.stubs:
            if side != ours:
                continue
            if unit is None:
                start = tap_bottom + TAP_HEIGHT / 2
                cut(top, "Via1", x, start)
            elif kind == "drain":
                start = anchor + sign * (unit.finger + 0.025)
            else:
                start = anchor + sign * GATE_CONTACT
            draw_stub(top, x, start, channel.track_y(channel.keys[(net, side)]))


def draw_channel(top, channel, lines, extent):
    # Via2 where stubs land; close stubs of one net share a Metal2 bridge and one cut
    landing = {}
    for x, net, side, _ in channel.stubs:
        landing.setdefault(channel.keys[(net, side)], []).append(x)
    for entry, xs in landing.items():
        y = channel.track_y(entry)
        xs = sorted(set(round(x, 4) for x in xs))
        group = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - group[-1] < STUB_CLEAR - 1e-6:
                group.append(x)
                continue
            if len(group) > 1:
                kit.rect(top, "Metal2", group[0], y - CUT / 2 - ENDCAP, group[-1], y + CUT / 2 + ENDCAP)
            cut(top, "Via2", group[0], y)
            group = [x]

    # tracks, with a Via3 where the net's line crosses
    for entry in channel.tracks:
        low, high = channel.spans[entry]
        y = channel.track_y(entry)
        kit.rect(top, "Metal3", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        net = entry[0]
        if net in lines:
            cut(top, "Via3", lines[net], y)
            bottom, upper = extent.get(net, (y, y))
            extent[net] = (min(bottom, y), max(upper, y))


def draw_wells(top, plan):
    """NWell over each run of PMOS rows, with its edges in the middle of the channels."""
    runs = []
    for number, item in enumerate(plan):
        if item["kind"] != "pmos":
            continue
        if runs and runs[-1][1] == number - 1:
            runs[-1][1] = number
        else:
            runs.append([number, number])
    for first, final in runs:
        y1 = (plan[first - 1]["top"] + plan[first]["bottom"]) / 2 if first else plan[first]["bottom"] - 0.6
        y2 = (plan[final]["top"] + plan[final + 1]["bottom"]) / 2 if final + 1 < len(plan) else plan[final]["top"] + 0.6
        x2 = max(plan[number]["right"] for number in range(first, final + 1)) + 1.9
        kit.rect(top, "NWell", 0.2, snap(y1), x2, snap(y2))


def draw_capacitor(top, layout, fixed, extent):
    """Tail hold capacitor in the free corner right of the tail rows, bottom plate on vss."""
    capacitor = kit.pcell(layout, "cmim", w="10u", l="10u")
    cap_x, cap_y = fixed["vss"] + 1.0 - 10.6, 1.0
    kit.place(top, capacitor, cap_x, cap_y)
    middle = cap_y + 5.0
    for net, x in fixed.items():
        bottom, upper = min(extent[net][0], middle), max(extent[net][1], middle)
        kit.rect(top, "Metal4", x - LINE_WIDTH / 2, bottom - 0.19, x + LINE_WIDTH / 2, upper + 0.19)
    kit.via_stack(top, fixed["vss"], middle, "Metal4", "Metal5")
    kit.via_stack(top, fixed["tail_gate"], middle, "Metal4", "TopMetal1")
    kit.rect(top, "TopMetal1", cap_x + 9.0, middle - 0.82, fixed["tail_gate"] + 0.82, middle + 0.82)


PORTS = ["xp", "xn", "vbn", "ph_p", "ph_t", "off_a3", "off_a2", "off_a1", "off_a0",
         "off_b3", "off_b2", "off_b1", "off_b0", "half_a", "half_b", "trip", "tripb", "vdd", "vss"]


def draw(layout):
    top = layout.create_cell("zcd")
    plan = floorplan()
    channels = collect(plan)
    for channel in channels:
        resolve(channel)

    # the hold capacitor's two lines sit right of every row
    right = snap(max(item["right"] for item in plan) + 2.0)
    fixed = {"vss": right, "tail_gate": right + 2.0}
    lines = choose_lines(channels, fixed)
    for channel in channels:
        assign_tracks(channel, lines)
        shield_inputs(channel, lines)
    stack(plan, channels)

    cache = {}
    for number, item in enumerate(plan):
        draw_row(top, layout, number, item, cache)
    extent = {}
    for channel in channels:
        draw_channel(top, channel, lines, extent)
    for net, (bottom, upper) in extent.items():
        x = lines[net]
        kit.rect(top, "Metal4", x - LINE_WIDTH / 2, bottom - 0.15, x + LINE_WIDTH / 2, upper + 0.15)
    draw_wells(top, plan)
    draw_capacitor(top, layout, fixed, extent)

    # each port labelled on its first track
    for net in PORTS:
        channel = next(channel for channel in channels if any(entry[0] == net for entry in channel.tracks))
        entry = next(entry for entry in channel.tracks if entry[0] == net)
        low, high = channel.spans[entry]
        kit.label(top, "Metal3", snap((low + high) / 2), channel.track_y(entry), net)
    return top

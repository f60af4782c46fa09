"""5 V logic gates (inverter, NAND2, NOR2, AOI21, transmission gate, D flip-flop) and their tap check."""

from dataclasses import dataclass, field

import numpy as np
import klayout.db as db

from liroot.layout import guard
from liroot.layout.magic import Cell, Device, LayoutError, Rect, Sample, nm, subckt
from liroot.layout.units import INSTANCE_NAME, UnitError, read_layout

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
KIT_NAME = "sky130_fd_pr__{kind}"
LENGTH = 0.5
WN = 0.42        # single nfet
WN_STACK = 0.84  # nfet in a series pair
WP = 1.0


@dataclass(frozen=True)
class Fet:
    """One device: its instance name, the nets of its left strip, gate and right strip, and its width."""
    name: str
    left: str
    gate: str
    right: str
    w: float


@dataclass(frozen=True)
class Gate:
    ports: tuple
    columns: tuple   # (nfet, pfet) pairs, left to right
    tracks: tuple    # nets of the metal 3 tracks, bottom to top; a net may take two


def _inverter(suffix, a, y):
    return (Fet(f"MN{suffix}", "VSS", a, y, WN), Fet(f"MP{suffix}", "VDD", a, y, WP))


def _pass(suffix, a, y, n_gate, p_gate):
    return (Fet(f"MN{suffix}", a, n_gate, y, WN), Fet(f"MP{suffix}", a, p_gate, y, WP))


# The flip-flop's master is open while CLK is low (TG1) and holds through TG2 while it is high; the
# slave passes M2 through TG3 while CLK is high and holds through TG4. The clock tracks run CLKB,
# CLKI, CLKB from the bottom, because the TG columns need CLKB under CLKI in some and over it in others.
GATES = {
    "inv": Gate(("A", "Y", "VDD", "VSS"), (_inverter("", "A", "Y"),), ()),
    "nand2": Gate(("A", "B", "Y", "VDD", "VSS"),
                  ((Fet("MNB", "VSS", "B", "X", WN_STACK), Fet("MPB", "VDD", "B", "Y", WP)),
                   (Fet("MNA", "X", "A", "Y", WN_STACK), Fet("MPA", "VDD", "A", "Y", WP))),
                  ("X", "Y")),
    "nor2": Gate(("A", "B", "Y", "VDD", "VSS"),
                 ((Fet("MNA", "VSS", "A", "Y", WN), Fet("MPA", "VDD", "A", "X", WP)),
                  (Fet("MNB", "Y", "B", "VSS", WN), Fet("MPB", "X", "B", "Y", WP))),
                 ("Y", "X")),
    "aoi21": Gate(("A1", "A2", "B", "Y", "VDD", "VSS"),
                  ((Fet("MNB", "VSS", "B", "Y", WN), Fet("MPB", "P", "B", "Y", WP)),
                   (Fet("MNA1", "Y", "A1", "X", WN_STACK), Fet("MPA1", "P", "A1", "VDD", WP)),
                   (Fet("MNA2", "X", "A2", "VSS", WN_STACK), Fet("MPA2", "VDD", "A2", "P", WP))),
                  ("X", "Y", "P")),
    "tgate": Gate(("A", "Y", "EN", "ENB", "VDD", "VSS"), (_pass("", "A", "Y", "EN", "ENB"),), ("EN", "ENB")),
    "dff": Gate(("D", "CLK", "Q", "VDD", "VSS"),
                (_inverter("C1", "CLK", "CLKB"), _inverter("C2", "CLKB", "CLKI"),
                 _pass("T1", "D", "M1", "CLKB", "CLKI"), _inverter("I1", "M1", "M2"),
                 _inverter("I2", "M2", "M3"), _pass("T2", "M3", "M1", "CLKI", "CLKB"),
                 _pass("T3", "M2", "S1", "CLKI", "CLKB"), _inverter("I3", "S1", "Q"),
                 _inverter("I4", "Q", "S2"), _pass("T4", "S2", "S1", "CLKB", "CLKI")),
                ("CLKB", "CLKI", "CLKB", "M1", "M2", "M3", "S1", "Q", "S2")),
}
RAILS = {NFET: "VSS", PFET: "VDD"}


def netlist(kind):
    """Schematic lines of a gate, one instance a device (drain, gate, source, body)."""
    gate = _gate(kind)
    lines = []
    for pair in gate.columns:
        for fet, device in zip(pair, (NFET, PFET)):
            lines.append(f"X{fet.name} {fet.right} {fet.gate} {fet.left} {RAILS[device]} "
                         f"{KIT_NAME.format(kind=device)} w={fet.w:g} l={LENGTH:g}")
    return lines


def _gate(kind):
    if kind not in GATES:
        raise LayoutError(f"unknown gate {kind!r}; known: {', '.join(GATES)}")
    return GATES[kind]


# drawing, in nm
# pfet outlines abut, and the nfet outlines under them are 0.36 um apart
COLUMN_PITCH = 1440
PFET_SHIFT = -180    # lines the pfet's strips and gate contact up with the nfet's
VIA1 = 260
VIA1_LONG = 320      # metal 1 and 2 around via1, long on one pair of sides
VIA2 = 280
VIA2_LONG = 370      # metal 2 around via2, long in y
WIRE = 200           # metal 2 from a terminal to its track
WIRE_END = 200       # metal 2 beyond the last via, for the via2 surround
TRACK = 400          # metal 3
TRACK_PITCH = 700
TRACK_MIN = 1000     # shortest track, above metal 3's least area
FIRST_TRACK = 500    # from the top of the nfet outlines
TRACK_TO_PFET = 600  # from the top track to the pfet row
NWELL_CLEAR = 800    # from the nfet outlines to the n-tap ring's centre line
RING_TO_RING = 1600  # n-tap ring to the substrate ring around it, for the n-well to p-tap spacings
MARGIN = 200         # outline beyond the substrate ring's centre line


@dataclass
class Logic:
    """A drawn gate, in nm: outline, pins (port: (layer, Rect)), the two ring centre lines and the check's
    expectation."""
    outline: Rect
    pins: dict
    rings: dict
    expected: dict = field(default_factory=dict)


def _slots(columns):
    """Per column and slot (left strip, gate, right strip): the nfet's net and the pfet's."""
    return [[(getattr(n, side), getattr(p, side)) for side in ("left", "gate", "right")] for n, p in columns]


def plan_tracks(gate):
    """Track indices of each net, once the wires of every slot are known to reach them without overlap.

    An nfet's terminal takes the lowest track of its net and a pfet's the highest.
    """
    tracks = {}
    for index, net in enumerate(gate.tracks):
        tracks.setdefault(net, []).append(index)
    rails = set(RAILS.values())
    joined, uses = set(), {}
    for column in _slots(gate.columns):
        for n_net, p_net in column:
            if n_net == "VDD" or p_net == "VSS":
                raise LayoutError(f"an nfet on VDD or a pfet on VSS ({n_net}, {p_net})")
            if n_net == p_net:
                joined.add(n_net)
                uses[n_net] = uses.get(n_net, 0) + 1
                continue
            for net in {n_net, p_net} - rails:
                uses[net] = uses.get(net, 0) + 1
                if net not in tracks:
                    raise LayoutError(f"{net} needs a track")
            if not {n_net, p_net} & rails and min(tracks[n_net]) >= max(tracks[p_net]):
                raise LayoutError(f"an nfet on {n_net} under a pfet on {p_net} needs {n_net}'s track lower")
    for net, count in uses.items():
        if count > 1 and net not in tracks:
            raise LayoutError(f"{net} reaches {count} slots and needs a track")
    for net, indices in tracks.items():
        if net not in uses:
            raise LayoutError(f"track {net} reaches no terminal")
        if len(indices) > 1 and net not in joined:
            raise LayoutError(f"the tracks of {net} are joined only where a column has {net} on both devices")
    return tracks


def _box(cell, layer, cx, cy, width, height):
    cell.box(layer, Rect(cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2))


def _via1(cell, cx, cy, wide_m1=False):
    if wide_m1:
        _box(cell, "m1", cx, cy, VIA1_LONG, VIA1)
    else:
        _box(cell, "m1", cx, cy, VIA1, VIA1_LONG)
    _box(cell, "m2", cx, cy, VIA1, VIA1_LONG)
    _box(cell, "via1", cx, cy, VIA1, VIA1)


def _via2(cell, cx, cy):
    _box(cell, "m2", cx, cy, VIA2, VIA2_LONG)
    _box(cell, "via2", cx, cy, VIA2, VIA2)


def _snap(value):
    return 5 * round(value / 5)


def _place(cell, columns, dx, n_y, p_y, prefix):
    """Each column's nfet with its lower left at (x, n_y) and its pfet over it at p_y, in nm."""
    placed = []
    for c, (n, p) in enumerate(columns):
        x = dx + c * COLUMN_PITCH
        placed.append((cell.device(prefix + n.name, NFET, x / 1000, n_y / 1000, n.w, LENGTH),
                       cell.device(prefix + p.name, PFET, (x + PFET_SHIFT) / 1000, p_y / 1000, p.w, LENGTH)))
    return placed


def _wire_slots(cell, placed, columns, tracks, rails, sides):
    """Metal 2 from every terminal to its rail or track, with a via 2 wherever it taps a track.

    tracks maps a net to its tracks as (key, y), lowest first: an nfet's terminal takes the first and a
    pfet's the last, and a wire that joins an nfet and a pfet on one net taps them all. rails gives the
    y of the metal 1 that VSS and VDD terminals drop to, and sides the gate contacts (nfet's, pfet's)
    that face the channel. Returns the wires of each net and the x of the vias on each track key.
    """
    verticals, reach = {}, {}
    for (n_device, p_device), column in zip(placed, _slots(columns)):
        n_terminals = (n_device.sd(0), n_device.gate(0, sides[0]), n_device.sd(1))
        p_terminals = (p_device.sd(0), p_device.gate(0, sides[1]), p_device.sd(1))
        for side, ((n_net, p_net), n_rect, p_rect) in enumerate(zip(column, n_terminals, p_terminals)):
            x = _snap((n_rect.x0 + n_rect.x1) / 2)
            if x != _snap((p_rect.x0 + p_rect.x1) / 2):
                raise LayoutError(f"{n_device.name} and {p_device.name} do not line up")
            is_gate = side == 1
            n_y, p_y_via = n_rect.centre[1], p_rect.centre[1]
            _via1(cell, x, n_y, wide_m1=is_gate)
            _via1(cell, x, p_y_via, wide_m1=is_gate)
            runs = []
            if n_net == p_net:
                runs.append((n_net, n_y, p_y_via, tracks.get(n_net, [])))
            else:
                for net, y, chosen in ((n_net, n_y, 0), (p_net, p_y_via, -1)):
                    if net in rails:
                        runs.append((net, y, rails[net], []))
                        _via1(cell, x, rails[net])
                    else:
                        runs.append((net, y, tracks[net][chosen][1], [tracks[net][chosen]]))
            for net, y0, y1, taps in runs:
                ends = [y0, y1] + [track_y for _, track_y in taps]
                rect = Rect(x - WIRE // 2, min(ends) - WIRE_END, x + WIRE // 2, max(ends) + WIRE_END)
                cell.box("m2", rect)
                verticals.setdefault(net, []).append(rect)
                for key, track_y in taps:
                    _via2(cell, x, track_y)
                    reach.setdefault(key, []).append(x)
    return verticals, reach


def _span(xs, edge=None):
    """x extent of a metal 3 track over vias at xs, at least TRACK_MIN long, carried on to edge if given."""
    x0, x1 = min(xs) - TRACK // 2, max(xs) + TRACK // 2
    if x1 - x0 < TRACK_MIN:
        middle = (x0 + x1) // 2
        x0, x1 = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
    if edge is None:
        return (x0, x1)
    return (min(x0, edge), x1) if edge <= x0 else (x0, max(x1, edge))


def _layout(cell, kind, dx, dy, prefix):
    """Place and wire the gate with the nfet row's lower left corner at (dx, dy) nm."""
    gate = _gate(kind)
    tracks = plan_tracks(gate)

    # rows
    columns = len(gate.columns)
    n_height = max(nm(n.w) for n, _ in gate.columns) + 880
    p_height = max(nm(p.w) for _, p in gate.columns) + 1000
    n_top = dy + n_height
    track_y = [n_top + FIRST_TRACK + TRACK_PITCH * k for k in range(len(gate.tracks))]
    p_y = max(n_top + NWELL_CLEAR + guard.RING_GAP,
              (track_y[-1] if track_y else n_top) + TRACK_TO_PFET)
    placed = _place(cell, gate.columns, dx, dy, p_y, prefix)

    # rings: n-tap around the pfets, substrate around everything
    p_row = Rect(dx + PFET_SHIFT, p_y, dx + PFET_SHIFT + columns * COLUMN_PITCH, p_y + p_height)
    n_row = Rect(dx, dy, dx + (columns - 1) * COLUMN_PITCH + placed[-1][0].outline.width, n_top)
    n_ring = p_row.grow(guard.RING_GAP)
    outer = n_ring.grow(RING_TO_RING)
    p_ring = Rect(min(outer.x0, n_row.x0 - guard.RING_GAP), n_row.y0 - guard.RING_GAP,
                  max(outer.x1, n_row.x1 + guard.RING_GAP), outer.y1)

    # every terminal to its rail or track on metal 2
    by_net = {net: [(index, track_y[index]) for index in sorted(indices)] for net, indices in tracks.items()}
    verticals, reach = _wire_slots(cell, placed, gate.columns, by_net, {"VSS": p_ring.y0, "VDD": n_ring.y1},
                                   ("top", "bottom"))

    for index, (net, y) in enumerate(zip(gate.tracks, track_y)):
        if index not in reach:
            raise LayoutError(f"track {index} ({net}) reaches no terminal")
        x0, x1 = _span(reach[index])
        cell.box("m3", Rect(x0, y - TRACK // 2, x1, y + TRACK // 2))

    guard.nwell_ring(cell, n_ring, "VDD")
    guard.substrate_ring(cell, p_ring, "VSS")

    # pins: each signal on its first metal 2 wire, the rails on their rings' left sides
    pins = {net: ("m2", rects[0]) for net, rects in verticals.items() if net not in RAILS.values()}
    for net, ring in (("VDD", n_ring), ("VSS", p_ring)):
        pins[net] = ("m1", Rect(ring.x0 - guard.M1_HALF, ring.y0 + 400, ring.x0 + guard.M1_HALF, ring.y0 + 1400))
    missing = set(gate.ports) - set(pins)
    if missing:
        raise LayoutError(f"{kind}: no wire for the ports {', '.join(sorted(missing))}")
    counts = {NFET: columns, PFET: columns}
    return Logic(p_ring.grow(MARGIN), {port: pins[port] for port in gate.ports}, {"VDD": n_ring, "VSS": p_ring},
                 {"devices": counts})


def draw(cell, kind, x, y, prefix=""):
    """Draw gate kind with its rings into cell, the outline's lower left corner at (x, y) um.

    The pins are metal 2 wires of the gate's signals and metal 1 pieces of the rings (VDD on the n-tap
    ring, VSS on the substrate ring). Instance names are the gate's device names after prefix, so a
    cell with several gates of a kind gives each its own prefix.
    """
    _gate(kind)
    if not isinstance(prefix, str) or any(c.isspace() for c in prefix):
        raise LayoutError(f"bad instance name prefix {prefix!r}")
    taken = {prefix + fet.name for pair in GATES[kind].columns for fet in pair} & set(cell.devices)
    if taken:
        raise LayoutError(f"{cell.name} already holds {', '.join(sorted(taken))}; give the gate another prefix")
    # a dry run finds the outline, then the real one is shifted onto (x, y)
    trial = _layout(Cell("trial"), kind, 0, 0, prefix)
    return _layout(cell, kind, nm(x) - trial.outline.x0, nm(y) - trial.outline.y0, prefix)


# rows of gates in one n-well

RISER = 400         # metal 4 between the channels of two rows
M3_SPACE = 300
VIA3 = 320
PIN_LENGTH = 1000   # of a pin's metal 3 at the outline's right edge
RAIL_STACK = 280    # via stack from a ring up to metal 3


@dataclass
class Row:
    """Gates drawn in rows, in nm: outline, pins (net: [(layer, Rect)], one shape for each row a net is brought
    out of), the two ring centre lines and the check's expectation."""
    outline: Rect
    pins: dict
    rings: dict
    expected: dict = field(default_factory=dict)

    @property
    def area_um2(self):
        return self.outline.width * self.outline.height / 1e6


@dataclass(frozen=True)
class RowPlan:
    """What the drawing needs of the rows before any y is known; x in nm from the first column's left edge."""
    columns: tuple    # per row, the (nfet, pfet) columns with the block's nets and device names
    levels: tuple     # per row, net: its track's level in the row's channel, 0 nearest the nfets
    risers: dict      # net: x of the metal 4 that joins its tracks in two rows
    pins: tuple       # (net, row) of every pin
    right: int        # the outline's right edge
    left: int         # the outline's left edge
    side: str         # the edge where the pins end, "left" or "right"
    counts: dict      # gate name: devices of each kind


def _members(rows):
    """The rows' columns, each gate's nets and device names in the block's terms, and each gate's devices."""
    if not isinstance(rows, (list, tuple)) or not 1 <= len(rows) <= 2:
        raise LayoutError(f"gates share an n-well in one row or two, not {rows!r}")
    names, outside, inner, laid, counts = set(), set(), set(), [], {}
    for row in rows:
        if not isinstance(row, (list, tuple)) or not row:
            raise LayoutError(f"a row must list its gates as (kind, name, nets), not {row!r}")
        columns = []
        for member in row:
            if not isinstance(member, (list, tuple)) or len(member) != 3 or not isinstance(member[2], dict):
                raise LayoutError(f"a gate in a row is (kind, name, {{port: net}}), not {member!r}")
            kind, name, nets = member
            gate = _gate(kind)
            if len(set(gate.tracks)) != len(gate.tracks):
                raise LayoutError(f"{kind} takes two tracks for one net and cannot share a channel")
            if not isinstance(name, str) or not name.isalnum() or name in names:
                raise LayoutError(f"gate name {name!r} must be letters and digits and used once")
            names.add(name)
            signals = [port for port in gate.ports if port not in RAILS.values()]
            if set(nets) != set(signals):
                raise LayoutError(f"{name} ({kind}) must give a net for each of {', '.join(signals)}, "
                                  f"not {', '.join(sorted(nets))}")
            for port, net in nets.items():
                if (not isinstance(net, str) or not net or any(c.isspace() for c in net)
                        or net in RAILS.values()):
                    raise LayoutError(f"{name}: port {port} on {net!r}, which is no signal net")
            outside |= set(nets.values())
            inner |= {f"{name}_{net}" for pair in gate.columns for fet in pair
                      for net in (fet.left, fet.gate, fet.right) if net not in gate.ports}

            def rename(net, name=name, nets=nets):
                if net in RAILS.values():
                    return net
                return nets.get(net, f"{name}_{net}")
            for pair in gate.columns:
                columns.append(tuple(Fet(f"{name}_{fet.name}", rename(fet.left), rename(fet.gate), rename(fet.right),
                                         fet.w) for fet in pair))
            counts[name] = {NFET: len(gate.columns), PFET: len(gate.columns)}
        laid.append(tuple(columns))
    if inner & outside:
        raise LayoutError(f"nets {', '.join(sorted(inner & outside))} clash with a gate's own nets")
    return tuple(laid), counts


def _slot_x():
    """x of the three slots of a column, from its left edge."""
    probe = Device("probe", NFET, 0, 0, nm(WN), nm(LENGTH), 1)
    return tuple(_snap((rect.x0 + rect.x1) / 2) for rect in (probe.sd(0), probe.gate(0), probe.sd(1)))


def _pack(spans, below, row):
    """Level of each net's track: the lowest whose nets below it are all on lower levels, left edge first."""
    levels, done, level = {}, set(), 0
    while len(levels) < len(spans):
        ready = sorted((net for net in spans if net not in levels and below.get(net, set()) <= done),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            stuck = sorted(set(spans) - set(levels))
            raise LayoutError(f"row {row}: the tracks of {', '.join(stuck)} each need another's lower")
        end = None
        for net in ready:
            if end is None or spans[net][0] >= end + M3_SPACE:
                levels[net] = level
                end = spans[net][1]
        done |= {net for net, at in levels.items() if at == level}
        level += 1
    return levels


def plan_rows(rows, pins=(), side="right"):
    """Tracks, levels and risers of gates in rows; see draw_rows."""
    if side not in ("left", "right"):
        raise LayoutError(f"pins end at the left or the right edge, not {side!r}")
    columns, counts = _members(rows)
    slot_x = _slot_x()
    widest = max(len(row) for row in columns)
    right = PFET_SHIFT + widest * COLUMN_PITCH + guard.RING_GAP + RING_TO_RING + MARGIN
    left = min(PFET_SHIFT - guard.RING_GAP - RING_TO_RING, -guard.RING_GAP) - MARGIN
    edge = right if side == "right" else left

    # every wire of every net, and which net's track must lie under which
    taps, below, wires = [], [], {}
    for row in columns:
        here, under = {}, {}
        for c, column in enumerate(_slots(row)):
            for slot, (n_net, p_net) in enumerate(column):
                if n_net == "VDD" or p_net == "VSS":
                    raise LayoutError(f"an nfet on VDD or a pfet on VSS ({n_net}, {p_net})")
                x = c * COLUMN_PITCH + slot_x[slot]
                for net in {n_net, p_net} - set(RAILS.values()):
                    here.setdefault(net, []).append(x)
                    wires[net] = wires.get(net, 0) + 1
                if n_net != p_net and not {n_net, p_net} & set(RAILS.values()):
                    under.setdefault(p_net, set()).add(n_net)
        taps.append(here)
        below.append(under)

    if not isinstance(pins, (list, tuple)):
        raise LayoutError(f"pins are (net, row) pairs, not {pins!r}")
    pins = tuple(tuple(pin) if isinstance(pin, (list, tuple)) else (pin,) for pin in pins)
    for pin in pins:
        if len(pin) != 2 or pin[1] not in range(len(columns)) or pin[0] not in taps[pin[1]]:
            raise LayoutError(f"pin {pin!r} must name a net of the row it is brought out of")
    if len(set(pins)) != len(pins):
        raise LayoutError("a pin is listed twice")
    pinned = {net for net, _ in pins}
    for net, count in wires.items():
        if count < 2 and net not in pinned:
            raise LayoutError(f"{net} reaches one terminal and is no pin")

    # a metal 4 riser in the gap after a column joins a net's tracks in two rows, nearest the middle of its spans
    risers = {}
    if len(columns) == 2:
        gap = slot_x[2] + (COLUMN_PITCH + slot_x[0] - slot_x[2]) // 2
        free = [c * COLUMN_PITCH + gap for c in range(-1, widest)]
        joined = sorted(set(taps[0]) & set(taps[1]), key=lambda net: (min(taps[0][net] + taps[1][net]), net))
        for net in joined:
            middle = (max(min(taps[0][net]), min(taps[1][net])) + min(max(taps[0][net]), max(taps[1][net]))) // 2
            if not free:
                raise LayoutError(f"no room for the riser of {net}")
            risers[net] = min(free, key=lambda x: (abs(x - middle), x))
            free.remove(risers[net])

    levels = []
    for row, here in enumerate(taps):
        spans = {net: _span(xs + ([risers[net]] if net in risers else []),
                            edge if (net, row) in pins else None) for net, xs in here.items()}
        levels.append(_pack(spans, below[row], row))
    return RowPlan(columns, tuple(levels), risers, pins, right, left, side, counts)


def _draw_rows(cell, plan, dx, dy):
    columns = plan.columns
    two = len(columns) == 2
    widest = max(len(row) for row in columns)
    n_heights = [max(nm(n.w) for n, _ in row) + 880 for row in columns]
    p_height = max(nm(p.w) for row in columns for _, p in row) + 1000
    depth = [max(levels.values(), default=-1) + 1 for levels in plan.levels]

    # heights, bottom up: nfets, channel, pfets, and for a second row the same mirrored over an n-tap bar
    n_top = dy + n_heights[0]
    track_y = [[n_top + FIRST_TRACK + TRACK_PITCH * k for k in range(depth[0])]]
    p_y = [max(n_top + NWELL_CLEAR + guard.RING_GAP, (track_y[0][-1] if depth[0] else n_top) + TRACK_TO_PFET)]
    p_top = p_y[0] + p_height
    n_y = [dy]
    bar = None
    if two:
        bar = p_top + guard.RING_GAP
        p_y.append(bar + guard.RING_GAP)
        p_top = p_y[1] + p_height
        low = FIRST_TRACK + TRACK_PITCH * (depth[1] - 1) + TRACK_TO_PFET if depth[1] else 0
        n_y.append(p_top + max(NWELL_CLEAR + guard.RING_GAP, low))
        track_y.append([n_y[1] - FIRST_TRACK - TRACK_PITCH * k for k in range(depth[1])])

    placed = [_place(cell, row, dx, n_y[r], p_y[r], "") for r, row in enumerate(columns)]
    n_width = max((len(row) - 1) * COLUMN_PITCH + row_placed[-1][0].outline.width
                  for row, row_placed in zip(columns, placed))

    # one n-tap ring round every pfet, with a bar between two rows, and the substrate ring round all
    n_ring = Rect(dx + PFET_SHIFT, p_y[0], dx + PFET_SHIFT + widest * COLUMN_PITCH, p_top).grow(guard.RING_GAP)
    outer = n_ring.grow(RING_TO_RING)
    top = max(outer.y1, n_y[1] + n_heights[1] + guard.RING_GAP) if two else outer.y1
    p_ring = Rect(min(outer.x0, dx - guard.RING_GAP), dy - guard.RING_GAP,
                  max(outer.x1, dx + n_width + guard.RING_GAP), top)
    outline = p_ring.grow(MARGIN)
    if outline.x1 != dx + plan.right or outline.x0 != dx + plan.left:
        raise LayoutError("the nfet rows reach past the rings that the pins were planned to")
    edge = outline.x1 if plan.side == "right" else outline.x0

    # every terminal to its rail or track, then the tracks, the risers and the pins
    vdd_y = bar if two else n_ring.y1
    rails = [{"VSS": p_ring.y0, "VDD": vdd_y}, {"VSS": p_ring.y1, "VDD": vdd_y}]
    sides = [("top", "bottom"), ("bottom", "top")]
    pins = {}
    for r, row in enumerate(columns):
        level_y = {net: track_y[r][level] for net, level in plan.levels[r].items()}
        _, reach = _wire_slots(cell, placed[r], row, {net: [(net, y)] for net, y in level_y.items()},
                               rails[r], sides[r])
        for net, y in level_y.items():
            xs = reach[net] + ([dx + plan.risers[net]] if net in plan.risers else [])
            x0, x1 = _span(xs, edge if (net, r) in plan.pins else None)
            cell.box("m3", Rect(x0, y - TRACK // 2, x1, y + TRACK // 2))
    for net, x in plan.risers.items():
        ends = [track_y[r][plan.levels[r][net]] for r in range(2)]
        cell.box("m4", Rect(dx + x - RISER // 2, min(ends) - RISER // 2, dx + x + RISER // 2, max(ends) + RISER // 2))
        for y in ends:
            _box(cell, "via3", dx + x, y, VIA3, VIA3)
    def at_edge(y):
        if plan.side == "right":
            return Rect(outline.x1 - PIN_LENGTH, y - TRACK // 2, outline.x1, y + TRACK // 2)
        return Rect(outline.x0, y - TRACK // 2, outline.x0 + PIN_LENGTH, y + TRACK // 2)
    for net, r in plan.pins:
        pins.setdefault(net, []).append(("m3", at_edge(track_y[r][plan.levels[r][net]])))

    guard.nwell_ring(cell, n_ring, "VDD", bars=(bar,) if two else ())
    guard.substrate_ring(cell, p_ring, "VSS")

    # VSS on the substrate ring's side at the pins' edge, VDD up from the n-tap ring to metal 3 and out to it
    ring_x = p_ring.x1 if plan.side == "right" else p_ring.x0
    pins["VSS"] = [("m1", Rect(ring_x - guard.M1_HALF, p_ring.y0 + 400, ring_x + guard.M1_HALF, p_ring.y0 + 1400))]
    half = RAIL_STACK // 2
    n_x = n_ring.x1 if plan.side == "right" else n_ring.x0
    cell.via_stack(Rect(n_x - half, vdd_y - half, n_x + half, vdd_y + half), "m1", "m3")
    cell.box("m3", Rect(min(n_x - half, edge), vdd_y - TRACK // 2, max(n_x + half, edge), vdd_y + TRACK // 2))
    pins["VDD"] = [("m3", at_edge(vdd_y))]

    total = sum(len(row) for row in columns)
    expected = {"devices": {NFET: total, PFET: total}, "gates": plan.counts}
    return Row(outline, pins, {"VDD": n_ring, "VSS": p_ring}, expected)


def draw_rows(cell, rows, x, y, pins=(), side="right"):
    """Draw gates in one row or two that share one n-well, the outline's lower left corner at (x, y) um.

    rows lists each row's gates from the left as (kind, name, {port: net}); the second row is drawn
    mirrored over the first, its pfets facing the first row's across an n-tap bar. Device names are
    the gate's name, an underscore and the gate's own device name, and a gate's inner nets are named
    the same way. Every net that reaches two terminals gets a metal 3 track in the channel of each
    row it is used in, and a metal 4 riser joins its tracks in two rows. pins lists (net, row): the
    net's track in that row runs on to the edge named by side, "right" or "left", where the pin is.
    VSS is on the substrate ring's side at that edge (metal 1), and VDD on metal 3 at the edge.
    """
    plan = plan_rows(rows, pins, side)
    taken = {fet.name for row in plan.columns for pair in row for fet in pair} & set(cell.devices)
    if taken:
        raise LayoutError(f"{cell.name} already holds {', '.join(sorted(taken))}")
    trial = _draw_rows(Cell("trial"), plan, 0, 0)
    return _draw_rows(cell, plan, nm(x) - trial.outline.x0, nm(y) - trial.outline.y0)


def row_netlist(rows):
    """Schematic lines of gates in rows, an instance of the gate's sample cell each."""
    _members(rows)
    return [f"X{name} {' '.join(nets.get(port, port) for port in GATES[kind].ports)} logic_{kind}"
            for row in rows for kind, name, nets in row]


# tap check

TAP = (65, 44)
NWELL = (64, 20)
# LU.2 and LU.3: every point of a device within this distance of a tap of its well
REACH_UM = 15.0
GRID_UM = 0.01
KINDS = (NFET, PFET)


def _kind_of(instance):
    name = instance.cell.name
    found = [kind for kind in KINDS if kind in name]
    return found[0] if len(found) == 1 else None


def _boxes(region):
    """Rectangles (um) covering a merged Manhattan region exactly."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError("a tap shape is not Manhattan")
        boxes.append(box)
    return np.array([[box.left, box.bottom, box.right, box.top] for box in boxes], dtype=float)


def farthest_point(device, taps):
    """Largest distance (um) from any point of device box (x0, y0, x1, y1) to the nearest tap rectangle.

    The box is sampled on a GRID_UM grid with its edges and corners, so the figure is exact to well
    under the grid for any rectangle and tap set. No taps give infinity.
    """
    taps = np.asarray(taps, dtype=float).reshape(-1, 4)
    if len(taps) == 0:
        return float("inf")
    x0, y0, x1, y1 = device
    xs = np.unique(np.append(np.arange(x0, x1, GRID_UM), x1))
    ys = np.unique(np.append(np.arange(y0, y1, GRID_UM), y1))
    px, py = (grid.ravel()[:, None] for grid in np.meshgrid(xs, ys))
    dx = np.maximum(np.maximum(taps[:, 0] - px, px - taps[:, 2]), 0)
    dy = np.maximum(np.maximum(taps[:, 1] - py, py - taps[:, 3]), 0)
    return float(np.max(np.min(np.hypot(dx, dy), axis=1)))


def _kind_counts(counts, what):
    if (not isinstance(counts, dict) or set(counts) != set(KINDS)
            or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in counts.values())
            or sum(counts.values()) == 0):
        raise ValueError(f"{what} must give a whole count for each of {', '.join(KINDS)}, not {counts!r}")
    return counts


def _within(expected):
    """The box (x0, y0, x1, y1) in um that holds the checked devices, or None for the whole cell."""
    box = expected.get("within")
    if box is None:
        return None
    if (not isinstance(box, (list, tuple)) or len(box) != 4
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in box)
            or not (box[0] < box[2] and box[1] < box[3])):
        raise ValueError(f"within must be a box [x0, y0, x1, y1] in um, not {box!r}")
    return tuple(float(v) for v in box)


def _expected_counts(expected):
    """The device counts of the whole cell, and of each gate where the cell holds gates in rows."""
    if set(expected) - {"devices", "gates", "within"}:
        raise ValueError(f"unknown keys {', '.join(sorted(set(expected) - {'devices', 'gates', 'within'}))}")
    counts = _kind_counts(expected["devices"], "devices")
    gates = expected.get("gates", {})
    if not isinstance(gates, dict) or "gates" in expected and not gates:
        raise ValueError(f"gates must map each gate's name to its device counts, not {gates!r}")
    for name, each in gates.items():
        if not isinstance(name, str) or not name.isalnum():
            raise ValueError(f"gate name {name!r} is not letters and digits")
        _kind_counts(each, f"gate {name}")
    for kind in KINDS:
        if gates and sum(each[kind] for each in gates.values()) != counts[kind]:
            raise ValueError(f"the gates' {kind} devices do not add up to {counts[kind]}")
    return counts, gates


def inspect(gds_path, cell_name, expected):
    """Lines of figures (devices of each kind, the farthest any device lies from its tap) and the problems.

    expected is {"devices": {nfet_g5v0d10v5: count, pfet_g5v0d10v5: count}}, and for gates in rows also
    "gates": {gate name: counts of the same form}, each gate's devices being those named after it with
    an underscore. Devices are the top cell's generator instances that carry a name (GDS property 61).
    An nfet needs a p-tap (tap outside the n-well) and a pfet an n-tap (tap in the n-well) within
    REACH_UM of every point of its outline. With "within": [x0, y0, x1, y1] (um) the checked devices are
    those whose centres lie in that box, as for a block drawn into a larger cell; taps count anywhere
    within reach.
    """
    try:
        counts, gates = _expected_counts(expected)
        within = _within(expected)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        return [], [f"{cell_name}: unreadable expectation {expected!r} ({error})"]
    try:
        layout, cell = read_layout(gds_path, cell_name)
    except UnitError as error:
        return [], [str(error)]

    devices = []
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        kind = _kind_of(instance)
        if name is None or kind is None:
            continue
        box = instance.bbox().to_dtype(layout.dbu)
        if within is not None:
            x, y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
            if not (within[0] <= x <= within[2] and within[1] <= y <= within[3]):
                continue
        devices.append((str(name), kind, box))
    devices.sort()

    problems = []
    found = {kind: sum(1 for _, k, _ in devices if k == kind) for kind in KINDS}
    for kind in KINDS:
        if found[kind] != counts[kind]:
            problems.append(f"{cell_name}: {found[kind]} {kind} devices, expected {counts[kind]}")

    tap_index, well_index = layout.find_layer(*TAP), layout.find_layer(*NWELL)
    tap = db.Region(cell.begin_shapes_rec(tap_index)) if tap_index is not None else db.Region()
    well = db.Region(cell.begin_shapes_rec(well_index)) if well_index is not None else db.Region()
    scale = layout.dbu
    if within is not None:
        # only taps and wells within reach of the box matter, which keeps a large cell's check short
        reach = db.Region(db.DBox(*within).enlarged(REACH_UM + 1, REACH_UM + 1).to_itype(scale))
        tap, well = tap & reach, well & reach
    taps = {PFET: _boxes(tap & well) * scale, NFET: _boxes(tap - well) * scale}
    well_name = {PFET: "n-tap", NFET: "p-tap"}

    for gate, each in gates.items():
        for kind in KINDS:
            held = sum(1 for name, k, _ in devices if k == kind and name.startswith(f"{gate}_"))
            if held != each[kind]:
                problems.append(f"{cell_name}: gate {gate} holds {held} {kind} devices, expected {each[kind]}")
    strays = [name for name, _, _ in devices if gates and not any(name.startswith(f"{gate}_") for gate in gates)]
    if strays:
        problems.append(f"{cell_name}: devices {', '.join(strays)} belong to no gate")

    lines = [f"{kind} devices: {found[kind]}" for kind in KINDS]
    if gates:
        lines.append(f"gates: {len(gates)}")
    worst = None
    for name, kind, box in devices:
        distance = farthest_point((box.left, box.bottom, box.right, box.top), taps[kind])
        if worst is None or distance > worst[0]:
            worst = (distance, name)
        if not len(taps[kind]):
            problems.append(f"{cell_name}: no {well_name[kind]} for {name}")
        elif distance > REACH_UM:
            problems.append(f"{cell_name}: {name} reaches {distance:.3f} um from the nearest {well_name[kind]}, "
                            f"more than {REACH_UM} um")
        centre = db.Point(round((box.left + box.right) / 2 / scale), round((box.bottom + box.top) / 2 / scale))
        inside = not well.interacting(db.Region(db.Box(centre, centre).enlarged(1))).is_empty()
        if inside != (kind == PFET):
            problems.append(f"{cell_name}: {name} ({kind}) is {'in' if inside else 'outside'} the n-well")
    if worst is not None and worst[0] != float("inf"):
        lines.append(f"farthest from its tap: {worst[1]} at {worst[0]:.3f} um")
    return lines, problems


def check_layout(gds_path, cell_name, expected):
    return inspect(gds_path, cell_name, expected)[1]


# sample cells

def _sample(kind):
    def sample(cell):
        gate = draw(cell, kind, 0, 0)
        for port, (layer, rect) in gate.pins.items():
            cell.label(port, layer, rect)
        text = subckt(cell.name, GATES[kind].ports, netlist(kind), "liroot/layout/logic.py")
        return Sample(text, checks={"logic": gate.expected})
    return sample


# AND2 in one row, and an exclusive OR of four NAND2 in two rows with B brought out of both
AND2_ROWS = [[("nand2", "N1", {"A": "A", "B": "B", "Y": "N"}), ("inv", "I1", {"A": "N", "Y": "Y"})]]
AND2_PINS = [("A", 0), ("B", 0), ("Y", 0)]
XOR2_ROWS = [[("nand2", "N1", {"A": "A", "B": "B", "Y": "M"}), ("nand2", "N2", {"A": "A", "B": "M", "Y": "P"})],
             [("nand2", "N3", {"A": "B", "B": "M", "Y": "Q"}), ("nand2", "N4", {"A": "P", "B": "Q", "Y": "Y"})]]
XOR2_PINS = [("A", 0), ("B", 0), ("B", 1), ("Y", 1)]


def _row_sample(rows, pins):
    def sample(cell):
        row = draw_rows(cell, rows, 0, 0, pins)
        for net, shapes in row.pins.items():
            for layer, rect in shapes:
                cell.label(net, layer, rect)
        text = subckt(cell.name, ["A", "B", "Y", "VDD", "VSS"], row_netlist(rows), "liroot/layout/logic.py")
        return Sample(text, checks={"logic": row.expected})
    return sample


SAMPLES = {f"logic_{kind}": _sample(kind) for kind in GATES}
SAMPLES["logic_and2"] = _row_sample(AND2_ROWS, AND2_PINS)
SAMPLES["logic_xor2"] = _row_sample(XOR2_ROWS, XOR2_PINS)

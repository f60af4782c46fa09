"""5 V logic gates (inverter, NAND2, NOR2, AOI21, transmission gate, D flip-flop) and their tap check."""

from dataclasses import dataclass, field

import numpy as np
import klayout.db as db

from liroot.layout import guard
from liroot.layout.magic import Cell, LayoutError, Rect, Sample, nm, subckt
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


def _slots(gate):
    """Per column and slot (left strip, gate, right strip): the nfet's net and the pfet's."""
    return [[(getattr(n, side), getattr(p, side)) for side in ("left", "gate", "right")] for n, p in gate.columns]


def plan_tracks(gate):
    """Track indices of each net, once the wires of every slot are known to reach them without overlap.

    An nfet's terminal takes the lowest track of its net and a pfet's the highest.
    """
    tracks = {}
    for index, net in enumerate(gate.tracks):
        tracks.setdefault(net, []).append(index)
    rails = set(RAILS.values())
    joined, uses = set(), {}
    for column in _slots(gate):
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
    placed = []
    for c, (n, p) in enumerate(gate.columns):
        x = dx + c * COLUMN_PITCH
        placed.append((cell.device(prefix + n.name, NFET, x / 1000, dy / 1000, n.w, LENGTH),
                       cell.device(prefix + p.name, PFET, (x + PFET_SHIFT) / 1000, p_y / 1000, p.w, LENGTH)))

    # rings: n-tap around the pfets, substrate around everything
    p_row = Rect(dx + PFET_SHIFT, p_y, dx + PFET_SHIFT + columns * COLUMN_PITCH, p_y + p_height)
    n_row = Rect(dx, dy, dx + (columns - 1) * COLUMN_PITCH + placed[-1][0].outline.width, n_top)
    n_ring = p_row.grow(guard.RING_GAP)
    outer = n_ring.grow(RING_TO_RING)
    p_ring = Rect(min(outer.x0, n_row.x0 - guard.RING_GAP), n_row.y0 - guard.RING_GAP,
                  max(outer.x1, n_row.x1 + guard.RING_GAP), outer.y1)

    # every terminal to its rail or track on metal 2
    verticals = {}
    reach = {net: [] for net in gate.tracks}
    for (n_device, p_device), column in zip(placed, _slots(gate)):
        n_terminals = (n_device.sd(0), n_device.gate(0, "top"), n_device.sd(1))
        p_terminals = (p_device.sd(0), p_device.gate(0, "bottom"), p_device.sd(1))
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
                for net, y, chosen in ((n_net, n_y, min), (p_net, p_y_via, max)):
                    if net == "VSS":
                        runs.append((net, y, p_ring.y0, []))
                        _via1(cell, x, p_ring.y0)
                    elif net == "VDD":
                        runs.append((net, y, n_ring.y1, []))
                        _via1(cell, x, n_ring.y1)
                    else:
                        index = chosen(tracks[net])
                        runs.append((net, y, track_y[index], [index]))
            for net, y0, y1, indices in runs:
                ends = [y0, y1] + [track_y[index] for index in indices]
                rect = Rect(x - WIRE // 2, min(ends) - WIRE_END, x + WIRE // 2, max(ends) + WIRE_END)
                cell.box("m2", rect)
                verticals.setdefault(net, []).append(rect)
                for index in indices:
                    _via2(cell, x, track_y[index])
                    reach[gate.tracks[index]].append((index, x))

    for index, (net, y) in enumerate(zip(gate.tracks, track_y)):
        xs = [x for k, x in reach[net] if k == index]
        if not xs:
            raise LayoutError(f"track {index} ({net}) reaches no terminal")
        x0, x1 = min(xs) - TRACK // 2, max(xs) + TRACK // 2
        if x1 - x0 < TRACK_MIN:
            middle = (x0 + x1) // 2
            x0, x1 = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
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


def _expected_counts(expected):
    counts = expected["devices"]
    if (not isinstance(counts, dict) or set(counts) != set(KINDS)
            or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in counts.values())
            or sum(counts.values()) == 0):
        raise ValueError(f"devices must give a whole count for each of {', '.join(KINDS)}, not {counts!r}")
    return counts


def inspect(gds_path, cell_name, expected):
    """Lines of figures (devices of each kind, the farthest any device lies from its tap) and the problems.

    expected is {"devices": {nfet_g5v0d10v5: count, pfet_g5v0d10v5: count}}. Devices are the top cell's
    generator instances that carry a name (GDS property 61). An nfet needs a p-tap (tap outside the
    n-well) and a pfet an n-tap (tap in the n-well) within REACH_UM of every point of its outline.
    """
    try:
        counts = _expected_counts(expected)
    except (KeyError, TypeError, ValueError) as error:
        return [], [f"{cell_name}: unreadable expectation {expected!r} ({error})"]
    try:
        layout, cell = read_layout(gds_path, cell_name)
    except UnitError as error:
        return [], [str(error)]

    devices = []
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        kind = _kind_of(instance)
        if name is not None and kind is not None:
            devices.append((str(name), kind, instance.bbox().to_dtype(layout.dbu)))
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
    taps = {PFET: _boxes(tap & well) * scale, NFET: _boxes(tap - well) * scale}
    well_name = {PFET: "n-tap", NFET: "p-tap"}

    lines = [f"{kind} devices: {found[kind]}" for kind in KINDS]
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


SAMPLES = {f"logic_{kind}": _sample(kind) for kind in GATES}

"""Common-centroid pair with dummies (ABBA row or cross-quad), and its placement check."""

from dataclasses import dataclass

from liroot.layout import guard, units
from liroot.layout.magic import Cell, Device, LayoutError, Rect, Sample, check_device, nm, subckt

ORDERS = ("ABBA", "cross-quad")
DUMMY = "DUMMY"
RAIL = {"nfet_g5v0d10v5": "VSS", "pfet_g5v0d10v5": "VDD"}

# drawing, in nm
UNIT_GAP = 600        # between unit outlines in a row
VIA1 = 260
VIA2 = 280
VIA1_SIDE = 40        # metal beyond a via1 on two opposite sides
WIRE = 300            # m2 from a terminal to its track
TRACK = 480           # m3 track, as wide as a via2 pad
TRACK_PITCH = 800
CLEAR = 400           # from a unit outline to the nearest track
RISER_CLEAR = 800     # from the last dummy to the first riser
RISER_PITCH = 700
RING_MARGIN = 900     # from everything drawn to the ring's centre line

PIN_LAYER = "m2"
CENTROID_TOLERANCE = 0.05  # um
SIZE_TOLERANCE = 0.005     # um


@dataclass
class PairLayout:
    outline: Rect
    ring: Rect
    rail: str
    rows: list   # device names of each row, bottom row first
    pins: dict   # net -> (layer, Rect)


def _snap(value):
    return 5 * round(value / 5)


def row_pattern(order, per_side):
    """Device letters of each row, bottom row first, without dummies."""
    if order == "ABBA":
        return [list("ABBA" * (per_side // 2))]
    return [list("BA" * (per_side // 2)), list("AB" * (per_side // 2))]


def check_parameters(device, w, l, per_side, order, names):
    if device not in RAIL:
        raise LayoutError(f"unknown pair device {device!r}; known: {', '.join(sorted(RAIL))}")
    check_device(device, w, l, 1)
    if order not in ORDERS:
        raise LayoutError(f"unknown order {order!r}; known: {', '.join(ORDERS)}")
    if not isinstance(per_side, int) or isinstance(per_side, bool) or per_side < 1:
        raise LayoutError(f"units per side must be a whole number of at least 1, not {per_side!r}")
    if per_side % 2:
        raise LayoutError(f"{order} cannot centre {per_side} units per side; give an even number")
    if (len(names) != 2 or names[0] == names[1] or DUMMY in names
            or not all(isinstance(name, str) and units.UNIT_NAME.match(f"{name}_0") for name in names)):
        raise LayoutError(f"device names must be two different plain words other than {DUMMY}, not {names!r}")


def _via(cell, x, y, size, bottom, top):
    half = size // 2
    cell.via_stack(Rect(x - half, y - half, x + half, y + half), bottom, top)


def _strip_via(cell, x, top):
    """Via1 under the top of a source/drain strip, its metal widened sideways only so that it
    stays clear of the gate contacts above and below on narrow units."""
    half = VIA1 // 2
    cut = Rect(x - half, top - VIA1, x + half, top)
    pad = Rect(cut.x0 - VIA1_SIDE, cut.y0, cut.x1 + VIA1_SIDE, cut.y1)
    cell.box("m1", pad)
    cell.box("m2", pad)
    cell.box("via1", cut)


def _vertical(cell, x, y0, y1, width=WIRE):
    cell.box("m2", Rect(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)))


def _draw(cell, device, w, l, per_side, order, names, shared_source, first_dummy, dx, dy):
    a, b = names
    source_nets = ["S"] if shared_source else [f"S{a}", f"S{b}"]
    ds_nets = [f"D{a}", f"D{b}"] + source_nets
    gate_nets = [f"G{a}", f"G{b}"]
    rail = RAIL[device]
    unit = Device("unit", device, 0, 0, nm(w), nm(l), 1).outline
    pitch = unit.width + UNIT_GAP

    letters = row_pattern(order, per_side)
    rows = [[DUMMY] + [names[letter == "B"] for letter in row] + [DUMMY] for row in letters]

    # tracks: gate channel under each row (rail farthest out), drains and sources over it (rail on top)
    gate_order = [rail] + gate_nets[::-1]
    ds_order = ds_nets + [rail]
    tracks = []  # (net, y, row, channel)
    row_y = []
    cursor = dy
    for r in range(len(rows)):
        for t, net in enumerate(gate_order):
            tracks.append((net, cursor + TRACK // 2 + t * TRACK_PITCH, r, "gate"))
        y = cursor + TRACK // 2 + (len(gate_order) - 1) * TRACK_PITCH + TRACK // 2 + CLEAR
        row_y.append(y)
        first = y + unit.height + CLEAR + TRACK // 2
        for t, net in enumerate(ds_order):
            tracks.append((net, first + t * TRACK_PITCH, r, "ds"))
        cursor = first + (len(ds_order) - 1) * TRACK_PITCH + TRACK_PITCH - TRACK // 2

    def track_y(net, r, channel):
        return next(y for name, y, row, side in tracks if (name, row, side) == (net, r, channel))

    # units, with a via from every terminal down or up to its own track
    spans = {}  # (net, row, channel) -> [x_min, x_max] of the vias on that track
    dummy_index = first_dummy
    row_right = dx
    for r, row in enumerate(rows):
        indices = {a: 0, b: 0}
        for column, name in enumerate(row):
            if name == DUMMY:
                instance = f"{DUMMY}_{dummy_index}"
                dummy_index += 1
                drain = source = gate = rail
            else:
                instance = f"{name}_{indices[name] + r * per_side // len(rows)}"
                indices[name] += 1
                drain, gate = f"D{name}", f"G{name}"
                source = "S" if shared_source else f"S{name}"
            x = dx + column * pitch
            placed = cell.device(instance, device, x / 1000, row_y[r] / 1000, w, l)
            row_right = max(row_right, placed.outline.x1)

            for strip, net in ((placed.sd(0), source), (placed.sd(1), drain)):
                cx = strip.centre[0]
                _strip_via(cell, cx, strip.y1)
                y = track_y(net, r, "ds")
                _vertical(cell, cx, strip.y1 - VIA1, y)
                _via(cell, cx, y, VIA2, "m2", "m3")
                span = spans.setdefault((net, r, "ds"), [cx, cx])
                span[0], span[1] = min(span[0], cx), max(span[1], cx)

            contact = placed.gate(0, "bottom")
            cx = _snap((contact.x0 + contact.x1) / 2)
            via_bottom = contact.y0 - 200
            _via(cell, cx, via_bottom + VIA1 // 2, VIA1, "m1", "m2")
            y = track_y(gate, r, "gate")
            _vertical(cell, cx, via_bottom + VIA1, y)
            _via(cell, cx, y, VIA2, "m2", "m3")
            span = spans.setdefault((gate, r, "gate"), [cx, cx])
            span[0], span[1] = min(span[0], cx), max(span[1], cx)

    # one riser on m2 at the right for each net, joining its tracks in every row
    risers = {}
    for index, net in enumerate(ds_nets + gate_nets):
        x = row_right + RISER_CLEAR + TRACK // 2 + index * RISER_PITCH
        ys = [y for name, y, _, _ in tracks if name == net]
        rect = Rect(x - TRACK // 2, min(ys) - TRACK // 2, x + TRACK // 2, max(ys) + TRACK // 2)
        risers[net] = rect

    top = max(y for _, y, _, _ in tracks) + TRACK // 2
    bottom = min(y for _, y, _, _ in tracks) - TRACK // 2
    right = max(rect.x1 for rect in risers.values())
    ring = Rect(dx, bottom, right, top).grow(RING_MARGIN)

    for (net, r, channel), (x0, x1) in spans.items():
        y = track_y(net, r, channel)
        if net == rail:
            x0 = ring.x0
        else:
            x1 = risers[net].centre[0]
        cell.box("m3", Rect(x0 - TRACK // 2, y - TRACK // 2, x1 + TRACK // 2, y + TRACK // 2))
        if net == rail:
            _via(cell, ring.x0, y, VIA2, "m1", "m3")
        else:
            _via(cell, x1, y, VIA2, "m2", "m3")
    for rect in risers.values():
        cell.box("m2", rect)

    # body on the ring
    if device == "pfet_g5v0d10v5":
        guard.nwell_ring(cell, ring, rail)
        outline = ring.grow(guard.NWELL_OVER_TAP)
    else:
        guard.substrate_ring(cell, ring, rail)
        outline = ring.grow(guard.TAP_HALF)

    pins = {net: (PIN_LAYER, rect) for net, rect in risers.items()}
    pins[rail] = ("m1", Rect(ring.x0 - guard.M1_HALF, ring.y0 + guard.M1_HALF,
                             ring.x0 + guard.M1_HALF, ring.y1 - guard.M1_HALF))
    return PairLayout(outline, ring, rail, rows, pins)


def draw(cell, device, w, l, per_side, order="cross-quad", x=0, y=0, shared_source=True, names=("A", "B")):
    """Draw the pair with its guard ring into cell, the outline's lower left corner at (x, y) um.

    The body goes to the ring: VSS around an nfet pair, an n-well ring on VDD around a pfet pair.
    """
    names = tuple(names)
    check_parameters(device, w, l, per_side, order, names)
    if not isinstance(shared_source, bool):
        raise LayoutError(f"shared_source must be True or False, not {shared_source!r}")
    x_nm, y_nm = nm(x), nm(y)

    # dummies go on after any dummy the cell already holds
    taken = [int(name.split("_")[1]) for name in cell.devices
             if name.startswith(f"{DUMMY}_") and name.split("_")[1].isdigit()]
    first_dummy = max(taken, default=-1) + 1

    # a dry run finds the outline, then the real one is shifted onto (x, y)
    trial_cell = Cell("trial")
    trial = _draw(trial_cell, device, w, l, per_side, order, names, shared_source, first_dummy, 0, 0)
    taken = sorted(set(trial_cell.devices) & set(cell.devices))
    if taken:
        raise LayoutError(f"{cell.name} already holds {', '.join(taken)}; give the pair other names")
    return _draw(cell, device, w, l, per_side, order, names, shared_source, first_dummy,
                 x_nm - trial.outline.x0, y_nm - trial.outline.y0)


def expected_checks(layout, tolerance=CENTROID_TOLERANCE):
    counts = {}
    for row in layout.rows:
        for name in row:
            counts[name] = counts.get(name, 0) + 1
    return {"rows": layout.rows, "units": counts, "tolerance_um": tolerance}


# sample cells

SAMPLE_W = 4
SAMPLE_L = 2


def _label_pins(cell, layout):
    for net, (layer, rect) in layout.pins.items():
        if layer == "m1":
            rect = Rect(rect.x0, rect.y0 + 400, rect.x1, rect.y0 + 1400)
        cell.label(net, layer, rect)


def _netlist(device, w, l, layout):
    lines = []
    for name in sorted({unit for row in layout.rows for unit in row} - {DUMMY}):
        total = sum(row.count(name) for row in layout.rows)
        for index in range(total):
            lines.append(f"X{name}_{index} D{name} G{name} S {layout.rail} sky130_fd_pr__{device} w={w} l={l}")
    return lines


def sample_cross_quad(cell):
    device = "pfet_g5v0d10v5"
    layout = draw(cell, device, SAMPLE_W, SAMPLE_L, 2, "cross-quad")
    outer = guard.substrate_ring(cell, layout.ring.grow(guard.NWELL_OVER_TAP + 1500), "VSS")
    _label_pins(cell, layout)
    cell.label("VSS", "m1", Rect(outer.x0 - guard.M1_HALF, outer.y0 + 400, outer.x0 + guard.M1_HALF, outer.y0 + 1400))
    ports = ["DA", "DB", "GA", "GB", "S", "VDD", "VSS"]
    return Sample(subckt(cell.name, ports, _netlist(device, SAMPLE_W, SAMPLE_L, layout), "liroot/layout/pair.py"),
                  {"pair": expected_checks(layout)})


def sample_abba(cell):
    device = "nfet_g5v0d10v5"
    layout = draw(cell, device, SAMPLE_W, SAMPLE_L, 2, "ABBA")
    _label_pins(cell, layout)
    ports = ["DA", "DB", "GA", "GB", "S", "VSS"]
    return Sample(subckt(cell.name, ports, _netlist(device, SAMPLE_W, SAMPLE_L, layout), "liroot/layout/pair.py"),
                  {"pair": expected_checks(layout)})


SAMPLES = {
    "pair_xq": sample_cross_quad,
    "pair_abba": sample_abba,
}


# placement check

def _expected(expected):
    """Rows, counts and tolerance from a sample's expectation, or LayoutError."""
    if not isinstance(expected, dict):
        raise LayoutError(f"expectation must be a dict, not {type(expected).__name__}")
    rows = expected.get("rows")
    counts = expected.get("units")
    tolerance = expected.get("tolerance_um", CENTROID_TOLERANCE)
    if (not isinstance(rows, list) or not rows
            or not all(isinstance(row, list) and row and all(isinstance(n, str) for n in row) for row in rows)):
        raise LayoutError(f"expected rows must be a list of lists of unit names, not {rows!r}")
    if not isinstance(counts, dict) or not all(type(n) is int and n > 0 for n in counts.values()):
        raise LayoutError(f"expected units must map names to counts, not {counts!r}")
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance > 0:
        raise LayoutError(f"centroid tolerance must be a positive number, not {tolerance!r}")
    matched = sorted(set(counts) - {DUMMY})
    if len(matched) != 2 or DUMMY not in counts:
        raise LayoutError(f"expected units must name two matched devices and {DUMMY}, not {sorted(counts)}")
    return rows, counts, float(tolerance), matched


def _own_dummies(found):
    """The matched units and the dummies in their rows within two unit widths of them.

    A block can hold other arrays whose dummies are also named DUMMY (a resistor's end strips), so
    dummies away from the pair are left out.
    """
    matched = [unit for unit in found if unit.device != DUMMY]
    if not matched:
        return found
    width = max(unit.box[2] - unit.box[0] for unit in matched)
    x0 = min(unit.box[0] for unit in matched) - 2 * width
    x1 = max(unit.box[2] for unit in matched) + 2 * width
    levels = [((unit.box[1] + unit.box[3]) / 2) for unit in matched]
    height = max(unit.box[3] - unit.box[1] for unit in matched)

    def near(unit):
        middle = (unit.box[1] + unit.box[3]) / 2
        return (x0 <= unit.box[0] and unit.box[2] <= x1
                and any(abs(middle - level) < height / 2 for level in levels))

    return matched + [unit for unit in found if unit.device == DUMMY and near(unit)]


def inspect_pair(gds_path, cell_name, expected):
    """Centroid of each matched device (um) and the list of problems."""
    try:
        rows, counts, tolerance, matched = _expected(expected)
    except LayoutError as error:
        return {}, [f"{cell_name}: {error}"]
    try:
        found = [unit for unit in units.read_units(gds_path, cell_name) if unit.device in counts]
    except units.UnitError as error:
        return {}, [str(error)]
    if not found:
        return {}, [f"{cell_name}: no units of {', '.join(sorted(counts))}"]
    found = _own_dummies(found)

    problems = []
    for name, count in sorted(counts.items()):
        have = sum(unit.device == name for unit in found)
        if have != count:
            problems.append(f"{cell_name}: units of {name}: {have}, expected {count}")

    sizes = {(round(u.box[2] - u.box[0], 3), round(u.box[3] - u.box[1], 3)) for u in found}
    widths = [size[0] for size in sizes]
    heights = [size[1] for size in sizes]
    if max(widths) - min(widths) > SIZE_TOLERANCE or max(heights) - min(heights) > SIZE_TOLERANCE:
        problems.append(f"{cell_name}: units differ in size: {sorted(sizes)}")

    placed = units.rows(found)
    if len(placed) != len(rows):
        problems.append(f"{cell_name}: {len(placed)} rows of units, expected {len(rows)}")
    for number, row in enumerate(placed):
        order = [unit.device for unit in row]
        if order[0] != DUMMY or order[-1] != DUMMY:
            problems.append(f"{cell_name}: row {number} has no dummy at "
                            + ("either end" if order[0] != DUMMY and order[-1] != DUMMY
                               else "the left end" if order[0] != DUMMY else "the right end"))
        if number < len(rows) and order != rows[number]:
            problems.append(f"{cell_name}: row {number} is {' '.join(order)}, expected {' '.join(rows[number])}")

    centroids = {}
    for name in matched:
        members = [unit for unit in found if unit.device == name]
        if members:
            centroids[name] = units.centroid(members)
    if len(centroids) == 2:
        (xa, ya), (xb, yb) = (centroids[name] for name in matched)
        if abs(xa - xb) > tolerance or abs(ya - yb) > tolerance:
            problems.append(f"{cell_name}: centroids of {matched[0]} ({xa:.3f}, {ya:.3f}) and {matched[1]} "
                            f"({xb:.3f}, {yb:.3f}) um differ by more than {tolerance} um")
    return centroids, problems


def check_layout(gds_path, cell_name, expected):
    return inspect_pair(gds_path, cell_name, expected)[1]


# what liroot.layout.check prints for a cell
inspect = inspect_pair

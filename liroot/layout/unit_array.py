"""Array of equal long-channel current units with their own drains and a gradient-cancelling order, and its check."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from liroot.layout import guard
from liroot.layout.magic import DEVICES, PITCH_EXTRA_NM, STRIP_NM, LayoutError, Rect, Sample, check_device, nm, subckt
from liroot.layout.units import UnitError, read_layout, read_units, rows as unit_rows

KIND = "nfet_g5v0d10v5_bottom"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT = "U"
DUMMY = "DUMMY"
SPARE = "SPARE"

# drawing, in nm
UNIT_GAP = 300        # diff/tap.15a between nfet outlines
ROW_GAP = 200         # poly.2 between one row's gate ends and the next row's gate contacts
GATE_GAP = 700        # after the left dummy, for the via from the gate bar up to G
TRACK = 200           # metal 2 rail track between the drain pads and the next row
JOG = 300
PAD_HALF = 190        # metal 2 around a via stack
PIN = (400, 1000)     # metal 3 drain pad, over the metal 3 minimum area
VERTICAL = 400
VIA1 = 260
VIA2 = 280
VIA1_SURROUND = 30
VIA_END = 50

TOLERANCE = 0.05      # um, centroid of an even count of units from the array's centre
DIGITS = 3

# GDS layers of the gate: poly over diffusion
POLY = (66, 20)
DIFF = (65, 20)


@dataclass
class UnitArray:
    """What a block needs, in nm: outline, pins (net: (layer, Rect)), the ring's centre line, the slots and
    the check's expectation."""
    outline: Rect
    pins: dict
    ring: Rect
    grid: list
    expected: dict = field(default_factory=dict)


# parameters

def _whole(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LayoutError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def check_parameters(count, w, l, series, rows, columns):
    check_device(KIND, w, l, 1)
    # narrower units bring the rail track within metal 2 spacing of the next row's gate via
    if nm(w) < 500:
        raise LayoutError(f"w = {w} um is under 0.5 um, which the rail track between the rows needs")
    _whole(count, "unit count", 1)
    _whole(series, "devices in series", 1)
    _whole(rows, "rows", 1)
    _whole(columns, "columns", 1)
    if rows * columns < count:
        raise LayoutError(f"{count} units do not fit {rows} rows of {columns}")
    if rows * columns - count > rows:
        raise LayoutError(f"{rows * columns - count} empty slots in {rows} rows; each row can end on one spare at most")


# switching order

def switching_order(count, rows, columns, pitch=(1.0, 1.0)):
    """Slot (row, column) of every unit in the order the code turns them on, and the spare slots.

    Units go on in pairs that are point symmetric about the array's centre, nearest the centre
    first, so a linear gradient cancels after every even count. The pairs alternate which half
    goes first. With an odd count the last unit keeps the left slot of its pair and the right
    one stays a spare, which must then be a row's last slot.
    """
    check_parameters(count, 0.5, 0.5, 1, rows, columns)
    px, py = pitch
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2

    def distance(slot):
        return math.hypot((slot[1] - centre_column) * px, (slot[0] - centre_row) * py)

    def partner(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    pairs = []
    for slot in sorted(((r, c) for r in range(rows) for c in range(columns)),
                       key=lambda slot: (round(distance(slot), 9), slot[1], slot[0])):
        if slot == partner(slot):
            raise LayoutError(f"{rows} by {columns} has a centre slot, which has no partner; "
                              f"use an even row or column count")
        if all(slot not in pair for pair in pairs):
            first, second = sorted([slot, partner(slot)], key=lambda s: (s[1], s[0]))
            pairs.append((first, second) if len(pairs) % 2 == 0 else (second, first))

    order = [slot for pair in pairs for slot in pair]
    spares = []
    if count % 2:
        left, right = sorted(pairs[count // 2], key=lambda s: (s[1], s[0]))
        order[count - 1] = left
        spares.append(right)
    spares += order[count + len(spares):]
    order = order[:count]
    for slot in spares:
        if slot[1] != columns - 1:
            raise LayoutError(f"a spare falls at row {slot[0]}, column {slot[1]}, inside the row; choose rows and "
                              f"columns whose empty slot is a row's last")
    return order, spares


def gradient_sums(order, rows, columns, slope=(1.0, 0.0)):
    """Error of the first k units under a linear gradient through the centre, in units of slope times a pitch."""
    sx, sy = slope
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    total, sums = 0.0, []
    for r, c in order:
        total += sx * (c - centre_column) + sy * (r - centre_row)
        sums.append(total)
    return sums


# schematic

def netlist(count, w, l, series, gate="G", rail="VSS", drains=None):
    """Every unit as series devices from its drain to the rail, internal nodes UK_J."""
    drains = drains or [f"D{k}" for k in range(count)]
    lines = []
    for k in range(count):
        nodes = [drains[k]] + [f"U{k}_{j}" for j in range(1, series)] + [rail]
        for j in range(series):
            lines.append(f"XU{k}_{j} {nodes[j]} {gate} {nodes[j + 1]} {rail} {MODEL} w={w:g} l={l:g}")
    return lines


# drawing

def _via1(cell, x, y):
    rect = Rect(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    # strips are narrower than the via, so the pad carries the surround itself
    cell.box("m1", Rect(rect.x0, rect.y0 - VIA1_SURROUND, rect.x1, rect.y1 + VIA1_SURROUND))
    cell.box("m2", rect)
    cell.box("via1", rect)


def _stack(cell, x, y):
    _via1(cell, x, y)
    rect = Rect(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    cell.box("m2", Rect(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF))
    cell.box("m3", rect)
    cell.box("via2", rect)


def _centre_x(strip):
    return strip.x0 + STRIP_NM // 2


def _snap(value):
    return (value // 10) * 10


def _tie(cell, device):
    """Every gate and strip of a dummy or spare joined on metal 1 below the channel."""
    first, last = device.sd(0), device.sd(device.nf)
    gate = device.gate(0, "bottom")
    cell.box("m1", Rect(first.x0, gate.y0, last.x1, gate.y1))
    for index in range(device.nf + 1):
        strip = device.sd(index)
        cell.box("m1", Rect(strip.x0, gate.y0, strip.x1, strip.y0 + 10))


def draw(cell, x, y, count, w, l, series, rows, columns, ring=True):
    """Draw the array with its outline's lower left corner at (x, y) um; pins G, VSS and D0 onwards."""
    check_parameters(count, w, l, series, rows, columns)
    spec = DEVICES[KIND]
    w_nm, l_nm = nm(w), nm(l)
    pitch = l_nm + PITCH_EXTRA_NM
    unit_width = series * pitch + spec.width_extra_nm
    dummy_width = pitch + spec.width_extra_nm
    row_height = w_nm + spec.height_extra_nm + ROW_GAP
    order, spares = switching_order(count, rows, columns, (unit_width + UNIT_GAP, row_height))
    slot_unit = {slot: k for k, slot in enumerate(order)}

    # local coordinates first, the left dummy of row 0 at the origin
    first_x = dummy_width + GATE_GAP
    last_x = first_x + columns * (unit_width + UNIT_GAP) - UNIT_GAP
    right = last_x + UNIT_GAP + dummy_width
    top = rows * row_height - ROW_GAP
    gate_x = _snap(dummy_width + GATE_GAP // 2)
    rail_x = right + guard.RING_GAP
    ring_local = Rect(-guard.RING_GAP, -guard.RING_GAP, rail_x, top + guard.RING_GAP)
    outline_local = ring_local.grow(guard.TAP_HALF)
    dx, dy = nm(x) - outline_local.x0, nm(y) - outline_local.y0

    def place(name, local_x, local_y, fingers):
        return cell.device(name, KIND, (local_x + dx) / 1000, (local_y + dy) / 1000, w, l, fingers)

    pins = {}
    grid = []
    bars, tracks = [], []
    counters = {DUMMY: 0, SPARE: 0}
    for r in range(rows):
        row_y = r * row_height
        names = [DUMMY]
        left = place(f"{DUMMY}_{counters[DUMMY]}", 0, row_y, 1)
        counters[DUMMY] += 1
        devices = [(DUMMY, left)]
        for c in range(columns):
            local_x = first_x + c * (unit_width + UNIT_GAP)
            if (r, c) in slot_unit:
                name = f"{UNIT}_{slot_unit[(r, c)]}"
            else:
                name = f"{SPARE}_{counters[SPARE]}"
                counters[SPARE] += 1
            names.append(name.split("_")[0])
            devices.append((name, place(name, local_x, row_y, series)))
        right_dummy = place(f"{DUMMY}_{counters[DUMMY]}", last_x + UNIT_GAP, row_y, 1)
        counters[DUMMY] += 1
        devices.append((DUMMY, right_dummy))
        names.append(DUMMY)
        grid.append(names)

        # rail track over the upper gate contacts, a jog down to every source
        strip = left.sd(0)
        middle = _snap((strip.y0 + strip.y1) // 2)
        track_y = middle + PAD_HALF + 150 + TRACK // 2
        tracks.append(track_y)
        cell.box("m2", Rect(_centre_x(strip) - JOG // 2, track_y - TRACK // 2, rail_x + dx + VIA2 // 2 + VIA_END,
                            track_y + TRACK // 2))
        units = []
        for name, device in devices:
            if name.startswith(UNIT):
                units.append(device)
                sources = [device.sd(0)]
                drain = device.sd(series)
                _stack(cell, _centre_x(drain), middle)
                pad = Rect(_centre_x(drain) - PIN[0] // 2, middle - PIN[1] // 2, _centre_x(drain) + PIN[0] // 2,
                           middle + PIN[1] // 2)
                cell.box("m3", pad)
                pins[f"D{name.split('_')[1]}"] = ("m3", pad)
            else:
                _tie(cell, device)
                sources = [device.sd(0)]
            for source in sources:
                _via1(cell, _centre_x(source), middle)
                cell.box("m2", Rect(_centre_x(source) - JOG // 2, middle - VIA1 // 2 - VIA_END,
                                    _centre_x(source) + JOG // 2, track_y))

        # gate bar through the lower gate contacts of the units, up to G in the gap after the left dummy
        if not units:
            raise LayoutError(f"row {r} holds no unit")
        gate = units[0].gate(0, "bottom")
        end = units[-1].gate(series - 1, "bottom").x1
        cell.box("m1", Rect(gate_x + dx - STRIP_NM // 2, gate.y0, end, gate.y1))
        # The via sits at the strips' height, since below them it would crowd the row underneath.
        cell.box("m1", Rect(gate_x + dx - STRIP_NM // 2, gate.y0, gate_x + dx + STRIP_NM // 2, middle))
        _stack(cell, gate_x + dx, middle)
        bars.append(middle)

    # metal 3 verticals: G over the gap, VSS over the ring's right side
    gate_pin = Rect(gate_x + dx - VERTICAL // 2, min(bars) - VIA2 // 2 - VIA_END, gate_x + dx + VERTICAL // 2,
                    max(bars) + VIA2 // 2 + VIA_END)
    cell.box("m3", gate_pin)
    pins["G"] = ("m3", gate_pin)
    for track_y in tracks:
        _stack(cell, rail_x + dx, track_y)
    rail = Rect(rail_x + dx - VERTICAL // 2, min(tracks) - VIA2 // 2 - VIA_END, rail_x + dx + VERTICAL // 2,
                max(tracks) + VIA2 // 2 + VIA_END)
    cell.box("m3", rail)
    pins["VSS"] = ("m3", rail)

    ring_rect = Rect(ring_local.x0 + dx, ring_local.y0 + dy, ring_local.x1 + dx, ring_local.y1 + dy)
    if ring:
        guard.substrate_ring(cell, ring_rect, "VSS")
    outline = Rect(outline_local.x0 + dx, outline_local.y0 + dy, outline_local.x1 + dx, outline_local.y1 + dy)
    expected = {"units": count, "w": w, "l": l, "series": series, "rows": rows, "spares": len(spares),
                "tolerance": TOLERANCE}
    return UnitArray(outline, pins, ring_rect, grid, expected)


# layout check

def _expectation(expected):
    if not isinstance(expected, dict):
        raise ValueError("the expectation must be an object")
    values = {}
    for key in ("units", "series", "rows", "spares"):
        value = expected[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < (0 if key == "spares" else 1):
            raise ValueError(f"{key} must be a whole number, not {value!r}")
        values[key] = value
    for key in ("w", "l", "tolerance"):
        value = expected[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{key} must be a positive number, not {value!r}")
        values[key] = float(value)
    # a block that wires the drains inside itself has no drain pins to look for
    values["pins"] = expected.get("pins", True)
    if not isinstance(values["pins"], bool):
        raise ValueError(f"pins must be true or false, not {values['pins']!r}")
    return values


def channels(layout, cell):
    """Gate polygons of the whole cell: poly over diffusion, each finger its own."""
    for layer in (POLY, DIFF):
        if layout.find_layer(*layer) is None:
            return db.Region()
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.find_layer(*DIFF)))
    return (poly & diff).merged()


def gates(layout, gate_region, instance):
    """Channels (w, l) in um inside one instance, the length across x."""
    found = []
    for polygon in gate_region.inside(db.Region(instance.bbox())).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((round(box.height(), DIGITS), round(box.width(), DIGITS)))
    return sorted(found)


def inspect(gds_path, cell_name, expected):
    """Lines of the figures read (partial-sum centroids), and the list of problems."""
    try:
        values = _expectation(expected)
    except (KeyError, TypeError, ValueError) as error:
        return [], [f"{cell_name}: unreadable expectation {expected!r} ({error})"]
    try:
        layout, top = read_layout(gds_path, cell_name)
        units = read_units(gds_path, cell_name)
    except UnitError as error:
        return [], [str(error)]
    units = [unit for unit in units if unit.device in (UNIT, DUMMY, SPARE)]
    if not units:
        return [], [f"{cell_name}: no unit instances (U_INDEX) in the layout"]
    problems = []

    # counts
    found = {name: [unit for unit in units if unit.device == name] for name in (UNIT, DUMMY, SPARE)}
    wanted = {UNIT: values["units"], DUMMY: 2 * values["rows"], SPARE: values["spares"]}
    for name, number in wanted.items():
        if len(found[name]) != number:
            problems.append(f"{cell_name}: {len(found[name])} instances {name}_*, expected {number}")
    indices = sorted(unit.index for unit in found[UNIT])
    if indices != list(range(len(indices))):
        problems.append(f"{cell_name}: units are not numbered U_0 to U_{len(indices) - 1}")

    # channels of every instance
    by_name = {}
    for instance in top.each_inst():
        name = instance.property(61)
        if name is not None:
            by_name[str(name)] = instance
    channel = (round(values["w"], DIGITS), round(values["l"], DIGITS))
    gate_region = channels(layout, top)
    for unit in units:
        found_channels = gates(layout, gate_region, by_name[unit.name])
        fingers = 1 if unit.device == DUMMY else values["series"]
        if found_channels != [channel] * fingers:
            problems.append(f"{cell_name}: {unit.name} has channels {found_channels}, expected {fingers} of "
                            f"{channel[0]:g}/{channel[1]:g}")

    # dummies at both ends of every row
    layout_rows = unit_rows(units)
    if len(layout_rows) != values["rows"]:
        problems.append(f"{cell_name}: {len(layout_rows)} rows of units, expected {values['rows']}")
    for number, row in enumerate(layout_rows):
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if unit.device != DUMMY:
                problems.append(f"{cell_name}: row {number} ends on the {end} with {unit.name}, not a dummy")
        if len(row) >= 2 and any(unit.device == DUMMY for unit in row[1:-1]):
            problems.append(f"{cell_name}: row {number} has a dummy inside it")

    # drain pins: Dk over the drain end of U_k
    texts = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text_dpos if hasattr(shape, "text_dpos") else shape.text_pos.to_dtype(layout.dbu)
                texts.setdefault(shape.text_string, []).append((point.x, point.y))
    for unit in found[UNIT] if values["pins"] else []:
        pin = f"D{unit.index}"
        x0, y0, x1, y1 = unit.box
        places = texts.get(pin, [])
        if not places:
            problems.append(f"{cell_name}: no pin {pin}")
        elif not all(x0 + (x1 - x0) * 0.9 <= x <= x1 and y0 <= y <= y1 for x, y in places):
            problems.append(f"{cell_name}: pin {pin} is not over the drain end of {unit.name}")

    # switching order: the first k units centred for every even k
    lines = []
    slots = found[UNIT] + found[SPARE]
    if not found[UNIT]:
        return lines, problems
    x0 = min(unit.box[0] for unit in slots)
    y0 = min(unit.box[1] for unit in slots)
    x1 = max(unit.box[2] for unit in slots)
    y1 = max(unit.box[3] for unit in slots)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    lines.append(f"array centre: ({cx:.3f}, {cy:.3f}) um")
    ordered = sorted(found[UNIT], key=lambda unit: unit.index)
    sum_x = sum_y = 0.0
    for k, unit in enumerate(ordered, 1):
        ux, uy = unit.centre
        sum_x += ux - cx
        sum_y += uy - cy
        # rounded before printing, so that a centred sum reads +0.000 rather than -0.000
        off_x, off_y = round(sum_x / k, DIGITS) + 0.0, round(sum_y / k, DIGITS) + 0.0
        lines.append(f"first {k}: centroid off by ({off_x:+.3f}, {off_y:+.3f}) um")
        if k % 2 == 0 and (abs(sum_x / k) > values["tolerance"] or abs(sum_y / k) > values["tolerance"]):
            problems.append(f"{cell_name}: the first {k} units have their centroid "
                            f"({sum_x / k:+.3f}, {sum_y / k:+.3f}) "
                            f"um from the array's centre, more than {values['tolerance']} um")
    return lines, problems


def check_layout(gds_path, cell_name, expected):
    return inspect(gds_path, cell_name, expected)[1]


# sample cell

SAMPLE_COUNT = 31
SAMPLE_W = 0.5
SAMPLE_L = 19
SAMPLE_SERIES = 5
SAMPLE_ROWS = 8
SAMPLE_COLUMNS = 4


def sample_31(cell):
    array = draw(cell, 0, 0, SAMPLE_COUNT, SAMPLE_W, SAMPLE_L, SAMPLE_SERIES, SAMPLE_ROWS, SAMPLE_COLUMNS)
    ports = [f"D{k}" for k in range(SAMPLE_COUNT)] + ["G", "VSS"]
    for port in ports:
        layer, rect = array.pins[port]
        cell.label(port, layer, rect)
    lines = netlist(SAMPLE_COUNT, SAMPLE_W, SAMPLE_L, SAMPLE_SERIES)
    return Sample(subckt(cell.name, ports, lines, "liroot/layout/unit_array.py"),
                  checks={"unit_array": array.expected})


SAMPLES = {
    "unit_array_31": sample_31,
}

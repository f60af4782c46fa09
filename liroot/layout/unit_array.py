"""Array of equal long-channel current units with their own drains and a gradient-cancelling order, and its check."""

import math
from dataclasses import dataclass, field, replace

import klayout.db as db

from liroot.layout import guard
from liroot.layout.magic import (DEVICES, PITCH_EXTRA_NM, STRIP_NM, LayoutError, Rect, Sample, check_device, nm,
                                 subckt, um)
from liroot.layout.units import UnitError, read_layout, read_units, rows as unit_rows

KIND = "nfet_g5v0d10v5_bottom"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT = "U"
DIODE = "DIODE"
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
# between the outlines of the rows on either side of a tap bar, as between a row and its ring
BAR_GAP = 2 * guard.RING_GAP

TOLERANCE = 0.05      # um, centroid of an even count of units from the array's centre
SPREAD = 0.1          # rms distance of the diode's units from the centre, against the code units'
DIGITS = 3
RAILS = ("right", "left")

# GDS layers of the gate: poly over diffusion
POLY = (66, 20)
DIFF = (65, 20)


@dataclass
class UnitArray:
    """What a block needs, in nm: outline, pins (net: (layer, Rect)), the ring's centre line, the slots and
    the check's expectation.

    order and diodes are the slots (row, column) of the code units and the diode's units, rows the y of
    every row's devices and bars the centre lines of the tap bars that the gaps leave room for.
    """
    outline: Rect
    pins: dict
    ring: Rect
    grid: list
    expected: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    bars: list = field(default_factory=list)


# parameters

def _whole(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LayoutError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def check_parameters(count, w, l, series, rows, columns, diode=0):
    check_device(KIND, w, l, 1)
    # narrower units bring the rail track within metal 2 spacing of the next row's gate via
    if nm(w) < 500:
        raise LayoutError(f"w = {w} um is under 0.5 um, which the rail track between the rows needs")
    _whole(count, "unit count", 1)
    _whole(diode, "diode unit count", 0)
    _whole(series, "devices in series", 1)
    _whole(rows, "rows", 1)
    _whole(columns, "columns", 1)
    total = count + diode
    if rows * columns < total:
        raise LayoutError(f"{total} units do not fit {rows} rows of {columns}")
    if rows * columns - total > rows:
        raise LayoutError(f"{rows * columns - total} empty slots in {rows} rows; each row can end on one spare at most")


def check_gaps(gaps, rows):
    """The rows after which a tap bar crosses the array, sorted; they must be symmetric about the centre."""
    if isinstance(gaps, (str, bytes)) or not hasattr(gaps, "__iter__"):
        raise LayoutError(f"gaps must be a list of rows, not {gaps!r}")
    for row in gaps:
        if isinstance(row, bool) or not isinstance(row, int) or not 0 <= row < rows - 1:
            raise LayoutError(f"a tap bar goes after a row from 0 to {rows - 2}, not {row!r}")
    gaps = sorted(gaps)
    if len(set(gaps)) != len(gaps):
        raise LayoutError(f"gaps {gaps} name a row twice")
    # an asymmetric gap moves one unit of a pair and not its partner
    if sorted(rows - 2 - row for row in gaps) != gaps:
        raise LayoutError(f"gaps after rows {gaps} are not symmetric about the array's centre")
    return gaps


# switching order

def _pairs(rows, columns, pitch):
    """Slot pairs point symmetric about the array's centre, nearest the centre first, each (left, right)."""
    px, py = pitch
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2

    def distance(slot):
        return math.hypot((slot[1] - centre_column) * px, (slot[0] - centre_row) * py)

    def partner(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    pairs, taken = [], set()
    for slot in sorted(((r, c) for r in range(rows) for c in range(columns)),
                       key=lambda slot: (round(distance(slot), 9), slot[1], slot[0])):
        if slot == partner(slot):
            raise LayoutError(f"{rows} by {columns} has a centre slot, which has no partner; "
                              f"use an even row or column count")
        if slot not in taken:
            pairs.append(tuple(sorted([slot, partner(slot)], key=lambda s: (s[1], s[0]))))
            taken.update(pairs[-1])
    return pairs


def share(code_pairs, diode_pairs):
    """Which group takes each pair of slots, nearest the centre first: UNIT or DIODE.

    Each pair goes to the group furthest behind its share of the pairs handed out so far, so both
    groups spread evenly from the centre to the edge. A tie goes to the code units.
    """
    _whole(code_pairs, "code pairs", 0)
    _whole(diode_pairs, "diode pairs", 0)
    total = code_pairs + diode_pairs
    taken = {UNIT: 0, DIODE: 0}
    groups = []
    for step in range(1, total + 1):
        # shares scaled by total, so the comparison stays in whole numbers
        behind_code = code_pairs * step - total * taken[UNIT]
        behind_diode = diode_pairs * step - total * taken[DIODE]
        group = UNIT if behind_code >= behind_diode else DIODE
        taken[group] += 1
        groups.append(group)
    return groups


def interleave(count, diode, rows, columns, pitch=(1.0, 1.0)):
    """Slots (row, column) of the code units in switching order, of the diode's units, and the spares.

    Both groups take whole pairs of point-symmetric slots as share() hands them out, and each group's
    pairs alternate which half goes first, so a linear gradient cancels in the code units after every
    even count. When both counts are odd, the innermost pair is split: the code's last unit takes its
    left slot and the diode's odd unit the right one, which keeps the diode's centroid within half a
    pitch over its unit count of the centre. When only one count is odd, its last unit takes the left
    slot of the outermost pair in use and the right one stays a spare, which must then be a row's last
    slot. Without diode units this is switching_order().
    """
    check_parameters(count, 0.5, 0.5, 1, rows, columns, diode)
    pairs = _pairs(rows, columns, pitch)
    total = count + diode
    used = total // 2
    split = None
    if count % 2 and diode % 2:
        split, whole = pairs[0], pairs[1:used]
    else:
        whole = pairs[:used]
        if total % 2:
            split = pairs[used]
            used += 1

    groups = share(count // 2, diode // 2)
    slots = {UNIT: [], DIODE: []}
    for (left, right), group in zip(whole, groups):
        slots[group] += [left, right] if len(slots[group]) % 4 == 0 else [right, left]
    spares = []
    for index, (left, right) in enumerate(pairs[used:], start=used):
        spares += [left, right] if index % 2 == 0 else [right, left]
    if split is not None:
        left, right = split
        if count % 2:
            slots[UNIT].append(left)
            if diode % 2:
                slots[DIODE].append(right)
            else:
                spares.insert(0, right)
        else:
            slots[DIODE].append(left)
            spares.insert(0, right)
    for slot in spares:
        if slot[1] != columns - 1:
            raise LayoutError(f"a spare falls at row {slot[0]}, column {slot[1]}, inside the row; choose rows and "
                              f"columns whose empty slot is a row's last")
    return slots[UNIT], slots[DIODE], spares


def switching_order(count, rows, columns, pitch=(1.0, 1.0)):
    """Slot (row, column) of every unit in the order the code turns them on, and the spare slots.

    Units go on in pairs that are point symmetric about the array's centre, nearest the centre
    first, so a linear gradient cancels after every even count. The pairs alternate which half
    goes first. With an odd count the last unit keeps the left slot of its pair and the right
    one stays a spare, which must then be a row's last slot.
    """
    order, _, spares = interleave(count, 0, rows, columns, pitch)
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


def _diode_tie(cell, device):
    """A diode unit's drain strip joined to its last gate contact on metal 1, below the channel."""
    gate = device.gate(device.nf - 1, "bottom")
    drain = device.sd(device.nf)
    cell.box("m1", Rect(gate.x0, gate.y0, drain.x1, gate.y1))
    cell.box("m1", Rect(drain.x0, gate.y0, drain.x1, drain.y0 + 10))


def check_prefix(prefix):
    """A prefix of instance names: letters and digits, starting with a letter, or none."""
    if not isinstance(prefix, str) or prefix and not (prefix[0].isalpha() and prefix.isalnum() and prefix.isascii()):
        raise LayoutError(f"a prefix is letters and digits after a letter, not {prefix!r}")
    return prefix


def net_label(cell, text, layer, rect):
    """A label that names a net inside a block without making it a port."""
    if not text or any(c.isspace() for c in text):
        raise LayoutError(f"bad label {text!r}")
    cell.lines += [f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}", f"label {text} c {layer}"]


def draw(cell, x, y, count, w, l, series, rows, columns, ring=True, diode=0, gaps=(), rail="right", labels=False,
         dummy_length=None, prefix=""):
    """Draw the array with its outline's lower left corner at (x, y) um; pins G, VSS and D0 onwards.

    diode units are interleaved with the code units (interleave()) and have their drains on G. gaps are the
    rows after which a tap bar crosses the ring. rail puts the VSS vertical over the ring's right or left
    side. labels names each drain pad's net D0 onwards without making it a port, for a block's check.
    dummy_length draws the dummies shorter than the units (um). prefix goes before every instance name
    (U_0 becomes REFU_0 with prefix REF), so that two arrays can stand in one cell.
    """
    check_prefix(prefix)
    check_parameters(count, w, l, series, rows, columns, diode)
    gaps = check_gaps(gaps, rows)
    if rail not in RAILS:
        raise LayoutError(f"rail must be one of {', '.join(RAILS)}, not {rail!r}")
    dummy_l = l if dummy_length is None else dummy_length
    check_device(KIND, w, dummy_l, 1)
    if nm(dummy_l) > nm(l):
        raise LayoutError(f"dummies of {dummy_l} um are longer than the units' {l} um")
    spec = DEVICES[KIND]
    w_nm, l_nm = nm(w), nm(l)
    pitch = l_nm + PITCH_EXTRA_NM
    unit_width = series * pitch + spec.width_extra_nm
    dummy_width = nm(dummy_l) + PITCH_EXTRA_NM + spec.width_extra_nm
    row_height = w_nm + spec.height_extra_nm + ROW_GAP
    order, diodes, spares = interleave(count, diode, rows, columns, (unit_width + UNIT_GAP, row_height))
    slot_name = {slot: f"{UNIT}_{k}" for k, slot in enumerate(order)}
    slot_name.update({slot: f"{DIODE}_{k}" for k, slot in enumerate(diodes)})
    slot_name.update({slot: f"{SPARE}_{k}" for k, slot in enumerate(spares)})

    # local coordinates first, the left dummy of row 0 at the origin
    extra = BAR_GAP - ROW_GAP
    row_ys = [r * row_height + extra * sum(1 for gap in gaps if gap < r) for r in range(rows)]
    first_x = dummy_width + GATE_GAP
    last_x = first_x + columns * (unit_width + UNIT_GAP) - UNIT_GAP
    right = last_x + UNIT_GAP + dummy_width
    top = row_ys[-1] + row_height - ROW_GAP
    gate_x = _snap(dummy_width + GATE_GAP // 2)
    ring_local = Rect(-guard.RING_GAP, -guard.RING_GAP, right + guard.RING_GAP, top + guard.RING_GAP)
    rail_x = ring_local.x1 if rail == "right" else ring_local.x0
    outline_local = ring_local.grow(guard.TAP_HALF)
    dx, dy = nm(x) - outline_local.x0, nm(y) - outline_local.y0

    def place(name, local_x, local_y, fingers, length=l):
        return cell.device(prefix + name, KIND, (local_x + dx) / 1000, (local_y + dy) / 1000, w, length, fingers)

    pins = {}
    grid = []
    bars, tracks = [], []
    dummies = 0
    for r, row_y in enumerate(row_ys):
        names = [DUMMY]
        left = place(f"{DUMMY}_{dummies}", 0, row_y, 1, dummy_l)
        dummies += 1
        devices = [(DUMMY, left)]
        for c in range(columns):
            local_x = first_x + c * (unit_width + UNIT_GAP)
            name = slot_name[(r, c)]
            names.append(name.split("_")[0])
            devices.append((name, place(name, local_x, row_y, series)))
        right_dummy = place(f"{DUMMY}_{dummies}", last_x + UNIT_GAP, row_y, 1, dummy_l)
        dummies += 1
        devices.append((DUMMY, right_dummy))
        names.append(DUMMY)
        grid.append(names)

        # rail track over the upper gate contacts, a jog down to every source
        strip = left.sd(0)
        middle = _snap((strip.y0 + strip.y1) // 2)
        track_y = middle + PAD_HALF + 150 + TRACK // 2
        tracks.append(track_y)
        if rail == "right":
            track = (_centre_x(strip) - JOG // 2, rail_x + dx + VIA2 // 2 + VIA_END)
        else:
            track = (rail_x + dx - VIA2 // 2 - VIA_END, _centre_x(right_dummy.sd(0)) + JOG // 2)
        cell.box("m2", Rect(track[0], track_y - TRACK // 2, track[1], track_y + TRACK // 2))
        units = []
        for name, device in devices:
            kind = name.split("_")[0]
            if kind in (UNIT, DIODE):
                units.append(device)
            if kind == UNIT:
                drain = device.sd(series)
                _stack(cell, _centre_x(drain), middle)
                pad = Rect(_centre_x(drain) - PIN[0] // 2, middle - PIN[1] // 2, _centre_x(drain) + PIN[0] // 2,
                           middle + PIN[1] // 2)
                cell.box("m3", pad)
                pins[f"D{name.split('_')[1]}"] = ("m3", pad)
                if labels:
                    net_label(cell, f"D{name.split('_')[1]}", "m3", pad)
            elif kind == DIODE:
                _diode_tie(cell, device)
            else:
                _tie(cell, device)
            source = device.sd(0)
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

    # metal 3 verticals: G over the gap, VSS over the ring's right or left side
    gate_pin = Rect(gate_x + dx - VERTICAL // 2, min(bars) - VIA2 // 2 - VIA_END, gate_x + dx + VERTICAL // 2,
                    max(bars) + VIA2 // 2 + VIA_END)
    cell.box("m3", gate_pin)
    pins["G"] = ("m3", gate_pin)
    for track_y in tracks:
        _stack(cell, rail_x + dx, track_y)
    rail_pin = Rect(rail_x + dx - VERTICAL // 2, min(tracks) - VIA2 // 2 - VIA_END, rail_x + dx + VERTICAL // 2,
                    max(tracks) + VIA2 // 2 + VIA_END)
    cell.box("m3", rail_pin)
    pins["VSS"] = ("m3", rail_pin)

    # tap bars halfway between the rows on either side of each gap
    outline_height = w_nm + spec.height_extra_nm
    tap_bars = [row_ys[gap] + outline_height + BAR_GAP // 2 + dy for gap in gaps]
    ring_rect = Rect(ring_local.x0 + dx, ring_local.y0 + dy, ring_local.x1 + dx, ring_local.y1 + dy)
    if ring:
        guard.substrate_ring(cell, ring_rect, "VSS", bars=tap_bars)
    outline = Rect(outline_local.x0 + dx, outline_local.y0 + dy, outline_local.x1 + dx, outline_local.y1 + dy)
    expected = {"units": count, "w": w, "l": l, "series": series, "rows": rows, "spares": len(spares),
                "tolerance": TOLERANCE}
    if dummy_length is not None:
        expected["dummy_l"] = dummy_l
    if prefix:
        expected["prefix"] = prefix
    if diode:
        expected.update({"diode": diode, "spread": SPREAD})
    return UnitArray(outline, pins, ring_rect, grid, expected, order, diodes, [row_y + dy for row_y in row_ys],
                     tap_bars)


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
    value = expected.get("dummy_l", values["l"])
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= values["l"]:
        raise ValueError(f"dummy_l must be a positive number up to l, not {value!r}")
    values["dummy_l"] = float(value)
    # a block that wires the drains inside itself has no drain pins to look for
    values["pins"] = expected.get("pins", True)
    if not isinstance(values["pins"], bool):
        raise ValueError(f"pins must be true or false, not {values['pins']!r}")
    # an array without a diode leaves both out
    value = expected.get("diode", 0)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"diode must be a whole number, not {value!r}")
    values["diode"] = value
    if value and "spread" not in expected:
        raise ValueError("an array with a diode needs the spread of its units")
    value = expected.get("spread", SPREAD)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"spread must be a positive number, not {value!r}")
    values["spread"] = float(value)
    try:
        values["prefix"] = check_prefix(expected.get("prefix", ""))
    except LayoutError as error:
        raise ValueError(str(error)) from None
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
    # the array's own instances, named without its prefix from here on
    prefix = values["prefix"]
    units = [replace(unit, device=unit.device[len(prefix):]) for unit in units
             if unit.device.startswith(prefix) and unit.device[len(prefix):] in (UNIT, DIODE, DUMMY, SPARE)]
    if not units:
        return [], [f"{cell_name}: no unit instances ({prefix}U_INDEX) in the layout"]
    problems = []

    # counts
    found = {name: [unit for unit in units if unit.device == name] for name in (UNIT, DIODE, DUMMY, SPARE)}
    wanted = {UNIT: values["units"], DIODE: values["diode"], DUMMY: 2 * values["rows"], SPARE: values["spares"]}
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
        wanted = (channel[0], round(values["dummy_l"], DIGITS)) if unit.device == DUMMY else channel
        if found_channels != [wanted] * fingers:
            problems.append(f"{cell_name}: {unit.name} has channels {found_channels}, expected {fingers} of "
                            f"{wanted[0]:g}/{wanted[1]:g}")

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
    slots = found[UNIT] + found[DIODE] + found[SPARE]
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
    if found[DIODE]:
        lines += _diode_figures(cell_name, found[UNIT], found[DIODE], (cx, cy), values, problems)
    return lines, problems


def _rms(units, centre):
    return math.sqrt(sum((x - centre[0]) ** 2 + (y - centre[1]) ** 2 for x, y in (unit.centre for unit in units))
                     / len(units))


def _diode_figures(cell_name, code, diode, centre, values, problems):
    """The diode's centroid on the array's centre, and its units as far out on the whole as the code units."""
    x = sum(unit.centre[0] for unit in diode) / len(diode) - centre[0]
    y = sum(unit.centre[1] for unit in diode) / len(diode) - centre[1]
    off_x, off_y = round(x, DIGITS) + 0.0, round(y, DIGITS) + 0.0
    lines = [f"diode: centroid off by ({off_x:+.3f}, {off_y:+.3f}) um"]
    if abs(x) > values["tolerance"] or abs(y) > values["tolerance"]:
        problems.append(f"{cell_name}: the diode's {len(diode)} units have their centroid ({x:+.3f}, {y:+.3f}) um "
                        f"from the array's centre, more than {values['tolerance']} um")
    diode_rms, code_rms = _rms(diode, centre), _rms(code, centre)
    lines.append(f"rms distance from the centre: diode {diode_rms:.3f} um, code units {code_rms:.3f} um")
    if code_rms > 0 and abs(diode_rms / code_rms - 1) > values["spread"]:
        problems.append(f"{cell_name}: the diode's units lie {diode_rms:.3f} um rms from the array's centre "
                        f"against {code_rms:.3f} um for the code units, more than {values['spread']:.0%} apart")
    return lines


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

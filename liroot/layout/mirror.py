"""Ratioed current mirror of unit devices in a two-dimensional common-centroid array, and its check."""

import re
from dataclasses import dataclass, field

from liroot.layout import guard
from liroot.layout.magic import (DEVICES, GRID_NM, PITCH_EXTRA_NM, STRIP_NM, LayoutError, Rect, Sample, check_device,
                                 nm, subckt)
from liroot.layout.units import UnitError, centroid, read_units, rows as unit_rows

DUMMY = "DUMMY"
CASCODE_PREFIX = "C"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*$")
PORT_KEYS = ("IN", "VB", "RAIL")
RAIL = {"nfet_g5v0d10v5": "VSS", "pfet_g5v0d10v5": "VDD"}
BODY_RING = {"nfet_g5v0d10v5": guard.substrate_ring, "pfet_g5v0d10v5": guard.nwell_ring}
KIT_NAME = "sky130_fd_pr__{kind}"

# drawing, in nm
# Generator outlines may abut for the pfet; the nfet's diffusion needs 0.3 um (diff/tap.15a), and
# rows need 0.3 um between the gate contacts of one and the next (poly.2).
UNIT_GAP = {"nfet_g5v0d10v5": 300, "pfet_g5v0d10v5": 0}
ROW_GAP = 300
# A tap bar across the ring between the array and the cascode row keeps every device within the
# latch-up distance of a tap (LU.2 and LU.3, 15 um).
CASCODE_GAP = 2 * guard.RING_GAP
TRACK = 300          # metal 2 tracks over the rows
TRACK_PITCH = 700
VERTICAL = 400       # metal 3 verticals over the array
VERTICAL_PITCH = 1000
# The gap after the left dummies is wider, to hold the via that joins each row's gate bar to IN
# clear of the strips on both sides.
BAR_VIA_GAP = {"nfet_g5v0d10v5": 600, "pfet_g5v0d10v5": 300}
VB_TO_ARRAY = 700     # VB pad left of the array, clear of a via stack on it
RING_CLEAR = 800      # ring centre line beyond the VB pad
VIA1 = 260
VIA2 = 280
VIA1_SURROUND = 30
VIA_END = 50          # metal beyond a via at the end of a wire, for the directional surround

TOLERANCE = 0.05    # um, centroid of an output from its reference's


@dataclass
class Mirror:
    """What a block needs, in nm: outline, pins (net: (layer, Rect)), the ring's centre line (drawn by the
    caller when ring is False), the rows of unit names, the check's expectation and the tap bars' heights."""
    outline: Rect
    pins: dict
    ring: Rect
    rows: list
    expected: dict = field(default_factory=dict)
    taps: list = field(default_factory=list)


# parameters

def _whole(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LayoutError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def cascoded_devices(units, cascode):
    if cascode is None or cascode is False:
        return []
    if cascode is True:
        return list(units)
    if isinstance(cascode, str):
        cascode = [cascode]
    chosen = list(cascode)
    for name in chosen:
        if name not in units:
            raise LayoutError(f"cascode on {name!r}, which is not a device of the mirror")
    if len(set(chosen)) != len(chosen):
        raise LayoutError(f"cascode list {chosen} names a device twice")
    return [name for name in units if name in chosen]


def cascode_widths(units, cascoded, cascode_size, fingers):
    """Fingers and finger width (nm) of the one cascode of each cascoded device, which carries all its units."""
    fingers = dict(fingers or {})
    for name in fingers:
        if name not in cascoded:
            raise LayoutError(f"cascode fingers given for {name!r}, which has no cascode")
    result = {}
    cw = nm(float(cascode_size[0]))
    for name in cascoded:
        count = _whole(fingers.get(name, units[name]), f"cascode fingers of {name}", 1)
        total = cw * units[name]
        if total % count or (total // count) % 5:
            raise LayoutError(f"{units[name]} cascode units of {cascode_size[0]} um do not split into {count} "
                              f"fingers on the 5 nm grid")
        result[name] = (count, total // count)
    return result


def check_parameters(kind, w, l, units, reference="REF", dummies=1, rows=1, cascode=None, cascode_size=None,
                     pair_odd=False):
    """Check everything before Magic runs; return the cascoded devices and the grid (rows, columns).

    With pair_odd, devices of odd count beyond the one that takes the centre slot are allowed; arrange
    then gives them the innermost free slot pairs, one unit of each in a pair.
    """
    check_device(kind, w, l, 1)
    if cascode_size is not None:
        if not isinstance(cascode_size, (tuple, list)) or len(cascode_size) != 2:
            raise LayoutError(f"cascode_size must be (w, l) in um, not {cascode_size!r}")
        check_device(kind, *cascode_size, 1)
    if not isinstance(units, dict) or not units:
        raise LayoutError(f"units must be a dict of device: count, not {units!r}")
    for name, count in units.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise LayoutError(f"device name {name!r} must be a letter followed by letters and digits")
        if name == DUMMY or name in PORT_KEYS:
            raise LayoutError(f"device name {name} is reserved")
        _whole(count, f"unit count of {name}", 1)
    if reference not in units:
        raise LayoutError(f"reference {reference!r} is not among the devices {list(units)}")
    if len(units) < 2:
        raise LayoutError("a mirror needs at least one output besides the reference")
    _whole(dummies, "dummies at each end", 1)
    _whole(rows, "rows", 1)

    cascoded = cascoded_devices(units, cascode)
    for name in cascoded:
        if CASCODE_PREFIX + name in units:
            raise LayoutError(f"cascode of {name} would be named {CASCODE_PREFIX + name}, which is a device")

    # Pairs are point symmetric, so an odd count needs the centre slot. With one odd count the total
    # is odd, so a grid that the total fills has odd rows and columns and a centre slot.
    total = sum(units.values())
    if total % rows:
        raise LayoutError(f"{total} units do not fill {rows} rows evenly")
    columns = total // rows
    odd = [name for name, count in units.items() if count % 2]
    if len(odd) > 1 and not pair_odd:
        raise LayoutError(f"{' and '.join(odd)} have odd unit counts; only one device can take the centre, "
                          f"so their centroids cannot both fall on the reference's")
    return cascoded, rows, columns


def arrange(units, rows, columns, pitch=(1, 1)):
    """Device name at every slot, rows from the bottom, each left to right.

    pitch (x, y) weighs the distance from the centre that orders the slots, so that with wide units
    the inner slots run along a column rather than along a row.
    """
    # Every device takes slots in pairs that are point symmetric about the array's centre, and an
    # odd count takes the centre slot itself, so every centroid lands on the centre.
    grid = [[None] * columns for _ in range(rows)]
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    px, py = pitch

    # slot pairs from the centre outwards
    slots = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda s: (((s[0] - centre_row) * py) ** 2 + ((s[1] - centre_column) * px) ** 2, s[0], s[1]))
    remaining = dict(units)
    odd = [name for name, count in units.items() if count % 2]
    if odd and rows % 2 and columns % 2:
        name = odd.pop(0)
        grid[rows // 2][columns // 2] = name
        remaining[name] -= 1
    # Further odd devices share the innermost free pairs, so each is off the centre by half the pair's
    # distance over its own count.
    for first, second in zip(odd[0::2], odd[1::2]):
        r, c = next(slot for slot in slots if grid[slot[0]][slot[1]] is None)
        grid[r][c] = first
        grid[rows - 1 - r][columns - 1 - c] = second
        remaining[first] -= 1
        remaining[second] -= 1
    pairs = {name: count // 2 for name, count in remaining.items()}
    left = dict(pairs)
    for r, c in slots:
        if grid[r][c] is not None:
            continue
        # the device furthest behind its share takes the next pair, so devices interleave
        name = max(left, key=lambda n: (left[n] / pairs[n] if pairs[n] else -1, -list(units).index(n)))
        grid[r][c] = name
        grid[rows - 1 - r][columns - 1 - c] = name
        left[name] -= 1
    return grid


def netlist(kind, w, l, units, reference="REF", cascode=None, nets=None, cascode_size=None, cascode_fingers=None,
            extras=()):
    """Schematic lines of the real devices; nets maps IN, VB, RAIL and each output to a net name.

    A cascoded device's units share one drain node, NAME_D, and its cascode is written as one
    instance a finger.
    """
    cw, cl = cascode_size or (w, l)
    cascoded = cascoded_devices(units, cascode)
    widths = cascode_widths(units, cascoded, (cw, cl), cascode_fingers)
    names = {"IN": "IN", "VB": "VB", "RAIL": RAIL.get(kind, "RAIL")}
    names.update({name: name for name in units if name != reference})
    names.update(nets or {})
    rail = names["RAIL"]
    model = KIT_NAME.format(kind=kind)
    lines = []
    for name, count in units.items():
        drain = names["IN"] if name == reference else names[name]
        inner = f"{name}_D" if name in cascoded else drain
        for index in range(count):
            lines.append(f"X{name}_{index} {inner} {names['IN']} {rail} {rail} {model} w={w} l={l}")
        if name in cascoded:
            fingers, width = widths[name]
            for index in range(fingers):
                lines.append(f"X{CASCODE_PREFIX}{name}_{index} {drain} {names['VB']} {inner} {rail} {model} "
                             f"w={_number(width / 1000)} l={cl}")
    for name in extras:
        lines.append(f"X{name}_0 {names.get(name, name)} {names['IN']} {rail} {rail} {model} w={w} l={l}")
    return lines


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


# drawing

def _via1(cell, x, y):
    rect = Rect(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    # strips and rings are narrower than the via, so the pad carries the surround itself
    cell.box("m1", Rect(rect.x0, rect.y0 - VIA1_SURROUND, rect.x1, rect.y1 + VIA1_SURROUND))
    cell.box("m2", rect)
    cell.box("via1", rect)


def _via2(cell, x, y):
    rect = Rect(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    cell.box("m2", rect)
    cell.box("m3", rect)
    cell.box("via2", rect)


def _vertical(cell, layer, width, x, y0, y1):
    cell.box(layer, Rect(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)))


def _horizontal(cell, layer, width, y, x0, x1):
    cell.box(layer, Rect(min(x0, x1), y - width // 2, max(x0, x1), y + width // 2))


def _centre_x(strip):
    return strip.x0 + STRIP_NM // 2


def _snap(value):
    return (value // 10) * 10


@dataclass
class Plan:
    """Where every device of a mirror goes, in nm, before anything is drawn."""
    kind: str
    reference: str
    outputs: list
    extras: list        # devices on the mirror's gate outside the centroid, one unit each
    cascoded: list
    dummy: str
    grid: list          # device names of every array row, dummies included, bottom row first
    units: dict         # (row, column): (x, y) of the unit's lower left corner
    unit_size: tuple    # (w, l) in um
    cascodes: dict      # device: (x, y, fingers, finger width in um, l in um)
    in_x: int           # the IN vertical, in the gap after the left dummies
    vb_x: int
    rail_x: int
    ring: Rect
    outline: Rect
    taps: list          # y of the tap bars across the ring


def place(x, y, kind, w, l, units, reference, dummies, rows, cascoded, cascode_size, widths, dummy, margin,
          extras=()):
    """A plan with the outline's lower left corner at (x, y) um; the array's first dummy starts at 0 locally.

    Each extra unit takes the place of a dummy at the right end of the middle row.
    """
    spec = DEVICES[kind]
    gap = UNIT_GAP[kind]
    w_nm, l_nm = nm(w), nm(l)
    unit_width = l_nm + PITCH_EXTRA_NM + spec.width_extra_nm
    unit_height = w_nm + spec.height_extra_nm
    columns = sum(units.values()) // rows
    grid = arrange(units, rows, columns)
    names = [[dummy] * dummies + row + [dummy] * dummies for row in grid]
    # an extra unit stands in for the middle row's last dummy, since it is a unit of the same size
    for k, extra in enumerate(extras):
        names[rows // 2][-1 - k] = extra

    slots = {}
    extra = max(BAR_VIA_GAP[kind] - gap, 0)
    for r, row in enumerate(names):
        for c, _ in enumerate(row):
            slots[(r, c)] = (c * (unit_width + gap) + (extra if c >= dummies else 0), r * (unit_height + ROW_GAP))
    right = len(names[0]) * (unit_width + gap) - gap + extra
    in_x = _snap(dummies * (unit_width + gap) - gap + (gap + extra) // 2)
    top = rows * (unit_height + ROW_GAP) - ROW_GAP

    # one cascode for each cascoded device, side by side in a row over the array
    cascodes = {}
    cl_nm = nm(cascode_size[1]) if cascoded else 0
    cx = 0
    cascode_top = top
    for name in cascoded:
        fingers, width = widths[name]
        cascodes[name] = (cx, top + CASCODE_GAP, fingers, width / 1000, cascode_size[1])
        cx += fingers * (cl_nm + PITCH_EXTRA_NM) + spec.width_extra_nm + gap
        cascode_top = max(cascode_top, top + CASCODE_GAP + width + spec.height_extra_nm)
    taps = [top + CASCODE_GAP // 2] if cascoded else []
    right = max(right, cx - gap)

    vb_x = -VB_TO_ARRAY
    rail_x = right + guard.RING_GAP
    left = (vb_x - RING_CLEAR) if cascoded else -guard.RING_GAP
    ring_local = Rect(left, -guard.RING_GAP, rail_x, cascode_top + guard.RING_GAP)
    outline_local = ring_local.grow(margin)
    dx, dy = nm(x) - outline_local.x0, nm(y) - outline_local.y0

    def shifted(rect):
        return Rect(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)

    return Plan(kind, reference, [name for name in units if name != reference], list(extras), cascoded, dummy, names,
                {key: (ux + dx, uy + dy) for key, (ux, uy) in slots.items()}, (w, l),
                {name: (cx + dx, cy + dy, f, fw, fl) for name, (cx, cy, f, fw, fl) in cascodes.items()},
                in_x + dx, vb_x + dx, rail_x + dx, shifted(ring_local), shifted(outline_local),
                [tap + dy for tap in taps])


def _track_key(plan, name):
    """The net that a device's unit drains are wired to in the array."""
    if name in plan.cascoded:
        return f"{name}_D"
    return "IN" if name == plan.reference else name


def _stack(cell, x, y):
    """Via 1 and via 2 on one spot, with metal 2 around both for their surround."""
    _via1(cell, x, y)
    _via2(cell, x, y)
    cell.box("m2", Rect(x - VIA2 // 2 - VIA_END, y - VIA2 // 2 - VIA_END, x + VIA2 // 2 + VIA_END,
                        y + VIA2 // 2 + VIA_END))


def _tie_dummy(cell, device):
    """Gate and both strips of a dummy joined on metal 1 below the channel."""
    gate = device.gate(0, "bottom")
    source, drain = device.sd(0), device.sd(1)
    cell.box("m1", Rect(source.x0, gate.y0, drain.x1, gate.y1))
    cell.box("m1", Rect(source.x0, gate.y0, source.x1, source.y0 + 10))
    cell.box("m1", Rect(drain.x0, gate.y0, drain.x1, drain.y0 + 10))


def _place_devices(cell, plan):
    w, l = plan.unit_size
    devices = {}
    counters = {}
    for r, row in enumerate(plan.grid):
        placed = []
        for c, name in enumerate(row):
            index = counters.get(name, 0)
            counters[name] = index + 1
            ux, uy = plan.units[(r, c)]
            placed.append((name, cell.device(f"{name}_{index}", plan.kind, ux / 1000, uy / 1000, w, l)))
        devices[r] = placed
    cascodes = {name: cell.device(f"{CASCODE_PREFIX}{name}", plan.kind, cx / 1000, cy / 1000, fw, fl, f)
                for name, (cx, cy, f, fw, fl) in plan.cascodes.items()}
    return devices, cascodes


def wire(cell, plan, draw_ring):
    """Place the devices of plan and wire them; return the pins (net: (layer, Rect))."""
    dummy = plan.dummy
    devices, cascodes = _place_devices(cell, plan)
    keys = [_track_key(plan, name) for name in [plan.reference] + plan.outputs + plan.extras] + ["RAIL"]
    first_strip = min(device.sd(0).x0 for row in devices.values() for _, device in row)
    last_strip = max(device.sd(1).x1 for row in devices.values() for _, device in row)

    # metal 3 verticals: internal nets and output pins over the cascodes, other outputs over the left dummies
    vertical_x = {}
    cascode_levels = {}
    for name, device in cascodes.items():
        strips = [device.sd(i) for i in range(device.nf + 1)]
        middle = _snap(strips[0].y0 + device.w // 2)
        # The reference's drains reach IN over the other cascodes, so they take a level of their own.
        high = middle + TRACK_PITCH // 2 + (TRACK_PITCH if name == plan.reference else 0)
        cascode_levels[name] = (middle - TRACK_PITCH // 2, high)
        vertical_x[_track_key(plan, name)] = _centre_x(strips[0])
        if name != plan.reference:
            vertical_x[name] = _centre_x(strips[1::2][-1])
    vertical_x["IN"] = plan.in_x
    free = first_strip + VERTICAL_PITCH // 2
    for name in [output for output in plan.outputs if output not in plan.cascoded] + plan.extras:
        while any(abs(free - taken) < VERTICAL_PITCH for taken in vertical_x.values()):
            free += VERTICAL_PITCH // 2
        vertical_x[name] = free
    crowded = sorted(vertical_x.values())
    if any(b - a < VERTICAL_PITCH for a, b in zip(crowded, crowded[1:])):
        raise LayoutError(f"metal 3 verticals at {crowded} nm are closer than {VERTICAL_PITCH} nm; "
                          f"change the cascode fingers")

    # rows: tracks, every strip on its track, dummies tied, and the gate bar to IN
    levels = {key: [] for key in keys + ["IN"]}
    bars = []
    for row in devices.values():
        sample = row[0][1]
        strip = sample.sd(0)
        middle = _snap((strip.y0 + strip.y1) // 2)
        first = middle - (len(keys) - 1) * TRACK_PITCH // 2
        level = {key: first + k * TRACK_PITCH for k, key in enumerate(keys)}
        for key, track_y in level.items():
            x0 = min(first_strip, vertical_x.get(key, first_strip)) - VIA2 // 2 - VIA_END
            x1 = max(last_strip, vertical_x.get(key, last_strip)) + VIA2 // 2 + VIA_END
            if key == "RAIL":
                x1 = plan.rail_x + VIA2 // 2 + VIA_END
            _horizontal(cell, "m2", TRACK, track_y, x0, x1)
            levels[key].append(track_y)
        for name, device in row:
            source, drain = device.sd(0), device.sd(1)
            _via1(cell, _centre_x(source), level["RAIL"])
            _via1(cell, _centre_x(drain), level["RAIL" if name == dummy else _track_key(plan, name)])
            if name == dummy:
                _tie_dummy(cell, device)
        real = [device for name, device in row if name != dummy]
        gate = real[0].gate(0, "bottom")
        cell.box("m1", Rect(plan.in_x - VIA1 // 2, gate.y0, real[-1].gate(0, "bottom").x1, gate.y1))
        bar_y = (gate.y0 + gate.y1) // 2
        _stack(cell, plan.in_x, bar_y)
        bars.append(bar_y)

    # cascode row: gate bar on VB, sources and drains on their segments
    pins = {}
    if cascodes:
        ordered = list(cascodes.values())
        gate = ordered[0].gate(0, "bottom")
        last_gate = ordered[-1].gate(ordered[-1].nf - 1, "bottom")
        cell.box("m1", Rect(plan.vb_x - VIA1 // 2, gate.y0, last_gate.x1, gate.y1))
        vb_y = (gate.y0 + gate.y1) // 2
        _stack(cell, plan.vb_x, vb_y)
        pins["VB"] = ("m3", Rect(plan.vb_x - VERTICAL // 2, vb_y - 500, plan.vb_x + VERTICAL // 2, vb_y + 500))
        cell.box("m3", pins["VB"][1])
        for name, device in cascodes.items():
            low, high = cascode_levels[name]
            strips = [device.sd(i) for i in range(device.nf + 1)]
            sources, drains = strips[0::2], strips[1::2]
            for strip in sources:
                _via1(cell, _centre_x(strip), low)
            for strip in drains:
                _via1(cell, _centre_x(strip), high)
            _horizontal(cell, "m2", TRACK, low, _centre_x(sources[0]) - VIA2 // 2 - VIA_END,
                        _centre_x(sources[-1]) + VIA2 // 2 + VIA_END)
            drain_x = [_centre_x(strip) for strip in drains]
            if name == plan.reference:
                drain_x.append(plan.in_x)
            _horizontal(cell, "m2", TRACK, high, min(drain_x) - VIA2 // 2 - VIA_END, max(drain_x) + VIA2 // 2 + VIA_END)
            levels[_track_key(plan, name)].append(low)
            if name == plan.reference:
                levels["IN"].append(high)
            if name != plan.reference:
                x_pin = vertical_x[name]
                _via2(cell, x_pin, high)
                pins[name] = ("m3", Rect(x_pin - VERTICAL // 2, drains[0].y0, x_pin + VERTICAL // 2, drains[0].y1))
                cell.box("m3", pins[name][1])

    # verticals joining each net's levels
    for key, x_vertical in vertical_x.items():
        if key in plan.outputs and key in plan.cascoded:
            continue
        for level_y in levels[key]:
            _via2(cell, x_vertical, level_y)
        found = levels[key] + (bars if key == "IN" else [])
        rect = Rect(x_vertical - VERTICAL // 2, min(found) - VIA2 // 2 - VIA_END,
                    x_vertical + VERTICAL // 2, max(found) + VIA2 // 2 + VIA_END)
        cell.box("m3", rect)
        if key in plan.outputs or key in plan.extras or key == "IN":
            pins[key] = ("m3", rect)

    # rail: every rail track to the rail vertical, and to the ring when the mirror has its own
    for level_y in levels["RAIL"]:
        _via2(cell, plan.rail_x, level_y)
        if draw_ring:
            _via1(cell, plan.rail_x, level_y)
    rail = Rect(plan.rail_x - VERTICAL // 2, min(levels["RAIL"]) - VIA2 // 2 - VIA_END,
                plan.rail_x + VERTICAL // 2, max(levels["RAIL"]) + VIA2 // 2 + VIA_END)
    cell.box("m3", rail)
    pins["RAIL"] = ("m3", rail)
    return pins


def draw(cell, x, y, kind, w, l, units, reference="REF", dummies=1, rows=1, cascode=None, cascode_size=None,
         cascode_fingers=None, dummy=DUMMY, ring=True, extras=()):
    """Draw the mirror with its outline's lower left corner at (x, y) um.

    units maps each device, the reference among them, to its unit count; the units fill rows of a
    common-centroid array with dummies at both ends of every row. Each device that cascode names
    (True: all) gets one multi-finger cascode in a row over the array, gate on VB, with
    cascode_fingers[device] fingers (default: one a unit) of cascode_size per unit. Dummies have
    their source and drain on the rail and their gate on the array's gate bar. Pins are metal 3
    over the block: IN, each output, VB and RAIL (VSS for nfet, VDD for pfet). With ring False
    the caller draws one ring around this and other blocks, outside the returned ring line. extras
    names single units on the mirror's gate that need no matching (a sense copy), each drawn in
    place of a dummy at the right end of the middle row, with its own pin and left out of the
    centroids.
    """
    if dummy != DUMMY and (not NAME.match(dummy) or dummy in units):
        raise LayoutError(f"bad dummy name {dummy!r}")
    cascoded, row_count, _ = check_parameters(kind, w, l, units, reference, dummies, rows, cascode, cascode_size)
    cascode_size = cascode_size or (w, l)
    widths = cascode_widths(units, cascoded, cascode_size, cascode_fingers)
    margin = guard.NWELL_OVER_TAP if kind == "pfet_g5v0d10v5" else guard.TAP_HALF
    extras = list(extras)
    for name in extras:
        if not isinstance(name, str) or not NAME.match(name) or name in units or name in (dummy, DUMMY) \
                or name in PORT_KEYS:
            raise LayoutError(f"bad extra unit name {name!r}")
    if len(extras) > dummies:
        raise LayoutError(f"{len(extras)} extra units need as many dummies at each end, not {dummies}")
    plan = place(x, y, kind, w, l, units, reference, dummies, row_count, cascoded, cascode_size, widths, dummy,
                 margin, extras)
    pins = wire(cell, plan, ring)
    placed_rows = [list(row) for row in plan.grid]
    if ring:
        BODY_RING[kind](cell, plan.ring, RAIL[kind], bars=plan.taps)

    counts = dict(units)
    counts.update({name: 1 for name in extras})
    counts[dummy] = sum(row.count(dummy) for row in placed_rows)
    expected = {"units": counts, "reference": reference, "groups": [[reference] + plan.outputs], "extras": extras,
                "rows": placed_rows, "tolerance": TOLERANCE, "dummy": dummy, "own_only": dummy != DUMMY}
    return Mirror(plan.outline, pins, plan.ring, placed_rows, expected, plan.taps)


# narrow units

# Units about 0.5 um wide leave no room for a metal 2 track of every net over each row. Each row then
# carries its rail alone, and every drain goes up on a metal 3 stub to a metal 4 vertical of its
# device over its own column; metal 3 in the gaps between rows joins each device's verticals.
NARROW_GATE_GAP = 700   # after the left dummy: the gate via clear of the first unit's source jog
BAR_GAP = 2 * guard.RING_GAP
LANE_START = 600        # first drain vertical from a column's left edge
LANE_PITCH = 1000
STUB = 400
JOIN = 400
RAIL_TRACK = 200
JOG = 300
VIA3 = 320
VIA3_PAD = VIA3 + 2 * 100


@dataclass
class NarrowArray:
    """A narrow-unit array in nm: the units' extent, the ring's centre line (the caller may raise its
    top), pins, every drain vertical as (device, Rect), the rows of unit names, the check's
    expectation and the tap bars' heights."""
    array: Rect
    ring: Rect
    pins: dict
    verticals: list
    rows: list
    expected: dict = field(default_factory=dict)
    taps: list = field(default_factory=list)


def _via3(cell, x, y):
    cell.via_stack(Rect(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2), "m3", "m4")


def _narrow_inputs(kind, w, l, units, reference, rows, dummy, dummy_length, bars, risers):
    if dummy != DUMMY and (not isinstance(dummy, str) or not NAME.match(dummy) or dummy in units):
        raise LayoutError(f"bad dummy name {dummy!r}")
    _, rows, columns = check_parameters(kind, w, l, units, reference, 1, rows, pair_odd=True)
    dummy_length = l if dummy_length is None else dummy_length
    check_device(kind, w, dummy_length, 1)
    chosen = sorted(set(bars))
    for bar in chosen:
        _whole(bar, "a tap bar's row", 0)
        if bar > rows - 2:
            raise LayoutError(f"a tap bar after row {bar} is not between two of the {rows} rows")
        # asymmetric gaps would move every centroid off the array's centre
        if rows - 2 - bar not in chosen:
            raise LayoutError(f"tap bars {chosen} are not symmetric about the array's centre")
    risers = dict(risers or {})
    for name, places in risers.items():
        if name not in units:
            raise LayoutError(f"riser for {name!r}, which is not a device of the array")
        if not isinstance(places, (list, tuple)) or not all(
                isinstance(x, int) and not isinstance(x, bool) and x % GRID_NM == 0 for x in places):
            raise LayoutError(f"risers of {name} must be x positions in nm on the {GRID_NM} nm grid, not {places!r}")
    return columns, dummy_length, chosen, risers


def draw_narrow(cell, x, y, kind, w, l, units, reference="REF", rows=1, dummy=DUMMY, dummy_length=None, bars=(),
                risers=None):
    """Draw an array of narrow units with the left dummy of its first row at (x, y) um.

    units, reference and rows are as for draw. Every row has one dummy at each end, dummy_length
    long (default l), with its gate and strips on the rail. A device with an odd count takes the
    centre slot, and further odd devices share the innermost slot pairs (one unit each), so their
    centroids sit off the centre; the expectation gives each device its planned offset plus the
    usual tolerance. bars lists rows after which a tap bar crosses the ring, symmetric about the
    centre. risers maps a device to x positions (nm) of metal 4 verticals of its drain that the
    caller continues upwards from the top of the array. The rail tracks are tied onto the ring's
    left and right sides, which the caller draws on the returned centre line (its top may be
    raised). Pins: IN (metal 3 over the gap after the left dummies) and each device with a riser
    (its first riser, metal 4).
    """
    columns, dummy_length, bars, risers = _narrow_inputs(kind, w, l, units, reference, rows, dummy, dummy_length,
                                                          bars, risers)
    spec = DEVICES[kind]
    gap = UNIT_GAP[kind]
    unit_width = nm(l) + PITCH_EXTRA_NM + spec.width_extra_nm
    dummy_width = nm(dummy_length) + PITCH_EXTRA_NM + spec.width_extra_nm
    unit_height = nm(w) + spec.height_extra_nm
    x0, y0 = nm(x), nm(y)

    # places
    column_x = [x0 + dummy_width + NARROW_GATE_GAP + c * (unit_width + gap) for c in range(columns)]
    right_x = column_x[-1] + unit_width + gap
    right = right_x + dummy_width
    in_x = _snap(x0 + dummy_width + NARROW_GATE_GAP // 2)
    row_y = [y0]
    for r in range(rows - 1):
        row_y.append(row_y[-1] + unit_height + (BAR_GAP if r in bars else ROW_GAP))
    top = row_y[-1] + unit_height
    taps = [row_y[bar] + unit_height + BAR_GAP // 2 for bar in bars]
    ring = Rect(x0 - guard.RING_GAP, y0 - guard.RING_GAP, right + guard.RING_GAP, top + guard.RING_GAP)
    grid = arrange(units, rows, columns, (unit_width + gap, unit_height + ROW_GAP))

    # rows: units, dummies, the rail with every source on it, drain stacks and the gate bar to IN
    counters = {}
    placed_rows, stubs, bar_levels = [], {}, []

    def place(name, px, py, length):
        index = counters.get(name, 0)
        counters[name] = index + 1
        return cell.device(f"{name}_{index}", kind, px / 1000, py / 1000, w, length)

    for r, py in enumerate(row_y):
        left = place(dummy, x0, py, dummy_length)
        real = [(c, grid[r][c], place(grid[r][c], column_x[c], py, l)) for c in range(columns)]
        right_dummy = place(dummy, right_x, py, dummy_length)
        placed_rows.append([dummy] + grid[r] + [dummy])
        strip = left.sd(0)
        middle = _snap((strip.y0 + strip.y1) // 2)
        rail_y = middle + VIA2 // 2 + VIA_END + 150 + RAIL_TRACK // 2
        _horizontal(cell, "m2", RAIL_TRACK, rail_y, ring.x0 - VIA1 // 2, ring.x1 + VIA1 // 2)
        for ring_x in (ring.x0, ring.x1):
            _via1(cell, ring_x, rail_y)
            pad = VIA2 // 2 + VIA_END
            cell.box("m2", Rect(ring_x - pad, rail_y - pad, ring_x + pad, rail_y + pad))
        for device in [left, right_dummy] + [device for _, _, device in real]:
            source_x = _centre_x(device.sd(0))
            _via1(cell, source_x, middle)
            _vertical(cell, "m2", JOG, source_x, middle - VIA1 // 2 - VIA_END, rail_y)
        for device in (left, right_dummy):
            _tie_dummy(cell, device)
        for c, name, device in real:
            drain_x = _centre_x(device.sd(1))
            _stack(cell, drain_x, middle)
            stubs.setdefault((c, name), []).append((middle, drain_x))
        gate = real[0][2].gate(0, "bottom")
        cell.box("m1", Rect(in_x - VIA1 // 2, gate.y0, real[-1][2].gate(0, "bottom").x1, gate.y1))
        bar_y = (gate.y0 + gate.y1) // 2
        _stack(cell, in_x, bar_y)
        bar_levels.append(bar_y)
    gate_pin = Rect(in_x - VERTICAL // 2, min(bar_levels) - VIA2 // 2 - VIA_END, in_x + VERTICAL // 2,
                    max(bar_levels) + VIA2 // 2 + VIA_END)
    cell.box("m3", gate_pin)

    # drain verticals: a device's riser where one falls in the column, else the first free lane
    def column_of(px):
        return next((c for c in range(columns) if column_x[c] <= px < column_x[c] + unit_width), None)

    verticals = {name: [{"x": px, "ys": [], "riser": True} for px in places] for name, places in risers.items()}
    for c in range(columns):
        for name in units:
            if (c, name) not in stubs:
                continue
            own = [v for v in verticals.get(name, []) if v["riser"] and column_of(v["x"]) == c]
            if own:
                target = own[0]
            else:
                taken = [v["x"] for found in verticals.values() for v in found]
                lanes = range(column_x[c] + LANE_START, column_x[c] + unit_width - LANE_START + 1, LANE_PITCH)
                lane = next((px for px in lanes if all(abs(px - other) >= LANE_PITCH for other in taken)), None)
                if lane is None:
                    raise LayoutError(f"no free lane for the drain vertical of {name} over column {c}")
                target = {"x": lane, "ys": [], "riser": False}
                verticals.setdefault(name, []).append(target)
            for middle, drain_x in stubs[(c, name)]:
                _horizontal(cell, "m3", STUB, middle, min(target["x"], drain_x) - STUB // 2,
                            max(target["x"], drain_x) + STUB // 2)
                _via3(cell, target["x"], middle)
                target["ys"].append(middle)

    # joins, one row gap each from the top down; the reference's also reaches IN
    joined = [name for name in units if len(verticals.get(name, [])) > 1 or name == reference]
    if len(joined) > rows - 1:
        raise LayoutError(f"{len(joined)} devices need a join, and {rows} rows have {rows - 1} gaps")
    for name, r in zip(joined, reversed(range(rows - 1))):
        join_y = _snap((row_y[r] + unit_height + row_y[r + 1]) // 2)
        xs = [v["x"] for v in verticals[name]] + ([in_x] if name == reference else [])
        _horizontal(cell, "m3", JOIN, join_y, min(xs) - VIA3_PAD // 2, max(xs) + VIA3_PAD // 2)
        for v in verticals[name]:
            _via3(cell, v["x"], join_y)
            v["ys"].append(join_y)

    pins = {"IN": ("m3", gate_pin)}
    drawn = []
    for name in units:
        for v in verticals.get(name, []):
            if not v["ys"]:
                raise LayoutError(f"the riser of {name} at {v['x']} nm reaches none of its units")
            high = top if v["riser"] else max(v["ys"]) + VIA3_PAD // 2
            rect = Rect(v["x"] - VERTICAL // 2, min(v["ys"]) - VIA3_PAD // 2, v["x"] + VERTICAL // 2, high)
            cell.box("m4", rect)
            drawn.append((name, rect))
            if v["riser"] and name not in pins:
                pins[name] = ("m4", rect)

    # the check's expectation, with each device's planned offset from the reference
    centres = {}
    for r in range(rows):
        for c in range(columns):
            centres.setdefault(grid[r][c], []).append((column_x[c] + unit_width / 2, row_y[r] + unit_height / 2))
    planned = {name: (sum(p[0] for p in found) / len(found), sum(p[1] for p in found) / len(found))
               for name, found in centres.items()}
    rx, ry = planned[reference]
    tolerances = {}
    for name, (cx, cy) in planned.items():
        offset = max(abs(cx - rx), abs(cy - ry)) / 1000
        if name != reference and offset > 0.001:
            tolerances[name] = round(offset + TOLERANCE, 3)
    counts = dict(units)
    counts[dummy] = 2 * rows
    expected = {"units": counts, "reference": reference, "groups": [[reference] + [n for n in units if n != reference]],
                "extras": [], "rows": placed_rows, "tolerance": TOLERANCE, "tolerances": tolerances, "dummy": dummy,
                "own_only": dummy != DUMMY}
    return NarrowArray(Rect(x0, y0, right, top), ring, pins, drawn, placed_rows, expected, taps)


# layout check

def _expectation(expected):
    counts = expected["units"]
    if not isinstance(counts, dict) or not counts or not all(
            isinstance(name, str) and isinstance(count, int) and not isinstance(count, bool)
            for name, count in counts.items()):
        raise ValueError("units must map device names to whole counts")
    groups = expected["groups"]
    if not isinstance(groups, list) or not groups or not all(
            isinstance(group, list) and len(group) >= 2 and all(isinstance(name, str) for name in group)
            for group in groups):
        raise ValueError("groups must be lists of a reference and at least one output")
    tolerance = float(expected.get("tolerance", TOLERANCE))
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    # devices whose centroid the arrangement itself puts off the reference's, with their own limit
    tolerances = expected.get("tolerances", {})
    if not isinstance(tolerances, dict) or not all(
            isinstance(name, str) and isinstance(limit, (int, float)) and not isinstance(limit, bool) and limit > 0
            for name, limit in tolerances.items()):
        raise ValueError("tolerances must map device names to positive limits in um")
    order = expected.get("rows")
    if order is not None and not (isinstance(order, list) and all(isinstance(row, list) for row in order)):
        raise ValueError("rows must be lists of device names")
    return counts, groups, tolerance, tolerances, order


def inspect_layout(gds_path, cell_name, expected):
    """Centroids (um) of every device named in expected's groups, and the list of problems."""
    try:
        units = read_units(gds_path, cell_name)
    except UnitError as error:
        return {}, [str(error)]
    if not units:
        return {}, [f"{cell_name}: no unit instances (NAME_INDEX) in the layout"]
    try:
        counts, groups, tolerance, tolerances, order = _expectation(expected)
    except (KeyError, TypeError, ValueError) as error:
        return {}, [f"{cell_name}: unreadable expectation {expected!r} ({error})"]
    dummy = expected.get("dummy", DUMMY)
    ends = {dummy} | set(expected.get("extras", []))
    if expected.get("own_only", False):
        units = [unit for unit in units if unit.device in counts]
        if not units:
            return {}, [f"{cell_name}: none of the devices {sorted(counts)} is in the layout"]
    problems = []

    # unit counts
    found = {}
    for unit in units:
        found[unit.device] = found.get(unit.device, 0) + 1
    for device in sorted(set(counts) | set(found)):
        if found.get(device, 0) != counts.get(device, 0):
            problems.append(f"{cell_name}: {found.get(device, 0)} units of {device}, expected {counts.get(device, 0)}")

    # dummies at the ends and the order of every row
    layout_rows = unit_rows(units)
    for number, row in enumerate(layout_rows):
        names = [unit.device for unit in row]
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if unit.device not in ends:
                problems.append(f"{cell_name}: row {number} ends on the {end} with {unit.name}, not a dummy")
        if order is not None and number < len(order) and names != order[number]:
            problems.append(f"{cell_name}: row {number} reads {' '.join(names)}, expected {' '.join(order[number])}")
    if order is not None and len(layout_rows) != len(order):
        problems.append(f"{cell_name}: {len(layout_rows)} rows of units, expected {len(order)}")

    # centroids
    centroids = {}
    for group in groups:
        for device in group:
            members = [unit for unit in units if unit.device == device]
            if members:
                centroids[device] = centroid(members)
            else:
                problems.append(f"{cell_name}: no units of {device}, so no centroid")
        if group[0] not in centroids:
            continue
        rx, ry = centroids[group[0]]
        for device in group[1:]:
            if device not in centroids:
                continue
            cx, cy = centroids[device]
            limit = tolerances.get(device, tolerance)
            if abs(cx - rx) > limit or abs(cy - ry) > limit:
                problems.append(f"{cell_name}: centroid of {device} at ({cx:.3f}, {cy:.3f}) um is off {group[0]}'s "
                                f"({rx:.3f}, {ry:.3f}) um by ({cx - rx:+.3f}, {cy - ry:+.3f}), more than {limit} um")
    return centroids, problems


def check_layout(gds_path, cell_name, expected):
    return inspect_layout(gds_path, cell_name, expected)[1]


# sample cells

SAMPLE_W = 3
SAMPLE_L = 4
SAMPLE_UNITS = {"REF": 2, "OUT": 8}
SAMPLE_ROWS = 2
SAMPLE_FINGERS = {"REF": 2, "OUT": 4}
OUTER_GAP = guard.NWELL_OVER_TAP + 1500


def _label_ports(cell, mirror, names):
    for key, port in names.items():
        layer, rect = mirror.pins[key]
        cell.label(port, layer, rect)


def sample_n14(cell):
    mirror = draw(cell, 0, 0, "nfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS, rows=SAMPLE_ROWS)
    _label_ports(cell, mirror, {"IN": "IN", "OUT": "OUT", "RAIL": "VSS"})
    lines = netlist("nfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS)
    return Sample(subckt(cell.name, ["IN", "OUT", "VSS"], lines, "liroot/layout/mirror.py"),
                  checks={"mirror": mirror.expected})


def sample_p14c(cell):
    mirror = draw(cell, 0, 0, "pfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS, rows=SAMPLE_ROWS, cascode=True,
                  cascode_fingers=SAMPLE_FINGERS)
    _label_ports(cell, mirror, {"IN": "IN", "OUT": "OUT", "VB": "VB", "RAIL": "VDD"})
    outer = guard.substrate_ring(cell, mirror.ring.grow(OUTER_GAP), "VSS")
    cell.label("VSS", "m1", Rect(outer.x0 - guard.M1_HALF, outer.y0 + 400, outer.x0 + guard.M1_HALF, outer.y0 + 1400))
    lines = netlist("pfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS, cascode=True,
                    cascode_fingers=SAMPLE_FINGERS)
    return Sample(subckt(cell.name, ["IN", "OUT", "VB", "VDD", "VSS"], lines, "liroot/layout/mirror.py"),
                  checks={"mirror": mirror.expected})


SAMPLES = {
    "mirror_n14": sample_n14,
    "mirror_p14c": sample_p14c,
}


# what liroot.layout.check prints for a cell
inspect = inspect_layout

"""Ratioed current mirror of unit devices on a common centroid, with dummies and cascodes, and its check."""

import re
from dataclasses import dataclass, field

from liroot.layout import guard
from liroot.layout.magic import (DEVICES, PITCH_EXTRA_NM, STRIP_NM, LayoutError, Rect, Sample, check_device,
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
UNIT_GAP = 1200
BAR = 300           # metal 1 gate bars
BAR_Y = 350         # first bar's centre above the ring's inner edge, local
BAR_TO_ROW = 650    # bar centre to the row's outline
STUB_MAX = 1000     # width of the stub from a gate contact down to its bar
TRACK = 400         # metal 3 tracks
TRACK_PITCH = 800
ROW_TO_TRACK = 700  # row outline to the first track's centre
TRACK_TO_BAR = 700  # last track of a row to the next bar
RISER = 300         # metal 2 from a strip to a track
SPINE = 300
SPINE_PITCH = 700
ARRAY_TO_SPINE = 1000
SPINE_TO_RING = 1000
VIA1 = 260
VIA2 = 280
VIA1_SURROUND = 30
VIA_END = 50        # metal beyond a via at the end of a riser, for the directional surround
PIN_LENGTH = 1000
PIN_CLEAR = 700     # pin stubs start this far beyond the ring's centre line, past an n-well's edge
RAIL_PIN_X = 1500   # rail stub from the ring's left end
RAIL_DROP = 600     # via2 of a rail track, off the via1 on the ring

TOLERANCE = 0.05    # um, centroid of an output from its reference's


@dataclass
class Mirror:
    """What a block needs: outline, pins (net: (layer, Rect)) and the ring's centre line, all in nm."""
    outline: Rect
    pins: dict
    ring: Rect
    rows: list
    expected: dict = field(default_factory=dict)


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


def check_parameters(kind, w, l, units, reference="REF", dummies=1, rows=1, cascode=None, cascode_size=None):
    """Check everything before Magic runs; return the cascoded devices and the grid (rows, columns)."""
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
    if len(odd) > 1:
        raise LayoutError(f"{' and '.join(odd)} have odd unit counts; only one device can take the centre, "
                          f"so their centroids cannot both fall on the reference's")
    return cascoded, rows, columns


def arrange(units, rows, columns):
    """Device name at every slot, rows from the bottom, each left to right."""
    # Every device takes slots in pairs that are point symmetric about the array's centre, and an
    # odd count takes the centre slot itself, so every centroid lands on the centre.
    grid = [[None] * columns for _ in range(rows)]
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2

    # slot pairs from the centre outwards
    slots = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda s: ((s[0] - centre_row) ** 2 + (s[1] - centre_column) ** 2, s[0], s[1]))
    remaining = dict(units)
    for name, count in units.items():
        if count % 2:
            grid[rows // 2][columns // 2] = name
            remaining[name] -= 1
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


def netlist(kind, w, l, units, reference="REF", cascode=None, nets=None, cascode_size=None):
    """Schematic lines of the real devices; nets maps IN, VB, RAIL and each output to a net name."""
    cw, cl = cascode_size or (w, l)
    cascoded = cascoded_devices(units, cascode)
    names = {"IN": "IN", "VB": "VB", "RAIL": RAIL.get(kind, "RAIL")}
    names.update({name: name for name in units if name != reference})
    names.update(nets or {})
    rail = names["RAIL"]
    model = KIT_NAME.format(kind=kind)
    lines = []
    for name, count in units.items():
        drain = names["IN"] if name == reference else names[name]
        for index in range(count):
            unit = f"{name}_{index}"
            if name in cascoded:
                middle = f"{unit}_D"
                lines.append(f"X{unit} {middle} {names['IN']} {rail} {rail} {model} w={w} l={l}")
                lines.append(f"X{CASCODE_PREFIX}{unit} {drain} {names['VB']} {middle} {rail} {model} w={cw} l={cl}")
            else:
                lines.append(f"X{unit} {drain} {names['IN']} {rail} {rail} {model} w={w} l={l}")
    return lines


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


def _middle(strip):
    return strip.x0 + STRIP_NM // 2, strip.y0 + (strip.height // 10) * 5


def _tie_dummy(cell, device):
    """Gate and both strips of a dummy joined on metal 1 below the channel."""
    gate = device.gate(0, "bottom")
    source, drain = device.sd(0), device.sd(1)
    cell.box("m1", Rect(source.x0, gate.y0, drain.x1, gate.y1))
    cell.box("m1", Rect(source.x0, gate.y0, source.x1, source.y0 + 10))
    cell.box("m1", Rect(drain.x0, gate.y0, drain.x1, drain.y0 + 10))


def _gate_stub(cell, device, bar_y):
    gate = device.gate(0, "bottom")
    width = min(gate.width, STUB_MAX)
    x0 = gate.x0 + ((gate.width - width) // 10) * 5
    cell.box("m1", Rect(x0, bar_y, x0 + width, gate.y1))


def _riser(cell, strip, track_y):
    """Metal 2 from the middle of a strip to a track above or below, with both vias."""
    x, y = _middle(strip)
    _via1(cell, x, y)
    _via2(cell, x, track_y)
    if track_y > y:
        _vertical(cell, "m2", RISER, x, y - VIA1 // 2 - VIA_END, track_y + VIA2 // 2 + VIA_END)
    else:
        _vertical(cell, "m2", RISER, x, y + VIA1 // 2 + VIA_END, track_y - VIA2 // 2 - VIA_END)


def _link(cell, lower, upper):
    """Metal 2 from the middle of one strip up to the middle of another."""
    x, y0 = _middle(lower)
    _, y1 = _middle(upper)
    _via1(cell, x, y0)
    _via1(cell, x, y1)
    _vertical(cell, "m2", RISER, x, y0 - VIA1 // 2 - VIA_END, y1 + VIA1 // 2 + VIA_END)


def draw(cell, x, y, kind, w, l, units, reference="REF", dummies=1, rows=1, cascode=None, cascode_size=None,
         dummy=DUMMY):
    """Draw the mirror in its own body ring with the outline's lower left corner at (x, y) um.

    units maps each device, the reference among them, to its unit count. cascode is True or names the
    devices that get a cascode unit over each of their units, gate on VB. Pins are metal 2 stubs
    above the ring, keyed IN (the reference's diode node and the common gate), each output's name,
    VB and RAIL (the sources, the dummies and the ring: VSS for nfet, VDD for pfet). cascode_size
    gives the cascode units their own (w, l); each sits with its source strip over its unit's drain.
    dummy names this mirror's dummies, so that several mirrors can share a cell; their checks then
    look at their own devices only.
    """
    if dummy != DUMMY and (not NAME.match(dummy) or dummy in units):
        raise LayoutError(f"bad dummy name {dummy!r}")
    cascoded, row_count, columns = check_parameters(kind, w, l, units, reference, dummies, rows, cascode,
                                                    cascode_size)
    cw, cl = cascode_size or (w, l)
    x_origin, y_origin = nm(x), nm(y)
    w_nm, l_nm = nm(w), nm(l)
    spec = DEVICES[kind]
    grid = arrange(units, row_count, columns)
    outputs = [name for name in units if name != reference]
    track_of = {name: ("IN" if name == reference else name) for name in units}
    spines = (["VB"] if cascoded else []) + ["IN"] + outputs

    # geometry of one unit, and the local plan with the first dummy's outline at x = 0
    cw_nm, cl_nm = nm(cw), nm(cl)
    unit_width = max(l_nm, cl_nm) + PITCH_EXTRA_NM + spec.width_extra_nm
    unit_height = w_nm + spec.height_extra_nm
    cascode_height = cw_nm + spec.height_extra_nm
    unit_pitch = unit_width + UNIT_GAP
    # right edges line up, so each cascode's source strip is over its unit's drain strip
    shift_of = {False: max(0, cl_nm - l_nm), True: max(0, l_nm - cl_nm)}
    slots = columns + 2 * dummies
    array_right = slots * unit_pitch - UNIT_GAP
    spine_x = {net: array_right + ARRAY_TO_SPINE + k * SPINE_PITCH for k, net in enumerate(spines)}

    bands = []
    top = 0
    for _ in range(row_count):
        band = {"bar": top + BAR_Y}
        band["row"] = band["bar"] + BAR_TO_ROW
        band["rail"] = band["row"] + unit_height + ROW_TO_TRACK
        if cascoded:
            band["vb"] = band["rail"] + TRACK_TO_BAR
            band["cascode"] = band["vb"] + BAR_TO_ROW
            first = band["cascode"] + cascode_height + ROW_TO_TRACK
        else:
            first = band["rail"] + TRACK_PITCH
        nets = ["IN"] + outputs
        band["tracks"] = {net: first + k * TRACK_PITCH for k, net in enumerate(nets)}
        top = first + (len(nets) - 1) * TRACK_PITCH + TRACK_TO_BAR
        bands.append(band)

    ring_local = Rect(-guard.RING_GAP, BAR_Y - BAR // 2 - guard.RING_GAP,
                      spine_x[spines[-1]] + SPINE_TO_RING, top - TRACK_TO_BAR + TRACK // 2 + guard.RING_GAP)
    margin = guard.NWELL_OVER_TAP if kind == "pfet_g5v0d10v5" else guard.TAP_HALF
    outline_local = Rect(ring_local.x0 - margin, ring_local.y0 - margin, ring_local.x1 + margin,
                         ring_local.y1 + PIN_CLEAR + PIN_LENGTH)
    dx, dy = x_origin - outline_local.x0, y_origin - outline_local.y0

    def shift(rect):
        return Rect(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)

    ring = shift(ring_local)
    spine_x = {net: value + dx for net, value in spine_x.items()}
    for band in bands:
        for key in ("bar", "row", "rail", "vb", "cascode"):
            if key in band:
                band[key] += dy
        band["tracks"] = {net: value + dy for net, value in band["tracks"].items()}

    # units
    counters = {}
    placed_rows = []

    def place(device_name, column, row_y, upper=False):
        index = counters.get(device_name, 0)
        counters[device_name] = index + 1
        ux = dx + column * unit_pitch + shift_of[upper]
        size = (cw, cl) if upper else (w, l)
        return cell.device(f"{device_name}_{index}", kind, ux / 1000, row_y / 1000, *size)

    for r, band in enumerate(bands):
        names = [dummy] * dummies + grid[r] + [dummy] * dummies
        mirror_row = [(name, place(name, c, band["row"])) for c, name in enumerate(names)]
        placed_rows.append([name for name, _ in mirror_row])
        band["mirror"] = mirror_row
        if cascoded:
            upper = [(CASCODE_PREFIX + name if name in cascoded else dummy) for name in names]
            cascode_row = [(name, place(name, c, band["cascode"], True)) for c, name in enumerate(upper)]
            placed_rows.append([name for name, _ in cascode_row])
            band["upper"] = cascode_row

    # body ring and the rail pin on it
    BODY_RING[kind](cell, ring, RAIL[kind])
    rail_x = ring.x0 + RAIL_PIN_X
    _via1(cell, rail_x, ring.y1)
    pin_y0, pin_y1 = ring.y1 + PIN_CLEAR, ring.y1 + PIN_CLEAR + PIN_LENGTH
    _vertical(cell, "m2", SPINE, rail_x, ring.y1 - VIA1 // 2 - VIA_END, pin_y1)
    pins = {"RAIL": ("m2", Rect(rail_x - SPINE // 2, pin_y0, rail_x + SPINE // 2, pin_y1))}

    lowest = {}
    for band in bands:
        rows_here = [band["mirror"]] + ([band["upper"]] if cascoded else [])
        row_bars = [band["bar"]] + ([band["vb"]] if cascoded else [])
        row_nets = ["IN"] + (["VB"] if cascoded else [])

        for row, bar_y, net in zip(rows_here, row_bars, row_nets):
            # dummies: tied in themselves, then along the row ends to the ring
            for name, device in row:
                if name == dummy:
                    _tie_dummy(cell, device)
            left = [device for name, device in row[:dummies]]
            right = [device for name, device in row[-dummies:]]
            mid = _middle(left[0].sd(0))[1]
            _horizontal(cell, "m1", BAR, mid, ring.x0, left[0].sd(0).x1)
            for a, b in zip(left, left[1:]):
                _horizontal(cell, "m1", BAR, mid, a.sd(1).x0, b.sd(0).x1)
            for a, b in zip(right, right[1:]):
                _horizontal(cell, "m1", BAR, mid, a.sd(1).x0, b.sd(0).x1)
            _horizontal(cell, "m1", BAR, mid, right[-1].sd(1).x0, ring.x1)

            # gate bar with a stub to every real unit's gate, and its spine
            real = [device for name, device in row if name != dummy]
            for device in real:
                _gate_stub(cell, device, bar_y)
            _horizontal(cell, "m1", BAR, bar_y, real[0].gate(0).x0, spine_x[net] + VIA1 // 2 + VIA_END)
            _via1(cell, spine_x[net], bar_y)
            lowest[net] = min(lowest.get(net, bar_y), bar_y)

        # rail track from the ring's left side along the row, with the sources and inner dummies on it
        rail_y = band["rail"]
        last_source = max(device.sd(0).x1 for name, device in band["mirror"] if name != dummy)
        drop_x = ring.x0 + RAIL_DROP
        _via1(cell, ring.x0, rail_y)
        _horizontal(cell, "m2", RISER, rail_y, ring.x0 - VIA1 // 2 - VIA_END, drop_x + VIA2 // 2 + VIA_END)
        _via2(cell, drop_x, rail_y)
        _horizontal(cell, "m3", TRACK, rail_y, drop_x - VIA2 // 2 - 60, last_source + VIA2)
        for name, device in band["mirror"]:
            if name != dummy:
                _riser(cell, device.sd(0), rail_y)

        # drains, through their cascodes where there are any, to the tracks
        tracks = band["tracks"]
        for column, (name, device) in enumerate(band["mirror"]):
            if name == dummy:
                continue
            net = track_of[name]
            if name in cascoded:
                cascode_unit = band["upper"][column][1]
                _link(cell, device.sd(1), cascode_unit.sd(1))
                _riser(cell, cascode_unit.sd(0), tracks[net])
            else:
                _riser(cell, device.sd(1), tracks[net])
        if cascoded:
            for name, device in band["upper"][dummies:-dummies]:
                if name == dummy:
                    _riser(cell, device.sd(0), rail_y)
        first_real = min(device.sd(0).x0 for name, device in band["mirror"] if name != dummy)
        for net, track_y in tracks.items():
            _horizontal(cell, "m3", TRACK, track_y, first_real - VIA2, spine_x[net] + VIA2 // 2 + 60)
            _via2(cell, spine_x[net], track_y)
            lowest[net] = min(lowest.get(net, track_y), track_y)

    # spines up across the ring to the pin stubs
    for net in spines:
        x_spine = spine_x[net]
        _vertical(cell, "m2", SPINE, x_spine, lowest[net] - VIA2 // 2 - VIA_END, pin_y1)
        pins[net] = ("m2", Rect(x_spine - SPINE // 2, pin_y0, x_spine + SPINE // 2, pin_y1))

    groups = [[reference] + outputs]
    cascode_group = [CASCODE_PREFIX + name for name in units if name in cascoded]
    if len(cascode_group) > 1:
        groups.append(cascode_group)
    counts = dict(units)
    counts.update({CASCODE_PREFIX + name: units[name] for name in cascoded})
    counts[dummy] = sum(row.count(dummy) for row in placed_rows)
    expected = {"units": counts, "reference": reference, "groups": groups, "rows": placed_rows,
                "tolerance": TOLERANCE, "dummy": dummy, "own_only": dummy != DUMMY}
    return Mirror(shift(outline_local), pins, ring, placed_rows, expected)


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
    order = expected.get("rows")
    if order is not None and not (isinstance(order, list) and all(isinstance(row, list) for row in order)):
        raise ValueError("rows must be lists of device names")
    return counts, groups, tolerance, order


def inspect_layout(gds_path, cell_name, expected):
    """Centroids (um) of every device named in expected's groups, and the list of problems."""
    try:
        units = read_units(gds_path, cell_name)
    except UnitError as error:
        return {}, [str(error)]
    if not units:
        return {}, [f"{cell_name}: no unit instances (NAME_INDEX) in the layout"]
    try:
        counts, groups, tolerance, order = _expectation(expected)
    except (KeyError, TypeError, ValueError) as error:
        return {}, [f"{cell_name}: unreadable expectation {expected!r} ({error})"]
    dummy = expected.get("dummy", DUMMY)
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
            if unit.device != dummy:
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
            if abs(cx - rx) > tolerance or abs(cy - ry) > tolerance:
                problems.append(f"{cell_name}: centroid of {device} at ({cx:.3f}, {cy:.3f}) um is off {group[0]}'s "
                                f"({rx:.3f}, {ry:.3f}) um by ({cx - rx:+.3f}, {cy - ry:+.3f}), more than {tolerance} um")
    return centroids, problems


def check_layout(gds_path, cell_name, expected):
    return inspect_layout(gds_path, cell_name, expected)[1]


# sample cells

SAMPLE_W = 3
SAMPLE_L = 4
SAMPLE_UNITS = {"REF": 1, "OUT": 4}
OUTER_GAP = guard.NWELL_OVER_TAP + 1500


def _label_ports(cell, mirror, names):
    for key, port in names.items():
        layer, rect = mirror.pins[key]
        cell.label(port, layer, rect)


def sample_n14(cell):
    mirror = draw(cell, 0, 0, "nfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS)
    _label_ports(cell, mirror, {"IN": "IN", "OUT": "OUT", "RAIL": "VSS"})
    lines = netlist("nfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS)
    return Sample(subckt(cell.name, ["IN", "OUT", "VSS"], lines, "liroot/layout/mirror.py"),
                  checks={"mirror": mirror.expected})


def sample_p14c(cell):
    mirror = draw(cell, 0, 0, "pfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS, cascode=True)
    _label_ports(cell, mirror, {"IN": "IN", "OUT": "OUT", "VB": "VB", "RAIL": "VDD"})
    outer = guard.substrate_ring(cell, mirror.ring.grow(OUTER_GAP), "VSS")
    cell.label("VSS", "m1", Rect(outer.x0 - guard.M1_HALF, outer.y0 + 400, outer.x0 + guard.M1_HALF, outer.y0 + 1400))
    lines = netlist("pfet_g5v0d10v5", SAMPLE_W, SAMPLE_L, SAMPLE_UNITS, cascode=True)
    return Sample(subckt(cell.name, ["IN", "OUT", "VB", "VDD", "VSS"], lines, "liroot/layout/mirror.py"),
                  checks={"mirror": mirror.expected})


SAMPLES = {
    "mirror_n14": sample_n14,
    "mirror_p14c": sample_p14c,
}


# what liroot.layout.check prints for a cell
inspect = inspect_layout

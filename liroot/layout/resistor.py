"""res_xhigh_po array: equal strips in a row, wired in series or in parallel, dummy strips at both ends."""

import re
from dataclasses import dataclass, field

import klayout.db as db

from liroot.layout import guard, units
from liroot.layout.magic import GRID_NM, VIA_ENCLOSURE_NM, LayoutError, Rect, Sample, nm, subckt

# kit widths (nm) and the generator suffix of each
WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
CONNECTIONS = ("series", "parallel")
DEVICE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*$")

# The generator draws the implant body 0.16 um shorter than l, and Magic's DRC wants it at least
# 0.35 um in both directions, so the kit's own minimum of 0.50 um fails P+poly.1a.
L_MIN_NM = 510


def generator(w_nm):
    return f"sky130::sky130_fd_pr__res_xhigh_po_{WIDTHS[w_nm]}"


def model(w_nm):
    return f"sky130_fd_pr__res_xhigh_po_{WIDTHS[w_nm]}"


# Strip drawing of the generator (guard 0), from the lower left corner of its poly, read off the
# GDS that Magic writes. The body runs between the two contact heads and is exactly l long.
HEAD_NM = 2080                # poly below (and above) the body
HEAD_METAL = (50, 60, 2105)   # inset from the poly sides, bottom and top of the metal 1 head
SPACING_NM = 480              # poly to poly, as the generator spaces its own nx array
URPM_NM = 200                 # urpm beyond the poly
URPM_MIN_NM = 1270

# our wiring
PAD = 300           # via cut of a pin stub
PAD_DROP = 700      # from the metal 1 head to the centre of its pin stub
STUB_NM = 1000      # length of an m2 pin stub
SIDE_GAP = 500      # poly of an end dummy to its rail bar
SIDE_WIDTH = 300


@dataclass
class ResistorArray:
    """Outline, pins of A, B and VSS as (layer, Rect) lists, and each strip's poly in row order."""
    outline: Rect
    device: str
    w: int
    l: int
    units: int
    connection: str
    pins: dict = field(default_factory=dict)
    strips: dict = field(default_factory=dict)

    @property
    def order(self):
        return list(self.strips)


def check_parameters(w, l, count, connection, dummies, device):
    w_nm = nm(w)
    if w_nm not in WIDTHS:
        kit = ", ".join(f"{value / 1000:.2f}" for value in WIDTHS)
        raise LayoutError(f"res_xhigh_po: w = {w} um is not a kit width ({kit} um)")
    l_nm = nm(l)
    if l_nm % (2 * GRID_NM):
        raise LayoutError(f"res_xhigh_po: l = {l} um must be a multiple of {2 * GRID_NM / 1000} um "
                          "(the generator centres the body and Magic rounds half of it up)")
    if l_nm < L_MIN_NM:
        raise LayoutError(f"res_xhigh_po: l = {l} um is under {L_MIN_NM / 1000} um "
                          "(the drawn body, 0.16 um shorter, must be 0.35 um at least)")
    for what, value in (("units", count), ("dummies", dummies)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"res_xhigh_po: {what} must be a whole number of at least 1, not {value!r}")
    if connection not in CONNECTIONS:
        raise LayoutError(f"res_xhigh_po: connection must be series or parallel, not {connection!r}")
    if not isinstance(device, str) or not DEVICE_NAME.match(device) or device.upper() == "DUMMY":
        raise LayoutError(f"res_xhigh_po: bad device name {device!r}")
    return w_nm, l_nm


def heads(poly):
    """Metal 1 of the bottom and top contact heads of a strip's poly."""
    inset, bottom, top = HEAD_METAL
    return (Rect(poly.x0 + inset, poly.y0 + bottom, poly.x1 - inset, poly.y0 + top),
            Rect(poly.x0 + inset, poly.y1 - top, poly.x1 - inset, poly.y1 - bottom))


def _pin_stub(cell, head, side):
    """Metal 1 from a head to a via below or above it, and an m2 stub pointing away from the row."""
    x = head.centre[0]
    if side == "bottom":
        y = head.y0 - PAD_DROP
        cell.box("m1", Rect(head.x0, y, head.x1, head.y1))
    else:
        y = head.y1 + PAD_DROP
        cell.box("m1", Rect(head.x0, head.y0, head.x1, y))
    cut = Rect(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    cell.via_stack(cut, "m1", "m2")
    metal = cut.grow(VIA_ENCLOSURE_NM)
    if side == "bottom":
        stub = Rect(metal.x0, metal.y1 - STUB_NM, metal.x1, metal.y1)
    else:
        stub = Rect(metal.x0, metal.y0, metal.x1, metal.y0 + STUB_NM)
    cell.box("m2", stub)
    return stub


def draw(cell, x, y, w, l, count, connection="series", dummies=1, device="R"):
    """Draw the array with the lower left corner of the first dummy's poly at (x, y) um.

    Units are DEVICE_0 to DEVICE_{count-1} from the left. Series units are joined at alternating
    ends, the first joint at the top.
    """
    w_nm, l_nm = check_parameters(w, l, count, connection, dummies, device)
    x0, y0 = nm(x), nm(y)
    if any(name.startswith(f"{device}_") for name in cell.devices):
        raise LayoutError(f"res_xhigh_po: the cell already holds units of {device}")

    # dummies go on after any dummy the cell already holds
    taken = [int(name.split("_")[1]) for name in cell.devices
             if name.startswith("DUMMY_") and name.split("_")[1].isdigit()]
    first_dummy = max(taken, default=-1) + 1
    pitch = w_nm + SPACING_NM
    length = l_nm + 2 * HEAD_NM
    array = ResistorArray(Rect(x0, y0, x0 + w_nm, y0 + length), device, w_nm, l_nm, count, connection)

    # strips, left to right
    names = ([f"DUMMY_{first_dummy + i}" for i in range(dummies)]
             + [f"{device}_{i}" for i in range(count)]
             + [f"DUMMY_{first_dummy + dummies + i}" for i in range(dummies)])
    params = {"w": f"{w_nm / 1000:.3f}", "l": f"{l_nm / 1000:.3f}", "m": 1, "nx": 1, "guard": 0}
    for index, name in enumerate(names):
        px = x0 + index * pitch
        cell.gencell(name, generator(w_nm), params, px / 1000, y0 / 1000)
        array.strips[name] = Rect(px, y0, px + w_nm, y0 + length)
    polys = list(array.strips.values())
    unit_heads = [heads(poly) for poly in polys[dummies:dummies + count]]

    # units
    if connection == "series":
        for i in range(count - 1):
            side = 1 if i % 2 == 0 else 0
            cell.box("m1", unit_heads[i][side].union(unit_heads[i + 1][side]))
        a_head = unit_heads[0][0]
        b_head, b_side = (unit_heads[-1][1], "top") if count % 2 else (unit_heads[-1][0], "bottom")
    else:
        for side in (0, 1):
            cell.box("m1", unit_heads[0][side].union(unit_heads[-1][side]))
        middle = count // 2
        a_head, b_head, b_side = unit_heads[middle][0], unit_heads[middle][1], "top"
    array.pins["A"] = [("m2", _pin_stub(cell, a_head, "bottom"))]
    array.pins["B"] = [("m2", _pin_stub(cell, b_head, b_side))]

    # dummies, both heads to a rail bar outside the row on each side
    array.pins["VSS"] = []
    for group, outward in ((polys[:dummies], -1), (polys[-dummies:], 1)):
        bottom = heads(group[0])[0].union(heads(group[-1])[0])
        top = heads(group[0])[1].union(heads(group[-1])[1])
        if outward < 0:
            bar = Rect(group[0].x0 - SIDE_GAP - SIDE_WIDTH, bottom.y0, group[0].x0 - SIDE_GAP, top.y1)
        else:
            bar = Rect(group[-1].x1 + SIDE_GAP, bottom.y0, group[-1].x1 + SIDE_GAP + SIDE_WIDTH, top.y1)
        cell.box("m1", bar)
        cell.box("m1", bottom.union(Rect(bar.x0, bottom.y0, bar.x1, bottom.y1)))
        cell.box("m1", top.union(Rect(bar.x0, top.y0, bar.x1, top.y1)))
        array.pins["VSS"].append(("m1", bar))

    # outline: poly with its urpm, the rail bars and the pin stubs
    urpm_x = max(URPM_NM, (URPM_MIN_NM - w_nm) // 2)
    outline = Rect(polys[0].x0 - urpm_x, y0 - URPM_NM, polys[-1].x1 + urpm_x, y0 + length + URPM_NM)
    for pins in array.pins.values():
        for _, rect in pins:
            outline = outline.union(rect)
    array.outline = outline
    return array


def netlist_lines(array, a="A", b="B", sub="VSS", prefix="X"):
    """Schematic lines of the units as Magic extracts them (l only), the dummies left out."""
    name = model(array.w)
    l = f"{array.l / 1000:g}"
    if array.connection == "parallel":
        return [f"{prefix}{array.device}{i} {a} {b} {sub} {name} l={l}" for i in range(array.units)]
    nodes = [a] + [f"{array.device.lower()}_n{i + 1}" for i in range(array.units - 1)] + [b]
    return [f"{prefix}{array.device}{i} {nodes[i]} {nodes[i + 1]} {sub} {name} l={l}"
            for i in range(array.units)]


def expectation(array):
    """What check_layout confirms for a drawn array."""
    return {"device": array.device, "units": array.units, "order": array.order,
            "w": array.w / 1000, "l": array.l / 1000}


# sample cells

SAMPLE_W = 1.41
# four units in series: 4 * (2 * 68.09 + 2000 * (8.43 - 0.0592) / 1.354) ohm = 50.00 kOhm
SAMPLE_L = 8.43
SAMPLE_UNITS = 4


def sample_50k(cell):
    array = draw(cell, 0, 0, SAMPLE_W, SAMPLE_L, SAMPLE_UNITS, "series")
    ring = guard.substrate_ring(cell, array.outline.grow(guard.RING_GAP), "VSS")

    # rail bars to the ring
    for _, bar in array.pins["VSS"]:
        mid = bar.centre[1]
        if bar.x0 < array.outline.centre[0]:
            cell.box("m1", Rect(ring.x0, mid - 150, bar.x1, mid + 150))
        else:
            cell.box("m1", Rect(bar.x0, mid - 150, ring.x1, mid + 150))

    for net in ("A", "B"):
        layer, rect = array.pins[net][0]
        cell.label(net, layer, rect)
    cell.label("VSS", "m1", Rect(ring.x0 - guard.M1_HALF, ring.y0 + 400, ring.x0 + guard.M1_HALF, ring.y0 + 1400))

    netlist = subckt(cell.name, ["A", "B", "VSS"], netlist_lines(array), "liroot/layout/resistor.py")
    return Sample(netlist, checks={"resistor": expectation(array)})


SAMPLES = {"res_50k": sample_50k}


# layout check

POLY = (66, 20)
POLY_RES = (66, 13)
URPM = (79, 20)
LICON = (66, 44)


@dataclass(frozen=True)
class Strip:
    name: str
    x: float       # left edge of the body, um
    width: float
    length: float  # body between its contacts, um

    def __str__(self):
        return f"{self.name}: x = {self.x:.3f} um, w = {self.width:.3f} um, l = {self.length:.3f} um"


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read_expectation(expected):
    """(device, units, order, w nm, l nm) from a check's expectation, or UnitError."""
    try:
        device = str(expected["device"])
        count = int(expected["units"])
        order = [str(name) for name in expected["order"]]
        w_nm = round(float(expected["w"]) * 1000)
        l_nm = round(float(expected["l"]) * 1000)
    except (KeyError, TypeError, ValueError) as error:
        raise units.UnitError(f"bad expectation {expected!r} ({error!r})") from None
    named = [name for name in order if name.startswith(f"{device}_")]
    if count < 1 or len(named) != count:
        raise units.UnitError(f"expectation lists {len(named)} units of {device} for a count of {count}")
    if len(order) < count + 2 or not order[0].startswith("DUMMY_") or not order[-1].startswith("DUMMY_"):
        raise units.UnitError(f"expected order {' '.join(order)} has no dummy at an end")
    return device, count, order, w_nm, l_nm


def measure_strip(layout, unit, poly, body, licon):
    """(Strip, None) for the body of one instance, read as the poly under the xhigh_po marker, or (None, problem)."""
    dbu = layout.dbu
    x0, y0, x1, y1 = unit.box
    window = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    pieces = list((body & window).merged().each())
    if len(pieces) != 1:
        return None, f"{unit.name}: {len(pieces)} resistor bodies (poly under the xhigh_po marker), expected 1"
    piece = pieces[0]
    if not piece.is_box():
        return None, f"{unit.name}: resistor body is not a rectangle"
    box = piece.bbox()

    # contacts on the strip's own poly must bound the body at both ends
    contacts = [c.bbox() for c in (licon & (poly & window)).merged().each()]
    below = [c for c in contacts if c.top <= box.bottom]
    above = [c for c in contacts if c.bottom >= box.top]
    if not below or not above:
        return None, f"{unit.name}: no contact at the {'bottom' if not below else 'top'} of the resistor body"
    gap = min(c.bottom for c in above) - max(c.top for c in below)
    if gap != box.height():
        return None, (f"{unit.name}: contacts {gap * dbu:.3f} um apart around a body "
                      f"{box.height() * dbu:.3f} um long")
    return Strip(unit.name, box.left * dbu, box.width() * dbu, box.height() * dbu), None


def inspect_array(gds_path, cell_name, expected):
    """Strips of the array left to right, and the list of problems."""
    try:
        device, count, order, w_nm, l_nm = read_expectation(expected)
        layout, cell = units.read_layout(gds_path, cell_name)
        found = {unit.name: unit for unit in units.read_units(gds_path, cell_name)}
    except units.UnitError as error:
        return [], [f"{cell_name}: {error}"]

    # units and dummies by name; other primitives' dummies are not ours
    problems = []
    present = [found[name] for name in order if name in found]
    resistors = [unit for unit in found.values() if unit.device == device]
    if not resistors:
        return [], [f"{cell_name}: no units {device}_i"]
    if len(resistors) != count:
        problems.append(f"{cell_name}: {len(resistors)} units of {device}, expected {count}")
    for name in order:
        if name not in found:
            problems.append(f"{cell_name}: {name} is missing")
    for unit in resistors:
        if unit.name not in order:
            problems.append(f"{cell_name}: {unit.name} is not in the expected order")

    # one row, in the expected order, dummies at both ends
    if len(units.rows(present)) != 1:
        problems.append(f"{cell_name}: strips stand in {len(units.rows(present))} rows, expected one")
    row = sorted(present, key=lambda unit: unit.centre[0])
    seen = [unit.name for unit in row]
    if seen != [name for name in order if name in found]:
        problems.append(f"{cell_name}: row order {' '.join(seen)}, expected {' '.join(order)}")
    for end, unit in (("left", row[0] if row else None), ("right", row[-1] if row else None)):
        if unit is None or unit.device != "DUMMY":
            problems.append(f"{cell_name}: no dummy strip at the {end} end of the row ({' '.join(seen)})")

    # bodies from the flattened layers
    poly = _region(layout, cell, POLY)
    body = poly & _region(layout, cell, POLY_RES) & _region(layout, cell, URPM)
    licon = _region(layout, cell, LICON)
    strips = []
    for unit in row:
        strip, problem = measure_strip(layout, unit, poly, body, licon)
        if problem:
            problems.append(f"{cell_name}: {problem}")
        else:
            strips.append(strip)

    # every strip exactly as drawn, dummies too
    for strip in strips:
        if round(strip.width * 1000) != w_nm:
            problems.append(f"{cell_name}: {strip.name} is {strip.width:.3f} um wide, expected {w_nm / 1000:.3f} um")
        if round(strip.length * 1000) != l_nm:
            problems.append(f"{cell_name}: {strip.name} is {strip.length:.3f} um long, expected {l_nm / 1000:.3f} um")
    lengths = [strip.length for strip in strips]
    if lengths and round((max(lengths) - min(lengths)) * 1000):
        problems.append(f"{cell_name}: unequal strip lengths, {min(lengths):.3f} to {max(lengths):.3f} um")
    return strips, problems


def check_layout(gds_path, cell_name, expected):
    return inspect_array(gds_path, cell_name, expected)[1]


# what liroot.layout.check prints for a cell
inspect = inspect_array

"""Offset DAC: 31 unary units that sink from IOUT through their switches and one cascode, and the DAC's
diode of 17 units in the same array. The switches' gates are the lines of tos_decoder.

The diode GD is fed by the trims' reference (lsb_ref), so a unit carries IREF / 102 = 0.09804 uA. The
cascode's gate is the reference's IREF node (VCD), which holds the shared node S near 2 V.
"""

from dataclasses import dataclass, field

from liroot.cells import lsb_ref, tos_decoder
from liroot.layout import guard, unit_array
from liroot.layout.magic import Cell, LayoutError, Rect, nm, subckt

NAME = "offset_dac"
TOS = tos_decoder.TOS
CODES = tos_decoder.CODES
UNITS = CODES - 1
LINES = ["FULL0", "TOS4", "FULL2", "COL0", "COL1", "COL2", "TOS2", "COL4", "COL5", "COL6"]
PORTS = LINES + ["GD", "VCD", "IOUT", "VSS"]
GENERATOR = "liroot/cells/offset_dac.py"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"

UNIT = (0.5, 19, 5)        # sized by the unit's mismatch run (characterisation/dac_unit.toml)
DIODE_UNITS = 17
CASCODE = (4, 4)
LSB_PER_IREF = lsb_ref.COPIES["NX"] / lsb_ref.D1_ELEMENTS / DIODE_UNITS
SWITCH = (0.42, 0.5)

# one column of units; a tap bar after rows 15 and 31 keeps every unit within 15 um of a tap
ROWS = UNITS + DIODE_UNITS
GAPS = (15, 31)
# a dummy keeps the end unit's neighbouring gate edge, which a short one does as well as a full one
DUMMY_LENGTH = 1
PREFIX = "OFF"   # of the array's instance names, apart from the reference's in the extractor


def switches(k):
    """The switch devices of unit k as (name, drain, gate, source), from its drain D<k> to the shared node S."""
    if not 0 <= k < UNITS:
        raise ValueError(f"unit {k} is outside 0 to {UNITS - 1}")
    r, c = divmod(k, tos_decoder.COLUMNS)
    found = []
    if r in tos_decoder.ROW_FULL:
        found.append((f"XSF{k}", f"D{k}", tos_decoder.ROW_FULL[r], "S"))
    if c in tos_decoder.COLUMN_ON:
        if r == 0:
            found.append((f"XSC{k}", f"D{k}", tos_decoder.COLUMN_ON[c], "S"))
        else:
            found.append((f"XSC{k}", f"D{k}", tos_decoder.COLUMN_ON[c], f"M{k}"))
            found.append((f"XSR{k}", f"M{k}", tos_decoder.ROW_FULL[r - 1], "S"))
    return found


def conducts(k, level):
    """Whether unit k's switches join D<k> to S with the decoder's lines at level."""
    paths = {}
    for _, drain, gate, source in switches(k):
        paths.setdefault(drain, []).append((gate, source))

    def reaches(node):
        return node == "S" or any(level[gate] and reaches(source) for gate, source in paths.get(node, []))
    return reaches(f"D{k}")


def netlist():
    lines = ["* the code units D0 to D30 and the diode in one array"]
    w, l, series = UNIT
    drains = [f"D{k}" for k in range(UNITS)] + ["GD"] * DIODE_UNITS
    lines += unit_array.netlist(UNITS + DIODE_UNITS, w, l, series, gate="GD", rail="VSS", drains=drains)
    lines.append("* switches and the shared cascode")
    for k in range(UNITS):
        for name, drain, gate, source in switches(k):
            lines.append(f"{name} {drain} {gate} {source} VSS {NFET} w={SWITCH[0]:g} l={SWITCH[1]:g}")
    lines.append(f"XCD IOUT VCD S VSS {NFET} w={CASCODE[0]:g} l={CASCODE[1]:g}")
    return subckt(NAME, PORTS, lines, GENERATOR)


# layout, nm
KIND = "nfet_g5v0d10v5_bottom"
# The thick-oxide marker reaches 185 nm past a device's outline, so devices closer than 370 nm share
# one marker and those further apart must leave 0.7 um between the markers (hvi.2).
COLUMN_GAP = 1100     # right dummies' outline to the switch column, with the S vertical between
FINGER = nm(SWITCH[1]) + 290
# Metal 2 heights above a row's base: the gate jog of each finger position, and the drain's via.
# Jogs of one row overlap in x, so each takes its own height; the middle finger's jog sits highest
# because the drain's via beside it leaves no room lower down.
JOG_LEVEL = {0: 130, 1: 1040, 2: 570}
DRAIN_LEVEL = 580
JOG = 140
METAL2_SPACE = 140
RISER = 260            # as wide as the via's metal 1, which leaves no notch beside it
S_LEFT = (-300, -70)       # the two S verticals on metal 1, from the column's left edge
S_RIGHT = (2700, 2930)
BRIDGE = 430               # S's vias from a tap bar's centre line
FIRST_LINE = 1830          # column's left edge to the first line vertical, clear of the middle gates' vias
LINE_PITCH = 700
VERTICAL = 400
VIA1 = 260
VIA2 = 280
VCD_DROP = 400             # VCD's via stack below the bottom row's base
POSITIONS = {"XSF": 0, "XSC": 1, "XSR": 2}


@dataclass
class Block:
    """Outline and pins (net: (layer, Rect)) in nm, the checks' expectations, and the switch fingers drawn for
    each unit as (name, left strip's net, gate, right strip's net)."""
    outline: Rect
    pins: dict
    checks: dict = field(default_factory=dict)
    switches: dict = field(default_factory=dict)

    @property
    def area_um2(self):
        return self.outline.width * self.outline.height / 1e6


def fingers(k):
    """Unit k's switches by finger position in its device (0 XSF, 1 XSC, 2 XSR), and the net of every strip.

    The fingers share their strips: S, XSF, D, XSC, S or M, XSR, S from the left.
    """
    placed = {}
    for name, drain, gate, source in switches(k):
        position = POSITIONS[name[:3]]
        placed[position] = (name, source, gate, drain) if position == 0 else (name, drain, gate, source)
    positions = sorted(placed)
    if positions != list(range(positions[0], positions[-1] + 1)):
        raise LayoutError(f"unit {k}'s switches leave a gap at the positions {positions}")
    strips = {}
    for position in positions:
        _, left, _, right = placed[position]
        for index, net in ((position, left), (position + 1, right)):
            if strips.setdefault(index, net) != net:
                raise LayoutError(f"unit {k}: strip {index} would be on {strips[index]} and {net}")
    if strips.get(1) != f"D{k}":
        raise LayoutError(f"unit {k}: its drain is not the device's second strip")
    return placed, strips


def _via1(cell, x, y):
    rect = Rect(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    cell.box("m1", Rect(rect.x0, rect.y0 - 30, rect.x1, rect.y1 + 30))
    cell.box("m2", rect.grow(30))
    cell.box("via1", rect)


def _via2(cell, x, y, height=VIA2):
    cell.box("m2", Rect(x - 190, y - height // 2, x + 190, y + height // 2))
    cell.box("m3", Rect(x - VERTICAL // 2, y - VERTICAL // 2, x + VERTICAL // 2, y + VERTICAL // 2))
    cell.box("via2", Rect(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))


def _centre(rect):
    return (rect.x0 + rect.x1) // 2


def _switch_row(cell, k, left, base, drain_pin, lines):
    """Unit k's switch device in the row at base, its drain from the array's pad, its gates to the lines.

    Returns the fingers as drawn, left to right.
    """
    placed, strips = fingers(k)
    first = min(placed)
    device = cell.device(f"SW_{k}", KIND, (left + first * FINGER) / 1000, base / 1000, *SWITCH, len(placed))

    # drain: metal 3 from the unit's pad, down to the strip beside the first finger
    strip = device.sd(1 - first)
    # 10 nm left of the strip's centre, for metal 1 spacing to the middle gate's riser
    x, y = _centre(strip) - 10, base + DRAIN_LEVEL
    cell.box("m3", Rect(_centre(drain_pin), y - 150, x, y + 150))
    _via1(cell, x, y)
    _via2(cell, x, y, VIA1 + 60)

    # sources to the S verticals at either side
    for index, net in strips.items():
        if net != "S":
            continue
        strip = device.sd(index - first)
        if index == 0:
            cell.box("m1", Rect(left + S_LEFT[0], strip.y0, strip.x1, strip.y1))
        else:
            cell.box("m1", Rect(strip.x0, strip.y0, left + S_RIGHT[1], strip.y1))

    # each gate up to its own height and across to its line
    for position, (name, _, gate, _) in placed.items():
        contact = device.gate(position - first, "bottom")
        y = base + JOG_LEVEL[position]
        if position:
            x = _centre(contact)
            cell.box("m1", Rect(x - RISER // 2, contact.y0, x + RISER // 2, y + VIA1 // 2 + 30))
        else:
            # at the contact's left end, clear of the drain's via
            x = contact.x0 + VIA1 // 2
        _via1(cell, x, y)
        line = lines[gate]
        cell.box("m2", Rect(min(x, line), y - JOG // 2, max(x, line), y + JOG // 2))
        # a short jog runs at full height, or the pads at its ends leave a notch between them
        if abs(x - line) < VIA1 // 2 + 30 + 190 + METAL2_SPACE:
            cell.box("m2", Rect(min(x, line), y - VIA2 // 2, max(x, line), y + VIA2 // 2))
        _via2(cell, line, y)
    return [placed[position] for position in sorted(placed)]


def _s_vertical(cell, x0, x1, y0, y1, breaks):
    """Metal 1 from y0 to y1, broken around the tap bar at each of breaks."""
    start = y0
    for bar in breaks:
        cell.box("m1", Rect(x0, start, x1, bar - BRIDGE + VIA1 // 2 + 30))
        start = bar + BRIDGE - VIA1 // 2 - 30
    cell.box("m1", Rect(x0, start, x1, y1))


def draw_into(cell, x, y):
    """Draw the DAC into cell with its outline's lower left corner at (x, y) um.

    The lines are metal 3 verticals open to the top edge, where the decoder's lines come in from the right.
    GD, VCD, IOUT and VSS (the array's metal 3 over the ring's left side) are metal 3 verticals open to the
    bottom edge, which faces the extractor's routing band.
    """
    w, l, series = UNIT
    array = unit_array.draw(cell, x, y, UNITS, w, l, series, ROWS, 1, ring=False, diode=DIODE_UNITS, gaps=GAPS,
                            rail="left", labels=True, dummy_length=DUMMY_LENGTH, prefix=PREFIX)
    left = array.ring.x1 - guard.RING_GAP + COLUMN_GAP
    lines = {line: left + FIRST_LINE + index * LINE_PITCH for index, line in enumerate(LINES)}
    iout_x = left + FIRST_LINE + len(LINES) * LINE_PITCH

    # switches beside every code unit's drain
    drawn = {}
    bases = []
    for k, (row, _) in enumerate(array.order):
        base = array.rows[row]
        bases.append(base)
        drawn[k] = _switch_row(cell, k, left, base, array.pins[f"D{k}"][1], lines)

    # S on metal 1 at both sides of the column, joined on metal 2 across each tap bar
    strip_y0 = min(bases) + unit_array.DEVICES[KIND].sd_y_nm
    strip_y1 = max(bases) + unit_array.DEVICES[KIND].sd_y_nm + nm(SWITCH[0])
    breaks = [bar for bar in array.bars if strip_y0 < bar < strip_y1]
    for side in (S_LEFT, S_RIGHT):
        _s_vertical(cell, left + side[0], left + side[1], strip_y0, strip_y1, breaks)
    for bar in breaks:
        for side in (S_LEFT, S_RIGHT):
            centre = left + (side[0] + side[1]) // 2
            for level in (bar - BRIDGE, bar + BRIDGE):
                _via1(cell, centre, level)
            cell.box("m2", Rect(centre - VIA1 // 2 - 30, bar - BRIDGE, centre + VIA1 // 2 + 30, bar + BRIDGE))
        cell.box("m2", Rect(left + (S_LEFT[0] + S_LEFT[1]) // 2 - VIA1 // 2, bar - VIA1 // 2,
                            left + (S_RIGHT[0] + S_RIGHT[1]) // 2 + VIA1 // 2, bar + VIA1 // 2))

    # cascode under the line verticals, its drain strip under IOUT's
    bottom = array.rows[0]
    probe = Cell("probe").device("CD", KIND, 0, 0, *CASCODE)
    cascode_x = iout_x - _centre(probe.sd(1))
    cascode = cell.device("CD", KIND, cascode_x / 1000, bottom / 1000, *CASCODE)
    source, drain, gate = cascode.sd(0), cascode.sd(1), cascode.gate(0, "bottom")
    middle = (source.y0 + source.y1) // 2
    cell.box("m1", Rect(left + S_RIGHT[0], middle - 150, source.x1, middle + 150))
    _via1(cell, _centre(drain), middle)
    _via2(cell, _centre(drain), middle, VIA1 + 60)

    # VCD: the gate contact down below the bottom row and across to metal 3 beside the switches' drains
    vcd_x = left + _centre(Cell("probe").device("SW", KIND, 0, 0, *SWITCH, 2).sd(1))
    vcd_y = bottom - VCD_DROP
    cell.box("m1", Rect(gate.x0, vcd_y - VIA1 // 2 - 30, gate.x0 + RISER, gate.y1))
    cell.box("m1", Rect(vcd_x - VIA1 // 2, vcd_y - VIA1 // 2 - 30, gate.x0 + RISER, vcd_y + VIA1 // 2 + 30))
    _via1(cell, vcd_x, vcd_y)
    _via2(cell, vcd_x, vcd_y, VIA1 + 60)

    # one ring around the array, the switches and the cascode, with the array's tap bars
    ring = Rect(array.ring.x0, array.ring.y0, cascode.outline.x1 + guard.RING_GAP, array.ring.y1)
    guard.substrate_ring(cell, ring, "VSS", bars=array.bars)
    outline = ring.grow(guard.TAP_HALF)

    # GD and VSS down to the bottom edge, over the ring's bottom side
    pins = {}
    for net, key in (("GD", "G"), ("VSS", "VSS")):
        layer, rect = array.pins[key]
        rect = Rect(rect.x0, outline.y0, rect.x1, rect.y1)
        cell.box(layer, rect)
        pins[net] = (layer, rect)
    # the lines up to the top edge
    for line, line_x in lines.items():
        low = min(base + JOG_LEVEL[position] for k, base in enumerate(bases)
                  for position, (_, _, gate, _) in fingers(k)[0].items() if gate == line)
        rect = Rect(line_x - VERTICAL // 2, low - VERTICAL // 2, line_x + VERTICAL // 2, outline.y1)
        cell.box("m3", rect)
        pins[line] = ("m3", rect)
    # IOUT and VCD down to the bottom edge, under the cascode's drain and beside its gate
    rect = Rect(iout_x - VERTICAL // 2, outline.y0, iout_x + VERTICAL // 2, middle + VERTICAL // 2)
    cell.box("m3", rect)
    pins["IOUT"] = ("m3", rect)
    rect = Rect(vcd_x - VERTICAL // 2, outline.y0, vcd_x + VERTICAL // 2, vcd_y + VERTICAL // 2)
    cell.box("m3", rect)
    pins["VCD"] = ("m3", rect)
    return Block(outline, pins, {"unit_array": array.expected}, drawn)


def draw():
    """The sample cell with its ports labelled, and what the checks expect of it."""
    cell = Cell(NAME)
    block = draw_into(cell, 0, 0)
    for net in PORTS:
        cell.label(net, *block.pins[net])
    return cell, block


if __name__ == "__main__":
    _, drawn = draw()
    width, height = drawn.outline.width / 1000, drawn.outline.height / 1000
    print(f"{NAME}: {width:.3f} x {height:.3f} um, {drawn.area_um2:.0f} um2")

"""Reference of the trims: IREF into a precise diode, and the copies that make the offset LSB, the bias
block's current and the gain DAC's feed.

IREF flows into DC stacked over the reference diode D1 (6 elements), so the IREF node is the gate of the
offset DAC's cascode. One D1 element (NX) feeds the pfet diode PD under its stacked diode PC; PO copies
it 1:1 under the cascode CP into GD, the offset DAC's diode of 17 units, so one unit carries
IREF / 6 / 17 = 0.09804 uA from unit ratios only. NBF feeds the bias block's 1:6 pfet mirror (IB, 10 uA)
and NGF (two elements) the gain DAC's diode (IG, IREF / 3).
"""

from liroot.cells.follower import Block
from liroot.layout import guard, unit_array
from liroot.layout.magic import DEVICES, PITCH_EXTRA_NM, Cell, LayoutError, Rect, nm, subckt

NAME = "lsb_ref"
PORTS = ["IREF", "GD", "IB", "IG", "VDD", "VSS"]
GENERATOR = "liroot/cells/lsb_ref.py"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

IREF = 10e-6
# elements as (w, l, devices in series); the chain's mismatch run chose them (doc/trims.rst)
ELEMENT_N = (2, 20, 3)
ELEMENT_P = (6, 16, 3)
D1_ELEMENTS = 6
COPIES = {"NX": 1, "NBF": 1, "NGF": 2}   # D1 elements of the LSB feed, the bias feed and the gain feed
COPY_DRAINS = {"NX": "PCG", "NBF": "PBG", "NGF": "IG"}
STACKED = (4, 4)           # DC over D1
PFET_CASCODE = (8, 4)      # PC over PD and CP over PO, each in its own n-well with its body on its source
BIAS_MIRROR = (2, 4)       # the bias feed's pfet mirror: one diode and BIAS_OUTPUTS outputs
BIAS_OUTPUTS = 6


def feeds(iref=IREF):
    """Nominal currents of the copies of D1 and of the bias feed, in A."""
    element = iref / D1_ELEMENTS
    return {name: element * count for name, count in COPIES.items()} | {"IB": element * BIAS_OUTPUTS}


def stack(name, kind, drain, gate, source, body, element):
    """Instance lines of a series stack of equal devices, inner nodes NAME_1 onwards."""
    w, l, series = element
    nodes = [drain] + [f"{name}_{j}" for j in range(1, series)] + [source]
    return [f"{name}_{j} {nodes[j]} {gate} {nodes[j + 1]} {body} {kind} w={w:g} l={l:g}" for j in range(series)]


def netlist():
    lines = ["* IREF into DC over the reference diode D1"]
    lines.append(f"XDC IREF IREF G1 VSS {NFET} w={STACKED[0]:g} l={STACKED[1]:g}")
    for k in range(D1_ELEMENTS):
        lines += stack(f"XD1_{k}", NFET, "G1", "G1", "VSS", "VSS", ELEMENT_N)
    for name, count in COPIES.items():
        for k in range(count):
            lines += stack(f"X{name}_{k}", NFET, COPY_DRAINS[name], "G1", "VSS", "VSS", ELEMENT_N)

    lines.append("* pfet stage: PD under its stacked diode PC, PO under the cascode CP")
    lines += stack("XPD", PFET, "PDG", "PDG", "VDD", "VDD", ELEMENT_P)
    lines.append(f"XPC PCG PCG PDG PDG {PFET} w={PFET_CASCODE[0]:g} l={PFET_CASCODE[1]:g}")
    lines += stack("XPO", PFET, "PO", "PDG", "VDD", "VDD", ELEMENT_P)
    lines.append(f"XCP GD PCG PO PO {PFET} w={PFET_CASCODE[0]:g} l={PFET_CASCODE[1]:g}")

    lines.append("* bias feed")
    lines.append(f"XPBD PBG PBG VDD VDD {PFET} w={BIAS_MIRROR[0]:g} l={BIAS_MIRROR[1]:g}")
    for k in range(BIAS_OUTPUTS):
        lines.append(f"XPBO_{k} IB PBG VDD VDD {PFET} w={BIAS_MIRROR[0]:g} l={BIAS_MIRROR[1]:g}")
    return subckt(NAME, PORTS, lines, GENERATOR)


# layout, nm

NFET_KIND = "nfet_g5v0d10v5"
PFET_KIND = "pfet_g5v0d10v5"

# The array's switching order hands out point-symmetric pairs of rows from the centre outwards, so
# D1 takes three whole pairs and its centroid is the array's centre. NX and NBF take the two middle
# rows and NGF the outermost pair.
UNIT_ELEMENTS = ["NX", "NBF"] + ["D1"] * D1_ELEMENTS + ["NGF"] * COPIES["NGF"]
ARRAY_ROWS = len(UNIT_ELEMENTS)
DUMMY_LENGTH = 1         # the array's dummies keep only the end elements' neighbouring gate edge
PREFIX = "REF"           # of the array's instance names, apart from the offset DAC's in the extractor

# PD and PO in two rows of three, bottom first, each device as (element, position in the stack);
# the stacks run from VDD on the left to their drains on the right
PAIR_ROWS = [[("PD", 2), ("PO", 1), ("PD", 0)],
             [("PO", 2), ("PD", 1), ("PO", 0)]]
# the bias feed's rows, bottom first, as the nets of their strips left to right
BIAS_ROWS = [["VDD", "IB", "VDD", "PBG"], ["VDD", "IB", "VDD"], ["VDD", "IB", "VDD"]]

TAP_SPACE = 1130        # p-tap to n-tap centre lines: half a tap, 0.76 um, half a tap
NWELL_SPACE = 2000      # between n-wells on different nets
BAR_CLEAR = 400         # top of the array's outline to the tap bar's centre line
WELL_CLEAR = 390        # the array's rail to the wells' rings, clear of its via pads on metal 1
ROW_GAP = 300
BIAS_GAP = 1000         # between the pair and the bias feed
DC_CLEAR = 1400         # VDD well's edge to DC's diffusion
STACK = 320
WIRE = 400              # metal 3 and metal 4
STRAP = 300             # metal 1 from a ring to a strip
PAD_STEP = 1200         # between the two links' pads on one strip
HORIZONTAL_PITCH = 1200
IG_COLUMN = 900         # the IG vertical right of the drain pads
PCG_TURN = 2000         # the PCG stub's turn to metal 4, right of the drain pads
G1_TURN = -900          # G1's turn up to DC, left of the drain pads
GATE_LANDING = 2290     # CP's gate via, in from the left end of its top contact, right of PO's vertical
PO_JOG = 1455           # PO's vertical right of CP's source strip


def _snap(value):
    return (value // 10) * 10


def _stack(cell, x, y, bottom, top):
    cell.via_stack(Rect(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2), bottom, top)


def _line(cell, layer, points, width=WIRE):
    cell.path(layer, width, points)


def _mid(rect):
    return ((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2)


def _diode_tie(cell, device):
    """Top gate contact to the drain strip on its right, on metal 1."""
    gate = device.gate(0, "top")
    drain = device.sd(1)
    cell.box("m1", Rect(gate.x1 - 300, drain.y1 - 200, drain.x1, gate.y1))


def _body_well(cell, device, net):
    """An n-well of the device's own with its n-tap ring on net, tied to the source strip on metal 1."""
    ring = guard.device_ring(device)
    cell.box("nwell", ring.grow(guard.NWELL_OVER_TAP))
    guard.tap_ring(cell, ring, "n", net, body=device, strip=0)
    source = device.sd(0)
    y = _mid(source)[1]
    cell.box("m1", Rect(ring.x0, y - STRAP // 2, source.x1, y + STRAP // 2))
    return ring


def _link(cell, layer, low, high, y_mid):
    """Two strips in adjacent rows joined on layer: low=(x, y) in the lower row, high in the upper."""
    (xa, ya), (xb, yb) = low, high
    _stack(cell, xa, ya, "m1", layer)
    _stack(cell, xb, yb, "m1", layer)
    _line(cell, layer, [(xa, ya), (xa, y_mid), (xb, y_mid), (xb, yb)], 300 if layer == "m2" else WIRE)


def _size(kind, w, l):
    """Outline of a one-finger device, in nm."""
    spec = DEVICES[kind]
    return nm(l) + PITCH_EXTRA_NM + spec.width_extra_nm, nm(w) + spec.height_extra_nm


def _pair(cell, x, y, w, l):
    """PD and PO in two rows at (x, y); returns the devices by (element, position) and the right edge."""
    devices = {}
    width, height = _size(PFET_KIND, w, l)
    for r, row in enumerate(PAIR_ROWS):
        for c, (element, position) in enumerate(row):
            devices[(element, position)] = cell.device(f"{element}_{position}", PFET_KIND, (x + c * width) / 1000,
                                                       (y + r * (height + ROW_GAP)) / 1000, w, l)

    # one metal 1 plate over the facing gate contacts of both rows joins every gate on PDG
    first, last = devices[PAIR_ROWS[0][0]], devices[PAIR_ROWS[0][-1]]
    upper = devices[PAIR_ROWS[1][0]]
    low = first.gate(0, "top")
    plate = Rect(low.x0, low.y0, last.sd(1).x1, upper.gate(0, "bottom").y1)
    cell.box("m1", plate)
    y_mid = (plate.y0 + plate.y1) // 2

    # The two stacks change rows at every column boundary in opposite directions, so the links of
    # one boundary cross: one goes on metal 2 and the other on metal 3.
    for c in range(len(PAIR_ROWS[0]) - 1):
        left = [devices[PAIR_ROWS[r][c]] for r in range(2)]
        right = [devices[PAIR_ROWS[r][c + 1]] for r in range(2)]
        a, b = _mid(left[0].sd(1))[0], _mid(right[0].sd(0))[0]
        top0, bottom1 = left[0].sd(1).y1, left[1].sd(1).y0
        _link(cell, "m2", (a, top0 - 370), (b, bottom1 + 370), y_mid)
        _link(cell, "m3", (b, top0 - 370 - PAD_STEP), (a, bottom1 + 370 + PAD_STEP), y_mid)

    # PDG's drain strip up into the plate
    pdg = devices[("PD", 0)].sd(1)
    cell.box("m1", Rect(pdg.x0, pdg.y1 - 100, pdg.x1, plate.y1))
    return devices, last.outline.x1


def _bias(cell, x, y, w, l):
    """The bias feed's rows from (x, y) up; returns the metal 2 columns ((net, x): via heights), the
    gate riser and the rows' devices."""
    rows = []
    height = _size(PFET_KIND, w, l)[1]
    for r, nets in enumerate(BIAS_ROWS):
        rows.append(cell.device(f"PB{r}", PFET_KIND, x / 1000, (y + r * (height + ROW_GAP)) / 1000, w, l,
                                len(nets) - 1))

    # the diode: the last finger of the bottom row has its drain on PBG
    bottom = rows[0]
    pbg = bottom.sd(len(BIAS_ROWS[0]) - 1)
    gate = bottom.gate(bottom.nf - 1, "top")
    cell.box("m1", Rect(gate.x1 - 300, pbg.y1 - 200, pbg.x1, gate.y1))

    # gate bars along the bottom contacts, all joined on a metal 1 riser over PBG's strip
    top_bar = None
    for device in rows:
        first, last = device.gate(0, "bottom"), device.gate(device.nf - 1, "bottom")
        cell.box("m1", Rect(first.x0, first.y0, pbg.x1, last.y1))
        top_bar = last
    cell.box("m1", Rect(pbg.x0, bottom.gate(0, "bottom").y0, pbg.x1, top_bar.y1))

    # metal 2 columns over the strips of each net
    columns = {}
    for device, nets in zip(rows, BIAS_ROWS):
        for index, net in enumerate(nets):
            if net == "PBG":
                continue
            strip = device.sd(index)
            x_strip, y_strip = _mid(strip)
            _stack(cell, x_strip, _snap(y_strip), "m1", "m2")
            columns.setdefault((net, x_strip), []).append(_snap(y_strip))
    for (net, x_strip), levels in columns.items():
        _line(cell, "m2", [(x_strip, min(levels)), (x_strip, max(levels))], 300)
    riser = Rect(pbg.x0, bottom.gate(0, "bottom").y0, pbg.x1, top_bar.y1)
    return columns, riser, rows


def _draw(cell, x, y):
    """The block with its outline's lower left corner at (x, y) um: (outline, pins, checks)."""
    array = unit_array.draw(cell, x, y, ARRAY_ROWS, *ELEMENT_N[:2], ELEMENT_N[2], ARRAY_ROWS, 1, ring=False,
                            dummy_length=DUMMY_LENGTH, prefix=PREFIX)
    outer_x0, outer_y0 = array.ring.x0, array.ring.y0
    rail_x = array.ring.x1
    array_top = array.ring.y1 - guard.RING_GAP
    bar_y = array_top + BAR_CLEAR
    pads = {k: array.pins[f"D{k}"][1] for k in range(ARRAY_ROWS)}
    drain_x = _mid(pads[0])[0]

    # wells of PC and CP right of the array, CP at the bottom
    well_x = rail_x + WELL_CLEAR + guard.RING_GAP
    cp_y = outer_y0 + TAP_SPACE + guard.RING_GAP
    pc_y = cp_y + _size(PFET_KIND, *PFET_CASCODE)[1] + 2 * (guard.RING_GAP + guard.NWELL_OVER_TAP) + NWELL_SPACE
    cp = cell.device("CP", PFET_KIND, well_x / 1000, cp_y / 1000, *PFET_CASCODE)
    pc = cell.device("PC", PFET_KIND, well_x / 1000, pc_y / 1000, *PFET_CASCODE)
    cp_ring = _body_well(cell, cp, "PO")
    pc_ring = _body_well(cell, pc, "PDG")
    if pc_ring.y1 + TAP_SPACE > bar_y:
        raise LayoutError("the wells of PC and CP do not fit beside the array")
    _diode_tie(cell, pc)

    # the VDD well over the array: PD and PO, then the bias feed
    vdd_ring_y0 = bar_y + TAP_SPACE
    pair_x = outer_x0 + TAP_SPACE + guard.RING_GAP
    pair_y = vdd_ring_y0 + guard.RING_GAP
    pair, pair_right = _pair(cell, pair_x, pair_y, *ELEMENT_P[:2])
    pair_top = max(device.outline.y1 for device in pair.values())
    bias_height = len(BIAS_ROWS) * (_size(PFET_KIND, *BIAS_MIRROR)[1] + ROW_GAP) - ROW_GAP
    columns, riser, bias_rows = _bias(cell, pair_right + BIAS_GAP, pair_top - bias_height, *BIAS_MIRROR)
    bias_right = max(device.outline.x1 for device in bias_rows)
    vdd_ring = Rect(outer_x0 + TAP_SPACE, vdd_ring_y0, bias_right + guard.RING_GAP, pair_top + guard.RING_GAP)
    guard.nwell_ring(cell, vdd_ring, "VDD")
    outer_y1 = vdd_ring.y1 + TAP_SPACE

    # DC in the free corner over the wells, clear of the VDD well
    dc_y = pair_top - _size(NFET_KIND, *STACKED)[1]
    dc_x = _snap(max(well_x, vdd_ring.x1 + guard.TAP_HALF + guard.NWELL_OVER_TAP + DC_CLEAR))
    dc = cell.device("DC", NFET_KIND, dc_x / 1000, dc_y / 1000, *STACKED)
    _diode_tie(cell, dc)
    outer_x1 = max(pc_ring.x1 + TAP_SPACE, dc.outline.x1 + guard.RING_GAP)
    outer = Rect(outer_x0, outer_y0, outer_x1, outer_y1)
    guard.substrate_ring(cell, outer, "VSS", bars=(bar_y,))
    outline = outer.grow(guard.TAP_HALF)
    pins = {}

    # G1: D1's drains on a metal 4 spine, across to G and up to DC's source
    d1 = [k for k, element in enumerate(UNIT_ELEMENTS) if element == "D1"]
    rows = sorted(d1, key=lambda k: pads[k].y0)
    for k in rows:
        _stack(cell, drain_x, _mid(pads[k])[1], "m3", "m4")
    low_y, high_y = _mid(pads[rows[0]])[1], _mid(pads[rows[-1]])[1]
    _line(cell, "m4", [(drain_x, low_y), (drain_x, high_y)])
    gate_pin = array.pins["G"][1]
    gate_x = _mid(gate_pin)[0]
    link_y = _mid(pads[rows[1]])[1]
    _stack(cell, gate_x, link_y, "m3", "m4")
    _line(cell, "m4", [(drain_x, link_y), (gate_x, link_y)])
    g1_x = drain_x + G1_TURN
    dc_source = _mid(dc.sd(0))
    _line(cell, "m3", [(drain_x, high_y), (g1_x, high_y)])
    _stack(cell, g1_x, high_y, "m3", "m4")
    _stack(cell, dc_source[0], dc_source[1], "m1", "m4")
    _line(cell, "m4", [(g1_x, high_y), (g1_x, dc_source[1]), (dc_source[0], dc_source[1])])

    # IREF: DC's drain straight up to the top edge
    dc_drain = _mid(dc.sd(1))
    _stack(cell, dc_drain[0], dc_source[1], "m1", "m3")
    pins["IREF"] = ("m3", Rect(dc_drain[0] - WIRE // 2, dc_source[1], dc_drain[0] + WIRE // 2, outline.y1))

    # IG: NGF's drains on a metal 4 vertical down to the bottom edge
    ngf = [k for k, element in enumerate(UNIT_ELEMENTS) if element == "NGF"]
    ig_x = drain_x + IG_COLUMN
    for k in ngf:
        y_pad = _mid(pads[k])[1]
        _line(cell, "m3", [(drain_x, y_pad), (ig_x, y_pad)])
        _stack(cell, ig_x, y_pad, "m3", "m4")
    top_ngf = max(_mid(pads[k])[1] for k in ngf)
    pins["IG"] = ("m4", Rect(ig_x - WIRE // 2, outline.y0, ig_x + WIRE // 2, top_ngf))

    # PCG: NX's drain to the gap between the wells, then to PC's drain and CP's gate
    nx = UNIT_ELEMENTS.index("NX")
    nx_y = _mid(pads[nx])[1]
    turn_x = drain_x + PCG_TURN
    pc_drain = _mid(pc.sd(1))
    pc_level = _snap(pc.sd(1).y0 + 900)
    _line(cell, "m3", [(drain_x, nx_y), (turn_x, nx_y)])
    _stack(cell, turn_x, nx_y, "m3", "m4")
    _stack(cell, pc_drain[0], pc_level, "m1", "m4")
    _line(cell, "m4", [(turn_x, nx_y), (pc_drain[0], nx_y), (pc_drain[0], pc_level)])
    cp_gate = cp.gate(0, "top")
    landing = (_snap(cp_gate.x0 + GATE_LANDING), _mid(cp_gate)[1])
    _stack(cell, *landing, "m1", "m4")
    _line(cell, "m4", [landing, (landing[0], nx_y)])

    # PBG: NBF's drain up to the bias feed's riser
    nbf = UNIT_ELEMENTS.index("NBF")
    nbf_y = _mid(pads[nbf])[1]
    pbg = (_mid(riser)[0], _snap(_mid(riser)[1]))
    # the riser stands over the array's rail, so the stub turns up before it
    pbg_turn = drain_x + PCG_TURN
    _line(cell, "m3", [(drain_x, nbf_y), (pbg_turn, nbf_y)])
    _stack(cell, pbg_turn, nbf_y, "m3", "m4")
    _stack(cell, *pbg, "m1", "m4")
    _line(cell, "m4", [(pbg_turn, nbf_y), (pbg_turn, pbg[1]), pbg])

    # PDG and PO: the pair's drains along the bottom of the VDD well and down to the wells
    pdg_y = _snap(pair_y + 1500)
    po_y = pdg_y + HORIZONTAL_PITCH
    pdg_strip = pair[("PD", 0)].sd(1)
    po_strip = pair[("PO", 0)].sd(1)
    pdg_x = _mid(pdg_strip)[0]
    _stack(cell, pdg_x, pdg_y, "m1", "m3")
    po_level = _snap(po_strip.y0 + 600)
    _stack(cell, pdg_x, po_level, "m1", "m3")
    pc_source = _mid(pc.sd(0))
    pc_level_source = _snap(pc.sd(0).y1 - 1100)
    _stack(cell, pc_source[0], pc_level_source, "m1", "m3")
    _line(cell, "m3", [(pdg_x, pdg_y), (pc_source[0], pdg_y), (pc_source[0], pc_level_source)])
    cp_source = _mid(cp.sd(0))
    cp_level = _snap(cp_source[1] + 900)
    po_x = cp_source[0] + PO_JOG
    _stack(cell, cp_source[0], cp_level, "m1", "m3")
    _line(cell, "m3", [(pdg_x, po_level), (pdg_x, po_y), (po_x, po_y), (po_x, cp_level), (cp_source[0], cp_level)])

    # GD: CP's drain out of the right edge
    cp_drain = _mid(cp.sd(1))
    gd_y = _snap(cp.sd(1).y0 + 1500)
    _stack(cell, cp_drain[0], gd_y, "m1", "m3")
    pins["GD"] = ("m3", Rect(cp_drain[0], gd_y - WIRE // 2, outline.x1, gd_y + WIRE // 2))

    # VDD: the pair's sources to the ring's left side, the bias columns to its top, a pin over the top edge
    for device in (pair[("PD", 2)], pair[("PO", 2)]):
        source = device.sd(0)
        y_source = _mid(source)[1]
        cell.box("m1", Rect(vdd_ring.x0, y_source - STRAP // 2, source.x1, y_source + STRAP // 2))
    vdd_columns = sorted(x_column for net, x_column in columns if net == "VDD")
    for x_column in vdd_columns:
        levels = columns[("VDD", x_column)]
        _line(cell, "m2", [(x_column, max(levels)), (x_column, vdd_ring.y1)], 300)
    _stack(cell, vdd_columns[0], vdd_ring.y1, "m1", "m3")
    _stack(cell, vdd_columns[1], vdd_ring.y1, "m1", "m2")
    pins["VDD"] = ("m3", Rect(vdd_columns[0] - WIRE // 2, vdd_ring.y1, vdd_columns[0] + WIRE // 2, outline.y1))

    # IB: the output column up to the top edge
    (ib_x,) = [x_column for net, x_column in columns if net == "IB"]
    ib_top = max(columns[("IB", ib_x)])
    _stack(cell, ib_x, ib_top, "m2", "m3")
    pins["IB"] = ("m3", Rect(ib_x - WIRE // 2, ib_top, ib_x + WIRE // 2, outline.y1))

    # VSS: the array's rail down over the bottom edge. The via to the ring sits high on the ring's
    # side, so that its pads stay inside the outline.
    rail = array.pins["VSS"][1]
    _stack(cell, rail_x, outline.y0 + STACK // 2 + 100, "m1", "m3")
    pins["VSS"] = ("m3", Rect(rail.x0, outline.y0, rail.x1, rail.y1))

    for layer, rect in pins.values():
        cell.box(layer, rect)
    checks = {"unit_array": dict(array.expected, pins=False)}
    return outline, pins, checks


def draw_into(cell, x, y):
    """Draw the block into cell with its outline's lower left corner at (x, y) um; pins are on the edges."""
    outline, pins, checks = _draw(cell, x, y)
    return Block(outline, pins, checks)


def draw():
    """The sample cell with its ports labelled, and what the checks expect of it."""
    cell = Cell(NAME)
    block = draw_into(cell, 0, 0)
    for net, (layer, rect) in block.pins.items():
        cell.label(net, layer, rect)
    return cell, block

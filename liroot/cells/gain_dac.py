"""Gain DAC: the quarter-scale current IQ = 20 units + TGAIN units, pfet units sourcing through one cascode.

The offset DAC's reference sinks IG = IREF / 3 from a diode of DIODE_UNITS units, so a unit carries
IREF / 57 = 0.1754 uA and IQ runs from 3.51 uA at code 0 to 6.14 uA at code 15 (I4 = 4 IQ).
"""

from liroot.cells.follower import Block
from liroot.layout import guard, logic, mirror
from liroot.layout.magic import Cell, LayoutError, Rect, nm, subckt

NAME = "gain_dac"
CODE_BITS = 4
CODES = 2 ** CODE_BITS
TGAIN = [f"TGAIN{bit}" for bit in range(CODE_BITS)]
PORTS = TGAIN + ["IG", "IQ", "VCP", "VDD", "VSS"]
GENERATOR = "liroot/cells/gain_dac.py"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

UNIT = (0.5, 10)
DIODE_UNITS = 19
FIXED_UNITS = 20
SWITCH = (1, 0.5)
CASCODE = (3, 4)
CASCODE_FINGERS = 4
FEED = 10e-6 / 3      # IG at IREF = 10 uA, from the offset DAC's reference


def unit_current(feed=FEED):
    return feed / DIODE_UNITS


def quarter(code, feed=FEED):
    """Nominal quarter-scale current at a gain code, in A."""
    if not 0 <= code < CODES:
        raise ValueError(f"gain code {code} is outside 0 to {CODES - 1}")
    return (FIXED_UNITS + code) * unit_current(feed)


def netlist():
    w, l = UNIT
    size = f"w={w:g} l={l:g}"
    lines = ["* diode, fed by the offset DAC's reference"]
    lines += [f"XGD_{k} IG IG VDD VDD {PFET} {size}" for k in range(DIODE_UNITS)]
    lines.append("* fixed part")
    lines += [f"XGF_{k} SG IG VDD VDD {PFET} {size}" for k in range(FIXED_UNITS)]
    for bit in range(CODE_BITS):
        lines.append(f"* bit {bit}: {2 ** bit} units, a pfet switch on while TGAIN{bit} is high")
        lines += [f"XGB{bit}_{k} B{bit} IG VDD VDD {PFET} {size}" for k in range(2 ** bit)]
        lines.append(f"XSW{bit} SG NTG{bit} B{bit} VDD {PFET} w={SWITCH[0]:g} l={SWITCH[1]:g}")
        lines.append(f"XINV{bit} TGAIN{bit} NTG{bit} VDD VSS logic_inv")
    lines.append("* cascode")
    lines += [f"XGC_{k} IQ VCP SG VDD {PFET} w={CASCODE[0]:g} l={CASCODE[1]:g}" for k in range(CASCODE_FINGERS)]
    return subckt(NAME, PORTS, lines, GENERATOR)


# layout, nm
ARRAY_UNITS = {"GD": DIODE_UNITS, "GF": FIXED_UNITS} | {f"GB{bit}": 2 ** bit for bit in range(CODE_BITS)}
ARRAY_ROWS = 18
# 18 rows are 33 um tall, so a tap bar between rows 8 and 9 keeps every unit within 15 um of a tap
MIDDLE_BAR = [8]
DUMMY = "DUMMYG"
# Short dummies give the end units their neighbours' diffusion and poly edges at 1.94 um of width
# each, where a 10 um dummy takes 10.94 um.
DUMMY_LENGTH = 1
INVERTER_GAP = 400      # between inverter outlines, so that their substrate rings stay apart
TAP_CLEAR = 800         # n-well edge to the inverters' outlines
# Magic grows the thick-oxide marker 0.22 um past the inverters' outlines, so the row stops short of
# the n-well's right edge.
INVERTER_INSET = 500
MARKER = 220
SWITCH_GAP = 700        # cascode to the first switch that cannot sit under its inverter
SOURCE_LEVEL = 700      # from a switch's or the cascode's lower edge
SG_LEVEL = 1300
IQ_LEVEL = 2500
GATE_PAD = 2400         # switch gate pad, over the switch
NTG_JOG = 600           # inverter output wire to its NTG stack
NTG_LEVEL = 2500        # from the inverter's lower edge
TGAIN_JOG = 1020        # input wire to its TGAIN stack, leftwards
TGAIN_LEVEL = 3000
VSS_INSET = 260         # VSS stack below the inverter's outline top
VDD_CLEAR = 1000        # VDD riser left of the first inverter
VCP_X = -300            # VCP stack from the cascode's left edge
IQ_X = 2470             # IQ stack from the cascode's left edge, between its first two strips
PIN = 400
STACK = 320
WIRE = 200
TRACK = 300


def _stack(cell, x, y, bottom, top):
    cell.via_stack(Rect(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2), bottom, top)


def _box(cell, layer, x0, y0, x1, y1):
    cell.box(layer, Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _centre(strip):
    return (strip.x0 + strip.x1) // 2


def _snap(value):
    return 10 * round(value / 10)


def _draw(cell, ox, oy):
    """The block with its array's lower left at (ox, oy) nm: (outline, pins, checks)."""
    pfet = "pfet_g5v0d10v5"
    unit_w, unit_l = UNIT
    probe = mirror.draw_narrow(Cell("probe"), ox / 1000, oy / 1000, pfet, unit_w, unit_l, ARRAY_UNITS, "GD", ARRAY_ROWS,
                               DUMMY, DUMMY_LENGTH, MIDDLE_BAR)
    cascode_y = probe.array.y1 + mirror.BAR_GAP
    cascode_probe = Cell("probe").device("GC", pfet, ox / 1000, cascode_y / 1000, *CASCODE, CASCODE_FINGERS)
    ring = Rect(probe.ring.x0, probe.ring.y0, probe.ring.x1, cascode_probe.outline.y1 + guard.RING_GAP)
    right = ring.x1 + guard.NWELL_OVER_TAP

    # inverters in a row over the n-well, the last near the block's right edge
    inverter = logic.draw(Cell("probe"), "inv", 0, 0)
    pitch = inverter.outline.width + INVERTER_GAP
    inverter_y = ring.y1 + guard.NWELL_OVER_TAP + TAP_CLEAR
    inverter_x = [right - INVERTER_INSET - inverter.outline.width - (CODE_BITS - 1 - bit) * pitch
                  for bit in range(CODE_BITS)]
    ntg_x = [x + _snap(inverter.pins["Y"][1].x1 + NTG_JOG) for x in inverter_x]

    # each switch under its inverter's NTG stack, or else after the cascode or the switch before it
    switch_probe = Cell("probe").device("SW", pfet, 0, 0, *SWITCH)
    gate_offset = _centre(switch_probe.gate(0, "top"))
    switch_x = []
    for bit in range(CODE_BITS):
        least = (cascode_probe.outline.x1 if bit == 0 else switch_x[-1] + switch_probe.outline.width) + SWITCH_GAP
        switch_x.append(max(ntg_x[bit] - gate_offset, least))
    if switch_x[-1] + switch_probe.outline.width > ring.x1 - guard.RING_GAP:
        raise LayoutError("the switches run past the n-well ring")
    source_offset = _centre(switch_probe.sd(0))
    strips = [cascode_probe.sd(k) for k in range(CASCODE_FINGERS + 1)]
    risers = {"GF": [(_centre(strips[1]) + _centre(strips[2])) // 2]}
    risers |= {f"GB{bit}": [switch_x[bit] + source_offset] for bit in range(CODE_BITS)}

    # unit array and the n-well ring, with a tap bar between the array and the cascode row
    array = mirror.draw_narrow(cell, ox / 1000, oy / 1000, pfet, unit_w, unit_l, ARRAY_UNITS, "GD", ARRAY_ROWS, DUMMY,
                               DUMMY_LENGTH, MIDDLE_BAR, risers)
    guard.nwell_ring(cell, ring, "VDD", bars=array.taps + [array.array.y1 + mirror.BAR_GAP // 2])
    vertical = {name: rect for name, (_, rect) in array.pins.items() if name != "IN"}

    # cascode: sources on SG, drains on IQ, gates on VCP
    cascode = cell.device("GC", pfet, ox / 1000, cascode_y / 1000, *CASCODE, CASCODE_FINGERS)
    strips = [cascode.sd(k) for k in range(CASCODE_FINGERS + 1)]
    sg_y, iq_y = cascode_y + SG_LEVEL, cascode_y + IQ_LEVEL
    for index, strip in enumerate(strips):
        mirror._via1(cell, _centre(strip), iq_y if index % 2 else sg_y)
    gf = vertical["GF"]
    _box(cell, "m4", gf.x0, gf.y1, gf.x1, sg_y + STACK // 2)
    _stack(cell, gf.centre[0], sg_y, "m2", "m4")
    iq_x = ox + IQ_X
    _box(cell, "m2", iq_x, iq_y - TRACK // 2, _centre(strips[-2]) + WIRE, iq_y + TRACK // 2)
    _stack(cell, iq_x, iq_y, "m2", "m3")
    gates = [cascode.gate(k, "bottom") for k in range(CASCODE_FINGERS)]
    vcp_x = ox + VCP_X
    vcp_y = gates[0].centre[1]
    _box(cell, "m1", vcp_x, gates[0].y0, gates[-1].x1, gates[0].y1)
    _stack(cell, vcp_x, vcp_y, "m1", "m3")

    # switches: B on the source, SG on the drain, NTG on the upper gate contact
    switches = []
    for bit, x in enumerate(switch_x):
        switch = cell.device(f"SW{bit}", pfet, x / 1000, cascode_y / 1000, *SWITCH)
        switches.append(switch)
        source_x, source_y = _centre(switch.sd(0)), cascode_y + SOURCE_LEVEL
        mirror._stack(cell, source_x, source_y)
        mirror._via3(cell, source_x, source_y)
        riser = vertical[f"GB{bit}"]
        _box(cell, "m4", riser.x0, riser.y1, riser.x1, source_y)
        mirror._via1(cell, _centre(switch.sd(1)), sg_y)
        gate = switch.gate(0, "top")
        pad_y = cascode_y + GATE_PAD
        _box(cell, "m1", gate.x0, gate.y0, gate.x1, pad_y)
        _stack(cell, _centre(gate), pad_y, "m1", "m4")
    _box(cell, "m2", _centre(strips[0]) - WIRE, sg_y - TRACK // 2, _centre(switches[-1].sd(1)) + WIRE,
         sg_y + TRACK // 2)

    # inverters: TGAIN up to the top edge on metal 3, NTG down to the switch gate on metal 4
    pins, rings = {}, []
    for bit, x in enumerate(inverter_x):
        gate = logic.draw(cell, "inv", x / 1000, inverter_y / 1000, prefix=f"INV{bit}")
        rings.append(gate)
        a_wire, y_wire = gate.pins["A"][1], gate.pins["Y"][1]
        level = inverter_y + TGAIN_LEVEL
        tgain_x = _centre(a_wire) - TGAIN_JOG
        _box(cell, "m2", tgain_x, level - WIRE // 2, _centre(a_wire), level + WIRE // 2)
        _stack(cell, tgain_x, level, "m2", "m3")
        pins[f"TGAIN{bit}"] = Rect(tgain_x - PIN // 2, level, tgain_x + PIN // 2, gate.outline.y1 + MARKER)
        level = inverter_y + NTG_LEVEL
        _box(cell, "m2", _centre(y_wire), level - WIRE // 2, ntg_x[bit], level + WIRE // 2)
        _stack(cell, ntg_x[bit], level, "m2", "m4")
        gate_x = _centre(switches[bit].gate(0, "top"))
        if gate_x != ntg_x[bit]:
            crossed = [other for other in ntg_x if other != ntg_x[bit]
                       and min(gate_x, ntg_x[bit]) - 1000 < other < max(gate_x, ntg_x[bit]) + 1000]
            if crossed:
                raise LayoutError(f"the NTG{bit} jog runs into the NTG stack at {crossed[0]} nm")
            _box(cell, "m4", ntg_x[bit], level - PIN // 2, gate_x, level + PIN // 2)
        _box(cell, "m4", gate_x - PIN // 2, cascode_y + GATE_PAD, gate_x + PIN // 2, level + PIN // 2)

    # inverter rails: VDD on metal 2 along the n-tap rings' tops and down to the n-well ring, VSS joined
    # across the gaps on metal 1
    top = rings[0].outline.y1 + MARKER
    vdd_y = rings[0].rings["VDD"].y1
    vdd_x = inverter_x[0] - VDD_CLEAR
    _box(cell, "m2", vdd_x - TRACK // 2, vdd_y - TRACK // 2, rings[-1].rings["VDD"].x1, vdd_y + TRACK // 2)
    _box(cell, "m2", vdd_x - TRACK // 2, ring.y1, vdd_x + TRACK // 2, vdd_y)
    _stack(cell, vdd_x, ring.y1, "m1", "m2")
    _stack(cell, vdd_x, vdd_y, "m2", "m3")
    for left, right_gate in zip(rings, rings[1:]):
        _box(cell, "m1", left.rings["VSS"].x1, vdd_y - TRACK // 2, right_gate.rings["VSS"].x0, vdd_y + TRACK // 2)
    vss_x = rings[0].rings["VSS"].x0 + (rings[0].rings["VDD"].x0 - rings[0].rings["VSS"].x0) // 2
    vss_y = rings[0].outline.y1 - VSS_INSET
    _stack(cell, vss_x, vss_y, "m1", "m3")

    outline = Rect(ring.x0 - guard.NWELL_OVER_TAP, ring.y0 - guard.NWELL_OVER_TAP, right, top)
    gate_pin = array.pins["IN"][1]
    pins |= {
        "IG": Rect(gate_pin.x0, outline.y0, gate_pin.x1, gate_pin.y1),
        "IQ": Rect(iq_x - PIN // 2, iq_y, iq_x + PIN // 2, top),
        "VCP": Rect(vcp_x - PIN // 2, vcp_y, vcp_x + PIN // 2, top),
        "VDD": Rect(vdd_x - PIN // 2, vdd_y, vdd_x + PIN // 2, top),
        "VSS": Rect(vss_x - PIN // 2, vss_y - STACK // 2, vss_x + PIN // 2, top),
    }
    for rect in pins.values():
        cell.box("m3", rect)
    counts = {"nfet_g5v0d10v5": CODE_BITS,
              "pfet_g5v0d10v5": sum(ARRAY_UNITS.values()) + 2 * ARRAY_ROWS + 1 + 2 * CODE_BITS}
    checks = {"mirror": [array.expected], "logic": [{"devices": counts}]}
    return outline, {net: ("m3", rect) for net, rect in pins.items()}, checks


def draw_into(cell, x, y):
    """Draw the gain DAC into cell with its outline's lower left at (x, y) um; every pin is metal 3 on an edge."""
    probe, _, _ = _draw(Cell("probe"), 0, 0)
    outline, pins, checks = _draw(cell, nm(x) - probe.x0, nm(y) - probe.y0)
    return Block(outline, pins, checks)


def draw():
    """The sample cell with its ports labelled, and what the checks expect of it."""
    cell = Cell(NAME)
    block = draw_into(cell, 0, 0)
    for net, (layer, rect) in block.pins.items():
        cell.label(net, layer, rect)
    return cell, block

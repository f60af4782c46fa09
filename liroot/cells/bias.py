"""Bias block: IREF into a cascoded NMOS mirror, and every bias current and cascode gate of the extractor from it."""

from liroot import sizing
from liroot.cells.quadratic_cell import Block
from liroot.layout import guard, mirror
from liroot.layout.magic import Cell, LayoutError, Rect, nm, subckt

NAME = "bias"
PORTS = ["IREF", "VBP", "VCM", "VCN", "VCP", "I5", "VDD", "VSS"]
GENERATOR = "liroot/cells/bias.py"

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# currents
IREF = 10e-6
LSB = 0.0978e-6
I5_LSB = 15.5
I5 = I5_LSB * LSB

# IREF mirror: 8 units of 1.25 uA. The reference is a plain diode with a stacked diode NB on top whose
# gate is the outputs' cascode gate, so no bias loop can hold the block at zero current.
SINK_UNIT = (4, 3)
SINK_CASCODE = (2, 3)
SINK_UNITS = {"NR": 8, "NBP": 2, "NCP": 2, "NCM": 2, "N5": 1}
SINK_FINGERS = {"NBP": 4, "NCP": 2, "NCM": 2, "N5": 1}
SINK_NETS = {"IN": "NG", "NBP": "VBP", "NCP": "VCP", "NCM": "VCM", "N5": "PG", "VB": "IREF", "RAIL": "VSS"}
STACK_FINGERS = 4

# VBP diode: one OTA bias unit, fed 2.5 uA by NBP. The quarter-scale current comes from the gain DAC.
VBP_DIODE = sizing.OTA_BIAS_UNIT

# I5's fixed part and the feed of the VCN diode, units of 0.25 uA fed by N5
FIXED_UNIT = (3, 3)
FIXED_CASCODE = (3, 4)
FIXED_UNITS = {"PR": 5, "PI5": 6, "PCN": 4}
FIXED_FINGERS = {"PI5": 6, "PCN": 2}
FIXED_NETS = {"IN": "PG", "PI5": "I5", "PCN": "VCN", "VB": "VCP", "RAIL": "VDD"}

# cascode gates: one pfet diode each for VCP and VCM, a stack of two nfet diodes for VCN
VCP_DIODE = (0.42, 5)
VCM_DIODE = (0.42, 6)
VCN_DIODE = (1, 20)

MIRRORS = {
    "sink": (NFET, SINK_UNIT, SINK_UNITS, "NR", [name for name in SINK_UNITS if name != "NR"], SINK_CASCODE,
             SINK_FINGERS, SINK_NETS),
    "fixed": (PFET, FIXED_UNIT, FIXED_UNITS, "PR", ["PI5", "PCN"], FIXED_CASCODE, FIXED_FINGERS, FIXED_NETS),
}


def unit_current(name):
    """Current of one unit of a mirror at the nominal IREF, in A."""
    sink = IREF / SINK_UNITS["NR"]
    if name == "sink":
        return sink
    if name == "fixed":
        return sink * SINK_UNITS["N5"] / FIXED_UNITS["PR"]
    raise KeyError(name)


def currents():
    """Nominal current of every branch from the unit ratios, in A."""
    sink, fixed = (unit_current(name) for name in ("sink", "fixed"))
    return {"VBP": sink * SINK_UNITS["NBP"], "VCP": sink * SINK_UNITS["NCP"], "VCM": sink * SINK_UNITS["NCM"],
            "PG": sink * SINK_UNITS["N5"], "VCN": fixed * FIXED_UNITS["PCN"],
            "I5": fixed * FIXED_UNITS["PI5"]}


def own_current():
    """Current the block draws from VDD besides I5, in A."""
    branches = currents()
    return sum(branches[key] for key in ("VBP", "VCP", "VCM", "PG", "VCN"))


def i5_ratio():
    """I5 over IREF as the unit ratios give it."""
    return SINK_UNITS["N5"] / SINK_UNITS["NR"] * FIXED_UNITS["PI5"] / FIXED_UNITS["PR"]


# Lowest voltage on each pfet cascode's drain over the corners (biased_core runs): VCN sits on its
# own diode stack, I5 on IOUT.
LOWEST_DRAIN = {"VCN": 1.75, "I5": sizing.V_IOUT}


def pfet_cascodes(mirrors=None, lowest=None):
    """Each pfet cascode of the block as (mirror, net, volts across, L), held to the body-current rule."""
    mirrors = MIRRORS if mirrors is None else mirrors
    lowest = LOWEST_DRAIN if lowest is None else lowest
    found = []
    for name, (kind, _, _, _, cascode, cascode_size, _, nets) in mirrors.items():
        if kind != PFET:
            continue
        for output in cascode:
            net = nets[output]
            if net not in lowest:
                raise sizing.SizingError(f"{name} mirror: no lowest voltage is known for net {net} of {output}")
            across = sizing.VDD_MAX - lowest[net]
            sizing.check_cascode(kind, cascode_size[1], across)
            found.append((name, net, across, cascode_size[1]))
    return found


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _kit(kind):
    return f"sky130_fd_pr__{kind}"


def netlist():
    lines = []
    for name, (kind, (w, l), units, reference, cascode, cascode_size, fingers, nets) in MIRRORS.items():
        lines.append(f"* {name} mirror")
        lines += mirror.netlist(kind, _number(w), _number(l), units, reference, cascode, nets,
                                (_number(cascode_size[0]), _number(cascode_size[1])), fingers)

    # NB carries IREF at the output cascodes' density
    width = SINK_CASCODE[0] * SINK_UNITS["NR"] / STACK_FINGERS
    lines.append("* diode over the reference, the gate of the sink's cascodes")
    for index in range(STACK_FINGERS):
        lines.append(f"XNB_{index} IREF IREF NG VSS {_kit(NFET)} w={_number(width)} l={_number(SINK_CASCODE[1])}")

    lines.append("* VBP diode")
    lines.append(f"XPB_0 VBP VBP VDD VDD {_kit(PFET)} w={_number(VBP_DIODE[0])} l={_number(VBP_DIODE[1])}")

    lines.append("* cascode gates")
    lines.append(f"XDP VCP VCP VDD VDD {_kit(PFET)} w={_number(VCP_DIODE[0])} l={_number(VCP_DIODE[1])}")
    lines.append(f"XDM VCM VCM VDD VDD {_kit(PFET)} w={_number(VCM_DIODE[0])} l={_number(VCM_DIODE[1])}")
    size = f"w={_number(VCN_DIODE[0])} l={_number(VCN_DIODE[1])}"
    lines.append(f"XDN_0 VCN VCN DN VSS {_kit(NFET)} {size}")
    lines.append(f"XDN_1 DN VCN VSS VSS {_kit(NFET)} {size}")
    return subckt(NAME, PORTS, lines, GENERATOR)


# layout, nm
ROWS = {"sink": 3, "fixed": 3}
DUMMIES = {"sink": "DUMMYB", "fixed": "DUMMYF"}
RIGHT_GAP = 1500      # sink's rail to the devices beside it
DEVICE_GAP = 1200     # between the devices beside the sink
NWELL_GAP = 1500      # substrate ring to the n-well
TRACK_START = 1500    # n-well ring to the first track over the pfet arrays
TRACK_PITCH = 1000
TRACK = 400
STACK = 320
WIRE = 300            # metal 2 jumpers
VERTICAL = 400
# link tracks from the bottom; a stub from below must end under one from above at the same x
TRACKS = ["PG", "VBP", "VCP", "VCM", "VCN"]
STUB_CLEAR = 800
PAD_SHIFT = 300
METAL3_SPACE = 300
TIE_CLEAR = 150
PAD = STACK + 200      # metal around a via stack


def _stack(cell, x, y, bottom, top):
    cell.via_stack(Rect(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2), bottom, top)


def _jumper(cell, layer, x0, y0, x1, y1, width=WIRE):
    """A straight wire between two points on one axis."""
    half = width // 2
    cell.box(layer, Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def _strip_x(strip):
    return (strip.x0 + strip.x1) // 2


def _snap(value):
    return (value // 10) * 10


def _draw_mirror(cell, checks, name, x, y):
    kind, (w, l), units, reference, cascode, cascode_size, fingers, _ = MIRRORS[name]
    drawn = mirror.draw(cell, x / 1000, y / 1000, kind, w, l, units, reference=reference, rows=ROWS[name],
                        cascode=cascode, cascode_size=cascode_size, cascode_fingers=fingers,
                        dummy=DUMMIES[name], ring=False)
    checks.setdefault("mirror", []).append(drawn.expected)
    return drawn


def _diode_tie(cell, device, finger=0):
    """Top gate contact of a finger to the drain strip on its right, on metal 1."""
    gate = device.gate(finger, "top")
    drain = device.sd(finger + 1)
    cell.box("m1", Rect(gate.x1 - 300, drain.y1 - 200, drain.x1, gate.y1))


def _gate_via(cell, device):
    """Via 1 on the middle of the bottom gate contact, clear of the strips; its centre."""
    gate = device.gate(0, "bottom")
    x, y = _snap((gate.x0 + gate.x1) // 2), _snap((gate.y0 + gate.y1) // 2)
    _stack(cell, x, y, "m1", "m2")
    return x, y


def _strip_via(cell, device, index, level=None):
    strip = device.sd(index)
    x = _strip_x(strip)
    y = _snap((strip.y0 + strip.y1) // 2) if level is None else level
    _stack(cell, x, y, "m1", "m2")
    return x, y


def _pfet_diode(cell, name, size, x, y):
    """A pfet diode at (x, y) nm: gate tied to drain; returns the device."""
    device = cell.device(name, PFET, x / 1000, y / 1000, *size)
    _diode_tie(cell, device)
    return device


def _sink_side(cell, sink, x, y):
    """NB over the reference and the VCN diodes beside the sink; returns their rings and pins."""
    pins = {}

    # VCN diodes at the bottom, the upper one (DN_0) with its gate tied to its drain
    length, width = VCN_DIODE[1], VCN_DIODE[0]
    low = cell.device("DNLOW", NFET, x / 1000, y / 1000, width, length)
    top_y = low.outline.y1 + DEVICE_GAP
    top = cell.device("DNTOP", NFET, x / 1000, top_y / 1000, width, length)
    _diode_tie(cell, top)
    vcn_x = max(low.outline.x1, top.outline.x1) + DEVICE_GAP

    # VCN: the upper drain and both gates to a vertical on the right; the drain's via sits low on
    # its strip, clear of the gate tie at the top
    strip = top.sd(1)
    drain_x, drain_y = _strip_via(cell, top, 1, _snap((strip.y0 + strip.y1) // 2) - TIE_CLEAR)
    _jumper(cell, "m2", drain_x, drain_y, vcn_x, drain_y)
    gate_x, gate_y = _gate_via(cell, low)
    _jumper(cell, "m2", gate_x, gate_y, vcn_x, gate_y)
    for level in (drain_y, gate_y):
        _stack(cell, vcn_x, level, "m2", "m3")

    # DN: the lower drain up into the gap, across, and into the upper source
    dn_x, dn_y = _strip_via(cell, low, 1)
    gap_y = _snap((low.outline.y1 + top.outline.y0) // 2)
    source_x, source_y = _strip_via(cell, top, 0)
    _jumper(cell, "m2", dn_x, dn_y, dn_x, gap_y)
    _jumper(cell, "m2", dn_x, gap_y, source_x, gap_y)
    _jumper(cell, "m2", source_x, gap_y, source_x, source_y)

    # VSS: the lower source to the sink's rail
    rail = sink.pins["RAIL"][1]
    vss_x, vss_y = _strip_via(cell, low, 0)
    rail_x = (rail.x0 + rail.x1) // 2
    _jumper(cell, "m2", vss_x, vss_y, rail_x, vss_y)
    _stack(cell, rail_x, vss_y, "m2", "m3")

    # NB: four fingers under the top of the ring, sources on NG, drains and gates on IREF
    width = SINK_CASCODE[0] * SINK_UNITS["NR"] // STACK_FINGERS
    probe = Cell("probe").device("NB", NFET, 0, 0, width, SINK_CASCODE[1], STACK_FINGERS)
    stack_y = sink.ring.y1 - guard.RING_GAP - probe.outline.y1
    stack = cell.device("NB", NFET, x / 1000, stack_y / 1000, width, SINK_CASCODE[1], STACK_FINGERS)
    # gate contacts joined over the top, and down to each drain strip
    first, last = stack.gate(0, "top"), stack.gate(STACK_FINGERS - 1, "top")
    cell.box("m1", Rect(first.x0, first.y0, last.x1, last.y1))
    strips = [stack.sd(i) for i in range(STACK_FINGERS + 1)]
    for strip in strips[1::2]:
        cell.box("m1", Rect(strip.x0, strip.y1 - 200, strip.x1, first.y1))
    middle = _snap(strips[0].y0 + stack.w // 2)
    low_level, high_level = middle - mirror.TRACK_PITCH // 2, middle + mirror.TRACK_PITCH // 2
    for index, strip in enumerate(strips):
        _stack(cell, _strip_x(strip), high_level if index % 2 else low_level, "m1", "m2")
    sources = [_strip_x(strip) for strip in strips[0::2]]
    drains = [_strip_x(strip) for strip in strips[1::2]]
    ng_x = sources[-1] + DEVICE_GAP
    cell.box("m2", Rect(sources[0] - 200, low_level - 150, ng_x + 200, low_level + 150))
    cell.box("m2", Rect(drains[0] - 200, high_level - 150, drains[-1] + 200, high_level + 150))
    _stack(cell, ng_x, low_level, "m2", "m3")
    iref_x = drains[0]
    _stack(cell, iref_x, high_level, "m2", "m3")

    # links to the sink: IREF from the cascode gate pad, NG from the gate vertical
    vb = sink.pins["VB"][1]
    vb_y = _snap((vb.y0 + vb.y1) // 2)
    _jumper(cell, "m3", iref_x, min(high_level, vb_y), iref_x, max(high_level, vb_y), PAD)
    _stack(cell, iref_x, vb_y, "m3", "m4")
    # left of the pad, clear of the first cascode's vertical on its right
    landing = vb.x0 - PAD_SHIFT
    cell.box("m3", Rect(landing, vb.y0, vb.x1, vb.y1))
    _stack(cell, landing, vb_y, "m3", "m4")
    _jumper(cell, "m4", landing, vb_y, iref_x, vb_y, TRACK)
    gate_pin = sink.pins["IN"][1]
    ng_y = gate_pin.y1 - 400
    _jumper(cell, "m3", ng_x, ng_y, ng_x, low_level, VERTICAL)
    _stack(cell, ng_x, ng_y, "m3", "m4")
    _stack(cell, (gate_pin.x0 + gate_pin.x1) // 2, ng_y, "m3", "m4")
    _jumper(cell, "m4", (gate_pin.x0 + gate_pin.x1) // 2, ng_y, ng_x, ng_y, TRACK)

    rings = [device.outline.grow(guard.RING_GAP) for device in (low, top, stack)]
    right = max(vcn_x, ng_x) + VERTICAL // 2 + guard.RING_GAP
    pins["VCN_X"] = vcn_x
    pins["VCN_LOW"] = gate_y
    return rings, right, pins


def draw_into(cell, x, y, checks=None):
    """Draw the block with its outline's lower left corner near (x, y) um; pins are metal 3."""
    checks = {} if checks is None else checks
    x0, y0 = nm(x), nm(y)

    # nfet group: the sink, with NB and the VCN diodes on its right, in one substrate ring
    sink = _draw_mirror(cell, checks, "sink", x0, y0)
    side_x = sink.ring.x1 + RIGHT_GAP
    side_rings, side_right, side = _sink_side(cell, sink, side_x, sink.ring.y0 + guard.RING_GAP)
    nring = sink.ring
    for rect in side_rings:
        nring = nring.union(rect)
    nring = nring.union(Rect(nring.x0, nring.y0, side_right, nring.y1))
    guard.substrate_ring(cell, nring, "VSS")
    rail = sink.pins["RAIL"][1]
    rail_x = (rail.x0 + rail.x1) // 2
    _jumper(cell, "m3", rail_x, nring.y0, rail_x, rail.y1, VERTICAL)
    _stack(cell, rail_x, nring.y0, "m1", "m3")

    # pfet group: I5's mirror, and the VBP, VCP and VCM diodes in a column beside it, in one n-well
    pfet_y = nring.y1 + guard.TAP_HALF + NWELL_GAP
    first_line = len(cell.lines)
    fixed = _draw_mirror(cell, checks, "fixed", x0, pfet_y)
    # link tracks on metal 4 over the bottom rows of I5's mirror, which use metal 3 at most; the
    # diodes stand above them
    track_y = {net: fixed.ring.y0 + TRACK_START + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    column_x = fixed.ring.x1 + guard.RING_GAP
    diode_y = track_y[TRACKS[-1]] + TRACK_PITCH
    diodes = {}
    for name, net, size in (("PB_0", "VBP", VBP_DIODE), ("DCP", "VCP", VCP_DIODE), ("DCM", "VCM", VCM_DIODE)):
        diodes[net] = _pfet_diode(cell, name, size, column_x, diode_y)
        diode_y = diodes[net].outline.y1 + 2 * guard.RING_GAP
    pfet_metal3 = cell.painted("m3", first_line)
    pring = fixed.ring
    for device in diodes.values():
        pring = pring.union(device.outline.grow(guard.RING_GAP))
    guard.nwell_ring(cell, pring, "VDD")

    # I5's mirror's rail down to the n-well ring
    rail_p = fixed.pins["RAIL"][1]
    x_p = (rail_p.x0 + rail_p.x1) // 2
    _jumper(cell, "m3", x_p, pring.y0, x_p, rail_p.y1, VERTICAL)
    _stack(cell, x_p, pring.y0, "m1", "m3")

    # diodes: the lowest one's source down to the ring, the others' up; drains on metal 3 down to the tracks
    drains = {}
    for net, device in diodes.items():
        source_x, source_y = _strip_via(cell, device, 0)
        ring_y = pring.y0 if net == "VBP" else pring.y1
        _jumper(cell, "m2", source_x, source_y, source_x, ring_y)
        _stack(cell, source_x, ring_y, "m1", "m2")
        drain_x, drain_y = _strip_via(cell, device, 1)
        _stack(cell, drain_x, drain_y, "m2", "m3")
        drains[net] = (drain_x, drain_y)

    # stubs to the tracks: (net, x, y where the stub leaves its pin)
    below = [("VBP", sink.pins["NBP"][1]), ("VCP", sink.pins["NCP"][1]), ("VCM", sink.pins["NCM"][1]),
             ("PG", sink.pins["N5"][1])]
    below = [(net, (rect.x0 + rect.x1) // 2, rect.y0) for net, rect in below]
    below.append(("VCN", side["VCN_X"], side["VCN_LOW"]))
    above = [("PG", fixed.pins["IN"][1]), ("VCP", fixed.pins["VB"][1]), ("VCN", fixed.pins["PCN"][1])]
    above = [(net, (rect.x0 + rect.x1) // 2, rect.y1) for net, rect in above]
    above += [(net, drain_x, drain_y) for net, (drain_x, drain_y) in drains.items()]
    for net, x_below, _ in below:
        for other, x_above, _ in above:
            if abs(x_below - x_above) < STUB_CLEAR and TRACKS.index(net) >= TRACKS.index(other):
                raise LayoutError(f"stub of {net} from below meets the stub of {other} from above at x {x_below} nm")
    for net, x_stub, y_pin in below:
        path = Rect(x_stub - VERTICAL // 2, y_pin, x_stub + VERTICAL // 2, track_y[net] + PAD // 2).grow(METAL3_SPACE)
        for rect in pfet_metal3:
            if path.x0 < rect.x1 and rect.x0 < path.x1 and path.y0 < rect.y1 and rect.y0 < path.y1:
                raise LayoutError(f"stub of {net} from below at x {x_stub} nm runs into pfet metal 3 at {rect}")
    reach = {net: [] for net in TRACKS}
    for net, x_stub, y_pin in below:
        _jumper(cell, "m3", x_stub, y_pin, x_stub, track_y[net], VERTICAL)
        _stack(cell, x_stub, track_y[net], "m3", "m4")
        reach[net].append(x_stub)
    for net, x_stub, y_pin in above:
        _jumper(cell, "m3", x_stub, track_y[net], x_stub, y_pin, VERTICAL)
        _stack(cell, x_stub, track_y[net], "m3", "m4")
        reach[net].append(x_stub)
    for net, xs in reach.items():
        _jumper(cell, "m4", min(xs), track_y[net], max(xs), track_y[net], TRACK)

    vdd_y = pring.y0 + TRACK_START + len(TRACKS) * TRACK_PITCH
    _stack(cell, pring.x1, vdd_y, "m1", "m3")
    vdd = Rect(pring.x1 - VERTICAL // 2, vdd_y - 1500, pring.x1 + VERTICAL // 2, vdd_y + 1500)
    cell.box("m3", vdd)

    def stub(net):
        drain_x, drain_y = drains[net]
        return ("m3", Rect(drain_x - VERTICAL // 2, track_y[net], drain_x + VERTICAL // 2, drain_y))

    pins = {
        "IREF": sink.pins["VB"],
        "VBP": stub("VBP"),
        "VCM": ("m3", Rect(sink.pins["NCM"][1].x0, sink.pins["NCM"][1].y0, sink.pins["NCM"][1].x1,
                           track_y["VCM"])),
        "VCN": ("m3", Rect(side["VCN_X"] - VERTICAL // 2, side["VCN_LOW"], side["VCN_X"] + VERTICAL // 2,
                           track_y["VCN"])),
        "VCP": stub("VCP"),
        "I5": fixed.pins["PI5"],
        "VDD": ("m3", vdd),
        "VSS": sink.pins["RAIL"],
    }
    outline = nring.grow(guard.TAP_HALF).union(pring.grow(guard.NWELL_OVER_TAP))
    return Block(outline, pins)


def draw():
    """The sample cell with its ports labelled, and what the mirror check expects of it."""
    cell = Cell(NAME)
    checks = {}
    block = draw_into(cell, 0, 0, checks)
    for net, (layer, rect) in block.pins.items():
        cell.label(net, layer, rect)
    return cell, checks, block

"""The current path around the quadratic cell: signal mirror, I4 source and sink, I5, and the cell."""

from liroot import sizing
from liroot.cells import quadratic_cell
from liroot.layout import guard, mirror
from liroot.layout.magic import Cell, LayoutError, Rect

NAME = "sqrt_core"

DUMMIES = {"sink": "DUMMYN", "source": "DUMMYP", "signal": "DUMMYS"}

# nm
CHANNEL_CLEAR = 600   # quadratic cell to the first link over it
BLOCK_GAP = 1500      # between the sink's ring and the quadratic cell's links
NWELL_GAP = 1500      # sink outline to the n-well of the two pfet mirrors
BAND_CLEAR = 1000     # block metal 3 to the first core vertical
BAND_PITCH = 1200
VERTICAL = 400
LINK = 400            # metal 4 links from the blocks' pins to the core verticals
LINK_PITCH = 1000
LINK_END = 300        # a link's via from the end of its pin
STACK = 320
OUTER_CLEAR = 1500    # outlines to the outer ring's centre line

# core verticals on metal 3, left to right, over the right end of the arrays
BAND = ["X", "Y", "IOUT", "PQ", "VDD", "VSS"]
# ports that sit on a block's pin rather than on a core vertical
PIN_PORTS = {("signal", "IN"): "IIN", ("signal", "VB"): "VCM", ("sink", "IN"): "IQ", ("sink", "VB"): "VCN",
             ("source", "VB"): "VCP"}
QUADRATIC_NETS = {"IIN": "X", "I4": "Y", "IOUT": "IOUT", "VSS": "VSS", "DNW": "VDD"}


def _stack(cell, x, y, bottom, top):
    cell.via_stack(Rect(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2), bottom, top)


def _draw_mirror(cell, checks, name, x, y, ring):
    """One mirror with its outline's lower left at (x, y) nm; its rings are renamed onto the core's nets."""
    first_ring = len(cell.rings)
    kind, (w, l), units, reference, cascode, cascode_size, nets = sizing.CORE_MIRRORS[name]
    drawn = mirror.draw(cell, x / 1000, y / 1000, kind, w, l, units, reference=reference,
                        rows=sizing.CORE_ROWS[name], cascode=cascode, cascode_size=cascode_size,
                        cascode_fingers=sizing.CASCODE_FINGERS[name], dummy=DUMMIES[name], ring=ring)
    guard.rename_rings(cell, first_ring, {mirror.RAIL[kind]: nets["RAIL"]})
    checks.setdefault("mirror", []).append(drawn.expected)
    return drawn, nets


def _link_levels(pins):
    """A metal 4 level for each pin (net, Rect), inside the pin, LINK_PITCH apart."""
    levels = {}
    last = None
    for net, rect in sorted(pins, key=lambda item: (item[1].y0, item[1].x0)):
        y = rect.y0 + LINK_END if last is None else max(rect.y0 + LINK_END, last + LINK_PITCH)
        y = (y // 10) * 10
        if y > rect.y1 - LINK_END:
            raise LayoutError(f"no room for a link to {net} on its pin {rect}")
        levels[(net, rect)] = y
        last = y
    return levels


def draw():
    """The block and what its primitives' layout checks expect of it."""
    cell = Cell(NAME)
    checks = {}

    # quadratic cell at the bottom left
    first_ring = len(cell.rings)
    w, l = sizing.quadratic_cell_size()
    probe = quadratic_cell.draw_into(Cell("probe"), w, l, 0, 0)
    quad = quadratic_cell.draw_into(cell, w, l, -probe.outline.x0 / 1000, -probe.outline.y0 / 1000)
    guard.rename_rings(cell, first_ring, QUADRATIC_NETS)
    quad_levels = {net: quad.outline.y1 + CHANNEL_CLEAR + k * LINK_PITCH
                   for k, net in enumerate(["VSS", "X", "Y", "IOUT", "VDD"])}

    # sink over the quadratic cell's links, the two pfet mirrors in one n-well over the sink
    sink_y = max(quad_levels.values()) + LINK // 2 + BLOCK_GAP
    sink, sink_nets = _draw_mirror(cell, checks, "sink", 0, sink_y, True)
    source, source_nets = _draw_mirror(cell, checks, "source", 0, sink.outline.y1 + NWELL_GAP, False)
    signal_y = source.ring.y1 - guard.NWELL_OVER_TAP
    signal, signal_nets = _draw_mirror(cell, checks, "signal", 0, signal_y, False)
    nwell = source.ring.union(signal.ring)
    guard.nwell_ring(cell, nwell, "VDD", bars=source.taps + signal.taps)

    blocks = {"sink": (sink, sink_nets), "source": (source, source_nets), "signal": (signal, signal_nets)}

    # core verticals between the blocks' own metal 3 and the rails of the wider arrays
    inner = [rect for drawn, _ in blocks.values() for key, (_, rect) in drawn.pins.items() if key != "RAIL"]
    inner.append(signal.pins["RAIL"][1])
    band_x = {net: max(rect.x1 for rect in inner) + BAND_CLEAR + VERTICAL // 2 + k * BAND_PITCH
              for k, net in enumerate(BAND)}
    limit = min(source.pins["RAIL"][1].x0, sink.pins["RAIL"][1].x0) - BAND_CLEAR
    if max(band_x.values()) + VERTICAL // 2 > limit:
        raise LayoutError(f"the core verticals end at {max(band_x.values())} nm, past the rails at {limit} nm")
    reach = {net: [] for net in BAND}

    def link(net, x, y, bottom="m3"):
        """Metal 4 from a via stack at (x, y) to the core vertical of net."""
        _stack(cell, x, y, bottom, "m4")
        _stack(cell, band_x[net], y, "m3", "m4")
        cell.box("m4", Rect(min(x, band_x[net]) - STACK // 2, y - LINK // 2, max(x, band_x[net]) + STACK // 2,
                            y + LINK // 2))
        reach[net].append(y)

    # quadratic cell's pins up to their links
    for key, (layer, pin) in quad.pins.items():
        net = QUADRATIC_NETS[key]
        y = quad_levels[net]
        x = pin.centre[0]
        cell.box("m2", Rect(pin.x0, pin.y0, pin.x1, y + STACK // 2))
        link(net, x, y, "m2")

    # each mirror's pins on shared nets, and the n-well ring's tie to VDD beside the signal mirror
    nwell_tie = Rect(nwell.x1 - VERTICAL // 2, signal.ring.y0 + 1000, nwell.x1 + VERTICAL // 2,
                     signal.ring.y1 - 1000)
    for name, (drawn, nets) in blocks.items():
        pins = [(nets[key], rect) for key, (_, rect) in drawn.pins.items() if nets[key] in BAND]
        if name == "signal":
            pins.append(("VDD ring", nwell_tie))
        for (net, rect), y in _link_levels(pins).items():
            if net == "VDD ring":
                link("VDD", nwell.x1, y, "m1")
            else:
                link(net, rect.centre[0], y)

    # outer substrate ring, tied to VSS's vertical at its top
    outline = quad.outline
    for drawn, _ in blocks.values():
        outline = outline.union(drawn.outline)
    outline = outline.union(Rect(outline.x0, outline.y0, max(band_x.values()) + VERTICAL, outline.y1))
    outer = outline.grow(OUTER_CLEAR)
    guard.substrate_ring(cell, outer, "VSS")
    _stack(cell, band_x["VSS"], outer.y1, "m1", "m3")
    reach["VSS"].append(outer.y1)

    # core verticals, with the ports labelled on them and on the blocks' pins
    for net, x in band_x.items():
        low, high = min(reach[net]), max(reach[net])
        rect = Rect(x - VERTICAL // 2, low - STACK // 2 - 100, x + VERTICAL // 2, high + STACK // 2 + 100)
        cell.box("m3", rect)
        if net in sizing.CORE_PORTS:
            cell.label(net, "m3", rect)
    for (name, key), port in PIN_PORTS.items():
        layer, rect = blocks[name][0].pins[key]
        cell.label(port, layer, rect)
    return cell, checks

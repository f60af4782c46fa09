"""The current path around the quadratic cell: signal mirror, I4 source and sink, I5, and the cell."""

from dataclasses import dataclass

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
PORT_REACH = 1000     # port links end this far left of the blocks
PORT_PIN = 600

# core verticals on metal 3, left to right, over the right end of the arrays
BAND = ["X", "Y", "IOUT", "PQ", "VDD", "VSS"]
# ports that sit on a block's pin rather than on a core vertical
PIN_PORTS = {("signal", "IN"): "IIN", ("signal", "VB"): "VCM", ("signal", "MSENSE"): "ISENSE",
             ("signal", "M13"): "IOUT", ("sink", "IN"): "IQ", ("sink", "VB"): "VCN", ("source", "VB"): "VCP"}
QUADRATIC_NETS = {"IIN": "X", "I4": "Y", "IOUT": "IOUT", "VSS": "VSS", "DNW": "VDD"}


def _stack(cell, x, y, bottom, top):
    cell.via_stack(Rect(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2), bottom, top)


def _draw_mirror(cell, checks, name, x, y, ring):
    """One mirror with its outline's lower left at (x, y) nm; its rings are renamed onto the core's nets."""
    first_ring = len(cell.rings)
    kind, (w, l), units, reference, cascode, cascode_size, nets = sizing.CORE_MIRRORS[name]
    drawn = mirror.draw(cell, x / 1000, y / 1000, kind, w, l, units, reference=reference,
                        rows=sizing.CORE_ROWS[name], cascode=cascode, cascode_size=cascode_size,
                        cascode_fingers=sizing.CASCODE_FINGERS[name], dummy=DUMMIES[name], ring=ring,
                        extras=sizing.CORE_EXTRAS[name])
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


@dataclass
class Block:
    """Outline and pins (net: (layer, Rect)) of the core drawn into a larger cell, in nm."""
    outline: Rect
    pins: dict


def draw():
    """The block and what its primitives' layout checks expect of it."""
    cell = Cell(NAME)
    checks = {}
    block = draw_into(cell, checks, 0, 0)
    for key, (layer, rect) in block.pins.items():
        cell.label(key.removesuffix("_W"), layer, rect)
    return cell, checks


def draw_into(cell, checks, x, y, outer_ring=True):
    """Draw the core with the quadratic cell's outline at (x, y) nm; return its outline and port pins.

    The ports on the mirrors and the two rails come out on metal 4 at the core's left edge (keyed
    NET_W), and IOUT, VDD and VSS are also the core verticals on the right. Without its outer ring, the core sits inside the ring of the block
    that places it.
    """
    # quadratic cell at the bottom left
    first_ring = len(cell.rings)
    w, l = sizing.quadratic_cell_size()
    probe = quadratic_cell.draw_into(Cell("probe"), w, l, 0, 0)
    quad = quadratic_cell.draw_into(cell, w, l, (x - probe.outline.x0) / 1000, (y - probe.outline.y0) / 1000)
    guard.rename_rings(cell, first_ring, QUADRATIC_NETS)
    quad_levels = {net: quad.outline.y1 + CHANNEL_CLEAR + k * LINK_PITCH
                   for k, net in enumerate(["VSS", "X", "Y", "IOUT", "VDD"])}

    # sink over the quadratic cell's links, the two pfet mirrors in one n-well over the sink
    sink_y = max(quad_levels.values()) + LINK // 2 + BLOCK_GAP
    sink, sink_nets = _draw_mirror(cell, checks, "sink", x, sink_y, True)
    source, source_nets = _draw_mirror(cell, checks, "source", x, sink.outline.y1 + NWELL_GAP, False)
    signal_y = source.ring.y1 - guard.NWELL_OVER_TAP
    signal, signal_nets = _draw_mirror(cell, checks, "signal", x, signal_y, False)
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

    def link(net, x_from, y_at, bottom="m3"):
        """Metal 4 from a via stack at (x_from, y_at) to the core vertical of net."""
        _stack(cell, x_from, y_at, bottom, "m4")
        _stack(cell, band_x[net], y_at, "m3", "m4")
        cell.box("m4", Rect(min(x_from, band_x[net]) - STACK // 2, y_at - LINK // 2,
                            max(x_from, band_x[net]) + STACK // 2, y_at + LINK // 2))
        reach[net].append(y_at)

    # quadratic cell's pins up to their links
    for key, (layer, pin) in quad.pins.items():
        net = QUADRATIC_NETS[key]
        level = quad_levels[net]
        cell.box("m2", Rect(pin.x0, pin.y0, pin.x1, level + STACK // 2))
        link(net, pin.centre[0], level, "m2")

    # each mirror's pins on shared nets to the core verticals, its ports to the left edge, and the
    # n-well ring's tie to VDD beside the signal mirror
    pins = {}
    left = x - PORT_REACH
    ports = {(name, key): port for (name, key), port in PIN_PORTS.items()}
    nwell_tie = Rect(nwell.x1 - VERTICAL // 2, signal.ring.y0 + 1000, nwell.x1 + VERTICAL // 2,
                     signal.ring.y1 - 1000)
    for name, (drawn, nets) in blocks.items():
        wanted = [(nets[key], rect) for key, (_, rect) in drawn.pins.items() if nets[key] in BAND]
        wanted += [(f"port {ports[(name, key)]}", rect) for key, (_, rect) in drawn.pins.items()
                   if (name, key) in ports]
        # the rails reach the left edge from the rings' left sides
        if name == "signal":
            wanted.append(("VDD ring", nwell_tie))
            wanted.append(("port VDD", Rect(nwell.x0 - VERTICAL // 2, nwell_tie.y0, nwell.x0 + VERTICAL // 2,
                                            nwell_tie.y1)))
        if name == "sink":
            wanted.append(("port VSS", Rect(sink.ring.x0 - VERTICAL // 2, sink.ring.y0 + 1000,
                                            sink.ring.x0 + VERTICAL // 2, sink.ring.y1 - 1000)))
        for (net, rect), level in _link_levels(wanted).items():
            if net == "VDD ring":
                link("VDD", nwell.x1, level, "m1")
            elif net.startswith("port "):
                _stack(cell, rect.centre[0], level, "m1" if net in ("port VDD", "port VSS") else "m3", "m4")
                cell.box("m4", Rect(left, level - LINK // 2, rect.centre[0] + STACK // 2, level + LINK // 2))
                pins[f"{net.split()[1]}_W"] = ("m4", Rect(left, level - LINK // 2, left + PORT_PIN, level + LINK // 2))
            else:
                link(net, rect.centre[0], level)

    outline = quad.outline
    for drawn, _ in blocks.values():
        outline = outline.union(drawn.outline)
    outline = outline.union(Rect(left, outline.y0, max(band_x.values()) + VERTICAL, outline.y1))

    # outer substrate ring, tied to VSS's vertical at its top
    if outer_ring:
        outer = outline.grow(OUTER_CLEAR)
        guard.substrate_ring(cell, outer, "VSS")
        _stack(cell, band_x["VSS"], outer.y1, "m1", "m3")
        reach["VSS"].append(outer.y1)
        outline = outer.grow(guard.TAP_HALF)

    # core verticals, the ports IOUT, VDD and VSS among them
    for net, x_band in band_x.items():
        low, high = min(reach[net]), max(reach[net])
        rect = Rect(x_band - VERTICAL // 2, low - STACK // 2 - 100, x_band + VERTICAL // 2, high + STACK // 2 + 100)
        cell.box("m3", rect)
        if net in sizing.CORE_PORTS:
            pins[net] = ("m3", rect)
    return Block(outline, pins)

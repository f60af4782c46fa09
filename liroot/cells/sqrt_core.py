"""The current path around the quadratic cell: signal mirror, I4 source and sink, I5, and the cell."""

from liroot import sizing
from liroot.cells import quadratic_cell
from liroot.layout import guard, mirror
from liroot.layout.magic import Cell, Rect, nm

NAME = "sqrt_core"

TRACK = 400
TRACK_PITCH = 1000
CHANNEL_CLEAR = 800   # block outline to its first track
BLOCK_GAP = 2500      # last track of a channel to the next block
SIDE_GAP = 2000       # widest block to the first vertical of the side channel
VERTICAL = 400
VIA2 = 280
RING_CLEAR = 2000     # side channel and blocks to the outer ring

# nets in the side channel, the ports first
NETS = ["VSS", "VDD", "IIN", "IQ", "IOUT", "VCM", "VCN", "VCP", "X", "Y", "PQ"]
PORTS = [net for net in NETS if net in sizing.CORE_PORTS]

DUMMIES = {"sink": "DUMMYN", "source": "DUMMYP", "signal": "DUMMYS"}

BLOCK_SPACE = 3000    # between blocks side by side

# rows of blocks from the bottom, each block with the rows of its mirror
FLOORPLAN = [[("sink", 2), ("quadratic", None)], [("source", 1)], [("signal", 1)]]


def _draw_block(cell, checks, name, rows, x, y):
    """Draw one block with its outline's lower left at (x, y) um; return outline and pins by net.

    The block's rings are renamed onto the core's nets, so the layout check ties each to its own.
    """
    first_ring = len(cell.rings)
    if name == "quadratic":
        w, l = sizing.quadratic_cell_size()
        probe = quadratic_cell.draw_into(Cell("probe"), w, l, 0, 0)
        dx, dy = probe.outline.x0, probe.outline.y0
        block = quadratic_cell.draw_into(cell, w, l, x - dx / 1000, y - dy / 1000)
        nets = {"IIN": "X", "I4": "Y", "IOUT": "IOUT", "VSS": "VSS", "DNW": "VDD"}
        guard.rename_rings(cell, first_ring, nets)
        return block.outline, {nets[key]: pin for key, pin in block.pins.items()}
    kind, (w, l), units, reference, cascode, cascode_size, nets = sizing.CORE_MIRRORS[name]
    drawn = mirror.draw(cell, x, y, kind, w, l, units, reference=reference, rows=rows, cascode=cascode,
                        cascode_size=cascode_size, dummy=DUMMIES[name])
    guard.rename_rings(cell, first_ring, {mirror.RAIL[kind]: nets["RAIL"]})
    checks.setdefault("mirror", []).append(drawn.expected)
    return drawn.outline, {nets[key]: pin for key, pin in drawn.pins.items()}


def _via2(cell, x, y):
    cell.via_stack(Rect(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2), "m2", "m3")


def draw():
    """The block and what its primitives' layout checks expect of it."""
    cell = Cell(NAME)
    checks = {}

    # rows of blocks, each row followed by a channel with one metal 3 track for each pin in it
    placed = []
    y = 0
    for row in FLOORPLAN:
        x = 0
        blocks = []
        for name, rows in row:
            outline, pins = _draw_block(cell, checks, name, rows, x / 1000, y / 1000)
            blocks.append((outline, pins))
            x = outline.x1 + BLOCK_SPACE
            x = (x // 10) * 10
        first = max(outline.y1 for outline, _ in blocks) + CHANNEL_CLEAR
        # the leftmost pin takes the highest track, so no track runs over another pin's riser
        ordered = sorted(((pin[1].x0, index) for index, (_, pins) in enumerate(blocks) for pin in pins.values()),
                         reverse=True)
        track = {key: first + k * TRACK_PITCH for k, key in enumerate(ordered)}
        for index, (outline, pins) in enumerate(blocks):
            tracks = {net: track[(pin[1].x0, index)] for net, pin in pins.items()}
            placed.append((outline, pins, tracks))
        y = max(track.values()) + BLOCK_GAP
        y = (y // 10) * 10

    right = max(outline.x1 for outline, _, _ in placed)
    vertical_x = {net: right + SIDE_GAP + k * TRACK_PITCH for k, net in enumerate(NETS)}

    # pins up to their tracks, tracks across to the side channel
    reach = {}
    for outline, pins, tracks in placed:
        for net, (layer, pin) in pins.items():
            x, track_y = pin.centre[0], tracks[net]
            cell.box("m2", Rect(pin.x0, pin.y0, pin.x1, track_y + VIA2 // 2 + 100))
            _via2(cell, x, track_y)
            cell.box("m3", Rect(x, track_y - TRACK // 2, vertical_x[net], track_y + TRACK // 2))
            _via2(cell, vertical_x[net], track_y)
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))

    # the outer substrate ring, with VSS's vertical taken down to it
    top = max(high for _, high in reach.values()) + RING_CLEAR
    outer = Rect(-RING_CLEAR, -RING_CLEAR, vertical_x[NETS[-1]] + RING_CLEAR, top)
    guard.substrate_ring(cell, outer, "VSS")
    reach["VSS"] = (outer.y0, reach["VSS"][1])
    cell.via_stack(Rect(vertical_x["VSS"] - 130, outer.y0 - 130, vertical_x["VSS"] + 130, outer.y0 + 130), "m1", "m2")

    # side channel, with the ports labelled at the top of their verticals
    for net, x in vertical_x.items():
        low, high = reach[net]
        rect = Rect(x - VERTICAL // 2, low - 500, x + VERTICAL // 2, high + 500)
        cell.box("m2", rect)
        if net in PORTS:
            cell.label(net, "m2", Rect(rect.x0, high, rect.x1, high + 500))
    return cell, checks

"""Substrate and n-well guard rings, deep n-well isolation, and the closed-ring check."""

import argparse
import os
import sys

import klayout.db as db

from liroot.layout.magic import LayoutError, Rect, Sample, subckt


# ring drawing

TAP_HALF = 185
LI_HALF = 85
M1_HALF = 115
CONTACT_SHORT = 300

# n-well beyond the centre line of an n-tap ring
NWELL_OVER_TAP = 600

# deep n-well pocket, from the dnwell edge
NWELL_OUT = 550
NWELL_IN = 1030
NTAP_OUT = 30

# from a device outline to the centre line of its own ring
RING_GAP = 900


def _sides(centre):
    c = centre
    return [(c.x0, c.y0, c.x1, c.y0), (c.x0, c.y1, c.x1, c.y1),
            (c.x0, c.y0, c.x0, c.y1), (c.x1, c.y0, c.x1, c.y1)]


def _band(x0, y0, x1, y1, across, along):
    """A side grown by across on both flanks and by along at both ends."""
    if y0 == y1:
        return Rect(x0 - along, y0 - across, x1 + along, y1 + across)
    return Rect(x0 - across, y0 - along, x1 + across, y1 + along)


def tap_ring(cell, centre, kind):
    """Closed ring of tap, li and metal 1 on the centre line rect; kind is 'p' or 'n'."""
    if kind not in ("p", "n"):
        raise LayoutError(f"ring kind must be p or n, not {kind!r}")
    if centre.width < 2 * CONTACT_SHORT + 600 or centre.height < 2 * CONTACT_SHORT + 600:
        raise LayoutError(f"ring {centre} is too small for its contacts")
    diff, contact = ("mvpsd", "mvpsc") if kind == "p" else ("mvnsd", "mvnsc")
    sides = _sides(centre)
    # contacts go on after their layers, or Magic paints over them
    for side in sides:
        cell.box(diff, _band(*side, TAP_HALF, TAP_HALF))
    for side in sides:
        cell.box("li", _band(*side, LI_HALF, LI_HALF))
    for side in sides:
        cell.box(contact, _band(*side, LI_HALF, LI_HALF - CONTACT_SHORT))
    for side in sides:
        cell.box("m1", _band(*side, M1_HALF, M1_HALF))
    for side in sides:
        cell.box("mcon", _band(*side, LI_HALF, LI_HALF - CONTACT_SHORT))
    cell.rings.append(centre)
    return centre


def substrate_ring(cell, centre):
    return tap_ring(cell, centre, "p")


def nwell_ring(cell, centre):
    """N-well over the ring and all inside it, with the n-tap ring that biases it."""
    cell.box("nwell", centre.grow(NWELL_OVER_TAP))
    return tap_ring(cell, centre, "n")


def isolation(cell, dnwell):
    """Deep n-well over rect dnwell with its n-well ring and n-tap ring.

    Anything drawn inside the ring's inner edge sits in an isolated p-well; give it its own
    p-tap ring.
    """
    cell.box("dnwell", dnwell)
    outer = dnwell.grow(NWELL_OUT)
    inner = dnwell.grow(-NWELL_IN)
    cell.box("nwell", Rect(outer.x0, outer.y0, outer.x1, inner.y0))
    cell.box("nwell", Rect(outer.x0, inner.y1, outer.x1, outer.y1))
    cell.box("nwell", Rect(outer.x0, outer.y0, inner.x0, outer.y1))
    cell.box("nwell", Rect(inner.x1, outer.y0, outer.x1, outer.y1))
    return tap_ring(cell, dnwell.grow(NTAP_OUT), "n")


def device_ring(device, gap=RING_GAP):
    """Centre line of a ring at gap from a device's outline."""
    return device.outline.grow(gap)


# sample cells, one for each ring, each around a device so that LVS sees the body tie

SAMPLE_W = 3
SAMPLE_L = 2


def _label_terminals(cell, device, names):
    for text, rect in ((names[0], device.sd(1)), (names[1], device.gate(0, "top")),
                       (names[2], device.sd(0))):
        cell.box("m1", rect)
        cell.label(text, "m1", rect)


def _label_ring(cell, text, ring):
    rect = Rect(ring.x0 - M1_HALF, ring.y0 + 400, ring.x0 + M1_HALF, ring.y0 + 1400)
    cell.label(text, "m1", rect)


def _sample(cell, device_line, ports):
    line = device_line.format(w=SAMPLE_W, l=SAMPLE_L)
    return Sample(subckt(cell.name, ports, [line], "liroot/layout/guard.py"))


def sample_substrate(cell):
    device = cell.device("M1", "nfet_g5v0d10v5", 0, 0, SAMPLE_W, SAMPLE_L)
    ring = substrate_ring(cell, device_ring(device))
    _label_terminals(cell, device, ("D", "G", "S"))
    _label_ring(cell, "VSS", ring)
    return _sample(cell, "XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}", ["D", "G", "S", "VSS"])


def sample_nwell(cell):
    device = cell.device("M1", "pfet_g5v0d10v5", 0, 0, SAMPLE_W, SAMPLE_L)
    ring = nwell_ring(cell, device_ring(device))
    outer = substrate_ring(cell, ring.grow(NWELL_OVER_TAP + 1500))
    _label_terminals(cell, device, ("D", "G", "S"))
    _label_ring(cell, "VDD", ring)
    _label_ring(cell, "VSS", outer)
    return _sample(cell, "XM1 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}", ["D", "G", "S", "VDD", "VSS"])


def sample_isolation(cell):
    device = cell.device("M1", "nfet_g5v0d10v5", 0, 0, SAMPLE_W, SAMPLE_L)
    body = substrate_ring(cell, device_ring(device))
    source = device.sd(0)
    mid = source.centre[1]
    cell.box("m1", Rect(body.x0, mid - 150, source.x1, mid + 150))
    deep = isolation(cell, body.grow(1900))
    outer = substrate_ring(cell, deep.grow(3500))
    _label_terminals(cell, device, ("D", "G", "S"))
    _label_ring(cell, "DNW", deep)
    _label_ring(cell, "VSS", outer)
    return _sample(cell, "XM1 D G S S sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}", ["D", "G", "S", "DNW", "VSS"])


SAMPLES = {
    "guard_substrate": sample_substrate,
    "guard_nwell": sample_nwell,
    "guard_isolation": sample_isolation,
}


# ring check

TAP = (65, 44)
MET1 = (68, 20)

# A hole-free piece of tap under met1 whose bounding box is longer than this on either side
# is reported as an open ring, so short body ties are left alone.
OPEN_PIECE_LIMIT = 10.0  # um


def _shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def inspect_rings(gds_path, cell_name, expected):
    """Return the bounding boxes of the closed rings (um) and the list of problems."""
    if not os.path.isfile(gds_path):
        return [], [f"{gds_path}: no such file"]

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        return [], [f"{gds_path}: unreadable ({str(error).splitlines()[0]})"]

    cell = layout.cell(cell_name)
    if cell is None:
        return [], [f"{gds_path}: no cell {cell_name}"]
    if cell.bbox().empty():
        return [], [f"{cell_name}: cell is empty"]

    # tap under met1, flattened and merged
    pieces = (_shapes(layout, cell, TAP) & _shapes(layout, cell, MET1)).merged()
    limit = round(OPEN_PIECE_LIMIT / layout.dbu)

    rings = []
    problems = []
    for polygon in pieces.each():
        box = polygon.bbox()
        if polygon.holes() > 0:
            rings.append(box.to_dtype(layout.dbu))
        elif max(box.width(), box.height()) > limit:
            problems.append(f"{cell_name}: open ring at {box_text(box.to_dtype(layout.dbu))}")
    rings.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))

    # count against the cell's own figure
    if expected < 1:
        problems.append(f"{cell_name}: expected ring count {expected}, a cell must have a ring")
    if len(rings) != expected:
        problems.append(f"{cell_name}: {len(rings)} closed rings, expected {expected}")
    return rings, problems


def check_rings(gds_path, cell_name, expected):
    return inspect_rings(gds_path, cell_name, expected)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liroot.layout.guard")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="check that every guard ring is a closed loop")
    check.add_argument("gds")
    check.add_argument("cell")
    check.add_argument("expected", type=int)
    arguments = parser.parse_args(argv)

    rings, problems = inspect_rings(arguments.gds, arguments.cell, arguments.expected)
    for number, box in enumerate(rings, 1):
        print(f"ring {number}: {box_text(box)}")
    for problem in problems:
        print(f"problem: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

"""Synthetic GDS of a guard ring and the wiring that ties it, for the ring and layout-check tests.

The ring is a 20 um square frame of tap under metal 1, 1 um wide, drawn in a child cell placed at
(5, 5) um, so the checks have to flatten: its bounding box is (5, 5) to (25, 25) um and its centre
line (CENTRE) runs 0.5 um in from that.
"""

import klayout.db as db

from liroot.layout.guard import INSTANCE_NAME, MET1, TAP

LI = (67, 20)
MCON = (67, 44)
VIA = (68, 44)
MET2 = (69, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

CENTRE = [5.5, 5.5, 24.5, 24.5]
OFFSET = 5.0


def frame(left, bottom, right, top, cut=False, width=1.0):
    bars = [
        db.DBox(left, bottom, right, bottom + width),
        db.DBox(left, bottom, left + width, top),
        db.DBox(right - width, bottom, right, top),
    ]
    if cut:
        middle = (left + right) / 2
        bars += [db.DBox(left, top - width, middle - 0.5, top), db.DBox(middle + 0.5, top - width, right, top)]
    else:
        bars.append(db.DBox(left, top - width, right, top))
    return bars


def ring(cut_tap=False, cut_metal=False):
    return {TAP: frame(0, 0, 20, 20, cut_tap), MET1: frame(0, 0, 20, 20, cut_metal)}


def rail_tie(label="VSS", via=True):
    """The ring, a metal 1 stub off its right side, a via up to a metal 2 strap, and the strap's port
    text label (None for no text); child cell coordinates, so the strap's text sits at (43, 15) um."""
    shapes = ring()
    shapes[MET1].append(db.DBox(19, 9, 26, 11))
    shapes[MET2] = [db.DBox(24, 9, 40, 11)]
    if via:
        shapes[VIA] = [db.DBox(24.6, 9.6, 25.4, 10.4)]
    labels = [(label, MET2_LABEL, 38, 10)] if label else []
    return shapes, labels


# a device inside the ring: one metal 1 strip, 0.23 by 3 um, with its lower left at (10, 8) um
DEVICE_AT = (10.0, 8.0)
STRIP = db.DBox(0, 0, 0.23, 3)
STRIP_CENTRE = [10.115, 9.5]


def body_tie(bar=True):
    """The ring with a metal 1 bar from its left side to the device strip, in child cell coordinates."""
    shapes = ring()
    if bar:
        shapes[MET1].append(db.DBox(0.5, 4.35, 5.2, 4.65))
    return shapes


def write(path, shapes, labels=(), devices=(), top_name="ring_top"):
    """GDS at path: shapes and labels (text, layer, x, y) in a child cell at (5, 5) um, and each device
    name in devices as an instance of a cell holding STRIP at DEVICE_AT, named by GDS property 61."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    part = layout.create_cell("ring_part")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            part.shapes(index).insert(box)
    for text, layer, x, y in labels:
        part.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(OFFSET, OFFSET)))
    for name in devices:
        device = layout.create_cell(f"device_{name}")
        device.shapes(layout.layer(*MET1)).insert(STRIP)
        instance = top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(*DEVICE_AT))))
        instance.set_property(INSTANCE_NAME, name)
    layout.write(str(path))
    return str(path)


def rail_ring(net="VSS"):
    return {"net": net, "centre": list(CENTRE)}


def body_ring(net="S", device="M1", at=None):
    return {"net": net, "centre": list(CENTRE),
            "body": {"device": device, "strip": 0, "at": list(at or STRIP_CENTRE)}}

"""Translinear quadratic cell M14 to M17: layout through Magic."""

from dataclasses import dataclass

from liroot.layout import guard
from liroot.layout.magic import Cell, Rect, nm

NAME = "quadratic_cell"
PORTS = ["IIN", "I4", "IOUT", "VSS", "DNW"]

RING_GAP = guard.RING_GAP
# from a local p-tap ring to the deep n-well edge, and between the two pockets
POCKET_GAP = 1900
# substrate devices sit this far from the n-tap ring of the pocket
SUBSTRATE_GAP = 4000
PAD = 300
BUS_WIDTH = 600
BUS_PITCH = 1400
M2_WIDTH = 300


def pad(cell, x, y, bottom="m1", top="m2"):
    """Via stack centred on (x, y)."""
    rect = Rect(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    cell.via_stack(rect, bottom, top)
    return rect


@dataclass
class Block:
    """Outline and pins (net: (layer, Rect)) of a block drawn into a larger cell, in nm."""
    outline: Rect
    pins: dict


def draw(w_um, l_um):
    """The cell on its own, with its ports labelled."""
    cell = Cell(NAME)
    block = draw_into(cell, w_um, l_um, 0, 0)
    for net, (layer, rect) in block.pins.items():
        cell.label(net, layer, rect)
    return cell


def draw_into(cell, w_um, l_um, x, y):
    """Draw the cell into another with M14's ring at (x, y) um; pins are metal 2 stubs above it."""
    w, l = nm(w_um), nm(l_um)
    outline_w = l + 580
    outline_h = w + 880
    ring_w = outline_w + 2 * RING_GAP
    ring_h = outline_h + 2 * RING_GAP

    # row order M14, (M15, M16 in one deep n-well), M17
    x14 = nm(x)
    x15 = x14 + ring_w + SUBSTRATE_GAP + POCKET_GAP
    x16 = x15 + ring_w + 2 * POCKET_GAP
    x17 = x16 + ring_w + POCKET_GAP + SUBSTRATE_GAP
    y = nm(y)
    rings = {}
    devices = {}
    # M14 and M17 sit on the substrate; M15 and M16 in their isolated p-wells, bodies on their sources
    bodies = {"M15": "IIN", "M16": "TAIL"}
    for name, x in (("M14", x14), ("M15", x15), ("M16", x16), ("M17", x17)):
        device = cell.device(name, "nfet_g5v0d10v5", (x + RING_GAP) / 1000, (y + RING_GAP) / 1000,
                             w / 1000, l / 1000)
        devices[name] = device
        centre = Rect(x, y, x + ring_w, y + ring_h)
        if name in bodies:
            rings[name] = guard.substrate_ring(cell, centre, bodies[name], body=device, strip=0)
        else:
            rings[name] = guard.substrate_ring(cell, centre, "VSS")

    dnwell = Rect(x15 - POCKET_GAP, y - POCKET_GAP, x16 + ring_w + POCKET_GAP, y + ring_h + POCKET_GAP)
    nring = guard.isolation(cell, dnwell, "DNW")
    # n-well bar that splits the deep n-well into two isolated p-wells
    bar_x0 = x15 + ring_w + POCKET_GAP - 400
    cell.box("nwell", Rect(bar_x0 - 200, dnwell.y0, bar_x0 + 1000, dnwell.y1))

    outer = Rect(x14 - 1500, y - POCKET_GAP - 3500, x17 + ring_w + 1500 + PIN_AREA,
                 y + ring_h + POCKET_GAP + 9000)
    guard.substrate_ring(cell, outer, "VSS")

    # source strips to their own ring, gate to drain on the diodes
    for name, device in devices.items():
        source = device.sd(0)
        ring = rings[name]
        mid = source.centre[1]
        cell.box("m1", Rect(ring.x0, mid - 150, source.x1, mid + 150))
        if name != "M16":
            gate = device.gate(0, "top")
            drain = device.sd(1)
            cell.box("m1", Rect(gate.x1 - 300, drain.y1 - 200, drain.x1, gate.y1))

    # substrate rings of M14 and M17 to the outer ring
    for name in ("M14", "M17"):
        ring = rings[name]
        cx = ring.centre[0]
        cell.box("m1", Rect(cx - 300, outer.y0, cx + 300, ring.y0))

    # buses on metal 3 above the pocket
    bus_y0 = dnwell.y1 + NWELL_CLEAR
    nets = ["IIN", "I4", "TAIL", "IOUT"]
    bus = {}
    for index, net in enumerate(nets):
        yc = bus_y0 + index * BUS_PITCH
        bus[net] = yc
        cell.box("m3", Rect(outer.x0 + 600, yc - BUS_WIDTH // 2, outer.x1 - 600, yc + BUS_WIDTH // 2))

    def drop(x, y_from, net):
        pad(cell, x, y_from, "m1", "m2")
        cell.box("m2", Rect(x - M2_WIDTH // 2, y_from - PAD // 2, x + M2_WIDTH // 2, bus[net] + PAD // 2))
        pad(cell, x, bus[net], "m2", "m3")

    for name, drain_net, source_net in (("M14", "IIN", None), ("M15", "I4", "IIN"),
                                         ("M16", "IOUT", "TAIL"), ("M17", "TAIL", None)):
        device = devices[name]
        drain = device.sd(1)
        drop(drain.centre[0], drain.centre[1], drain_net)
        if source_net:
            source = device.sd(0)
            drop(source.centre[0], source.centre[1], source_net)
    gate16 = devices["M16"].gate(0, "top")
    drop(gate16.centre[0], gate16.centre[1] + 35, "I4")

    # pins: metal 2 stubs above the outer ring, from the buses in the pin area on the right
    # and from the two rings
    pin_y0 = outer.y1 + PIN_CLEAR
    pin_y1 = pin_y0 + PIN_LENGTH
    pins = {}

    def stub(net, x_pin, y_from):
        cell.box("m2", Rect(x_pin - M2_WIDTH // 2, y_from - PAD // 2, x_pin + M2_WIDTH // 2, pin_y1))
        pins[net] = ("m2", Rect(x_pin - M2_WIDTH // 2, pin_y0, x_pin + M2_WIDTH // 2, pin_y1))

    pin_x = x17 + ring_w + 1500
    for index, net in enumerate(("IIN", "I4", "IOUT")):
        x_pin = pin_x + index * PIN_PITCH
        pad(cell, x_pin, bus[net], "m2", "m3")
        stub(net, x_pin, bus[net])
    pad(cell, pin_x - PIN_PITCH, outer.y1, "m1", "m2")
    stub("VSS", pin_x - PIN_PITCH, outer.y1)
    dnw_x = nring.x0 + 800
    pad(cell, dnw_x, nring.y1, "m1", "m2")
    stub("DNW", dnw_x, nring.y1)
    outline = Rect(outer.x0 - guard.TAP_HALF, outer.y0 - guard.TAP_HALF, outer.x1 + guard.TAP_HALF, pin_y1)
    return Block(outline, pins)


NWELL_CLEAR = 2500
PIN_AREA = 3000
PIN_PITCH = 900
PIN_CLEAR = 700
PIN_LENGTH = 1000


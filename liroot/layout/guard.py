"""Substrate and n-well guard rings, deep n-well isolation, and the ring check: closed, and tied."""

import argparse
import numbers
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from liroot.layout.magic import LayoutError, Rect, Sample, subckt


# ring drawing

TAP_HALF = 185
LI_HALF = 85
M1_HALF = 115
CONTACT_SHORT = 300
BAR_CONTACT_SHORT = 600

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


@dataclass(frozen=True)
class Ring:
    """A drawn ring as the cell records it: its centre line (nm) and the net it is tied to.

    net names the net in the drawing cell's own terms: a port (VSS, VDD, DNW) for a rail ring, or
    the device terminal's net for a body tie. body is None for a rail ring; for the body tie of a
    device in an isolated p-well it is (device name, source/drain strip index, strip centre in nm),
    the terminal the ring's metal must reach.
    """
    centre: Rect
    net: str
    body: tuple = None
    bars: tuple = ()

    def manifest(self):
        """The ring as the build writes it into the manifest, lengths in um."""
        entry = {"net": self.net, "centre": [value / 1000 for value in
                                             (self.centre.x0, self.centre.y0, self.centre.x1, self.centre.y1)]}
        if self.body:
            device, strip, (x, y) = self.body
            entry["body"] = {"device": device, "strip": strip, "at": [x / 1000, y / 1000]}
        if self.bars:
            entry["bars"] = [y / 1000 for y in self.bars]
        return entry


def _ring_net(net):
    if not isinstance(net, str) or not net or any(c.isspace() for c in net):
        raise LayoutError(f"a ring must name the net it is tied to, not {net!r}")
    return net


def tap_ring(cell, centre, kind, net, body=None, strip=0, bars=()):
    """Closed ring of tap, li and metal 1 on the centre line rect; kind is 'p' or 'n'.

    net is the net the ring is tied to. A ring that is the body tie of a device in an isolated
    p-well names that device as body (a Device) and the source/drain strip its metal joins; the
    caller draws that metal. bars are the y (nm) of tap bars across the ring from side to side, which
    keep every device of a tall ring within the latch-up distance of a tap. The cell records the
    ring for the layout check.
    """
    if kind not in ("p", "n"):
        raise LayoutError(f"ring kind must be p or n, not {kind!r}")
    _ring_net(net)
    tie = None
    if body is not None:
        tie = (body.name, strip, body.sd(strip).centre)
    if centre.width < 2 * CONTACT_SHORT + 600 or centre.height < 2 * CONTACT_SHORT + 600:
        raise LayoutError(f"ring {centre} is too small for its contacts")
    diff, contact = ("mvpsd", "mvpsc") if kind == "p" else ("mvnsd", "mvnsc")
    bars = tuple(sorted(bars))
    if any(not centre.y0 + 2 * CONTACT_SHORT < y < centre.y1 - 2 * CONTACT_SHORT for y in bars):
        raise LayoutError(f"tap bars {bars} must cross the ring {centre} inside it")
    sides = _sides(centre) + [(centre.x0, y, centre.x1, y) for y in bars]
    # a bar's contacts stop short of the sides' own, for contact spacing at the junction
    shorten = [CONTACT_SHORT] * 4 + [BAR_CONTACT_SHORT] * len(bars)
    # contacts go on after their layers, or Magic paints over them
    for side in sides:
        cell.box(diff, _band(*side, TAP_HALF, TAP_HALF))
    for side in sides:
        cell.box("li", _band(*side, LI_HALF, LI_HALF))
    for side, short in zip(sides, shorten):
        cell.box(contact, _band(*side, LI_HALF, LI_HALF - short))
    for side in sides:
        cell.box("m1", _band(*side, M1_HALF, M1_HALF))
    for side, short in zip(sides, shorten):
        cell.box("mcon", _band(*side, LI_HALF, LI_HALF - short))
    cell.rings.append(Ring(centre, net, tie, bars))
    return centre


def substrate_ring(cell, centre, net, body=None, strip=0, bars=()):
    """P-tap ring on net: VSS, or the net of body's strip for a body tie in an isolated p-well."""
    return tap_ring(cell, centre, "p", net, body, strip, bars)


def nwell_ring(cell, centre, net, bars=()):
    """N-well over the ring and all inside it, with the n-tap ring on net that biases it."""
    cell.box("nwell", centre.grow(NWELL_OVER_TAP))
    return tap_ring(cell, centre, "n", net, bars=bars)


def rename_rings(cell, first, names):
    """Give the rings cell.rings[first:] (a block drawn into cell) their nets in the cell's terms."""
    cell.rings[first:] = [Ring(ring.centre, names.get(ring.net, ring.net), ring.body, ring.bars)
                          for ring in cell.rings[first:]]


def isolation(cell, dnwell, net):
    """Deep n-well over rect dnwell with its n-well ring and n-tap ring on net.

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
    return tap_ring(cell, dnwell.grow(NTAP_OUT), "n", net)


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
    ring = substrate_ring(cell, device_ring(device), "VSS")
    _label_terminals(cell, device, ("D", "G", "S"))
    _label_ring(cell, "VSS", ring)
    return _sample(cell, "XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}", ["D", "G", "S", "VSS"])


def sample_nwell(cell):
    device = cell.device("M1", "pfet_g5v0d10v5", 0, 0, SAMPLE_W, SAMPLE_L)
    ring = nwell_ring(cell, device_ring(device), "VDD")
    outer = substrate_ring(cell, ring.grow(NWELL_OVER_TAP + 1500), "VSS")
    _label_terminals(cell, device, ("D", "G", "S"))
    _label_ring(cell, "VDD", ring)
    _label_ring(cell, "VSS", outer)
    return _sample(cell, "XM1 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}", ["D", "G", "S", "VDD", "VSS"])


def sample_isolation(cell):
    device = cell.device("M1", "nfet_g5v0d10v5", 0, 0, SAMPLE_W, SAMPLE_L)
    body = substrate_ring(cell, device_ring(device), "S", body=device, strip=0)
    source = device.sd(0)
    mid = source.centre[1]
    cell.box("m1", Rect(body.x0, mid - 150, source.x1, mid + 150))
    deep = isolation(cell, body.grow(1900), "DNW")
    outer = substrate_ring(cell, deep.grow(3500), "VSS")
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

# What a ring's metal is followed through: the conducting layers from li up and the cut between
# each pair of neighbours, as the sky130 GDS numbers them. Tap, diffusion and wells are left out:
# through the substrate every substrate ring is on one node, which is why LVS cannot see an
# untied ring. Magic writes a port's text on its metal's layer with datatype 5.
CONDUCTORS = [("li", (67, 20)), ("m1", MET1), ("m2", (69, 20)), ("m3", (70, 20)), ("m4", (71, 20)),
              ("m5", (72, 20))]
CUTS = [("mcon", (67, 44)), ("via", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44)), ("via4", (71, 44))]
LABEL_DATATYPE = 5
# GDS property Magic gives each generator instance: its name
INSTANCE_NAME = 61


def _shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def read_declarations(rings):
    """The rings of a manifest (Ring.manifest entries) as dicts of net, centre and body, or ValueError."""
    if not isinstance(rings, list):
        raise ValueError(f"rings must be a list of the rings the cell drew, not {rings!r}")
    declared = []
    for number, entry in enumerate(rings, 1):
        if not isinstance(entry, dict):
            raise ValueError(f"ring {number} is not an object: {entry!r}")
        unknown = sorted(set(entry) - {"net", "centre", "body", "bars"})
        if unknown:
            raise ValueError(f"ring {number} has unknown keys {', '.join(unknown)}")
        net = entry.get("net")
        if not isinstance(net, str) or not net or any(c.isspace() for c in net):
            raise ValueError(f"ring {number} names no net it is tied to")
        centre = entry.get("centre")
        if (not isinstance(centre, list) or len(centre) != 4 or not all(map(_number, centre))
                or centre[2] <= centre[0] or centre[3] <= centre[1]):
            raise ValueError(f"ring {number} on {net} has no centre line [x0, y0, x1, y1] in um")
        body = entry.get("body")
        if body is not None:
            if (not isinstance(body, dict) or set(body) != {"device", "strip", "at"}
                    or not isinstance(body["device"], str) or not body["device"]
                    or isinstance(body["strip"], bool) or not isinstance(body["strip"], int) or body["strip"] < 0
                    or not isinstance(body["at"], list) or len(body["at"]) != 2 or not all(map(_number, body["at"]))):
                raise ValueError(f"ring {number} on {net} has a body tie that is not "
                                 f"{{device, strip, at: [x, y]}}: {body!r}")
            body = (body["device"], body["strip"], tuple(body["at"]))
        bars = entry.get("bars", [])
        if not isinstance(bars, list) or not all(_number(y) and centre[1] < y < centre[3] for y in bars):
            raise ValueError(f"ring {number} on {net} has tap bars that are not heights inside it: {bars!r}")
        declared.append({"net": net, "centre": tuple(centre), "body": body, "bars": tuple(bars)})
    return declared


def inspect_rings(gds_path, cell_name, expected):
    """Return the bounding boxes of the closed rings (um) and the list of problems.

    expected is the number of rings the cell drew, or the rings themselves as the manifest lists
    them (Ring.manifest); given the rings, each must be found closed and tied (see check_ties).
    """
    declared = None
    if isinstance(expected, list):
        try:
            declared = read_declarations(expected)
        except ValueError as error:
            return [], [f"{cell_name}: bad ring list: {error}"]
        expected = len(declared)
    elif isinstance(expected, bool) or not isinstance(expected, int):
        return [], [f"{cell_name}: expected rings must be a count or a list of rings, not {expected!r}"]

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

    closed = []
    problems = []
    for polygon in pieces.each():
        box = polygon.bbox()
        if polygon.holes() > 0:
            closed.append(polygon)
        elif max(box.width(), box.height()) > limit:
            problems.append(f"{cell_name}: open ring at {box_text(box.to_dtype(layout.dbu))}")
    closed.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                     polygon.bbox().right, polygon.bbox().top))
    rings = [polygon.bbox().to_dtype(layout.dbu) for polygon in closed]

    # count against the cell's own figure
    if expected < 1:
        problems.append(f"{cell_name}: expected ring count {expected}, a cell must have a ring")
    if len(rings) != expected:
        problems.append(f"{cell_name}: {len(rings)} closed rings, expected {expected}")
    if declared is not None:
        problems += check_ties(layout, cell, closed, declared)
    return rings, problems


def _connectivity(layout, cell):
    """Nets of the flattened cell over CONDUCTORS and CUTS, with the port texts on their metal."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metal, texts = {}, {}
    for name, (layer, datatype) in CONDUCTORS:
        metal[name] = extractor.make_layer(layout.layer(layer, datatype), name)
        texts[name] = extractor.make_text_layer(layout.layer(layer, LABEL_DATATYPE), f"{name}.label")
        extractor.connect(metal[name])
        extractor.connect(metal[name], texts[name])
    for (name, (layer, datatype)), (lower, _), (upper, _) in zip(CUTS, CONDUCTORS, CONDUCTORS[1:]):
        cut = extractor.make_layer(layout.layer(layer, datatype), name)
        extractor.connect(cut)
        extractor.connect(metal[lower], cut)
        extractor.connect(cut, metal[upper])
    extractor.extract_netlist()
    return extractor, metal, texts


def _labels_on(extractor, net, texts):
    if net is None:
        return set()
    return {text.string for layer in texts.values() for text in extractor.shapes_of_net(net, layer, True).each()}


def check_ties(layout, cell, closed, declared):
    """Problems with the rings declared for the cell: each must be closed and tied to its net.

    A declared ring is the closed ring (tap under metal 1, with a hole) that its centre line lies on.
    Its metal is followed as drawn through li, mcon, metal 1, via, metal 2, via2, metal 3 and up;
    tap, diffusion and wells do not join anything. Then:

    * a rail ring (no body) must reach a port label that reads its net; a cell with no such label
      at all fails as a missing label;
    * a body tie (body given: the p-tap ring of a device in an isolated p-well, tied to the net of
      its own source, such as M15 and M16 of the quadratic cell, whose nets may carry no label)
      must reach the metal 1 of that device's strip at the point given, and that point must lie
      on metal 1 of the device instance Magic named (GDS property 61);
    * no ring may reach a port label that reads another net: that is a ring on the wrong port, or
      two ports shorted through it.

    The layout's cell is flattened on the way.
    """
    dbu = layout.dbu
    name = cell.name

    # device terminals, read off the instances before the cell is flattened
    instances = {}
    for instance in cell.each_inst():
        instance_name = instance.property(INSTANCE_NAME)
        if instance_name is not None:
            instances[str(instance_name)] = instance
    metal1 = layout.layer(*MET1)
    terminals = {}
    for ring in declared:
        if ring["body"] and ring["body"][0] in instances:
            device, strip, at = ring["body"]
            instance = instances[device]
            point = db.Point(round(at[0] / dbu), round(at[1] / dbu))
            strip_metal = db.Region(instance.cell.begin_shapes_rec(metal1)).transformed(instance.cplx_trans)
            terminals[ring["body"]] = (point, strip_metal.interacting(db.Region(db.Box(point, point).enlarged(1))))
    layout.flatten(cell.cell_index(), -1, True)

    extractor, metal, texts = _connectivity(layout, cell)
    everywhere = set()
    for _, (layer, _) in CONDUCTORS:
        texts_here = db.Texts(cell.begin_shapes_rec(layout.layer(layer, LABEL_DATATYPE)))
        everywhere |= {text.string for text in texts_here.each()}

    problems = []
    for ring in declared:
        net = ring["net"]
        x0, y0, x1, y1 = (round(value / dbu) for value in ring["centre"])
        xm, ym = (x0 + x1) // 2, (y0 + y1) // 2
        probes = [db.Point(x0, ym), db.Point(x1, ym), db.Point(xm, y0), db.Point(xm, y1)]
        found = [polygon for polygon in closed if all(polygon.inside(point) for point in probes)]
        if not found:
            problems.append(f"{name}: the ring declared on {net} at {box_text(db.DBox(*ring['centre']))} "
                            f"is not a closed ring")
            continue
        box = box_text(found[0].bbox().to_dtype(dbu))
        if found[0].holes() != 1 + len(ring["bars"]):
            problems.append(f"{name}: ring at {box} for {net} encloses {found[0].holes()} openings, expected "
                            f"{1 + len(ring['bars'])}: a side or a tap bar is cut")
        ring_net = extractor.probe_net(metal["m1"], probes[0])
        labels = _labels_on(extractor, ring_net, texts)
        others = ", ".join(sorted(labels - {net}))

        if ring["body"] is None:
            if net in labels:
                if others:
                    problems.append(f"{name}: ring at {box} for {net} also reaches port {others}")
            elif others:
                problems.append(f"{name}: ring at {box} for {net} is tied to port {others} instead")
            elif net not in everywhere:
                problems.append(f"{name}: ring at {box} for {net}: the cell has no port label {net}")
            else:
                problems.append(f"{name}: untied ring at {box}: its metal reaches no {net} port label "
                                f"through contacts and vias")
            continue

        device, strip, at = ring["body"]
        where = f"({at[0]:.3f}, {at[1]:.3f}) um"
        if device not in instances:
            problems.append(f"{name}: ring at {box} is the body tie of {device}, which the cell does not hold")
        elif terminals[ring["body"]][1].is_empty():
            problems.append(f"{name}: {device} has no metal 1 at {where}, the strip {strip} "
                            f"that the ring at {box} ties to")
        else:
            terminal_net = extractor.probe_net(metal["m1"], terminals[ring["body"]][0])
            if ring_net is None or terminal_net is None or terminal_net.cluster_id != ring_net.cluster_id:
                problems.append(f"{name}: untied ring at {box}: its metal does not reach strip {strip} of "
                                f"{device} at {where}, the body tie on {net}")
        if others:
            problems.append(f"{name}: ring at {box} for {net} reaches port {others}")
    return problems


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

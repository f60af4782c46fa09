"""Reference of the trims: IREF into a precise diode, and the copies that make the offset LSB, the bias
block's current and the gain DAC's feed.

IREF flows into DC stacked over the reference diode D1 (6 elements), so the IREF node is the gate of the
offset DAC's cascode. One D1 element (NX) feeds the pfet diode PD under its stacked diode PC; PO copies
it 1:1 under the cascode CP into GD, the offset DAC's diode of 17 units, so one unit carries
IREF / 6 / 17 = 0.09804 uA from unit ratios only. NBF feeds the bias block's 1:6 pfet mirror (IB, 10 uA)
and NGF (two elements) the gain DAC's diode (IG, IREF / 3).
"""

from liroot.layout.magic import subckt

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
BIAS_MIRROR = (2, 8)       # the bias feed's pfet mirror: one diode and BIAS_OUTPUTS outputs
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

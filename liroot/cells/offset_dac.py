"""Offset DAC: 31 unary units that sink from IOUT through their switches and one cascode, and the DAC's
diode of 17 units in the same array. The switches' gates are the lines of tos_decoder.

The diode GD is fed by the trims' reference (lsb_ref), so a unit carries IREF / 102 = 0.09804 uA. The
cascode's gate is the reference's IREF node (VCD), which holds the shared node S near 2 V.
"""

from liroot.cells import lsb_ref, tos_decoder
from liroot.layout import unit_array
from liroot.layout.magic import subckt

NAME = "offset_dac"
TOS = tos_decoder.TOS
CODES = tos_decoder.CODES
UNITS = CODES - 1
LINES = ["FULL0", "TOS4", "FULL2", "COL0", "COL1", "COL2", "TOS2", "COL4", "COL5", "COL6"]
PORTS = LINES + ["GD", "VCD", "IOUT", "VSS"]
GENERATOR = "liroot/cells/offset_dac.py"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"

UNIT = (0.5, 19, 5)        # sized by the unit's mismatch run (characterisation/dac_unit.toml)
DIODE_UNITS = 17
CASCODE = (4, 4)
LSB_PER_IREF = lsb_ref.COPIES["NX"] / lsb_ref.D1_ELEMENTS / DIODE_UNITS
SWITCH = (0.42, 0.5)


def switches(k):
    """The switch devices of unit k as (name, drain, gate, source), from its drain D<k> to the shared node S."""
    if not 0 <= k < UNITS:
        raise ValueError(f"unit {k} is outside 0 to {UNITS - 1}")
    r, c = divmod(k, tos_decoder.COLUMNS)
    found = []
    if r in tos_decoder.ROW_FULL:
        found.append((f"XSF{k}", f"D{k}", tos_decoder.ROW_FULL[r], "S"))
    if c in tos_decoder.COLUMN_ON:
        if r == 0:
            found.append((f"XSC{k}", f"D{k}", tos_decoder.COLUMN_ON[c], "S"))
        else:
            found.append((f"XSC{k}", f"D{k}", tos_decoder.COLUMN_ON[c], f"M{k}"))
            found.append((f"XSR{k}", f"M{k}", tos_decoder.ROW_FULL[r - 1], "S"))
    return found


def conducts(k, level):
    """Whether unit k's switches join D<k> to S with the decoder's lines at level."""
    paths = {}
    for _, drain, gate, source in switches(k):
        paths.setdefault(drain, []).append((gate, source))

    def reaches(node):
        return node == "S" or any(level[gate] and reaches(source) for gate, source in paths.get(node, []))
    return reaches(f"D{k}")


def netlist():
    lines = ["* the code units D0 to D30 and the diode in one array"]
    w, l, series = UNIT
    drains = [f"D{k}" for k in range(UNITS)] + ["GD"] * DIODE_UNITS
    lines += unit_array.netlist(UNITS + DIODE_UNITS, w, l, series, gate="GD", rail="VSS", drains=drains)
    lines.append("* switches and the shared cascode")
    for k in range(UNITS):
        for name, drain, gate, source in switches(k):
            lines.append(f"{name} {drain} {gate} {source} VSS {NFET} w={SWITCH[0]:g} l={SWITCH[1]:g}")
    lines.append(f"XCD IOUT VCD S VSS {NFET} w={CASCODE[0]:g} l={CASCODE[1]:g}")
    return subckt(NAME, PORTS, lines, GENERATOR)

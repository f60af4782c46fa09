"""Row-and-column decoder of the offset code TOS[4:0] for the 31 units of the offset DAC.

Unit k = 8 r + c conducts when k < TOS: when its row is full, or when the row above it is full and its
column line is on. The row lines are FULL0 (TOS >= 8), TOS4 itself (TOS >= 16) and FULL2 (TOS >= 24);
the column lines are COL0 to COL6 (the low three bits above c), with TOS2 itself as COL3.
"""

from liroot.layout.magic import subckt

NAME = "tos_decoder"
CODE_BITS = 5
CODES = 2 ** CODE_BITS
TOS = [f"TOS{bit}" for bit in range(CODE_BITS)]
COLUMNS = 8
ROW_FULL = {0: "FULL0", 1: "TOS4", 2: "FULL2"}
COLUMN_ON = {0: "COL0", 1: "COL1", 2: "COL2", 3: "TOS2", 4: "COL4", 5: "COL5", 6: "COL6"}
OUTPUTS = ["FULL0", "FULL2", "COL0", "COL1", "COL2", "COL4", "COL5", "COL6"]
PORTS = TOS + OUTPUTS + ["VDD", "VSS"]
GENERATOR = "liroot/cells/tos_decoder.py"

# (kind, instance, inputs, output); logic_aoi21 takes A1 A2 B and gives not(A1 A2 + B)
GATES = [
    ("nor2", "XR0", ("TOS3", "TOS4"), "ROWNONE"),
    ("inv", "XR1", ("ROWNONE",), "FULL0"),
    ("nand2", "XR2", ("TOS3", "TOS4"), "ROWNBOTH"),
    ("inv", "XR3", ("ROWNBOTH",), "FULL2"),
    ("inv", "XC0", ("TOS2",), "NT2"),
    ("nor2", "XC1", ("TOS1", "TOS0"), "NLOW"),
    ("nand2", "XC2", ("NT2", "NLOW"), "COL0"),
    ("nor2", "XC3", ("TOS2", "TOS1"), "NCOL1"),
    ("inv", "XC4", ("NCOL1",), "COL1"),
    ("aoi21", "XC5", ("TOS1", "TOS0", "TOS2"), "NCOL2"),
    ("inv", "XC6", ("NCOL2",), "COL2"),
    ("nor2", "XC7", ("NT2", "NLOW"), "COL4"),
    ("nand2", "XC8", ("TOS2", "TOS1"), "NCOL5"),
    ("inv", "XC9", ("NCOL5",), "COL5"),
    ("nand2", "XC10", ("TOS1", "TOS0"), "NLOW2"),
    ("nor2", "XC11", ("NT2", "NLOW2"), "COL6"),
]

FUNCTIONS = {
    "inv": lambda a: not a,
    "nand2": lambda a, b: not (a and b),
    "nor2": lambda a, b: not (a or b),
    "aoi21": lambda a1, a2, b: not ((a1 and a2) or b),
}


def lines_at(code):
    """Logic level of every net of the decoder at a code, from its gates in order."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"offset code {code!r} is outside 0 to {CODES - 1}")
    level = {name: bool(code >> bit & 1) for bit, name in enumerate(TOS)}
    for kind, _, inputs, output in GATES:
        level[output] = FUNCTIONS[kind](*(level[name] for name in inputs))
    return level


def netlist():
    lines = [f"{instance} {' '.join(inputs)} {output} VDD VSS logic_{kind}" for kind, instance, inputs, output in GATES]
    return subckt(NAME, PORTS, lines, GENERATOR)

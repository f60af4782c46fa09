"""Row-and-column decoder of the offset code TOS[4:0] for the 31 units of the offset DAC.

Unit k = 8 r + c conducts when k < TOS: when its row is full, or when the row above it is full and its
column line is on. The row lines are FULL0 (TOS >= 8), TOS4 itself (TOS >= 16) and FULL2 (TOS >= 24);
the column lines are COL0 to COL6 (the low three bits above c), with TOS2 itself as COL3.
"""

from dataclasses import dataclass, field

from liroot.layout import logic
from liroot.layout.magic import Cell, Rect, subckt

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


# layout: two rows in one n-well, left to right. A search over orders with the pins at the right edge
# found the reverse of this order (15 track levels in the two channels); with the pins at the left edge,
# which faces the offset DAC's lines in the extractor, the reverse needs 16.
ROWS = [["XR1", "XR3", "XR2", "XR0", "XC1", "XC2", "XC10", "XC6"],
        ["XC9", "XC8", "XC3", "XC4", "XC0", "XC11", "XC7", "XC5"]]
SIDE = "left"
# every pin at the left edge, in the channel of the row named; the row lines come out of row 0
PIN_ROWS = {"TOS0": 0, "TOS1": 1, "TOS2": 1, "TOS3": 0, "TOS4": 0, "FULL0": 0, "FULL2": 0, "COL0": 0,
            "COL1": 1, "COL2": 0, "COL4": 1, "COL5": 1, "COL6": 1}


@dataclass
class Block:
    """Outline and pins (net: [(layer, Rect)], at the left edge) of the decoder drawn into a larger cell, in nm."""
    outline: Rect
    pins: dict
    checks: dict = field(default_factory=dict)

    @property
    def area_um2(self):
        return self.outline.width * self.outline.height / 1e6


def rows():
    """ROWS as logic.draw_rows takes them: (kind, name, {port: net})."""
    gates = {instance: (kind, inputs, output) for kind, instance, inputs, output in GATES}
    laid = []
    for row in ROWS:
        members = []
        for instance in row:
            kind, inputs, output = gates[instance]
            ports = [port for port in logic.GATES[kind].ports if port not in ("VDD", "VSS")]
            members.append((kind, instance, dict(zip(ports, list(inputs) + [output]))))
        laid.append(members)
    return laid


def draw_into(cell, x, y):
    """Draw the decoder into cell with its outline's lower left at (x, y) um."""
    drawn = logic.draw_rows(cell, rows(), x, y, sorted(PIN_ROWS.items()), SIDE)
    return Block(drawn.outline, drawn.pins, {"logic": drawn.expected})


def draw():
    """The sample cell with its ports labelled, and what the layout check expects of it."""
    cell = Cell(NAME)
    block = draw_into(cell, 0, 0)
    for net, shapes in block.pins.items():
        for layer, rect in shapes:
            cell.label(net, layer, rect)
    return cell, block

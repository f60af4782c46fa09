"""Command bench for the offset code decoder: python3 -m liroot.bench.decoder."""

import re
import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import logic
from liroot.bench.ngspice import SimulationError, run_bench, simulate
from liroot.cells import tos_decoder

CELL = tos_decoder.NAME
TABLE = "tos_decoder_dc.txt"
# the code source's value may wander this far from a whole code in the table
CODE_TOLERANCE = 1e-6
# a bit source that misses its rail by more than this is a broken bench, not a wrong decoder
BIT_TOLERANCE = 1e-3

DECK = """\
Liroot decoder bench: {cell}
.include "{header}"
.include "{netlist}"

Xdut {ports} {cell}

Vdd VDD 0 {vdd}
Vss VSS 0 0
* the code is swept in whole steps, and each bit is a rail level taken from it
Vcode CODE 0 0
{bits}

.dc Vcode 0 {last} 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def bit_source(bit, vdd):
    """A behavioural source that puts bit of the code on TOS<bit>, at VSS or vdd."""
    weight = 2 ** bit
    return (f"B{bit} TOS{bit} VSS V = {vdd} * (floor((v(code) + 0.5) / {weight})"
            f" - 2 * floor((v(code) + 0.5) / {2 * weight}))")


def vectors():
    return ["v(code)"] + [f"v({net.lower()})" for net in tos_decoder.TOS + tos_decoder.OUTPUTS]


def write_deck(folder, header, netlist, vdd):
    deck = folder / f"{CELL}.sp"
    deck.write_text(DECK.format(cell=CELL, header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                ports=" ".join(tos_decoder.PORTS), vdd=vdd,
                                bits="\n".join(bit_source(bit, vdd) for bit in range(tos_decoder.CODE_BITS)),
                                last=tos_decoder.CODES - 1, table=TABLE, vectors=" ".join(vectors())))
    return deck


def figures(columns, vdd):
    """Codes at which any output line is off the level that tos_decoder.lines_at gives.

    A line counts as a one above logic.HIGH of vdd and as a zero under logic.LOW of it, and as wrong
    anywhere between.
    """
    if not (isinstance(vdd, float) and 0 < vdd < 10):
        raise measure.MeasureError(f"supply {vdd!r} V is not a plausible voltage")
    missing = [name for name in vectors() if name not in columns]
    if missing:
        raise measure.MeasureError(f"the table lacks {' '.join(missing)}")
    codes = columns["v(code)"]
    if len(codes) != tos_decoder.CODES or not np.allclose(codes, np.arange(tos_decoder.CODES),
                                                          rtol=0, atol=CODE_TOLERANCE):
        raise measure.MeasureError(f"the table holds codes {codes.tolist()}, not 0 to {tos_decoder.CODES - 1} "
                                   f"once each")

    wrong = 0
    for code in range(tos_decoder.CODES):
        for bit, net in enumerate(tos_decoder.TOS):
            level = columns[f"v({net.lower()})"][code]
            if abs(level - vdd * (code >> bit & 1)) > BIT_TOLERANCE:
                raise measure.MeasureError(f"{net} is at {level:g} V at code {code}, not on its rail")
        expected = tos_decoder.lines_at(code)
        found = [logic.level_of(float(columns[f"v({net.lower()})"][code]), vdd) for net in tos_decoder.OUTPUTS]
        if found != [int(expected[net]) for net in tos_decoder.OUTPUTS]:
            wrong += 1
    return {"wrong_codes": float(wrong)}


def measure_run(folder, header, netlist):
    if not re.search(rf"^\s*\.subckt\s+{CELL}\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{netlist} holds no subcircuit {CELL}")
    vdd = logic.supply()
    table = simulate(write_deck(folder, header, netlist, vdd), TABLE)
    return figures(measure.read_table(table, min_rows=tos_decoder.CODES), vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m liroot.bench.decoder", file=sys.stderr)
        return 2
    return run_bench("decoder", measure_run)


if __name__ == "__main__":
    sys.exit(main())

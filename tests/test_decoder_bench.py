import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from benchrun import ROOT, run_bench

from liroot import measure
from liroot.bench import decoder
from liroot.cells import tos_decoder

CASES = Path(__file__).parent / "cases"
VDD = 5.0
GATE_CELLS = ["logic_inv", "logic_nand2", "logic_nor2", "logic_aoi21"]


def ideal(vdd=VDD):
    """Columns of a decoder whose lines sit on the rails that lines_at gives."""
    codes = np.arange(tos_decoder.CODES, dtype=float)
    columns = {"v-sweep": codes.copy(), "v(code)": codes.copy()}
    for bit, net in enumerate(tos_decoder.TOS):
        columns[f"v({net.lower()})"] = np.array([vdd * (code >> bit & 1) for code in range(tos_decoder.CODES)])
    for net in tos_decoder.OUTPUTS:
        columns[f"v({net.lower()})"] = np.array([vdd * tos_decoder.lines_at(code)[net]
                                                 for code in range(tos_decoder.CODES)])
    return columns


def test_ideal_lines_pass():
    assert decoder.figures(ideal(), VDD) == {"wrong_codes": 0.0}


def test_wrong_lines_count_once_a_code():
    columns = ideal()
    # two lines wrong at code 9, one at code 20
    columns["v(col0)"][9] = VDD - columns["v(col0)"][9]
    columns["v(full0)"][9] = VDD - columns["v(full0)"][9]
    columns["v(col6)"][20] = VDD - columns["v(col6)"][20]
    assert decoder.figures(columns, VDD)["wrong_codes"] == 2


@pytest.mark.parametrize("net, code, fraction, wrong", [
    ("full2", 31, 0.91, 0), ("full2", 31, 0.89, 1),   # a one, just inside and just past
    ("col4", 3, 0.09, 0), ("col4", 3, 0.11, 1),       # a zero
])
def test_level_just_inside_and_just_past(net, code, fraction, wrong):
    columns = ideal()
    assert tos_decoder.lines_at(code)[net.upper()] == (fraction > 0.5)
    columns[f"v({net})"][code] = fraction * VDD
    assert decoder.figures(columns, VDD)["wrong_codes"] == wrong


@pytest.mark.parametrize("damage, message", [
    (lambda c: c.pop("v(col5)"), "lacks v\\(col5\\)"),
    (lambda c: c.pop("v(code)"), "lacks v\\(code\\)"),
    (lambda c: c.update({k: v[:31] for k, v in c.items()}), "not 0 to 31"),
    (lambda c: c["v(code)"].__setitem__(4, 4.01), "not 0 to 31"),
    (lambda c: c["v(tos3)"].__setitem__(12, 2.5), "TOS3 is at 2.5 V at code 12"),
])
def test_garbled_run_raises(damage, message):
    columns = ideal()
    damage(columns)
    with pytest.raises(measure.MeasureError, match=message):
        decoder.figures(columns, VDD)


@pytest.mark.parametrize("vdd", [0.0, -5.0, 50.0, "5", math.nan])
def test_implausible_supply_raises(vdd):
    with pytest.raises(measure.MeasureError, match="plausible"):
        decoder.figures(ideal(), vdd)


@pytest.mark.parametrize("case, message", [("decoder_table_truncated.txt", "11 rows, at least 32"),
                                           ("decoder_table_garbled.txt", "line 7 is not numeric")])
def test_garbled_table_raises(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        decoder.figures(measure.read_table(CASES / case, min_rows=tos_decoder.CODES), VDD)


def test_bit_sources_by_hand():
    assert decoder.bit_source(2, 5.0) == ("B2 TOS2 VSS V = 5.0 * (floor((v(code) + 0.5) / 4)"
                                          " - 2 * floor((v(code) + 0.5) / 8))")
    for bit in range(tos_decoder.CODE_BITS):
        expression = decoder.bit_source(bit, 1.0).split(" = ", 1)[1]
        for code in range(tos_decoder.CODES):
            value = eval(expression.replace("v(code)", str(float(code))), {"floor": math.floor})
            assert value == code >> bit & 1


def test_bad_arguments_fail():
    assert decoder.main(["tt"]) == 2


# runs on the schematic, with the gates' own cells

def schematic(folder, swap=None):
    """The decoder's schematic and its gates' in one file; swap replaces one instance's cell."""
    text = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in GATE_CELLS + ["tos_decoder"])
    if swap:
        instance, cell = swap
        lines = [line.rsplit(" ", 1)[0] + f" {cell}" if line.startswith(f"{instance} ") else line
                 for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    path = folder / "decoder.spice"
    path.write_text(text)
    return path


def test_schematic_passes_at_tt(tmp_path):
    assert shutil.which("ngspice")
    code, figures, error = run_bench(tmp_path, schematic(tmp_path), "liroot.bench.decoder")
    assert code == 0, error
    assert figures == {"wrong_codes": 0.0}


def test_nor_in_place_of_a_nand_fails_by_hand_count(tmp_path):
    # XC2 as a NOR2 gives COL0 = not(NT2 or NLOW), which is wrong wherever NT2 and NLOW differ
    wrong = sum(1 for code in range(32) if tos_decoder.lines_at(code)["NT2"] != tos_decoder.lines_at(code)["NLOW"])
    assert wrong == 16
    code, figures, error = run_bench(tmp_path, schematic(tmp_path, ("XC2", "logic_nor2")), "liroot.bench.decoder")
    assert code == 0, error
    assert figures == {"wrong_codes": float(wrong)}


def test_bench_refuses_a_netlist_of_another_cell(tmp_path):
    code, figures, error = run_bench(tmp_path, ROOT / "cells" / "logic_inv.spice", "liroot.bench.decoder")
    assert code == 1 and figures == {} and "no subcircuit tos_decoder" in error


def test_bench_without_a_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(decoder.SimulationError, match="SIGNOFF_VDD is not set"):
        decoder.measure_run(tmp_path, tmp_path / "header.spice", schematic(tmp_path))

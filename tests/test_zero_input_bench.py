import os
import re
import subprocess

import numpy as np
import pytest
from benchrun import ROOT, TT_HEADER, run_bench

from liroot import measure
from liroot.bench import sqcore, zero_input

# iout from the device currents instead of the output source: M16 sinks, MP5 and M13 source
DEVICE_DECK = """\
zero input from device currents
.include "{header}"
.include "{netlist}"
.param vdd=5.0
Xdut IIN IQ IOUT VCM VCN VCP VDD VSS ISENSE sqrt_core
Vdd VDD 0 5.0
Vss VSS 0 0
Vcm VCM 0 {vcm}
Vcp VCP 0 {vcp}
Vcn VCN 0 {vcn}
Vout IOUT VSS 3.0
Vsense ISENSE VSS 1.5
Iq VDD IQ 5u
Iin IIN VSS 0
.control
set num_threads=1
foreach input 0 0.2u
  alter Iin dc = $input
  op
  let m16 = @m.xdut.xquad.xm16.msky130_fd_pr__nfet_g5v0d10v5[id]
  let mp5 = @m.xdut.xmp5_0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp5_1.msky130_fd_pr__pfet_g5v0d10v5[id]
  let m13 = @m.xdut.xm13_0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xm13_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xm13_2.msky130_fd_pr__pfet_g5v0d10v5[id]
  let iout = (m16 - mp5 - m13) * 1e6
  echo "device_iout = $&iout"
end
.endc
.end
"""


def columns(points=(0.0, 0.2e-6)):
    return {"i-sweep": np.array(points), "iout": np.array([-0.7e-6, 0.6e-6][:len(points)]),
            "idd": np.array([35e-6, 35.4e-6][:len(points)])}


def test_figures_in_microamps():
    assert zero_input.figures(columns()) == {"iout_0_ua": pytest.approx(-0.7), "iout_200n_ua": pytest.approx(0.6)}


@pytest.mark.parametrize("table, reason", [
    ({"i-sweep": np.array([0.0, 0.2e-6]), "iout": np.array([0.0, 1e-7])}, "not i-sweep iout idd"),
    (columns((0.0,)), "1 rows, not 2"),
    (columns((0.0, 0.21e-6)), "2.1e-07 A where 2e-07 A is wanted"),
    (columns((0.01e-6, 0.2e-6)), "1e-08 A where 0 A is wanted"),
])
def test_garbled_sweep_fails(table, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        zero_input.figures(table)


def test_schematic_at_tt_against_device_currents(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / name).read_text() for name in ("quadratic_cell.spice", "sqrt_core.spice")))
    code, figures, errors = run_bench(tmp_path, netlist, "liroot.bench.zero_input")
    assert code == 0, errors

    # the kit's pfet reports id as a positive magnitude, so IOUT sinks M16's current less MP5's and M13's
    header = tmp_path / "device_header.spice"
    header.write_text(TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))
    deck = tmp_path / "device.sp"
    deck.write_text(DEVICE_DECK.format(header=header, netlist=netlist, vcm=5.0 - sqcore.VCM_DROP,
                                       vcp=5.0 - sqcore.VCP_DROP, vcn=sqcore.VCN))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    device = [float(value) for value in re.findall(r"^device_iout = (\S+)$", done.stdout, re.M)]
    assert len(device) == 2, done.stdout[-2000:]
    assert figures["iout_0_ua"] == pytest.approx(device[0], abs=0.02)
    assert figures["iout_200n_ua"] == pytest.approx(device[1], abs=0.02)
    # a source/sink excess of about 0.07 uA in M14 leaves the output below zero at tt
    assert -2.0 < figures["iout_0_ua"] < 0 < figures["iout_200n_ua"] < 1.0


def test_vdd_dependence_is_the_sink_cascode_body_current():
    deck = ROOT / "characterisation" / "zero_input_vdd.sp"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    found = {(float(supply), name): float(value)
             for supply, name, value in re.findall(r"^vdd_(\S+) (\w+) = (\S+)$", done.stdout, re.M)}
    assert len(found) == 18, done.stdout[-2000:]

    # MPQ's diode carries MNP's current plus CMNP's body current, and MPS copies it four times into M14
    for supply in (4.5, 5.0, 5.5):
        assert found[(supply, "mpq_less_mnp_ua")] == pytest.approx(found[(supply, "cmnp_body_ua")], rel=0.01)
    rise = found[(5.5, "excess_ua")] - found[(4.5, "excess_ua")]
    assert rise == pytest.approx(4 * (found[(5.5, "cmnp_body_ua")] - found[(4.5, "cmnp_body_ua")]), rel=0.2)
    assert found[(5.5, "iout_ua")] - found[(4.5, "iout_ua")] > 0.5

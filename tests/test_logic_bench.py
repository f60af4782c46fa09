import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from benchrun import ROOT, TT_HEADER

from liroot import measure
from liroot.bench import logic as bench

VDD = 5.0
RAMP = 0.05e-9
GRID = 5e-12


def ideal(plan, delays=None, stop=None, output="v(y)"):
    """Columns of an output that reaches each expected level with the given delay (s) per event."""
    stop = plan.stop if stop is None else stop
    time = np.arange(0, stop + GRID / 2, GRID)
    delays = delays or [0.3e-9] * len(plan.events)
    first = next(value for _, value in plan.samples if value is not None)
    wave = np.full_like(time, first * VDD)
    for event, delay in zip(plan.events, delays):
        middle = event.start + delay
        target = VDD if event.rising else 0.0
        ramp = np.clip((time - (middle - RAMP / 2)) / RAMP, 0, 1)
        after = time >= middle - RAMP / 2
        wave[after] = (VDD - target + (2 * target - VDD) * ramp[after]) if event.rising else VDD * (1 - ramp[after])
    return {"time": time, output: wave}


def levels(plan):
    return [value for _, value in plan.samples]


# schedules against hand tables

def test_nand2_schedule_by_hand():
    plan = bench.schedule("nand2")
    # A B counting 00 01 10 11 and back
    assert levels(plan) == [1, 1, 1, 0, 0, 1, 1, 1]
    assert [event.rising for event in plan.events] == [False, True]


def test_tgate_schedule_holds_with_en_low():
    plan = bench.schedule("tgate")
    assert levels(plan) == [0, 1, None, None, None, 1, 0, None, None, None, 0]
    assert [steps[1] for steps in plan.inputs["ENB"]] == [1 - steps[1] for steps in plan.inputs["EN"]]


def test_dff_schedule_by_hand():
    plan = bench.schedule("dff")
    # Q after each rising edge: D set 2 ns before edges 0, 3, 4 and 6, and 2 ns after edges 1, 5 and 7
    assert levels(plan)[::2] == [1, 1, 0, 1, 0, 0, 0, 0, 1]
    assert [event.rising for event in plan.events] == [False, True, False, True]
    assert all(event.start == pytest.approx((k + 0.5) * bench.CLOCK + bench.EDGE / 2)
               for event, k in zip(plan.events, [2, 3, 4, 8]))


def test_pwl_ramps_only_where_the_level_moves():
    assert bench.pwl([(0, 0), (1e-8, 0), (2e-8, 1)], 5.0) == "0 0 2e-08 0 2.02e-08 5"


# truth errors

def test_ideal_output_passes():
    plan = bench.schedule("nor2")
    result = bench.figures(ideal(plan), plan, "Y", VDD)
    assert result["truth_errors"] == 0
    assert result["delay_ns"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("fraction, errors", [(0.91, 0), (0.89, 1)])
def test_high_level_just_inside_and_just_past(fraction, errors):
    plan = bench.schedule("inv")
    columns = ideal(plan)
    at = plan.samples[0][0]
    columns["v(y)"][np.abs(columns["time"] - at) < 2 * GRID] = fraction * VDD
    assert bench.figures(columns, plan, "Y", VDD)["truth_errors"] == errors


@pytest.mark.parametrize("fraction, errors", [(0.09, 0), (0.11, 1)])
def test_low_level_just_inside_and_just_past(fraction, errors):
    plan = bench.schedule("inv")
    columns = ideal(plan)
    at = plan.samples[1][0]
    columns["v(y)"][np.abs(columns["time"] - at) < 2 * GRID] = fraction * VDD
    assert bench.figures(columns, plan, "Y", VDD)["truth_errors"] == errors


def test_output_that_follows_a_closed_tgate_fails():
    plan = bench.schedule("tgate")
    columns = ideal(plan)
    # the fourth vector drops A with EN low; a leaking gate lets Y fall too
    at = plan.samples[3][0]
    columns["v(y)"][np.abs(columns["time"] - at) < 2 * GRID] = 0.0
    assert bench.figures(columns, plan, "Y", VDD)["truth_errors"] == 1


def test_stuck_output_counts_every_wrong_sample_and_missed_edge():
    plan = bench.schedule("aoi21")
    columns = ideal(plan)
    columns["v(y)"][:] = VDD
    # a flat output makes no edge of either kind
    assert bench.figures(columns, plan, "Y", VDD) == {"truth_errors": levels(plan).count(0) + len(plan.events)}


@pytest.mark.parametrize("late, errors", [(-0.05e-9, 0), (0.05e-9, 2)])
def test_edge_just_inside_and_just_past_its_window(late, errors):
    plan = bench.schedule("inv")
    # the first edge crosses half VDD just before or just after the sample that ends its window;
    # a late one is a missed edge and a wrong sample
    first = plan.events[0]
    columns = ideal(plan, [first.deadline - first.start + late, 0.3e-9])
    assert bench.figures(columns, plan, "Y", VDD)["truth_errors"] == errors


# delays

@pytest.mark.parametrize("delays, rise, fall", [([0.3e-9, 0.5e-9], 0.5, 0.3), ([0.5e-9, 0.3e-9], 0.3, 0.5)])
def test_worst_delay_in_both_orders(delays, rise, fall):
    plan = bench.schedule("nand2")
    result = bench.figures(ideal(plan, delays), plan, "Y", VDD)
    assert result["rise_ns"] == pytest.approx(rise, abs=0.01)
    assert result["fall_ns"] == pytest.approx(fall, abs=0.01)
    assert result["delay_ns"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("order", [(0.4e-9, 0.2e-9), (0.2e-9, 0.4e-9)])
def test_worst_of_two_rising_edges_in_both_orders(order):
    plan = bench.schedule("dff")
    delays = [0.3e-9, order[0], 0.3e-9, order[1]]
    assert bench.figures(ideal(plan, delays, output="v(q)"), plan, "Q", VDD)["rise_ns"] == pytest.approx(0.4, abs=0.01)


def test_crossing_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 4.0, 4.0])
    assert bench.crossing(time, wave, 1.0, 0.0, 3.0, True) == pytest.approx(1.25)
    assert bench.crossing(time, wave, 1.0, 0.0, 3.0, False) is None
    assert bench.crossing(time, wave, 1.0, 2.5, 3.0, True) is None


# missing and garbled input

@pytest.mark.parametrize("damage, message", [
    (lambda c: c.pop("v(y)"), "lack time or v"),
    (lambda c: c.pop("time"), "lack time or v"),
    (lambda c: c.update({k: v[: len(v) // 2] for k, v in c.items()}), "before"),
    (lambda c: c["v(y)"].__setitem__(40, math.nan), "not finite"),
])
def test_garbled_run_raises(damage, message):
    plan = bench.schedule("inv")
    columns = ideal(plan)
    damage(columns)
    with pytest.raises(measure.MeasureError, match=message):
        bench.figures(columns, plan, "Y", VDD)


@pytest.mark.parametrize("vdd", [0.0, -5.0, 50.0, "5", math.nan])
def test_implausible_supply_raises(vdd):
    plan = bench.schedule("inv")
    with pytest.raises(measure.MeasureError, match="plausible"):
        bench.figures(ideal(plan), plan, "Y", vdd)


def test_unknown_gate_and_bad_arguments_fail(capsys):
    with pytest.raises(bench.SimulationError, match="unknown gate"):
        bench.schedule("xor2")
    assert bench.main([]) == 2
    assert bench.main(["xor2"]) == 2


def environment(folder, netlist, vdd="5.0"):
    header = folder / "header.spice"
    header.write_text(TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "SIGNOFF_DIR": str(folder / "run"),
                         "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": vdd}


def run(gate, env):
    done = subprocess.run([sys.executable, "-m", "liroot.bench.logic", gate], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def test_bench_refuses_a_netlist_of_another_cell(tmp_path):
    assert shutil.which("ngspice") and os.environ.get("PDK_ROOT")
    code, figures, error = run("nand2", environment(tmp_path, ROOT / "cells" / "logic_inv.spice"))
    assert code == 1 and figures == {} and "no subcircuit logic_nand2" in error


def test_bench_without_a_supply_fails(tmp_path):
    env = environment(tmp_path, ROOT / "cells" / "logic_inv.spice")
    env.pop("SIGNOFF_VDD")
    code, figures, error = run("inv", env)
    assert code == 1 and figures == {} and "SIGNOFF_VDD" in error


# hand check: the inverter's fall time against the load over the nfet's saturation current

IDSAT_DECK = """\
nfet_g5v0d10v5 0.42/0.5 at VGS 5 V, VDS 2.5 V
{header}
Xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Vd d 0 2.5
Vg g 0 5
.control
set num_threads=1
op
print -i(vd)
.endc
.end
"""
# an allowance for the drains' junctions and the gate-drain overlap of both devices
SELF_LOAD = 2e-15


def test_inverter_fall_against_a_hand_estimate(tmp_path):
    assert shutil.which("ngspice") and os.environ.get("PDK_ROOT")
    deck = tmp_path / "idsat.sp"
    deck.write_text(IDSAT_DECK.format(header=TT_HEADER.format(kit_root=os.environ["PDK_ROOT"])))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    idsat = float(next(line for line in done.stdout.splitlines() if "-i(vd) =" in line).split("=")[1])
    assert 150e-6 < idsat < 450e-6

    # The output falls from VDD to VDD/2 with the nfet near saturation the whole way.
    estimate = (bench.LOAD + SELF_LOAD) * VDD / 2 / idsat
    code, figures, error = run("inv", environment(tmp_path, ROOT / "cells" / "logic_inv.spice"))
    assert code == 0, error
    assert figures["truth_errors"] == 0
    assert 0.75 * estimate * 1e9 < figures["fall_ns"] < 1.5 * estimate * 1e9

import math
import os
import subprocess

import numpy as np
import pytest
from benchrun import TT_HEADER
from follower_fixture import harness, run_on_harness

from liroot import measure
from liroot.bench import follower_loop, stability
from liroot.cells import follower


def two_pole(dc_gain, first, second, points=400):
    frequency = np.logspace(0, 9, points)
    s = 1j * frequency
    return frequency, dc_gain / ((1 + s / first) * (1 + s / second))


def hand_margin(dc_gain, first, second):
    """Unity gain from |T| = 1 as a quadratic in f^2, and the phase of the two poles there."""
    a, b = first**2, second**2
    x = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 - 4 * (1 - dc_gain**2) / (a * b))) / (2 / (a * b))
    unity = math.sqrt(x)
    return unity, 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))


def second_pole_for(margin_deg, dc_gain=1e4, first=100.0):
    """The second pole that gives the phase margin, by bisection on the hand formula."""
    low, high = 1e4, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if hand_margin(dc_gain, first, middle)[1] < margin_deg:
            low = middle
        else:
            high = middle
    return middle


def responses(margins):
    result = {}
    for vin, margin_deg in margins.items():
        result[vin] = two_pole(1e4, 100.0, second_pole_for(margin_deg))
    return result


NODES = {0.1: 0.1001, 1.0: 0.99995, 2.5: 2.49998}


def test_two_pole_against_hand_formula():
    frequency, gain = two_pole(1e4, 100.0, 2e6)
    unity, margin = stability.margin(frequency, gain)
    hand_unity, hand_phase = hand_margin(1e4, 100.0, 2e6)
    assert unity == pytest.approx(hand_unity, rel=0.01)
    assert margin == pytest.approx(hand_phase, abs=0.2)
    # 100 Hz * 1e4 = 1 MHz less the second pole's share
    assert 0.7e6 < unity < 1.0e6
    assert 60 < margin < 70


@pytest.mark.parametrize("target", [59.5, 60.5])
def test_just_past_the_limit(target):
    result = stability.figures(responses({0.1: 75, 1.0: target, 2.5: 70}), NODES)
    assert result["phase_margin_deg"] == pytest.approx(target, abs=0.1)
    assert (result["phase_margin_deg"] >= 60) == (target > 60)


@pytest.mark.parametrize("margins, worst", [({0.1: 62, 1.0: 70, 2.5: 80}, 0.1), ({0.1: 80, 1.0: 70, 2.5: 62}, 2.5)])
def test_worst_margin_and_least_unity_in_both_orders(margins, worst):
    result = stability.figures(responses(margins), NODES)
    assert result["phase_margin_deg"] == pytest.approx(62, abs=0.1)
    label = f"{worst:g}".replace(".", "p")
    assert result["phase_margin_deg"] == result[f"phase_margin_{label}_deg"]
    # the lower margin has the nearer second pole, so the higher unity gain
    least = min(result[f"unity_gain_{f'{vin:g}'.replace('.', 'p')}_hz"] for vin in margins)
    assert result["unity_gain_hz"] == least


@pytest.mark.parametrize("nodes, worst", [({0.1: 0.1002, 1.0: 1.0, 2.5: 2.4999}, 0.2),
                                          ({0.1: 0.1001, 1.0: 1.0, 2.5: 2.4998}, 0.2)])
def test_tracking_error_is_the_worst_in_both_orders(nodes, worst):
    result = stability.figures(responses({0.1: 70, 1.0: 70, 2.5: 70}), nodes)
    assert result["tracking_error_mv"] == pytest.approx(worst, rel=1e-3)


def test_missing_point_fails():
    data = responses({0.1: 70, 1.0: 70, 2.5: 70})
    del data[1.0]
    with pytest.raises(measure.MeasureError, match="need a loop gain"):
        stability.figures(data, NODES)


@pytest.mark.parametrize("damage, message", [
    (lambda f, g: (f, np.where(np.arange(len(g)) == 5, np.nan, g)), "not finite"),
    (lambda f, g: (f[:-1], g), "equal sweeps"),
    (lambda f, g: (f[::-1], g[::-1]), "rise"),
    (lambda f, g: (f, g * 1e-5), "not above 1"),
    (lambda f, g: (f, -g), "not negative feedback"),
    (lambda f, g: (f[:100], g[:100]), "does not fall to 1"),
])
def test_garbled_response_fails(damage, message):
    frequency, gain = damage(*two_pole(1e4, 100.0, 2e6))
    with pytest.raises(measure.MeasureError, match=message):
        stability.margin(frequency, gain)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "loop.txt"
    table.write_text(" frequency real_part\n 1 2\n")
    with pytest.raises(measure.MeasureError):
        follower_loop.read_response(table, ["real_part", "imaginary_part"])
    with pytest.raises(measure.MeasureError, match="missing"):
        follower_loop.read_response(tmp_path / "absent.txt", ["real_part", "imaginary_part"])


def test_loop_is_broken_at_the_minus_gates_only():
    text = follower.netlist()
    broken = follower_loop.break_loop(text, follower_loop.SCHEMATIC)
    moved = [line for line in broken.splitlines() if " A_break " in f" {line} "]
    assert len(moved) == follower.PAIR_UNITS + 1
    assert all(line.startswith(("XM2_", "Vbreak")) for line in moved)
    assert "Vbreak A_break A dc 0 ac 1" in broken
    assert broken.index("Vbreak") < broken.index(".ends")


def test_loop_break_on_a_flat_netlist():
    text = (".subckt sqrt_extractor VIN IOUT IREF ISENSE VDD VSS\n"
            "X0 xfollower_D2 xfollower_A xfollower_TAIL VDD\n+ sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4\n"
            "X1 xfollower_IIN xfollower_G5 xfollower_A xfollower_A sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\n.ends\n")
    broken = follower_loop.break_loop(text, follower_loop.EXTRACTED)
    assert "X0 xfollower_D2 xfollower_A_break xfollower_TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4" in broken
    assert "X1 xfollower_IIN xfollower_G5 xfollower_A xfollower_A" in broken


@pytest.mark.parametrize("site, message", [
    (follower_loop.Site("nosuch", "A", "xdut"), "no subckt nosuch"),
    (follower_loop.Site("follower", "VIN_X", "xdut"), "no pfet"),
])
def test_loop_break_without_its_site_fails(site, message):
    with pytest.raises(measure.MeasureError, match=message):
        follower_loop.break_loop(follower.netlist(), site)


def test_loop_break_without_ends_fails():
    with pytest.raises(measure.MeasureError, match="no .ends"):
        follower_loop.break_loop(follower.netlist().replace(".ends", ""), follower_loop.SCHEMATIC)


def test_bad_site_variable_fails(monkeypatch):
    monkeypatch.setenv("LIROOT_FOLLOWER_SITE", "follower_harness,follower")
    with pytest.raises(follower_loop.SimulationError, match="top,scope,net,path"):
        follower_loop.bench_site("netlist.spice")


OPERATING_POINT = """\
operating point of the input pair and M5
.include "{header}"
.include "{netlist}"
Xdut VIN IOUT IREF ISENSE TOS0 TOS1 TOS2 TOS3 TOS4 TGAIN0 TGAIN1 TGAIN2 TGAIN3 VDD VSS follower_harness
Vdd VDD 0 5.0
Vss VSS 0 0
Vin VIN 0 1.0
Vout IOUT 0 3.0
Vsense ISENSE 0 1.5
Iref VDD IREF 10u
* one compensation unit on its own, for its capacitance
Vcap CAP 0 dc 0 ac 1
Xcap CAP 0 sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
.control
set num_threads=1
op
let gm1 = {gm1}
let gm5 = {gm5}
print gm1 gm5
ac lin 1 1Meg 1Meg
let cap = abs(i(vcap)) / (2 * pi * 1e6)
print cap
.endc
.end
"""


def test_unity_gain_against_the_operating_point(tmp_path):
    """gm1/(2 pi Cc), times the follower's gain gm5 R/(1 + gm5 R), against the bench at vin = 1 V.

    The run gave 5.80 MHz against 6.28 MHz by hand.
    """
    netlist = harness(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))
    model = "msky130_fd_pr__{}_g5v0d10v5"
    gm1 = " + ".join(f"@m.xdut.xfollower.xm1_{k}.{model.format('pfet')}[gm]" for k in range(follower.PAIR_UNITS))
    gm5 = " + ".join(f"@m.xdut.xfollower.xm5_{k}.{model.format('nfet')}[gm]" for k in range(follower.FOLLOWER_UNITS))
    deck = tmp_path / "op.sp"
    deck.write_text(OPERATING_POINT.format(header=header, netlist=netlist, gm1=gm1, gm5=gm5,
                                           cap_w=follower.COMPENSATION_UNIT[0], cap_l=follower.COMPENSATION_UNIT[1]))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("gm1", "gm5", "cap"):
            values[name.strip()] = float(value)
    assert set(values) == {"gm1", "gm5", "cap"}, done.stdout[-2000:]
    compensation = values["cap"] * follower.COMPENSATION_UNITS
    # the kit's unit is about 2 fF/um2
    assert 1.5e-15 * 100 < values["cap"] < 2.5e-15 * 100
    resistance = 50e3
    hand = values["gm1"] / (2 * math.pi * compensation) * values["gm5"] * resistance / (1 + values["gm5"] * resistance)

    code, figures, errors = run_on_harness(tmp_path / "bench", "liroot.bench.stability")
    assert code == 0, errors
    assert figures["unity_gain_1_hz"] == pytest.approx(hand, rel=0.15)
    assert figures["phase_margin_deg"] >= 60
    assert figures["tracking_error_mv"] < 1

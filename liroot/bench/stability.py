"""Command bench stability: loop gain of the follower loop at three inputs, broken at the minus input's gates."""

import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import follower_loop as loop
from liroot.bench.ngspice import run_bench

VINS = (0.1, 1.0, 2.5)

DECK = """\
Liroot follower loop gain
.include "{header}"
.include "{netlist}"
{options}

{fixture}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{points}
setplot new
compose vin values {vins}
compose a values {nodes}
wrdata {table} a
.endc
.end
"""

# Middlebrook voltage injection: the source sits between A and the gates, which draw no current, so
# the loop gain is the return over the injected voltage.
POINT = """\
alter vin dc = {vin}
op
set a{index} = $&{node}
{sweep}
let loop_gain = -{node}/{broken}
let real_part = real(loop_gain)
let imaginary_part = imag(loop_gain)
wrdata {table} real_part imaginary_part
"""


def write_deck(folder, header, netlist, top, site, name="stability", options=""):
    broken = folder / f"{name}_netlist.spice"
    broken.write_text(loop.break_loop(Path(netlist).read_text(), site))
    points = "".join(POINT.format(vin=vin, index=index, node=site.vector(), broken=site.vector(site.broken),
                                  sweep=loop.sweep_command(), table=f"{name}_{index}.txt")
                      for index, vin in enumerate(VINS))
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=broken.resolve(), options=options,
                                fixture=loop.fixture(top, VINS[0]), points=points,
                                vins=" ".join(f"{vin:g}" for vin in VINS),
                                nodes=" ".join(f"$a{index}" for index in range(len(VINS))),
                                table=f"{name}_points.txt"))
    return deck


def margin(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain sampled from low frequency up."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or len(frequency) < 10:
        raise measure.MeasureError(f"need equal sweeps of at least 10 points, not {frequency.shape} and {gain.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise measure.MeasureError("the loop gain holds a value that is not finite")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise measure.MeasureError("the frequencies must be positive and rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise measure.MeasureError(f"the loop gain's phase is {np.angle(gain[0], deg=True):.1f} degrees at "
                                   f"{frequency[0]:g} Hz: the loop is not negative feedback there")
    unity = loop.interpolate_log(frequency, magnitude, 1.0)
    if unity is None:
        raise measure.MeasureError(f"the loop gain does not fall to 1 by {frequency[-1]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = float(np.interp(np.log10(unity), np.log10(frequency), phase))
    return unity, 180 + at


def figures(responses, nodes):
    """Worst phase margin and least unity-gain frequency over the points, and the worst of A against vin.

    responses: {vin: (frequency, loop gain)}; nodes: {vin: voltage of A}.
    """
    if sorted(responses) != sorted(VINS) or sorted(nodes) != sorted(VINS):
        raise measure.MeasureError(f"need a loop gain and node A at vin {', '.join(f'{v:g}' for v in VINS)} V")
    result = {}
    margins = {vin: margin(*responses[vin]) for vin in VINS}
    result["phase_margin_deg"] = min(phase for _, phase in margins.values())
    result["unity_gain_hz"] = min(unity for unity, _ in margins.values())
    for vin, (unity, phase) in margins.items():
        label = f"{vin:g}".replace(".", "p")
        result[f"phase_margin_{label}_deg"] = phase
        result[f"unity_gain_{label}_hz"] = unity
    result["tracking_error_mv"] = max(abs(nodes[vin] - vin) for vin in VINS) * 1e3
    return result


def measure_loop(folder, header, netlist, top, site):
    def write(folder, name, options):
        return write_deck(folder, header, netlist, top, site, name, options)

    found = loop.run_checked(folder, "stability", write, VINS, site)
    responses = {vin: loop.read_response(table, ["real_part", "imaginary_part"]) for vin, (table, _) in found.items()}
    return figures(responses, {vin: node for vin, (_, node) in found.items()})


def main():
    return run_bench("stability", lambda folder, header, netlist: measure_loop(folder, header, netlist,
                                                                    *loop.bench_site(netlist)))


if __name__ == "__main__":
    sys.exit(main())

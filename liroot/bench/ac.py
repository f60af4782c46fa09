"""Command bench ac: bandwidth from VIN to IOUT and supply rejection at 1 kHz, vin = 1 V."""

import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import follower_loop as loop
from liroot.bench.ngspice import run_bench

VIN = 1.0
PSRR_HZ = 1e3

# The first sweep drives VIN and the second VDD; the block sinks iout through Vout, so both
# responses are Vout's current.
DECK = """\
Liroot follower bandwidth and supply rejection
.include "{header}"
.include "{netlist}"
{options}

{fixture}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
set a0 = $&{node}
{sweep}
let real_part = real(i(vout))
let imaginary_part = imag(i(vout))
wrdata {input_table} real_part imaginary_part
alter vin ac = 0
alter vdd ac = 1
{sweep}
let real_part = real(i(vout))
let imaginary_part = imag(i(vout))
wrdata {supply_table} real_part imaginary_part
setplot new
compose vin values {vin}
compose a values $a0
wrdata {table} a
.endc
.end
"""


def write_deck(folder, header, netlist, top, site, name="ac", options=""):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), options=options,
                                fixture=loop.fixture(top, VIN, vin_ac=1), node=site.vector(),
                                sweep=loop.sweep_command(), input_table=f"{name}_0.txt",
                                supply_table=f"{name}_supply.txt", vin=f"{VIN:g}", table=f"{name}_points.txt"))
    return deck


def _checked(frequency, response, what):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or len(frequency) < 10:
        raise measure.MeasureError(f"{what}: need equal sweeps of at least 10 points, not {frequency.shape} "
                                   f"and {response.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise measure.MeasureError(f"{what}: a value is not finite")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise measure.MeasureError(f"{what}: the frequencies must be positive and rise")
    return frequency, np.abs(response)


def bandwidth(frequency, response):
    """-3 dB frequency (Hz) against the response at the lowest frequency of the sweep."""
    frequency, magnitude = _checked(frequency, response, "bandwidth")
    if magnitude[0] <= 0:
        raise measure.MeasureError("the response is zero at the lowest frequency")
    corner = loop.interpolate_log(frequency, magnitude, magnitude[0] / np.sqrt(2))
    if corner is None:
        raise measure.MeasureError(f"the response does not fall by 3 dB by {frequency[-1]:g} Hz")
    return corner


def at_frequency(frequency, magnitude, point, what):
    index = int(np.argmin(np.abs(np.log10(frequency) - np.log10(point))))
    if abs(frequency[index] / point - 1) > 1e-3:
        raise measure.MeasureError(f"{what}: the sweep has no point at {point:g} Hz")
    return magnitude[index]


def rejection_db(frequency, from_input, from_supply, point=PSRR_HZ):
    """Output change for an input change over that for a supply change at point Hz, in dB."""
    frequency, signal = _checked(frequency, from_input, "input response")
    supply_frequency, supply = _checked(frequency, from_supply, "supply response")
    wanted = at_frequency(frequency, signal, point, "input response")
    unwanted = at_frequency(supply_frequency, supply, point, "supply response")
    if unwanted <= 0 or wanted <= 0:
        raise measure.MeasureError(f"a response is zero at {point:g} Hz")
    return float(20 * np.log10(wanted / unwanted))


def figures(input_response, supply_response, node):
    frequency, signal = input_response
    supply_frequency, supply = supply_response
    if len(supply_frequency) != len(frequency) or not np.allclose(supply_frequency, frequency, rtol=1e-9):
        raise measure.MeasureError("the two sweeps are not at the same frequencies")
    return {"bandwidth_hz": bandwidth(frequency, signal), "psrr_1k_db": rejection_db(frequency, signal, supply),
            "gain_ua_per_v": float(np.abs(signal[0])) * 1e6, "tracking_error_mv": abs(node - VIN) * 1e3}


def measure_ac(folder, header, netlist, top, site):
    def write(folder, name, options):
        return write_deck(folder, header, netlist, top, site, name, options)

    found = loop.run_checked(folder, "ac", write, (VIN,), site)
    table, node = found[VIN]
    names = ["real_part", "imaginary_part"]
    supply_table = table.with_name(table.name.replace("_0.txt", "_supply.txt"))
    return figures(loop.read_response(table, names), loop.read_response(supply_table, names), node)


def main():
    return run_bench("ac", lambda folder, header, netlist: measure_ac(folder, header, netlist,
                                                                    *loop.bench_site(netlist)))


if __name__ == "__main__":
    sys.exit(main())

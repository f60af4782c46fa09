"""Offset codes 6 to 10 of one mismatch sample from a power-up transient, against the trim bench's own operating points.

Writes characterisation/trim_transient.toml, or the file given with --out.
"""

import argparse
import math
import os
import re
import resource
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from liroot import kit, measure  # noqa: E402
from liroot.bench import follower_loop as loop  # noqa: E402
from liroot.bench import points  # noqa: E402
from liroot.bench.ngspice import SimulationError  # noqa: E402

HERE = Path(__file__).resolve().parent
VIN = 1.0
CODES = range(6, 11)
# The first code holds until the power-up has settled: iout still rises with a time constant of about
# 1.4 us after the ramp, and at 20 us it read 2.4 nA low on the extracted netlist in samples 24 and 25.
FIRST_STEP = points.SETTLE
HOLD = 10e-6
# iout and node A are averaged over the last AVERAGE of every code
AVERAGE = 2e-6
TOLERANCE = 2e-9
# signoff's own ngspice start-up file for sky130
START_UP = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
VALUE = re.compile(r"^(\w+) = (\S+)$")


@dataclass(frozen=True)
class Reading:
    iout: float
    node_a: float


@dataclass(frozen=True)
class Comparison:
    differences: dict
    worst: float
    worst_code: int
    tolerance: float

    @property
    def agrees(self):
        return self.worst <= self.tolerance


def header(seed, kit_root):
    return (kit.header("tt", "typical", kit_root).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
            + f".option seed={seed}\n.temp 27\n.param vdd=5.0\n.param iref=10e-6\n")


def schedule():
    """(time, Point) of every code: the first from t = 0, each later one HOLD after the one before."""
    times = [0.0] + [FIRST_STEP + number * HOLD for number in range(len(CODES) - 1)]
    return [(time, points.Point(VIN, tos=code)) for time, code in zip(times, CODES)]


def windows():
    """{code: (from, to)}, the last AVERAGE before each code gives way to the next or the run ends."""
    ends = [time for time, _ in schedule()[1:]] + [stop_time()]
    return {code: (end - AVERAGE, end) for code, end in zip(CODES, ends)}


def stop_time():
    return FIRST_STEP + (len(CODES) - 1) * HOLD


def transient_body(site, table):
    first = schedule()[0][1]
    lines = [points.setting(first), f"tran 20n {stop_time():g} uic"]
    for code, (start, end) in windows().items():
        lines += [f"meas tran iout_{code} avg i(vout) from={start:g} to={end:g}",
                  f"meas tran a_{code} avg {site.vector()} from={start:g} to={end:g}"]
    # a run cut short still lets meas average over what it reached, so the end time goes to the file too
    lines.append("let stop = time[length(time) - 1]")
    lines += [f"print {name} >> {table}" for name in measure_names()]
    return "\n".join(lines)


def measure_names():
    return [name for code in CODES for name in (f"iout_{code}", f"a_{code}")] + ["stop"]


def read_measures(text):
    """{code: Reading} from the measures file, or MeasureError for a line missing, out of place or not numeric.

    A meas result keeps seven digits whatever numdgt says, which is 1 pA at 10 uA."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    names = measure_names()
    if len(lines) != len(names):
        raise measure.MeasureError(f"the measures file holds {len(lines)} lines, not {len(names)}")
    values = {}
    for name, line in zip(names, lines):
        match = VALUE.match(line)
        if not match or match.group(1) != name:
            raise measure.MeasureError(f"{line!r} stands where {name} belongs")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"{name} is not numeric: {match.group(2)}") from None
        if not math.isfinite(values[name]):
            raise measure.MeasureError(f"{name} is {match.group(2)}")
    if values["stop"] < stop_time() * (1 - 1e-9):
        raise measure.MeasureError(f"the transient ends at {values['stop']:g} s, before {stop_time():g} s")
    return {code: Reading(-values[f"iout_{code}"], values[f"a_{code}"]) for code in CODES}


def transient(folder, header_path, netlist, top, site):
    solver = points.Solver(folder, header_path, netlist, "trim_transient", top, site)
    table = solver.run("power_up", transient_body(solver.site, solver.table("power_up")), schedule=schedule())
    if not table.is_file():
        raise measure.MeasureError(f"{table} is missing: ngspice wrote no measures")
    return read_measures(table.read_text())


def operating_points(folder, header_path, netlist, top, site):
    solutions = points.solve(folder, header_path, netlist, "trim", [points.Point(VIN, tos=code) for code in CODES],
                             top, site)
    return {code: Reading(solution.iout, solution.node_a) for code, solution in zip(CODES, solutions)}


def compare(transient, ops, tolerance=TOLERANCE):
    """Differences transient - op of iout at every code, and the largest in size; transient and ops map
    each code to iout in A and must hold the same codes."""
    if set(transient) != set(ops):
        missing = sorted(set(transient) ^ set(ops))
        raise measure.MeasureError(f"codes {missing} are not in both the transient and the operating points")
    if not transient:
        raise measure.MeasureError("there are no codes to compare")
    differences = {}
    for code in sorted(transient):
        if not (math.isfinite(transient[code]) and math.isfinite(ops[code])):
            raise measure.MeasureError(f"iout at code {code} is not finite")
        differences[code] = transient[code] - ops[code]
    worst_code = max(differences, key=lambda code: abs(differences[code]))
    return Comparison(differences, abs(differences[worst_code]), worst_code, tolerance)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sample(folder, netlist, seed, kit_root=None):
    """Both simulations of the sample in folder: (transient, ops, comparison, cpu seconds of each, site)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(seed, kit_root or kit.expanded_root()))
    (folder / ".spiceinit").write_text(START_UP)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    top, site = loop.bench_site(netlist)

    # both runs go one after the other, so the children's CPU time splits between them
    before = children_cpu()
    waves = transient(folder, header_path, netlist, top, site)
    middle = children_cpu()
    ops = operating_points(folder, header_path, netlist, top, site)
    after = children_cpu()

    comparison = compare({code: reading.iout for code, reading in waves.items()},
                         {code: reading.iout for code, reading in ops.items()})
    return waves, ops, comparison, (middle - before, after - middle), site


def report(command, seed, kind, waves, ops, comparison, cpu):
    lines = [f"# generated by {command}; do not edit",
             f"# iout at vin = {VIN:g} V and gain code {loop.TGAIN_CODE}, tt at 27 C, in uA; the transient's average "
             f"over the last {AVERAGE * 1e6:g} us of each code",
             "", f"seed = {seed}", f'netlist = "{kind}"', f"tolerance_na = {comparison.tolerance * 1e9:g}",
             f"worst_difference_na = {comparison.worst * 1e9:.3f}", f"worst_code = {comparison.worst_code}",
             f"agrees = {str(comparison.agrees).lower()}", f"transient_cpu_s = {cpu[0]:.1f}",
             f"op_cpu_s = {cpu[1]:.1f}", ""]
    for code in CODES:
        lines += [f"[code.{code}]", f"transient_iout_ua = {waves[code].iout * 1e6:.5f}",
                  f"op_iout_ua = {ops[code].iout * 1e6:.5f}",
                  f"difference_na = {comparison.differences[code] * 1e9:.3f}",
                  f"transient_node_a_v = {waves[code].node_a:.5f}", f"op_node_a_v = {ops[code].node_a:.5f}", ""]
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", type=Path, default=HERE / "trim_transient.toml")
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        parser.error(f"{arguments.netlist} is missing")
    if arguments.seed < 1:
        parser.error("the seed must be 1 or more")

    command = f"python3 characterisation/trim_transient.py --netlist {shown(arguments.netlist)} --seed {arguments.seed}"
    if arguments.out.resolve() != (HERE / "trim_transient.toml").resolve():
        command += f" --out {shown(arguments.out)}"
    # the run folder stays behind for its logs when a run fails
    folder = Path(tempfile.mkdtemp(prefix="trim_transient_"))
    try:
        waves, ops, comparison, cpu, site = run_sample(folder, arguments.netlist.resolve(), arguments.seed)
    except (OSError, SimulationError, measure.MeasureError) as error:
        print(f"trim_transient: {error}; the run is kept in {folder}", file=sys.stderr)
        return 1
    shutil.rmtree(folder)

    kind = "extracted" if site == loop.EXTRACTED else "schematic"
    text = report(command, arguments.seed, kind, waves, ops, comparison, cpu)
    arguments.out.write_text(text)
    print(text)
    if not comparison.agrees:
        print(f"trim_transient: code {comparison.worst_code} differs by {comparison.worst * 1e9:.3f} nA, "
              f"more than {comparison.tolerance * 1e9:g} nA", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

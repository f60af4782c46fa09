"""What every command bench shares: signoff's environment and one batch ngspice run."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from liroot import measure


class SimulationError(RuntimeError):
    pass


# what this bench process has spent: ngspice runs, operating points solved (counted by the points solver)
# and ngspice's CPU seconds; run_bench prints it to the log, and the budget of doc/benches.rst is read there
LEDGER = {"runs": 0, "points": 0, "ngspice_s": 0.0}


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def count_points(number):
    LEDGER["points"] += number


def ledger_line(name):
    """One line for the bench's log: ngspice runs, points where counted, and CPU seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    points = f", {LEDGER['points']} operating points" if LEDGER["points"] else ""
    return (f"{name}: {LEDGER['runs']} ngspice runs{points}, {LEDGER['ngspice_s']:.1f} s CPU in ngspice, "
            f"{own.ru_utime + own.ru_stime:.1f} s in Python")


def signoff_paths():
    """Run folder, header and netlist that signoff hands a command bench."""
    try:
        folder, header, netlist = (Path(os.environ[name])
                                   for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return folder, header, netlist


def simulate(deck, table_name):
    """Run ngspice on deck in its folder and return the path of the table it must write."""
    folder = deck.parent
    table = folder / table_name
    log = deck.with_suffix(".log")

    # a table left by an earlier run must never stand in for this one
    table.unlink(missing_ok=True)

    before = _children_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    LEDGER["runs"] += 1
    LEDGER["ngspice_s"] += _children_cpu() - before
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    if errors := measure.simulator_errors(done.stdout):
        raise SimulationError(f"ngspice reported: {errors[0]}; see {log}")
    return table


def run_bench(name, measure_figures):
    """Exit code of a command bench: measure_figures(folder, header, netlist) gives {figure: value}, printed."""
    try:
        result = measure_figures(*signoff_paths())
    except (OSError, SimulationError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        print(ledger_line(name), file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.4f}")
    # after the figures, so that the log ends with what the run cost
    sys.stdout.flush()
    print(ledger_line(name), file=sys.stderr)
    return 0

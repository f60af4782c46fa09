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


class Interactive:
    """One ngspice process on a deck, kept open so that Python can choose each batch of commands from the
    tables of the last: ngspice reads the deck and the models once, and every batch reuses them."""

    def __init__(self, deck):
        self.deck, self.folder, self.log = deck, deck.parent, deck.with_suffix(".log")
        self.output, self.batches = [], 0
        self.before = _children_cpu()
        LEDGER["runs"] += 1
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace")

    def run(self, lines, table_name):
        """Path of the table that lines must write, once ngspice has run them all."""
        table = self.folder / table_name
        table.unlink(missing_ok=True)
        self.batches += 1
        marker = f"end of batch {self.batches}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SimulationError(f"ngspice ended before batch {self.batches}; see {self.log}") from None
        output = []
        # the prompt echoes each command, so the marker counts only as a line of its own
        while (line := self.process.stdout.readline()) and line.strip() != marker:
            output.append(line)
        self.output += output
        if not line:
            self.close()
            raise SimulationError(f"ngspice ended in batch {self.batches}; see {self.log}")
        if errors := measure.simulator_errors("".join(output)):
            self.close()
            raise SimulationError(f"ngspice reported: {errors[0]}; see {self.log}")
        return table

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.output += self.process.stdout.readlines()
        self.process.wait()
        LEDGER["ngspice_s"] += _children_cpu() - self.before
        self.log.write_text("".join(self.output))
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        if self.process.returncode is None:
            self.close()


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

"""Command bench cal: the extractor after its two-point calibration, with the codes it chose."""

import sys

from liroot import calibrate
from liroot.bench.ngspice import run_bench


def measure_figures(folder, header, netlist):
    result = calibrate.calibrate(folder, header, netlist)
    for note in result.notes:
        print(f"cal: {note}", file=sys.stderr)
    return result.figures


def main():
    return run_bench("cal", measure_figures)


if __name__ == "__main__":
    sys.exit(main())

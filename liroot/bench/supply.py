"""Command bench supply: the largest current from VDD and IREF together over the input range."""

import sys

import numpy as np

from liroot.bench import extractor
from liroot.bench.ngspice import run_bench


def figures(columns):
    vin, _, idd = extractor.checked_sweep(columns)
    worst = int(np.argmax(idd))
    return {"idd_ua": float(idd[worst]) * 1e6, "idd_vin_v": float(vin[worst])}


def measure_sweep(folder, header, netlist):
    return figures(extractor.input_sweep(folder, header, netlist, "supply"))


def main():
    return run_bench("supply", measure_sweep)


if __name__ == "__main__":
    sys.exit(main())

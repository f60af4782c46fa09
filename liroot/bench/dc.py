"""Command bench dc: iout over the input range, against K*sqrt(vin) untrimmed and after an ideal two-point trim."""

import sys

import numpy as np

from liroot import measure, sizing
from liroot.bench import extractor
from liroot.bench.ngspice import run_bench


def figures(columns):
    vin, iout, _ = extractor.checked_sweep(columns)
    ideal = sizing.K * np.sqrt(vin)
    return {
        "untrimmed_error_pct": float(np.max(np.abs(iout - ideal)) / sizing.FULL_SCALE * 100),
        # what a two-point trim of gain and offset at 0.1 V and 2.5 V would leave
        "ideal_trim_error_pct": measure.chord_error_pct(np.sqrt(vin), iout, sizing.FULL_SCALE),
        "iout_fs_ua": float(iout[-1]) * 1e6,
        "iout_min_ua": float(iout[0]) * 1e6,
    }


def measure_sweep(folder, header, netlist):
    return figures(extractor.input_sweep(folder, header, netlist, "dc"))


def main():
    return run_bench("dc", measure_sweep)


if __name__ == "__main__":
    sys.exit(main())

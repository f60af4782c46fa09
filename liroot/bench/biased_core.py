"""Command bench biased_core: the sqcore sweep with the bias block driving sqrt_core's cascode gates."""

import re
import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import sqcore
from liroot.bench.ngspice import run_bench, simulate

ROOT = Path(__file__).resolve().parents[2]
CORE = ROOT / "cells" / "sqrt_core.spice"
QUADRATIC = ROOT / "cells" / "quadratic_cell.spice"
CASCODE_BODY = "xcmnp"
INSTANCE = re.compile(r"^(x\w+)\s.*\bsky130_fd_pr__(nfet|pfet)_g5v0d10v5\b", re.IGNORECASE)

DECK = """\
Liroot sqrt_core bench with the bias block
.include "{header}"
.include "{quadratic}"
.include "{core}"
.include "{netlist}"

Xdut IIN IQ IOUT VCM VCN VCP VDDCORE VSS ISENSE sqrt_core
Xbias IREF VBP VCM VCN VCP I5 VDDBIAS VSS bias

* separate supplies, so that the core's and the block's currents can be told apart
Vdd VDDCORE 0 {{vdd}}
Vddbias VDDBIAS 0 {{vdd}}
Vss VSS 0 0
Vref VDDBIAS REFSUPPLY 0
Iref REFSUPPLY IREF {{iref}}
Vi5 I5 VSS 3.0
Vout IOUT VSS 3.0
Vsense ISENSE VSS {vsense}
Iin IIN VSS {start}

* quarter-scale current from the core's supply, as on the sqcore bench, since the gain DAC makes it
Iq VDDCORE IQ {quarter}

.dc Iin {start} {stop} {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all {saves}
run
let iout = -i(vout)
let idd = -i(vdd)
let i5 = i(vi5)
let ibias = -i(vddbias)
let iref = i(vref)
let vcm = v(vcm)
let vcp = v(vcp)
let vcn = v(vcn)
wrdata {table} iout idd i5 ibias iref vcm vcp vcn {saves}
.endc
.end
"""

COLUMNS = ["i-sweep", "iout", "idd", "i5", "ibias", "iref", "vcm", "vcp", "vcn"]


class NetlistError(ValueError):
    pass


def core_devices(path=CORE):
    """(instance, kind) of every kit device placed directly in sqrt_core."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: the core's netlist is missing") from None
    devices = []
    for line in text.splitlines():
        if match := INSTANCE.match(line.strip()):
            devices.append((match.group(1).lower(), match.group(2).lower()))
    if not devices:
        raise NetlistError(f"{path}: no kit devices in the core's netlist")
    if not any(name.startswith(CASCODE_BODY + "_") for name, _ in devices):
        raise NetlistError(f"{path}: no cascode {CASCODE_BODY.upper()} on the I4 source's reference")
    return devices


def body_probes(devices):
    """Substrate current of each finger of MNP's cascode, whose drain sits one pfet diode below VDD."""
    return [f"@m.xdut.{name}.msky130_fd_pr__{kind}_g5v0d10v5[isub]" for name, kind in devices
            if name.startswith(CASCODE_BODY + "_")]


def probes(devices):
    """Vectors of each device's drain-source and saturation voltages, in device order."""
    result = []
    for name, kind in devices:
        inner = f"@m.xdut.{name}.msky130_fd_pr__{kind}_g5v0d10v5"
        result += [f"{inner}[vds]", f"{inner}[vdsat]"]
    return result


def write_deck(folder, header, netlist, devices, name="biased_core"):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), quadratic=QUADRATIC, core=CORE,
                                netlist=Path(netlist).resolve(), start=sqcore.START, stop=sqcore.STOP,
                                step=sqcore.STEP, vsense=sqcore.VSENSE, quarter=sqcore.QUARTER,
                                saves=" ".join(probes(devices) + body_probes(devices)), table=f"{name}_sweep.txt"))
    return deck


def saturation_margin(columns, devices):
    """Least |vds| - |vdsat| over the sweep of any device, in V, and the device."""
    worst = None
    for (name, _), vds, vdsat in zip(devices, probes(devices)[0::2], probes(devices)[1::2]):
        if vds.lower() not in columns or vdsat.lower() not in columns:
            raise measure.MeasureError(f"no operating point of {name} in the table")
        margin = float(np.min(np.abs(columns[vds.lower()]) - np.abs(columns[vdsat.lower()])))
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    return worst


def figures(columns, devices):
    names = list(columns)
    if names[:len(COLUMNS)] != COLUMNS:
        raise measure.MeasureError(f"columns {' '.join(names[:len(COLUMNS)])}, not {' '.join(COLUMNS)}")
    core = sqcore.figures({"i-sweep": columns["i-sweep"], "iout": columns["iout"], "idd": columns["idd"]})
    margin, device = saturation_margin(columns, devices)
    body = body_probes(devices)
    if not body or any(probe.lower() not in columns for probe in body):
        raise measure.MeasureError(f"no substrate current of {CASCODE_BODY.upper()} in the table")
    i5, ibias = columns["i5"], columns["ibias"]
    return {
        "transfer_error_pct": core["transfer_error_pct"],
        "core_supply_ua": float(np.max(columns["idd"])) * 1e6,
        "i5_ua": float(np.mean(i5)) * 1e6,
        "own_ua": float(np.max(ibias - columns["iref"] - i5)) * 1e6,
        "vcm": float(np.mean(columns["vcm"])),
        "vcp": float(np.mean(columns["vcp"])),
        "vcn": float(np.mean(columns["vcn"])),
        "saturation_margin_v": margin,
        "mnp_body_na": float(sum(columns[probe.lower()][0] for probe in body)) * 1e9,
    }, device


def measure_sweep(folder, header, netlist):
    try:
        devices = core_devices()
    except NetlistError as error:
        raise measure.MeasureError(str(error)) from None
    table = simulate(write_deck(folder, header, netlist, devices), "biased_core_sweep.txt")
    result, device = figures(measure.read_table(table, min_rows=sqcore.POINTS), devices)
    print(f"least saturation margin on {device}", file=sys.stderr)
    return result


def main():
    return run_bench("biased_core", measure_sweep)


if __name__ == "__main__":
    sys.exit(main())

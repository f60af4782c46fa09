"""Gain DAC: the quarter-scale current IQ = 20 units + TGAIN units, pfet units sourcing through one cascode.

The offset DAC's reference sinks IG = IREF / 3 from a diode of DIODE_UNITS units, so a unit carries
IREF / 57 = 0.1754 uA and IQ runs from 3.51 uA at code 0 to 6.14 uA at code 15 (I4 = 4 IQ).
"""

from liroot.layout.magic import subckt

NAME = "gain_dac"
CODE_BITS = 4
CODES = 2 ** CODE_BITS
TGAIN = [f"TGAIN{bit}" for bit in range(CODE_BITS)]
PORTS = TGAIN + ["IG", "IQ", "VCP", "VDD", "VSS"]
GENERATOR = "liroot/cells/gain_dac.py"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

UNIT = (0.5, 10)
DIODE_UNITS = 19
FIXED_UNITS = 20
SWITCH = (1, 0.5)
CASCODE = (3, 4)
CASCODE_FINGERS = 4
FEED = 10e-6 / 3      # IG at IREF = 10 uA, from the offset DAC's reference


def unit_current(feed=FEED):
    return feed / DIODE_UNITS


def quarter(code, feed=FEED):
    """Nominal quarter-scale current at a gain code, in A."""
    if not 0 <= code < CODES:
        raise ValueError(f"gain code {code} is outside 0 to {CODES - 1}")
    return (FIXED_UNITS + code) * unit_current(feed)


def netlist():
    w, l = UNIT
    size = f"w={w:g} l={l:g}"
    lines = ["* diode, fed by the offset DAC's reference"]
    lines += [f"XGD_{k} IG IG VDD VDD {PFET} {size}" for k in range(DIODE_UNITS)]
    lines.append("* fixed part")
    lines += [f"XGF_{k} SG IG VDD VDD {PFET} {size}" for k in range(FIXED_UNITS)]
    for bit in range(CODE_BITS):
        lines.append(f"* bit {bit}: {2 ** bit} units, a pfet switch on while TGAIN{bit} is high")
        lines += [f"XGB{bit}_{k} B{bit} IG VDD VDD {PFET} {size}" for k in range(2 ** bit)]
        lines.append(f"XSW{bit} SG NTG{bit} B{bit} VDD {PFET} w={SWITCH[0]:g} l={SWITCH[1]:g}")
        lines.append(f"XINV{bit} TGAIN{bit} NTG{bit} VDD VSS logic_inv")
    lines.append("* cascode")
    lines += [f"XGC_{k} IQ VCP SG VDD {PFET} w={CASCODE[0]:g} l={CASCODE[1]:g}" for k in range(CASCODE_FINGERS)]
    return subckt(NAME, PORTS, lines, GENERATOR)

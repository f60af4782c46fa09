"""Square-law sizing of the translinear quadratic cell (M14 to M17) from the characterised nfet_g5v0d10v5."""

import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISATION = ROOT / "characterisation" / "nfet_g5v0d10v5_tt.toml"
NETLIST = ROOT / "cells" / "quadratic_cell.spice"
COMMAND = "python3 -m liroot.sizing"

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
REFERENCE_GEOMETRY = (3.0, 2.0)

# transfer
I4 = 20e-6
R = 50e3
K = math.sqrt(I4 / (4 * R))
VIN_MIN = 0.1
VIN_MAX = 2.5
I_IN_MIN = VIN_MIN / R
I_IN_MAX = VIN_MAX / R
FULL_SCALE = K * math.sqrt(VIN_MAX)

# limits
# The loop's residue grows quickly as M14 nears moderate inversion at 2 uA, so we ask for about
# seven thermal voltages of overdrive there.
OVERDRIVE_MIN = 0.175
VDD_MIN = 4.5
# a cascoded PMOS source needs about 0.5 V below VDD
SOURCE_HEADROOM = 0.5
V_IOUT = 3.0

# kit grid
GRID = 0.005
W_MIN = 0.42
L_MIN = 0.5
LENGTH = 2.0
WIDTH_STEP = 0.1


class CharacterisationError(ValueError):
    pass


class SizingError(ValueError):
    pass


def load_characterisation(path=CHARACTERISATION):
    """KP (A/V2) and Vth (V) per characterised (W, L) in um."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(
            f"{path}: characterisation missing, run python3 characterisation/nfet_g5v0d10v5.py") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path}: not a readable TOML file ({error})") from None

    if data.get("device") != DEVICE:
        raise CharacterisationError(f"{path}: device is {data.get('device')!r}, expected {DEVICE!r}")
    rows = data.get("geometry")
    if not isinstance(rows, list) or not rows:
        raise CharacterisationError(f"{path}: no [[geometry]] tables")

    table = {}
    for index, row in enumerate(rows):
        try:
            w, l, kp, vth = (float(row[key]) for key in ("w", "l", "kp", "vth"))
        except (KeyError, TypeError, ValueError):
            raise CharacterisationError(f"{path}: geometry {index} lacks a number for w, l, kp or vth") from None
        if not all(math.isfinite(value) for value in (w, l, kp, vth)):
            raise CharacterisationError(f"{path}: geometry {index} holds a value that is not finite")
        if w <= 0 or l <= 0 or not 0 < kp < 1e-3 or not 0 < vth < 3:
            raise CharacterisationError(f"{path}: geometry {index} is out of range (w {w}, l {l}, kp {kp}, vth {vth})")
        table[(w, l)] = (kp, vth)
    return table


def device_model(path=CHARACTERISATION, geometry=REFERENCE_GEOMETRY):
    """KP and Vth of the reference geometry, which the sizing applies to every W at L = 2 um."""
    table = load_characterisation(path)
    if geometry not in table:
        raise CharacterisationError(f"{path}: no fit for W/L {geometry[0]:g}/{geometry[1]:g}")
    return table[geometry]


def ideal_i16(i_in, i4=I4):
    return (math.sqrt(i_in) + math.sqrt(i4)) ** 2 / 4


def ideal_core_output(i_in, i4=I4):
    return math.sqrt(i_in * i4) / 2


def overdrive(i_d, w, l, kp=None):
    if kp is None:
        kp, _ = device_model()
    return math.sqrt(2 * i_d * l / (kp * w))


def vgs(i_d, w, l, kp=None, vth=None):
    if kp is None or vth is None:
        kp, vth = device_model()
    return vth + overdrive(i_d, w, l, kp)


def stack_voltage(w, l, kp, vth, i_in=I_IN_MAX, i4=I4):
    """Voltage of the I4 node, VGS14(i_in) + VGS15(I4)."""
    return vgs(i_in, w, l, kp, vth) + vgs(i4, w, l, kp, vth)


def margins(w, l, kp, vth):
    """Margins in volts, each positive when its limit is met."""
    # M14 carries the least current of the four, i_in itself
    low = overdrive(I_IN_MIN, w, l, kp)
    stack = stack_voltage(w, l, kp, vth)
    return {
        "overdrive_2u": low,
        "overdrive_50u": overdrive(I_IN_MAX, w, l, kp),
        "stack_50u": stack,
        "inversion": low - OVERDRIVE_MIN,
        # M16 saturated with its drain held at V_IOUT
        "saturation": V_IOUT - (stack - vth),
        "source": VDD_MIN - SOURCE_HEADROOM - stack,
    }


def width_limits(l, kp, vth):
    """Narrowest W for headroom at 50 uA and widest W for strong inversion at 2 uA."""
    # every overdrive is sqrt(2 I L / (KP W)), so each limit is a bound on KP W / L
    root_sum = math.sqrt(I_IN_MAX) + math.sqrt(I4)
    spans = {"saturation": V_IOUT - vth, "source": VDD_MIN - SOURCE_HEADROOM - 2 * vth}
    narrowest = {}
    for name, span in spans.items():
        if span <= 0:
            raise SizingError(f"no W keeps the {name} limit with Vth {vth:.3f} V")
        narrowest[name] = 2 * l * (root_sum / span) ** 2 / kp
    widest = 2 * l * I_IN_MIN / (kp * OVERDRIVE_MIN**2)
    binding = max(narrowest, key=narrowest.get)
    return narrowest[binding], widest, binding


def on_grid(value):
    return round(value / GRID) * GRID


def check_size(w, l, kp, vth):
    """Margins of a size, or SizingError naming the first limit it breaks."""
    if w < W_MIN or l < L_MIN:
        raise SizingError(f"W/L {w:g}/{l:g} is below the kit minimum {W_MIN:g}/{L_MIN:g}")
    for value in (w, l):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise SizingError(f"{value:g} um is off the {GRID:g} um grid")
    result = margins(w, l, kp, vth)
    for name in ("inversion", "saturation", "source"):
        if result[name] < 0:
            raise SizingError(f"W/L {w:g}/{l:g} breaks the {name} limit by {-result[name] * 1e3:.1f} mV")
    return result


def quadratic_cell_size(kp=None, vth=None, length=LENGTH):
    """W and L in um of the four equal devices."""
    if kp is None or vth is None:
        kp, vth = device_model()
    if length < L_MIN:
        raise SizingError(f"L {length:g} um is below the kit minimum {L_MIN:g} um")
    narrowest, widest, _ = width_limits(length, kp, vth)
    if narrowest > widest:
        raise SizingError(f"at L {length:g} um headroom needs W >= {narrowest:.3f} um "
                          f"but strong inversion needs W <= {widest:.3f} um")

    # widest on a 0.1 um step, for matching
    w = max(math.floor(widest / WIDTH_STEP + 1e-9) * WIDTH_STEP, W_MIN)
    if w < narrowest:
        raise SizingError(f"W {w:.3f} um on its step is below the headroom limit {narrowest:.3f} um")
    w, l = round(w, 3), round(length, 3)
    check_size(w, l, kp, vth)
    return w, l


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def quadratic_cell_netlist(w=None, l=None):
    if w is None or l is None:
        w, l = quadratic_cell_size()
    size = f"w={number(w)} l={number(l)}"
    return "\n".join([
        f"* generated by {COMMAND}; do not edit",
        ".subckt quadratic_cell IIN I4 IOUT VSS DNW",
        f"XM14 IIN IIN VSS VSS {DEVICE} {size}",
        f"XM15 I4 I4 IIN IIN {DEVICE} {size}",
        f"XM16 IOUT I4 TAIL TAIL {DEVICE} {size}",
        f"XM17 TAIL TAIL VSS VSS {DEVICE} {size}",
        ".ends",
    ]) + "\n"


# Current path around the quadratic cell. Sizes come from schematic runs over the corners and 40
# mismatch samples: the I4 copies carry 2.5 uA a unit at about 0.5 V of overdrive, since their
# mismatch adds straight to i_in, and every cascode is at least 4 um long, because the kit's 5 V
# pfet at L = 2 draws about 19 % of its current as body current at ff with 3 V across it.
SIGNAL_UNIT = (4, 4)
SIGNAL_CASCODE = (8, 4)
SINK_UNIT = (3, 16)
SINK_CASCODE = (4, 4)
SOURCE_UNIT = (5, 10)
SOURCE_CASCODE = (6, 4)
SIGNAL_UNITS = {"M6": 12, "M7": 12, "M13": 3}
SINK_UNITS = {"MNQ": 2, "MNS": 8, "MNP": 2}
SOURCE_UNITS = {"MPQ": 2, "MPS": 8, "MP5": 2}
CORE_PORTS = ["IIN", "IQ", "IOUT", "VCM", "VCN", "VCP", "VDD", "VSS", "ISENSE"]

# The bias block hands the follower's OTA one gate voltage, VBP, of a pfet diode of this unit at
# this current; the OTA's current sources are whole numbers of the same unit.
OTA_BIAS_UNIT = (2, 8)
OTA_BIAS_CURRENT = 2.5e-6

# A pfet cascode with more than 3 V across it draws body current at ff and 5.5 V (19 % at L = 2 um,
# characterisation/pfet_cascode_body.sp), so it must be at least 4 um long.
VDD_MAX = 5.5
BODY_CURRENT_VOLTS = 3.0
BODY_CURRENT_LENGTH = 4.0

# the mirrors as the layout draws them: kind, unit, units, reference, cascoded, cascode size, nets
CORE_MIRRORS = {
    "signal": ("pfet_g5v0d10v5", SIGNAL_UNIT, SIGNAL_UNITS, "M6", ["M7", "M13"], SIGNAL_CASCODE,
               {"IN": "IIN", "M7": "X", "M13": "IOUT", "VB": "VCM", "RAIL": "VDD", "MSENSE": "ISENSE"}),
    "sink": ("nfet_g5v0d10v5", SINK_UNIT, SINK_UNITS, "MNQ", True, SINK_CASCODE,
             {"IN": "IQ", "MNS": "X", "MNP": "PQ", "VB": "VCN", "RAIL": "VSS"}),
    "source": ("pfet_g5v0d10v5", SOURCE_UNIT, SOURCE_UNITS, "MPQ", True, SOURCE_CASCODE,
               {"IN": "PQ", "MPS": "Y", "MP5": "IOUT", "VB": "VCP", "RAIL": "VDD"}),
}


# the arrays as the layout draws them: rows of units, and the fingers of each output's one cascode
CORE_ROWS = {"signal": 3, "sink": 6, "source": 3}
# one M6 unit outside the centroid copies i_in/12 to ISENSE for the modulator's zero-input rule
CORE_EXTRAS = {"signal": ["MSENSE"], "sink": [], "source": []}
CASCODE_FINGERS = {"signal": {"M7": 8, "M13": 2}, "sink": {"MNQ": 2, "MNS": 8, "MNP": 2},
                   "source": {"MPQ": 2, "MPS": 8, "MP5": 2}}


def check_cascode(kind, length, across):
    """SizingError if a pfet cascode with more than 3 V across it is shorter than 4 um."""
    if kind.startswith("pfet") and across > BODY_CURRENT_VOLTS and length < BODY_CURRENT_LENGTH - 1e-9:
        raise SizingError(f"{kind} cascode L {length:g} um has {across:.2f} V across it, so it must be at least "
                          f"{BODY_CURRENT_LENGTH:g} um long to keep body current out")


def lowest_drain_voltages(kp=None, vth=None):
    """Lowest voltage of each net that a cascoded output of the core drives, at i_in = 2 uA."""
    if kp is None or vth is None:
        kp, vth = device_model()
    w, l = quadratic_cell_size(kp, vth)
    return {"X": vgs(I_IN_MIN, w, l, kp, vth), "Y": stack_voltage(w, l, kp, vth, i_in=I_IN_MIN), "IOUT": V_IOUT}


def core_cascodes(mirrors=None, kp=None, vth=None):
    """Each pfet cascoded output of the core as (mirror, net, volts across, cascode L), checked.

    The cascode's source is taken at VDD_MAX, which overstates the voltage across it by the unit's own
    drop, and a cascode over a diode-connected reference is left out, since it has about one VGS across it.
    """
    mirrors = CORE_MIRRORS if mirrors is None else mirrors
    lowest = lowest_drain_voltages(kp, vth)
    found = []
    for name, (kind, _, units, reference, cascode, cascode_size, nets) in mirrors.items():
        if not kind.startswith("pfet") or not cascode:
            continue
        outputs = [unit for unit in units if unit != reference]
        for output in outputs if cascode is True else cascode:
            net = nets[output]
            if net not in lowest:
                raise SizingError(f"{name} mirror: no lowest voltage is known for net {net} of {output}")
            across = VDD_MAX - lowest[net]
            check_cascode(kind, cascode_size[1], across)
            found.append((name, net, across, cascode_size[1]))
    return found


def core_supply(quarter, i_in):
    """Hand sum of the core's branches from VDD, in A, for a quarter-scale input into IQ."""
    sink, source, signal = SINK_UNITS, SOURCE_UNITS, SIGNAL_UNITS
    into_source = quarter * sink["MNP"] / sink["MNQ"]
    branches = [
        quarter,
        i_in,
        i_in * signal["M7"] / signal["M6"],
        i_in * signal["M13"] / signal["M6"],
        i_in * len(CORE_EXTRAS["signal"]) / signal["M6"],
        into_source,
        into_source * source["MPS"] / source["MPQ"],
        into_source * source["MP5"] / source["MPQ"],
    ]
    return sum(branches)


def sqrt_core_netlist():
    from liroot.layout import mirror

    lines = ["* generated by python3 -m liroot.build (make schematics) from liroot/sizing.py; do not edit",
             f".subckt sqrt_core {' '.join(CORE_PORTS)}"]
    for name, (kind, (w, l), units, reference, cascode, cascode_size, nets) in CORE_MIRRORS.items():
        lines.append(f"* {name} mirror")
        lines += mirror.netlist(kind, number(w), number(l), units, reference, cascode, nets,
                                (number(cascode_size[0]), number(cascode_size[1])), CASCODE_FINGERS[name],
                                CORE_EXTRAS[name])
    lines += ["* quadratic cell, deep n-well on VDD", "Xquad X Y IOUT VSS VDD quadratic_cell", ".ends"]
    return "\n".join(lines) + "\n"


def main(argv=()):
    output = Path(argv[0]) if argv else NETLIST
    kp, vth = device_model()
    w, l = quadratic_cell_size(kp, vth)
    narrowest, widest, binding = width_limits(l, kp, vth)
    result = margins(w, l, kp, vth)

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(quadratic_cell_netlist(w, l))

    print(f"KP {kp * 1e6:.2f} uA/V2, Vth {vth:.4f} V (W/L {REFERENCE_GEOMETRY[0]:g}/{REFERENCE_GEOMETRY[1]:g} fit)")
    print(f"W {number(w)} um, L {number(l)} um (W from {narrowest:.3f} um, {binding}, to {widest:.3f} um, inversion)")
    print(f"overdrive {result['overdrive_2u'] * 1e3:.1f} mV at 2 uA, {result['overdrive_50u'] * 1e3:.1f} mV at 50 uA")
    print(f"I4 node {result['stack_50u']:.3f} V at 50 uA, M16 saturation margin {result['saturation']:.3f} V "
          f"at {V_IOUT:g} V, source margin {result['source']:.3f} V at {VDD_MIN:g} V")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

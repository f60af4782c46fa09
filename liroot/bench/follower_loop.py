"""What the stability and ac benches share: the extractor's test fixture, the loop site and the false operating point."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import sqcore
from liroot.bench.ngspice import SimulationError, simulate
from liroot.cells import sqrt_extractor

TOP = "sqrt_extractor"
TOS_BITS, TGAIN_BITS = 5, 4
TOS = [f"TOS{bit}" for bit in range(TOS_BITS)]
TGAIN = [f"TGAIN{bit}" for bit in range(TGAIN_BITS)]
# the extractor's own port list, which gains the trim pins when the DACs are placed in it
PORTS = sqrt_extractor.PORTS
# untrimmed benches: the middle offset code and the gain code nearest I4 = 20 uA at tt
TOS_CODE = 16
TGAIN_CODE = 8
V_IOUT = 3.0
# the modulator's sense input is not built yet; the benches hold ISENSE where a mirror input would sit
V_ISENSE = sqcore.VSENSE
FREQUENCIES = (1, 1e9, 40)   # start, stop, points a decade


@dataclass(frozen=True)
class Site:
    """Where node A and the minus input's gates are: the subckt that holds them, A's name there, and the
    instance path from the bench's top to that subckt (for vectors)."""
    scope: str
    net: str
    path: str

    def vector(self, net=None):
        return f"v({self.path}.{(net or self.net).lower()})"

    @property
    def broken(self):
        return f"{self.net}_break"


# the extracted extractor is flat, and the follower's nets keep their instance prefix
EXTRACTED = Site(TOP, "xfollower_A", "xdut")
# the schematic fixture instantiates the follower as Xfollower
SCHEMATIC = Site("follower", "A", "xdut.xfollower")

# The kit's res_xhigh_po turns its resistance negative for volts across one strip, so Newton steps can
# settle on a false operating point with R's inner nodes far outside the rails. Which algorithm escapes
# it differs from point to point, so each deck runs with the default algorithm, then source stepping,
# then gmin stepping, then finer source stepping, and a point counts only where node A is within
# FALSE_POINT of vin.
OPTION_SETS = ["", ".option noopiter gminsteps=0", ".option noopiter", ".option noopiter gminsteps=0 srcsteps=40"]
FALSE_POINT = 0.1

FIXTURE = """\
Xdut {ports} {top}
Vdd VDD 0 dc {vdd} ac {vdd_ac}
Vss VSS 0 0
Vin VIN 0 dc {vin} ac {vin_ac}
Vout IOUT VSS {v_iout}
Vsense ISENSE VSS {v_isense}
Iref VDD IREF {iref}
{codes}
"""


def code_bits(code, bits, name):
    """The bits of a trim code, least significant first, or an error for a code out of range."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
        raise SimulationError(f"{name} code {code!r} is outside 0 to {2 ** bits - 1}")
    return [code >> bit & 1 for bit in range(bits)]


def trim_pins():
    """The trim pins that the extractor has, offset then gain."""
    return [pin for pin in TOS + TGAIN if pin in PORTS]


def code_pins(tos=TOS_CODE, tgain=TGAIN_CODE):
    """A 0 V source from every trim pin of the extractor to VDD or VSS, so that no code pin floats."""
    lines = []
    for pins, code, name in ((TOS, tos, "offset"), (TGAIN, tgain, "gain")):
        for pin, bit in zip(pins, code_bits(code, len(pins), name)):
            if pin in PORTS:
                lines.append(f"V{pin.lower()} {pin} {'VDD' if bit else 'VSS'} 0")
    return "\n".join(lines)


def fixture(top, vin, vin_ac=0, vdd_ac=0, codes=None, ramp=None):
    """The bench around the extractor; with ramp, VDD and IREF rise from 0 over ramp seconds."""
    vdd, iref = "{vdd}", "{iref}"
    if ramp is not None:
        vdd, iref = (f"0 pwl(0 0 {ramp:g} {value})" for value in (vdd, iref))
    return FIXTURE.format(ports=" ".join(PORTS), top=top, vin=vin, vin_ac=vin_ac, vdd_ac=vdd_ac, vdd=vdd,
                          iref=iref, v_iout=V_IOUT, v_isense=V_ISENSE,
                          codes=code_pins() if codes is None else codes)


def sweep_command():
    start, stop, points = FREQUENCIES
    return f"ac dec {points} {start:g} {stop:g}"


def bench_site(netlist):
    """Top and site of node A in the netlist signoff hands over, or those named by LIROOT_FOLLOWER_SITE
    (top,scope,net,path) for a netlist whose top is not the extractor."""
    text = os.environ.get("LIROOT_FOLLOWER_SITE")
    if not text:
        return TOP, netlist_site(Path(netlist).read_text())
    fields = text.split(",")
    if len(fields) != 4 or not all(fields):
        raise SimulationError(f"LIROOT_FOLLOWER_SITE must be top,scope,net,path, not {text!r}")
    return fields[0], Site(*fields[1:])


def netlist_site(text):
    """EXTRACTED where the extractor's subckt carries the follower's nets flat, SCHEMATIC where it places
    the follower as Xfollower."""
    body, _ = subckt_body(text, TOP)
    flat = EXTRACTED.net.lower()
    if any(flat in fields[1:] for fields in body):
        return EXTRACTED
    if any(fields[0] == "xfollower" and fields[-1] == SCHEMATIC.scope for fields in body):
        return SCHEMATIC
    raise measure.MeasureError(f"subckt {TOP} holds neither the net {EXTRACTED.net} nor an instance Xfollower")


def subckt_body(text, top):
    """([[field]] of the element lines of subckt top, lowercase, continuation lines joined, {port})."""
    lines = _joined(text.splitlines())
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(top)}\s", line + " ", re.IGNORECASE)), None)
    if start is None:
        raise measure.MeasureError(f"the netlist has no subckt {top}")
    ports = {field.lower() for field in lines[start].split()[2:] if "=" not in field}
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            return body, ports
        if line.strip() and not line.lstrip().startswith(("*", ".")):
            body.append(line.lower().split())
    raise measure.MeasureError(f"subckt {top} has no .ends")


def _joined(lines):
    """Lines with SPICE continuations joined onto the line they continue."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def break_loop(text, site):
    """The netlist with the gates of the pfets on site.net moved to site.broken and a 0 V source, ac 1,
    from site.net to it inside site.scope."""
    lines = _joined(text.splitlines())
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(site.scope)}\s", line + " ", re.IGNORECASE)), None)
    if start is None:
        raise measure.MeasureError(f"the netlist has no subckt {site.scope}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise measure.MeasureError(f"subckt {site.scope} has no .ends")

    moved = 0
    for k in range(start + 1, end):
        fields = lines[k].split()
        if (len(fields) >= 6 and fields[0][0] in "XxMm" and "pfet" in fields[5].lower()
                and fields[2].lower() == site.net.lower()):
            fields[2] = site.broken
            lines[k] = " ".join(fields)
            moved += 1
    if not moved:
        raise measure.MeasureError(f"no pfet in {site.scope} has its gate on {site.net}")
    lines.insert(end, f"Vbreak {site.broken} {site.net} dc 0 ac 1")
    return "\n".join(lines) + "\n"


def run_checked(folder, name, write, vins, site):
    """Run the deck that write(folder, name, options) writes, with each option set in turn, until node A
    follows vin at every point; return {vin: its table path}, each from a run where that point held."""
    found = {}
    for number, options in enumerate(OPTION_SETS):
        deck = write(folder, f"{name}{number}", options)
        tables = {vin: f"{name}{number}_{index}.txt" for index, vin in enumerate(vins)}
        points = f"{name}{number}_points.txt"
        try:
            simulate(deck, points)
        except SimulationError:
            if number == len(OPTION_SETS) - 1:
                raise
            continue
        columns = measure.read_table(folder / points, min_rows=len(vins))
        if list(columns) != ["vin", "a"] or len(columns["vin"]) != len(vins):
            raise measure.MeasureError(f"{folder / points}: not one row of vin and a for each of {len(vins)} points")
        for vin, held, node in zip(vins, columns["vin"], columns["a"]):
            if abs(held - vin) > 1e-6:
                raise measure.MeasureError(f"{folder / points}: vin {held:g} where {vin:g} was set")
            if vin not in found and abs(node - vin) < FALSE_POINT:
                found[vin] = (folder / tables[vin], node)
        if len(found) == len(vins):
            return found
    missing = ", ".join(f"{vin:g}" for vin in vins if vin not in found)
    raise SimulationError(f"node A does not follow vin at {missing} V with any option set")


def interpolate_log(frequency, values, level):
    """Frequency (log interpolated) where values first falls through level, or None."""
    above = values >= level
    if not above[0]:
        return None
    index = np.flatnonzero(~above)
    if index.size == 0:
        return None
    k = int(index[0])
    f0, f1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    v0, v1 = values[k - 1], values[k]
    return float(10 ** (f0 + (f1 - f0) * (v0 - level) / (v0 - v1)))


def read_response(path, names):
    """Frequency and one complex response from a table of frequency and the real and imaginary parts."""
    columns = measure.read_table(path, min_rows=10)
    if list(columns) != ["frequency"] + list(names):
        raise measure.MeasureError(f"{path}: columns {' '.join(columns)}, not frequency {' '.join(names)}")
    return columns["frequency"], columns[names[0]] + 1j * columns[names[1]]


def include(path):
    return f'.include "{Path(path).resolve()}"'

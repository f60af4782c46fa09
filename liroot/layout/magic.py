"""Magic Tcl writer: kit devices through the sky130 generators, our own wiring, GDS out."""

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

GRID_NM = 5

# paintable layers and the contact that joins each pair of neighbours
METALS = ["li", "m1", "m2", "m3", "m4"]
CONTACTS = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
LABEL_LAYERS = {"li", "m1", "m2", "m3", "m4"}
PAINT_LAYERS = set(METALS) | set(CONTACTS.values()) | {
    "poly", "dnwell", "nwell", "pwell",
    "mvpsd", "mvnsd", "mvpsc", "mvnsc",
}

# smallest contact that Magic draws as one cut, and the metal we put around it
CONTACT_MIN_NM = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320}
VIA_ENCLOSURE_NM = 100


@dataclass(frozen=True)
class DeviceKind:
    generator: str
    w_min_nm: int
    l_min_nm: int
    sd_x_nm: int         # left edge of source/drain strip 0
    sd_y_nm: int         # bottom of the diffusion
    gate_x_nm: int       # left edge of the gate contact metal
    gate_bottom_nm: int  # bottom of the lower gate contact metal
    gate_top_nm: int     # bottom of the upper gate contact metal, less w
    height_extra_nm: int  # outline height less w
    width_extra_nm: int  # outline width less nf * pitch


# Offsets of the generator's drawing (guard 0) from the placement point, read off the GDS
# that Magic writes; tests/test_magic.py draws devices and compares.
DEVICES = {
    "nfet_g5v0d10v5": DeviceKind("sky130::sky130_fd_pr__nfet_g5v0d10v5", 420, 500,
                                 30, 440, 310, 50, 600, 880, 290),
    "pfet_g5v0d10v5": DeviceKind("sky130::sky130_fd_pr__pfet_g5v0d10v5", 420, 500,
                                 210, 500, 490, 65, 705, 1000, 650),
}

STRIP_NM = 230     # width of a source/drain metal strip
GATE_CUT_NM = 40   # gate contact metal is l less this
PITCH_EXTRA_NM = 290


class LayoutError(ValueError):
    pass


def nm(value_um):
    """Microns to nanometres on the 5 nm grid, or an error."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise LayoutError(f"not a number: {value_um!r}")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise LayoutError(f"{value_um} um is off the {GRID_NM} nm grid")
    return value


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise LayoutError(f"rectangle {self} is off the {GRID_NM} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grow(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Device:
    name: str
    kind: str
    x: int
    y: int
    w: int
    l: int
    nf: int

    @property
    def spec(self):
        return DEVICES[self.kind]

    @property
    def pitch(self):
        return self.l + PITCH_EXTRA_NM

    def sd(self, i):
        """Metal 1 strip of source/drain i, counted from the left (nf + 1 of them)."""
        if not 0 <= i <= self.nf:
            raise LayoutError(f"{self.name} has no source/drain strip {i}")
        x0 = self.x + self.spec.sd_x_nm + i * self.pitch
        y0 = self.y + self.spec.sd_y_nm
        return Rect(x0, y0, x0 + STRIP_NM, y0 + self.w)

    def gate(self, k, side="bottom"):
        """Metal 1 of the gate contact of finger k, below or above the channel."""
        if not 0 <= k < self.nf:
            raise LayoutError(f"{self.name} has no finger {k}")
        x0 = self.x + self.spec.gate_x_nm + k * self.pitch
        if side == "bottom":
            y0 = self.y + self.spec.gate_bottom_nm
        elif side == "top":
            y0 = self.y + self.w + self.spec.gate_top_nm
        else:
            raise LayoutError(f"gate side must be bottom or top, not {side!r}")
        return Rect(x0, y0, x0 + self.l - GATE_CUT_NM, y0 + STRIP_NM)

    @property
    def outline(self):
        return Rect(self.x, self.y,
                    self.x + self.nf * self.pitch + self.spec.width_extra_nm,
                    self.y + self.w + self.spec.height_extra_nm)


def check_device(kind, w, l, nf):
    if kind not in DEVICES:
        raise LayoutError(f"unknown device {kind!r}; known: {', '.join(sorted(DEVICES))}")
    spec = DEVICES[kind]
    w_nm, l_nm = nm(w), nm(l)
    if w_nm < spec.w_min_nm:
        raise LayoutError(f"{kind}: w = {w} um is under the kit's minimum {spec.w_min_nm / 1000} um")
    if l_nm < spec.l_min_nm:
        raise LayoutError(f"{kind}: l = {l} um is under the kit's minimum {spec.l_min_nm / 1000} um")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise LayoutError(f"{kind}: nf must be a whole number of at least 1, not {nf!r}")
    return w_nm, l_nm


@dataclass
class Cell:
    name: str
    lines: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)

    def device(self, name, kind, x, y, w, l, nf=1):
        """Place a generator device with its lower left corner at (x, y) um."""
        w_nm, l_nm = check_device(kind, w, l, nf)
        if name in self.devices:
            raise LayoutError(f"device {name} placed twice")
        device = Device(name, kind, nm(x), nm(y), w_nm, l_nm, nf)
        self.devices[name] = device
        self.lines += [
            f"box {um(device.x)} {um(device.y)} {um(device.x)} {um(device.y)}",
            f"set p [{DEVICES[kind].generator}_defaults]",
            f"dict set p w {w_nm / 1000}",
            f"dict set p l {l_nm / 1000}",
            f"dict set p nf {nf}",
            "dict set p guard 0",
            f"magic::gencell {DEVICES[kind].generator} {name} {{*}}$p",
        ]
        return device

    def box(self, layer, rect):
        if layer not in PAINT_LAYERS:
            raise LayoutError(f"unknown layer {layer!r}")
        self.lines += [f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}",
                       f"paint {layer}"]

    def path(self, layer, width, points):
        """Manhattan wire of the given width through points given in nm."""
        if width <= 0 or width % (2 * GRID_NM):
            raise LayoutError(f"wire width {width} nm must be a positive multiple of {2 * GRID_NM} nm")
        if len(points) < 2:
            raise LayoutError("a path needs two points")
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"path segment ({xa},{ya})-({xb},{yb}) is not Manhattan")
            self.box(layer, Rect(min(xa, xb) - half, min(ya, yb) - half,
                                 max(xa, xb) + half, max(ya, yb) + half))

    def via_stack(self, rect, bottom, top):
        """Contacts from layer bottom up to layer top over rect, metal on every layer between."""
        if bottom not in METALS or top not in METALS:
            raise LayoutError(f"via stack from {bottom!r} to {top!r}: both must be one of {METALS}")
        low, high = METALS.index(bottom), METALS.index(top)
        if low >= high:
            raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
        for lower, upper in zip(METALS[low:high], METALS[low + 1:high + 1]):
            contact = CONTACTS[(lower, upper)]
            size = CONTACT_MIN_NM[contact]
            if rect.width < size or rect.height < size:
                raise LayoutError(f"{contact} needs at least {size} nm square, got {rect}")
            self.box(lower, rect.grow(VIA_ENCLOSURE_NM))
            self.box(upper, rect.grow(VIA_ENCLOSURE_NM))
            self.box(contact, rect)

    def label(self, text, layer, rect):
        if layer not in LABEL_LAYERS:
            raise LayoutError(f"label {text} must sit on a metal, not {layer!r}")
        if not text or any(c.isspace() for c in text):
            raise LayoutError(f"bad label {text!r}")
        self.labels[text] = (layer, rect)
        self.lines += [f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}",
                       f"label {text} c {layer}",
                       f"port make"]

    def tcl(self, gds_path):
        head = [
            f"cellname rename (UNNAMED) {self.name}",
            "snap internal",
            "box 0 0 0 0",
        ]
        tail = [
            "select top cell",
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"


def magic_command():
    magic = shutil.which("magic")
    pdk_root = os.environ.get("PDK_ROOT", "")
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if magic is None:
        raise LayoutError("magic is not on PATH")
    if not rcfile.is_file():
        raise LayoutError(f"no sky130A magicrc under PDK_ROOT={pdk_root!r}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def write_gds(cell, gds_path, timeout=600):
    """Run Magic on the cell's Tcl and leave GDS at gds_path; the Tcl sits beside it."""
    gds_path = Path(gds_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    script = gds_path.with_suffix(".tcl")
    script.write_text(cell.tcl(gds_path))
    if gds_path.exists():
        gds_path.unlink()
    result = subprocess.run(magic_command() + [str(script)], cwd=gds_path.parent,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    gds_path.with_suffix(".magic.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.startswith("Error") or "error:" in line.lower() or "invalid command" in line]
    if result.returncode != 0 or errors or not gds_path.is_file():
        raise LayoutError(f"magic failed on {cell.name} (exit {result.returncode}): "
                          + "; ".join(errors[:5] or log.splitlines()[-5:]))
    return gds_path

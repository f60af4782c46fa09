"""cap_mim_m3_1 arrays: unit capacitors in a grid, common centroid, dummy ring, and the array check."""

import math
from dataclasses import dataclass, field

from liroot.layout import guard
from liroot.layout.magic import Cell, LayoutError, Rect, Sample, nm, subckt
from liroot.layout.units import UNIT_NAME, UnitError, centroid, read_units

GENERATOR = "sky130::sky130_fd_pr__cap_mim_m3_1"
KIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "DUMMY"

# plate sizes that the generator accepts
SIZE_MIN_NM = 2000
SIZE_MAX_NM = 30000
# the generator grows the plate by w/2 and l/2 on Magic's 5 nm grid
SIZE_GRID_NM = 10

# generator drawing, from the lower left of its bounding box
BOTTOM_LEFT = 200         # metal 3 beyond the MIM plate on the left, top and bottom
BOTTOM_RIGHT = 1660       # metal 3 beyond the plate on the right, under the bottom contact
TOP_INSET = 195           # metal 4 of the top plate inside the MIM plate
STRIP_LEFT = 500          # metal 4 of the bottom contact, from the right edge
STRIP_RIGHT = 20
STRIP_INSET = 60          # the same strip, from the bottom and top edges

# wiring
TRACK_WIDTH = 400
TRACK_PITCH = 800
VIA = 320                 # via3 rectangle; the via stack puts 100 nm of metal around it
PAD_HALF = VIA // 2 + 100
# Metal 3 that does not touch a bottom plate must stay 1.2 um from the plate grown by 0.14 um
# (capm.2b_a), so the tracks keep 1.3 um from the row's metal 3, which is 0.2 um outside the plate.
TRACK_CLEAR_Y = 1300
BUS_CLEAR_X = 500
SPINE_WIDTH = 800
SPINE_SPACE = 400         # from the core's right edge, clear of a dummy's bottom contact above
BRIDGE_HALF = 400
# Magic wants unrelated metal 3 at 1.34 um from a MIM plate (capm.11), and the rail is unrelated
# where it faces a dummy across the gap.
FRAME_GAP = 1400
FRAME_WIDTH = 800
PIN_LENGTH = 1000
PIN_CLEAR = 300


@dataclass
class MimArray:
    outline: Rect
    tops: dict            # device -> (layer, Rect)
    bottom: tuple         # (layer, Rect)
    rail: tuple | None    # (layer, Rect) of the dummy rail, None without a ring
    grid: tuple           # rows, columns of every unit position, dummies included
    places: dict = field(default_factory=dict)  # instance name -> (row, column)


# parameters

def check_units(units):
    if not isinstance(units, dict) or not units:
        raise LayoutError(f"units must be a dictionary of device names and counts, not {units!r}")
    for device, count in units.items():
        if not isinstance(device, str) or not UNIT_NAME.match(f"{device}_0") or device == DUMMY:
            raise LayoutError(f"bad device name {device!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise LayoutError(f"device {device}: unit count must be a whole number of at least 1, not {count!r}")


def check_size(name, value_um):
    value = nm(value_um)
    if value < SIZE_MIN_NM:
        raise LayoutError(f"{KIT_DEVICE}: {name} = {value_um} um is under the kit's minimum {SIZE_MIN_NM / 1000} um")
    if value > SIZE_MAX_NM:
        raise LayoutError(f"{KIT_DEVICE}: {name} = {value_um} um is over the generator's maximum {SIZE_MAX_NM / 1000} um")
    if value % SIZE_GRID_NM:
        raise LayoutError(f"{KIT_DEVICE}: {name} = {value_um} um must be a multiple of {SIZE_GRID_NM} nm")
    return value


def core_shape(total, columns=None):
    if columns is None:
        columns = min(c for c in range(1, total + 1) if total % c == 0 and c * c >= total)
    if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1 or total % columns:
        raise LayoutError(f"{columns!r} columns do not divide {total} units into full rows")
    return total // columns, columns


def assign(units, rows, columns, common_centroid):
    """Device of every core position, rows from the bottom."""
    names = list(units)
    if not common_centroid:
        order = [name for name in names for _ in range(units[name])]
        return [order[r * columns:(r + 1) * columns] for r in range(rows)]

    # Point-symmetric pairs about the centre give each device the array's centre as centroid.
    odd = [name for name in names if units[name] % 2]
    if len(odd) > 1:
        raise LayoutError(f"common centroid: {', '.join(odd)} have odd unit counts; "
                          "at most one device may have an odd count, and it takes the centre")
    grid = [[None] * columns for _ in range(rows)]
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    pairs = [(r, c) for r in range(rows) for c in range(columns)
             if (r, c) < (rows - 1 - r, columns - 1 - c)]
    left = {name: units[name] // 2 for name in names}
    total = dict(left)
    for r, c in pairs:
        name = max((name for name in names if left[name]), key=lambda name: left[name] / total[name])
        left[name] -= 1
        grid[r][c] = name
        grid[rows - 1 - r][columns - 1 - c] = name
    return grid


# drawing

def unit_size(w, l):
    return w + BOTTOM_LEFT + BOTTOM_RIGHT, l + 2 * BOTTOM_LEFT


def via3(cell, x, y):
    cell.via_stack(Rect(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2), "m3", "m4")


def draw(cell, x, y, w, l, units, dummy_ring=True, common_centroid=True, columns=None):
    """Draw the array with the lower left of its outline at (x, y) um; w and l of a unit in um."""
    check_units(units)
    w_nm, l_nm = check_size("w", w), check_size("l", l)
    rows, columns = core_shape(sum(units.values()), columns)
    core = assign(units, rows, columns, common_centroid)
    width, height = unit_size(w_nm, l_nm)
    devices = list(units)
    tracks = len(devices)

    gap_x = max(2 * BUS_CLEAR_X + tracks * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH),
                SPINE_SPACE + SPINE_WIDTH + BUS_CLEAR_X)
    gap_y = 2 * TRACK_CLEAR_Y + tracks * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH)
    pitch_x, pitch_y = width + gap_x, height + gap_y
    ring = 1 if dummy_ring else 0
    grid_rows, grid_columns = rows + 2 * ring, columns + 2 * ring

    # margins around the grid: the rail, or the bus channel and the channel under the first row
    grid_right = (grid_columns - 1) * pitch_x + width
    grid_top = (grid_rows - 1) * pitch_y + height
    if ring:
        margin_left = margin_bottom = margin_right = FRAME_GAP + FRAME_WIDTH
    else:
        margin_left, margin_bottom, margin_right = gap_x, gap_y, SPINE_SPACE + SPINE_WIDTH
    x0, y0 = nm(x) + margin_left, nm(y) + margin_bottom
    grid_box = Rect(x0, y0, x0 + grid_right, y0 + grid_top)
    frame = grid_box.grow(FRAME_GAP + FRAME_WIDTH)
    top = (frame.y1 if ring else grid_box.y1) + PIN_CLEAR + PIN_LENGTH

    def place(r, c):
        return x0 + c * pitch_x, y0 + r * pitch_y

    # units
    places = {}
    count = {name: 0 for name in devices + [DUMMY]}
    for r in range(grid_rows):
        for c in range(grid_columns):
            inner_r, inner_c = r - ring, c - ring
            inside = 0 <= inner_r < rows and 0 <= inner_c < columns
            device = core[inner_r][inner_c] if inside else DUMMY
            name = f"{device}_{count[device]}"
            count[device] += 1
            ux, uy = place(r, c)
            cell.gencell(name, GENERATOR, {"w": w_nm / 1000, "l": l_nm / 1000},
                         ux / 1000, uy / 1000)
            places[name] = (r, c)

    # dummies: top plate to the bottom contact, metal 3 out to the rail
    if ring:
        inner = frame.grow(-FRAME_WIDTH)
        for side in (Rect(frame.x0, frame.y0, frame.x1, inner.y0), Rect(frame.x0, inner.y1, frame.x1, frame.y1),
                     Rect(frame.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, frame.x1, inner.y1)):
            cell.box("m3", side)
        for name, (r, c) in places.items():
            if not name.startswith(DUMMY + "_"):
                continue
            ux, uy = place(r, c)
            mid = uy + height // 2
            plate_right = ux + BOTTOM_LEFT + w_nm - TOP_INSET
            cell.box("m4", Rect(plate_right - BRIDGE_HALF, mid - BRIDGE_HALF, ux + width - STRIP_RIGHT,
                                mid + BRIDGE_HALF))
            if r == 0:
                cell.box("m3", Rect(ux, inner.y0, ux + width, uy))
            elif r == grid_rows - 1:
                cell.box("m3", Rect(ux, uy + height, ux + width, inner.y1))
            elif c == 0:
                cell.box("m3", Rect(inner.x0, uy, ux, uy + height))
            else:
                cell.box("m3", Rect(ux + width, uy, inner.x1, uy + height))

    # core columns and the bus channel on their left
    core_left = place(ring, ring)[0]
    core_right = place(ring, ring + columns - 1)[0] + width
    bus_x = {name: core_left - gap_x + BUS_CLEAR_X + TRACK_WIDTH // 2 + t * TRACK_PITCH
             for t, name in enumerate(devices)}
    lowest = {}

    for inner_r in range(rows):
        uy = place(inner_r + ring, 0)[1]

        # bottom plates of a row as one sheet of metal 3
        cell.box("m3", Rect(core_left, uy, core_right, uy + height))

        # top plates down to their tracks in the channel below, tracks to the buses
        for t, name in enumerate(devices):
            track_y = uy - TRACK_CLEAR_Y - TRACK_WIDTH // 2 - t * TRACK_PITCH
            stubs = [place(inner_r + ring, inner_c + ring)[0] + BOTTOM_LEFT + w_nm // 2
                     for inner_c in range(columns) if core[inner_r][inner_c] == name]
            if not stubs:
                continue
            for stub_x in stubs:
                cell.box("m4", Rect(stub_x - TRACK_WIDTH // 2, track_y, stub_x + TRACK_WIDTH // 2,
                                    uy + BOTTOM_LEFT + TOP_INSET + TRACK_WIDTH))
                via3(cell, stub_x, track_y)
            cell.box("m3", Rect(bus_x[name] - TRACK_WIDTH // 2, track_y - TRACK_WIDTH // 2,
                                max(stubs) + TRACK_WIDTH // 2, track_y + TRACK_WIDTH // 2))
            via3(cell, bus_x[name], track_y)
            lowest[name] = min(lowest.get(name, track_y), track_y)

    # buses and spine up to the pins
    tops = {}
    for name in devices:
        bus = Rect(bus_x[name] - TRACK_WIDTH // 2, lowest[name] - PAD_HALF, bus_x[name] + TRACK_WIDTH // 2, top)
        cell.box("m4", bus)
        tops[name] = ("m4", Rect(bus.x0, top - PIN_LENGTH, bus.x1, top))
    spine = Rect(core_right + SPINE_SPACE, place(ring, 0)[1] + STRIP_INSET,
                 core_right + SPINE_SPACE + SPINE_WIDTH, top)
    cell.box("m4", spine)
    for inner_r in range(rows):
        mid = place(inner_r + ring, 0)[1] + height // 2
        cell.box("m4", Rect(core_right - STRIP_LEFT, mid - BRIDGE_HALF, spine.x1, mid + BRIDGE_HALF))
    bottom_pin = ("m4", Rect(spine.x0, top - PIN_LENGTH, spine.x1, top))

    rail = ("m3", Rect(frame.x0, inner.y0, inner.x0, inner.y1)) if ring else None
    outline = Rect(nm(x), nm(y), grid_box.x1 + margin_right, top)
    return MimArray(outline, tops, bottom_pin, rail, (grid_rows, grid_columns), places)


# sample cell

SAMPLE_SIZE = 5
SAMPLE_UNITS = {"A": 2, "B": 2}


def sample_2x2(cell):
    array = draw(cell, 0, 0, SAMPLE_SIZE, SAMPLE_SIZE, SAMPLE_UNITS)
    ring = guard.substrate_ring(cell, array.outline.grow(guard.RING_GAP), "VSS")

    # rail down to the substrate ring
    rail = array.rail[1]
    middle_x, middle_y = rail.centre
    stack = Rect(middle_x - 150, middle_y - 150, middle_x + 150, middle_y + 150)
    cell.via_stack(stack, "m1", "m3")
    cell.box("m1", Rect(ring.x0 - guard.M1_HALF, middle_y - 150, stack.x1, middle_y + 150))

    for name, (layer, rect) in array.tops.items():
        cell.label(name, layer, rect)
    cell.label("BOT", *array.bottom)
    cell.label("VSS", *array.rail)

    lines = []
    for name, count in SAMPLE_UNITS.items():
        lines += [f"X{name}{index} {name} BOT {KIT_DEVICE} w={SAMPLE_SIZE} l={SAMPLE_SIZE}" for index in range(count)]
    return Sample(subckt(cell.name, ["A", "B", "BOT", "VSS"], lines, "liroot/layout/mimcap.py"),
                  checks={"mimcap": {"units": SAMPLE_UNITS, "grid": list(array.grid),
                                     "dummy_ring": True, "common_centroid": True}})


SAMPLES = {"mim_2x2": sample_2x2}


# array check

CENTROID_TOLERANCE = 0.05  # um
# unit centres closer than this fall in the same row or column
GRID_SNAP = 1.0  # um


def _clusters(values):
    """Index of the cluster of each value; a new cluster starts after a gap over GRID_SNAP."""
    order = sorted(set(values))
    index, number, last = {}, -1, None
    for value in order:
        if last is None or value - last > GRID_SNAP:
            number += 1
        index[value] = number
        last = value
    return [index[value] for value in values], number + 1


def _expected(expected):
    if not isinstance(expected, dict):
        raise ValueError(f"expected must be a dictionary, not {expected!r}")
    units = expected.get("units")
    try:
        check_units(units)
    except LayoutError as error:
        raise ValueError(str(error)) from None
    grid = expected.get("grid")
    if (not isinstance(grid, (list, tuple)) or len(grid) != 2
            or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in grid)):
        raise ValueError(f"grid must be [rows, columns], not {grid!r}")
    for key in ("dummy_ring", "common_centroid"):
        if not isinstance(expected.get(key), bool):
            raise ValueError(f"{key} must be true or false, not {expected.get(key)!r}")
    return units, tuple(grid), expected["dummy_ring"], expected["common_centroid"]


def inspect_array(gds_path, cell_name, expected):
    """Centroid of each device (um) and the list of problems."""
    try:
        units_expected, grid, dummy_ring, common_centroid = _expected(expected)
    except ValueError as error:
        return {}, [f"{cell_name}: bad expectation ({error})"]
    try:
        units = read_units(gds_path, cell_name)
    except UnitError as error:
        return {}, [str(error)]
    if not units:
        return {}, [f"{cell_name}: no units"]

    problems = []

    # unit counts
    by_device = {}
    for unit in units:
        by_device.setdefault(unit.device, []).append(unit)
    for device, count in units_expected.items():
        found = len(by_device.get(device, []))
        if found != count:
            problems.append(f"{cell_name}: device {device} has {found} units, expected {count}")
    for device in sorted(set(by_device) - set(units_expected) - {DUMMY}):
        problems.append(f"{cell_name}: unexpected device {device} ({len(by_device[device])} units)")
    if DUMMY in by_device and not dummy_ring:
        problems.append(f"{cell_name}: {len(by_device[DUMMY])} dummies where none were asked for")

    # grid of positions
    columns_of, columns = _clusters([unit.centre[0] for unit in units])
    rows_of, rows = _clusters([unit.centre[1] for unit in units])
    occupant = {}
    for unit, r, c in zip(units, rows_of, columns_of):
        if (r, c) in occupant:
            problems.append(f"{cell_name}: {unit.name} and {occupant[(r, c)].name} share row {r}, column {c}")
        occupant[(r, c)] = unit
    if (rows, columns) != grid:
        problems.append(f"{cell_name}: units on a grid of {rows} by {columns}, expected {grid[0]} by {grid[1]}")
    for r in range(rows):
        for c in range(columns):
            if (r, c) not in occupant:
                problems.append(f"{cell_name}: row {r}, column {c} is empty")

    # dummy ring
    if dummy_ring:
        for r in range(rows):
            for c in range(columns):
                unit = occupant.get((r, c))
                if unit and (r in (0, rows - 1) or c in (0, columns - 1)) and unit.device != DUMMY:
                    problems.append(f"{cell_name}: {unit.name} at row {r}, column {c} stands in the dummy ring")

    # centroids
    centroids = {device: centroid(by_device[device]) for device in units_expected if device in by_device}
    if common_centroid:
        names = list(centroids)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                distance = math.dist(centroids[first], centroids[second])
                if distance > CENTROID_TOLERANCE:
                    problems.append(f"{cell_name}: centroids of {first} and {second} are {distance:.3f} um apart, "
                                    f"more than {CENTROID_TOLERANCE} um")
    return centroids, problems


def check_layout(gds_path, cell_name, expected):
    return inspect_array(gds_path, cell_name, expected)[1]


# what liroot.layout.check prints for a cell
inspect = inspect_array

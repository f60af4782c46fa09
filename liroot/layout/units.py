"""Units of matched devices as Magic wrote them: instance name (GDS property 61) and place."""

import os
import re
from dataclasses import dataclass

import klayout.db as db

INSTANCE_NAME = 61
UNIT_NAME = re.compile(r"^(?P<device>[A-Za-z][A-Za-z0-9]*)_(?P<index>\d+)$")


class UnitError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    device: str
    index: int
    box: tuple  # x0, y0, x1, y1 in um

    @property
    def centre(self):
        x0, y0, x1, y1 = self.box
        return ((x0 + x1) / 2, (y0 + y1) / 2)


def read_layout(gds_path, cell_name):
    """The KLayout layout and the named cell, or UnitError."""
    if not os.path.isfile(gds_path):
        raise UnitError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise UnitError(f"{gds_path}: unreadable ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise UnitError(f"{gds_path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise UnitError(f"{cell_name}: cell is empty")
    return layout, cell


def read_units(gds_path, cell_name):
    """Every instance of the top cell named DEVICE_INDEX, sorted by device and index."""
    layout, cell = read_layout(gds_path, cell_name)
    units = []
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        match = UNIT_NAME.match(str(name)) if name is not None else None
        if match is None:
            continue
        box = instance.bbox().to_dtype(layout.dbu)
        units.append(Unit(name, match["device"], int(match["index"]),
                          (box.left, box.bottom, box.right, box.top)))
    return sorted(units, key=lambda unit: (unit.device, unit.index))


def centroid(units):
    if not units:
        raise UnitError("no units")
    xs, ys = zip(*(unit.centre for unit in units))
    return (sum(xs) / len(xs), sum(ys) / len(ys))


def rows(units, tolerance=0.01):
    """Units grouped by the y of their centres, each row sorted left to right.

    A row holds the units whose centres lie within tolerance (um) above its lowest one, so the limit
    is the same wherever the row sits on the grid.
    """
    grouped = []
    for unit in sorted(units, key=lambda unit: unit.centre[1]):
        if grouped and unit.centre[1] - grouped[-1][0].centre[1] <= tolerance + 1e-9:
            grouped[-1].append(unit)
        else:
            grouped.append([unit])
    return [sorted(row, key=lambda unit: unit.centre[0]) for row in grouped]

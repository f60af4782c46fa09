"""Copies of built sample cells with a change applied, for the layout-check tests."""

import klayout.db as db

from liroot.layout.units import INSTANCE_NAME


def edit(built, tmp_path, name, change):
    """Copy of the built sample name with change(layout, instances by name) applied; its path."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    instances = {instance.property(INSTANCE_NAME): instance for instance in top.each_inst()}
    change(layout, instances)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)

"""The kit's model files for one corner, included directly as signoff's header does."""

import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
            "low": ("low", "res_low__cap_low")}


def header(process="tt", passives="typical", kit_root="$PDK_ROOT"):
    """Model lines for a deck; kit_root is written as given ($PDK_ROOT is expanded by ngspice)."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}")
    if passives not in PASSIVES:
        raise ValueError(f"passives must be one of {sorted(PASSIVES)}, not {passives!r}")
    level, rescap = PASSIVES[passives]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    lines = [f".param {switch}" for switch in switches]
    lines += [f".include {kit_root}/sky130A/libs.tech/combined/{name}" for name in files]
    return "\n".join(lines) + "\n"


def expanded_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise RuntimeError(f"PDK_ROOT={root!r} holds no sky130A")
    return root

"""Layout checks on every built cell: python3 -m liroot.layout.check [BUILD_DIR].

Every cell's guard rings are checked, and each primitive named in the cell's manifest runs its
own check_layout on the GDS.
"""

import importlib
import json
import sys
from pathlib import Path

from liroot.layout import guard


def check_cell(manifest_path):
    manifest = json.loads(Path(manifest_path).read_text())
    gds = str(Path(manifest_path).with_suffix(".gds"))
    name = manifest["cell"]
    problems = guard.check_rings(gds, name, manifest["rings"])
    for module_name, expected in manifest["checks"].items():
        module = importlib.import_module(f"liroot.layout.{module_name}")
        # a block with several instances of one primitive lists an expectation for each
        for each in expected if isinstance(expected, list) else [expected]:
            problems += module.check_layout(gds, name, each)
    return name, problems


def main(argv):
    build = Path(argv[0] if argv else "build")
    manifests = sorted((build / "gds").glob("*.json"))
    if not manifests:
        print(f"no built cells under {build / 'gds'}")
        return 1
    failed = 0
    for path in manifests:
        try:
            name, problems = check_cell(path)
        except (OSError, ValueError, KeyError, TypeError, ImportError) as error:
            name, problems = path.stem, [f"unreadable manifest: {error}"]
        for problem in problems:
            print(f"{name}: {problem}")
        print(f"{name}: {'FAIL' if problems else 'pass'}")
        failed += bool(problems)
    print(f"layout checks: {len(manifests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

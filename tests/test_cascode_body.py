import re
import subprocess
from pathlib import Path

DECK = Path(__file__).resolve().parents[1] / "characterisation" / "pfet_cascode_body.sp"


def test_short_cascodes_draw_body_current():
    """The reason every cascode in the core is at least 4 um long."""
    done = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(body_l[24]_pct) = (\S+)$", done.stdout, re.M)}
    assert set(figures) == {"body_l2_pct", "body_l4_pct"}
    assert figures["body_l2_pct"] > 10
    assert abs(figures["body_l4_pct"]) < 0.1

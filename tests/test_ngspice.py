import stat

import pytest

from liroot import measure
from liroot.bench import ngspice
from liroot.bench.ngspice import SimulationError, run_bench, simulate


def fake_ngspice(folder, monkeypatch, body):
    """An ngspice on PATH that runs body as a shell script."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def deck(folder):
    run = folder / "run"
    run.mkdir()
    path = run / "bench.sp"
    path.write_text("title\n.end\n")
    return path


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'printf " i-sweep iout\\n 1 2\\n 2 3\\n" > table.txt\nexit 3')
    with pytest.raises(SimulationError, match="ngspice exited with 3"):
        simulate(deck(tmp_path), "table.txt")


def test_error_in_the_log_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: unknown subckt: xdut"\nexit 0')
    with pytest.raises(SimulationError, match="unknown subckt"):
        simulate(deck(tmp_path), "table.txt")


def test_stale_table_is_not_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    path = deck(tmp_path)
    stale = path.parent / "table.txt"
    stale.write_text(" i-sweep iout\n 1 2\n 2 3\n")
    table = simulate(path, "table.txt")
    with pytest.raises(measure.MeasureError, match="the table is missing"):
        measure.read_table(table)


def test_fresh_table_is_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'printf " i-sweep iout\\n 1 2\\n 2 3\\n" > table.txt')
    columns = measure.read_table(simulate(deck(tmp_path), "table.txt"))
    assert list(columns["iout"]) == [2, 3]


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_bench("sqcore", lambda *paths: {"figure": 1.0}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_prints_figures_or_fails(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert run_bench("sqcore", lambda *paths: {"idd_ua": 167.48}) == 0
    assert capsys.readouterr().out == "idd_ua = 167.4800\n"

    def broken(*paths):
        raise measure.MeasureError("the table is missing")
    assert run_bench("sqcore", broken) == 1
    assert capsys.readouterr().err.splitlines()[0] == "sqcore: the table is missing"


def test_the_log_ends_with_the_runs_and_their_cpu(tmp_path, monkeypatch, capsys):
    """One real ngspice run of a divider: the ledger counts it and its CPU time, which is never negative."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(ngspice, "LEDGER", {"runs": 0, "points": 0, "ngspice_s": 0.0})

    def divider(folder, header, netlist):
        path = folder / "divider.sp"
        path.write_text("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > table.txt\n"
                        ".endc\n.end\n")
        text = simulate(path, "table.txt").read_text()
        ngspice.count_points(1)
        return {"vb": float(text.split("=")[-1])}

    assert run_bench("divider", divider) == 0
    captured = capsys.readouterr()
    assert captured.out == "vb = 1.0000\n"
    line = captured.err.strip()
    assert line.startswith("divider: 1 ngspice runs, 1 operating points, ")
    assert float(line.split(", ")[2].split(" s ")[0]) >= 0

import stat

import pytest

from liroot import measure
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
    assert capsys.readouterr().err == "sqcore: the table is missing\n"

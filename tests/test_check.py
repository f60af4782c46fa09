"""The layout-check driver, python3 -m liroot.layout.check, on synthetic builds.

Each cell is a guard ring tied to VSS (tests/ringgds.py) with its manifest beside it; every bad
input must fail the run with a message that says why.
"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

import ringgds
from liroot.layout import check

ROOT = Path(__file__).resolve().parents[1]


def gds_folder(build):
    folder = build / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def add_cell(build, name, tied=True, manifest=True, **changes):
    """A built cell: its GDS and, unless manifest is False, its manifest with changes applied."""
    folder = gds_folder(build)
    shapes, labels = ringgds.rail_tie(via=tied)
    ringgds.write(folder / f"{name}.gds", shapes, labels, top_name=name)
    if manifest:
        content = {"cell": name, "rings": [ringgds.rail_ring("VSS")], "ports": ["VSS"], "checks": {}}
        content.update(changes)
        write_manifest(build, name, content)


def write_manifest(build, name, content):
    text = content if isinstance(content, str) else json.dumps(content)
    (gds_folder(build) / f"{name}.json").write_text(text)


def run(build, *options):
    return check.main([str(build), *options])


def verdict(output, name):
    return [line for line in output.splitlines() if line.startswith(f"{name}: ")][-1]


# a clean build

def test_clean_build_passes(tmp_path, capsys):
    for name in ("cell_a", "cell_b"):
        add_cell(tmp_path, name)
    assert run(tmp_path) == 0
    output = capsys.readouterr().out
    assert "cell_a: pass" in output and "cell_b: pass" in output
    assert "layout checks: 2 passed, 0 failed" in output


def test_one_cell_prints_its_rings(tmp_path, capsys):
    add_cell(tmp_path, "cell_a")
    add_cell(tmp_path, "cell_b", tied=False)
    assert run(tmp_path, "--cell", "cell_a") == 0
    output = capsys.readouterr().out
    assert "cell_a: ring 1: (5.000, 5.000) to (25.000, 25.000) um" in output
    assert "cell_b" not in output


# no cells

def test_empty_build_fails(tmp_path, capsys):
    gds_folder(tmp_path)
    assert run(tmp_path) == 1
    assert "no built cells" in capsys.readouterr().out


def test_missing_build_fails(tmp_path, capsys):
    assert run(tmp_path / "absent") == 1
    assert "no built cells" in capsys.readouterr().out


def test_build_of_other_files_only_fails(tmp_path, capsys):
    # what Magic leaves beside a GDS is not a cell
    (gds_folder(tmp_path) / "cell_a.magic.log").write_text("")
    assert run(tmp_path) == 1
    assert "no built cells" in capsys.readouterr().out


# missing manifests and cells

def test_gds_without_manifest_fails(tmp_path, capsys):
    add_cell(tmp_path, "cell_a")
    add_cell(tmp_path, "cell_b", manifest=False)
    assert run(tmp_path) == 1
    output = capsys.readouterr().out
    assert "cell_b: no manifest" in output
    assert verdict(output, "cell_b") == "cell_b: FAIL"
    assert "layout checks: 1 passed, 1 failed" in output


def test_gds_without_manifest_fails_alone(tmp_path, capsys):
    add_cell(tmp_path, "cell_a", manifest=False)
    assert run(tmp_path, "--cell", "cell_a") == 1
    assert "no manifest" in capsys.readouterr().out


def test_manifest_without_gds_fails(tmp_path, capsys):
    add_cell(tmp_path, "cell_a")
    write_manifest(tmp_path, "cell_b", {"cell": "cell_b", "rings": [ringgds.rail_ring()], "checks": {}})
    assert run(tmp_path) == 1
    output = capsys.readouterr().out
    assert "cell_b: no GDS" in output
    assert verdict(output, "cell_b") == "cell_b: FAIL"


def test_cell_not_built_fails(tmp_path, capsys):
    add_cell(tmp_path, "cell_a")
    assert run(tmp_path, "--cell", "cell_z") == 1
    assert "cell_z: was not built" in capsys.readouterr().out


# garbled manifests

@pytest.mark.parametrize("content, reason", [
    ("{ not json", "garbled manifest: not JSON"),
    ("", "garbled manifest: not JSON"),
    ("[1, 2]", "garbled manifest: not a JSON object"),
    ({"rings": [ringgds.rail_ring()], "checks": {}}, "garbled manifest: it lacks cell"),
    ({"cell": "cell_b", "checks": {}}, "garbled manifest: it lacks rings"),
    ({"cell": "cell_b", "rings": [ringgds.rail_ring()]}, "garbled manifest: it lacks checks"),
    ({"cell": "cell_b", "rings": 1, "checks": {}}, "garbled manifest: rings must be a list of rings"),
    ({"cell": "cell_b", "rings": [ringgds.rail_ring()], "checks": []}, "garbled manifest: checks must be an object"),
    ({"cell": "cell_c", "rings": [ringgds.rail_ring()], "checks": {}}, "garbled manifest: it is for cell 'cell_c'"),
    ({"cell": "cell_b", "rings": [{"centre": ringgds.CENTRE}], "checks": {}}, "garbled manifest: ring 1 names no net"),
], ids=["not json", "empty", "a list", "no cell", "no rings", "no checks", "ring count", "checks a list",
        "other cell", "ring without net"])
def test_garbled_manifest_fails(tmp_path, capsys, content, reason):
    add_cell(tmp_path, "cell_a")
    add_cell(tmp_path, "cell_b", manifest=False)
    write_manifest(tmp_path, "cell_b", content)
    assert run(tmp_path) == 1
    output = capsys.readouterr().out
    assert f"cell_b: {reason}" in output
    assert verdict(output, "cell_b") == "cell_b: FAIL"
    assert verdict(output, "cell_a") == "cell_a: pass"


@pytest.mark.parametrize("module, reason", [
    ("nosuch", "no check module nosuch: the manifest names liroot.layout.nosuch, which does not exist"),
    ("magic", "no check module magic: liroot.layout.magic has no inspect function"),
    ("../guard", "garbled manifest: '../guard' is not a check module name"),
])
def test_unknown_check_module_fails(tmp_path, capsys, module, reason):
    add_cell(tmp_path, "cell_a")
    add_cell(tmp_path, "cell_b", checks={module: {}})
    assert run(tmp_path) == 1
    output = capsys.readouterr().out
    assert f"cell_b: {reason}" in output
    assert verdict(output, "cell_b") == "cell_b: FAIL"


def test_primitive_check_problem_fails(tmp_path, capsys):
    # the mirror check finds no units of its own in a ring alone
    add_cell(tmp_path, "cell_a", checks={"mirror": {"units": {"REF": 1}}})
    assert run(tmp_path) == 1
    assert verdict(capsys.readouterr().out, "cell_a") == "cell_a: FAIL"


def test_check_that_cannot_read_its_expectation_fails(tmp_path, capsys, monkeypatch):
    from liroot.layout import resistor

    def inspect(gds, name, expected):
        raise KeyError("strips")

    monkeypatch.setattr(resistor, "inspect", inspect)
    add_cell(tmp_path, "cell_a", checks={"resistor": {}})
    assert run(tmp_path) == 1
    output = capsys.readouterr().out
    assert "cell_a: the resistor check could not run on the manifest's expectation (KeyError: 'strips')" in output
    assert verdict(output, "cell_a") == "cell_a: FAIL"


# a failing cell among passing ones

def test_failing_cell_among_passing_ones(tmp_path, capsys):
    for name in ("cell_a", "cell_c"):
        add_cell(tmp_path, name)
    add_cell(tmp_path, "cell_b", tied=False)
    assert run(tmp_path) == 1
    output = capsys.readouterr().out
    assert "cell_b: untied ring at (5.000, 5.000) to (25.000, 25.000) um" in output
    assert verdict(output, "cell_b") == "cell_b: FAIL"
    assert verdict(output, "cell_a") == "cell_a: pass"
    assert "layout checks: 2 passed, 1 failed: cell_b" in output


def test_problems_name_the_cell_once(tmp_path, capsys):
    add_cell(tmp_path, "cell_b", tied=False)
    run(tmp_path)
    assert "cell_b: cell_b:" not in capsys.readouterr().out


# the command's exit status

@pytest.mark.parametrize("setup, options, code, text", [
    ("clean", [], 0, "1 passed, 0 failed"),
    ("untied", [], 1, "cell_a: FAIL"),
    ("empty", [], 1, "no built cells"),
    ("clean", ["--cell", "cell_z"], 1, "was not built"),
])
def test_exit_status(tmp_path, setup, options, code, text):
    if setup == "empty":
        gds_folder(tmp_path)
    else:
        add_cell(tmp_path, "cell_a", tied=setup == "clean")
    command = [sys.executable, "-m", "liroot.layout.check", str(tmp_path), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr
    assert text in result.stdout

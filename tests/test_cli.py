# ============================================================================
# test_cli.py  Every command on a missing input and without the kit
# ============================================================================
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from biarx import cli, ip3, sizing
from conftest import CASES, ROOT

MISSING = "missing/none"
SIZING = CASES / "sizing"
EXTRACTED = CASES / "extracted_lna_core_rc.spice"


def proof_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": MISSING, "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt"}


# each command of the README with one input that does not exist, and its outputs under out
def commands(out):
    return {
        "netlist": ["netlist", "--design", MISSING, "--out", f"{out}/netlist"],
        "spiral":  ["spiral", "--design", MISSING, "--out", f"{out}/spiral.lib"],
        "layout":  ["layout", "--design", MISSING, "--out", f"{out}/gds"],
        "pex":     ["pex", "--extracted", MISSING, "--out", f"{out}/lna.spice"],
        "paths":   ["paths", "--extracted", MISSING, "--schematic", str(CASES / "paths" / "schematic.spice"),
                    "--out", f"{out}/paths.rst"],
        "pins":    ["pins", MISSING],
        "ties":    ["ties", MISSING],
        "supply":  ["supply", "--signoff", MISSING, "--run", f"{out}/supply", "--out", f"{out}.paths.rst"],
        "tables":  ["tables", "--check", "--out", MISSING, "--run", f"{out}/tables"],
        "model":   ["model", "--design", MISSING, "--run", f"{out}/model", "--out", f"{out}/model.rst"],
        "size":    ["size", "--config", MISSING, "--out", f"{out}/lna.toml",
                    "--storage", f"sqlite:///{out}/study.db"],
        "floor":   ["floor", "--design", MISSING, "--out", f"{out}/floor.rst"],
        "proof":   ["proof"],
        "gate":    ["gate", "--schematic", MISSING, "--run", f"{out}/gate"],
        "noise":   ["noise", "--signoff", MISSING, "--run", f"{out}/noise", "--out", f"{out}/noise.rst"],
    }


COMMANDS = tuple(commands("out"))


def test_every_command_is_listed():
    subparsers = next(action for action in cli.parser()._actions if action.dest == "command")
    assert set(subparsers.choices) == set(COMMANDS)


# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("command", COMMANDS)
def test_a_missing_input_gives_one_line_and_status_1(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(tmp_path)
    for name, value in proof_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    # the path report that the supply study is added to
    (tmp_path / "out.paths.rst").write_text("report\n")
    assert cli.main(commands(tmp_path / "out")[command]) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("biarx: ") and MISSING in lines[0]
    assert not (tmp_path / "out").exists()


def test_pins_without_arguments_checks_the_built_layouts(tmp_path, monkeypatch, capsys):
    # biarx pins as the README writes it, in a tree where nothing is built yet
    monkeypatch.chdir(tmp_path)
    assert cli.main(["pins"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "build/gds/lna_core.gds" in lines[0], lines


@pytest.mark.parametrize("entry", ["script", "module"])
def test_both_entry_points_run_a_command(tmp_path, entry):
    # the console script stands beside the Python that runs the tests
    script = Path(sys.executable).parent / "biarx"
    assert script.is_file(), f"{script}: the package is not installed in this Python"
    start = [str(script)] if entry == "script" else [sys.executable, "-m", "biarx.cli"]
    result = subprocess.run(start + ["size", "--config", MISSING], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"biarx: {MISSING}: no sizing configuration"]


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
@pytest.fixture
def no_kit(tmp_path):
    # a kit root that holds a made-up kit and not ihp-sg13g2
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    return tmp_path


def kit_root(monkeypatch, no_kit, where):
    if where == "wrong":
        monkeypatch.setenv("PDK_ROOT", str(no_kit))
    elif where == "kit itself":
        monkeypatch.setenv("PDK_ROOT", str(no_kit / "nokit"))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)


def names_the_kit(text):
    lines = text.strip().splitlines()
    return len(lines) == 1 and "ihp-sg13g2" in lines[0] and "PDK_ROOT" in lines[0] and "Traceback" not in text


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("where", ["wrong", "kit itself", "unset"])
def test_every_command_names_the_missing_kit(no_kit, tmp_path, monkeypatch, capsys, command, where):
    kit_root(monkeypatch, no_kit, where)
    out = tmp_path / "out"
    assert cli.main(commands(out)[command]) == 1
    assert names_the_kit(capsys.readouterr().err)
    assert not out.exists()


@pytest.mark.parametrize("arguments", [["--estimate"], ["missing/run"]], ids=["estimate", "post script"])
@pytest.mark.parametrize("where", ["wrong", "kit itself", "unset"])
def test_the_ip3_script_names_the_missing_kit(no_kit, monkeypatch, capsys, arguments, where):
    kit_root(monkeypatch, no_kit, where)
    assert ip3.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.err == ""
    assert names_the_kit(captured.out) and captured.out.startswith("Error: ")


def test_the_ip3_module_names_the_missing_kit(no_kit):
    environment = dict(os.environ, PDK_ROOT=str(no_kit))
    result = subprocess.run([sys.executable, "-m", "biarx.ip3", "--estimate"], cwd=ROOT, capture_output=True,
                            text=True, env=environment, timeout=120)
    assert result.returncode == 1
    assert names_the_kit(result.stdout + result.stderr)


# ----------------------------------------------------------------------------
# Status of the sizing check
# ----------------------------------------------------------------------------
def size(config, folder, *check):
    return cli.main(["size", "--config", str(config), "--extracted", str(EXTRACTED), "--out", str(folder / "lna.toml"),
                     "--storage", f"sqlite:///{folder / 'study.db'}", *check])


def test_check_of_an_infeasible_point_is_status_0_where_it_lands_and_1_elsewhere(tmp_path, capsys):
    assert size(SIZING / "impossible.toml", tmp_path) == sizing.INFEASIBLE
    path = tmp_path / "lna.toml"
    assert size(SIZING / "impossible.toml", tmp_path, "--check", str(path)) == 0
    assert "lands on the same point, no trial feasible" in capsys.readouterr().out

    text = path.read_text()
    equation = tomllib.loads(text)["equation"]
    old = f"ct1          = {sizing.value_text(equation['ct1'])}"
    assert old in text
    path.write_text(text.replace(old, f"ct1          = {sizing.value_text(round(equation['ct1'] + 0.02, 2))}"))
    assert size(SIZING / "impossible.toml", tmp_path, "--check", str(path)) == 1
    assert "lands elsewhere (ct1 differ)" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# A sizing file with a value that is no finite number
# ----------------------------------------------------------------------------
def broken_sizing(folder, fault):
    text = (ROOT / "design" / "lna.toml").read_text()
    old = {"nan width": "w     = 61.25", "string path": '"gate"               = 0.712'}[fault]
    new = {"nan width": "w     = nan", "string path": '"gate"               = "low"'}[fault]
    assert text.count(old) == 1
    path = folder / "lna.toml"
    path.write_text(text.replace(old, new))
    return path


def sizing_commands(design, out):
    paths = CASES / "paths"
    return {
        "netlist": ["netlist", "--design", design, "--out", f"{out}/netlist"],
        "spiral":  ["spiral", "--design", design, "--out", f"{out}/spiral.lib"],
        "layout":  ["layout", "--design", design, "--out", f"{out}/gds"],
        "pex":     ["pex", "--design", design, "--extracted", str(EXTRACTED), "--out", f"{out}/lna.spice"],
        "paths":   ["paths", "--check", design, "--extracted", str(paths / "lna_core.spice"),
                    "--schematic", str(paths / "schematic.spice"), "--out", f"{out}/paths.rst"],
        "proof":   ["proof", "--design", design],
        "model":   ["model", "--design", design, "--extracted", str(EXTRACTED), "--run", f"{out}/model",
                    "--out", f"{out}/model.rst"],
        "floor":   ["floor", "--design", design, "--extracted", str(EXTRACTED), "--out", f"{out}/floor.rst"],
        "size":    ["size", "--config", str(ROOT / "design" / "sizing.toml"), "--design", design,
                    "--extracted", str(EXTRACTED), "--out", f"{out}/lna.toml", "--storage", f"sqlite:///{out}/study.db"],
    }


@pytest.mark.parametrize("fault", ["nan width", "string path"])
@pytest.mark.parametrize("command", tuple(sizing_commands("", "")))
def test_a_sizing_value_that_is_no_finite_number_gives_one_line_and_status_1(tmp_path, monkeypatch, capsys, command,
                                                                              fault):
    monkeypatch.chdir(tmp_path)

    # signoff's environment of the proof, with inputs that exist
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_DIR": str(tmp_path / "out" / "proof"), "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)

    path = broken_sizing(tmp_path, fault)
    assert cli.main(sizing_commands(str(path), tmp_path / "out")[command]) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    expected = {"nan width": "[cf2] w must be a finite number above 0, not nan",
                "string path": "[paths] gate must be a finite resistance of 0 ohm or more, not 'low'"}[fault]
    assert lines[0] == f"biarx: {path}: {expected}"
    assert not (tmp_path / "out").exists()


def test_check_of_a_written_sizing_with_a_nan_point_fails_with_one_line(tmp_path, capsys):
    path = tmp_path / "written.toml"
    path.write_text((ROOT / "design" / "lna.toml").read_text() + "\n[equation]\nmcg_l = nan\n")
    assert size(SIZING / "feasible.toml", tmp_path, "--check", str(path)) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == [f"biarx: {path}: [equation] mcg_l must be a finite number above 0, not nan"]


@pytest.mark.parametrize("content", [b"\x7fELF\x02\x01\x01\x00\x00\x00* tt\n", b"* tt \xe9t\xe9\n"],
                         ids=["binary", "undecodable"])
def test_a_proof_header_that_is_not_text_gives_one_line_and_status_1(tmp_path, monkeypatch, capsys, content):
    header = tmp_path / "header.spice"
    header.write_bytes(content)
    for name, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(EXTRACTED),
                        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    assert cli.main(["proof"]) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in captured.err, captured.err
    assert lines[0].startswith(f"biarx: {header}: ") and "not an input of ngspice" in lines[0]

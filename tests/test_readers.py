# ============================================================================
# test_readers.py  Binary and undecodable inputs of every reader
# ============================================================================
import argparse

import pytest

from biarx import cli, comparison, design, devices, floor, gate, ip3, model, noise, paths, pex, sizing, supply
from conftest import CASES

SCHEMATIC = CASES / "paths" / "schematic.spice"
EXTRACTED = CASES / "paths" / "lna_core.spice"

# a file with NUL bytes, and one that is not UTF-8 without any
CONTENTS = {"binary": b"\x7fELF\x02\x01\x01\x00\x00\x00* lna_core\n", "undecodable": b"* lna_core \xff\xfe\xc3(\n"}


def run_folder(folder, broken, content):
    """An rf run folder of signoff whose run.sp or cells.spice is broken."""
    folder.mkdir()
    for name in ("run.sp", "cells.spice"):
        (folder / name).write_bytes(content if name == broken else b"* rf\n.control\n.endc\n")
    return folder


def table_folder(folder, kind, content):
    folder.mkdir()
    (folder / devices.KINDS[kind].file).write_bytes(content)
    return folder


# each reader, given the broken file's path and its folder, and the error it must raise
READERS = {
    "paths extraction":   (lambda path, folder: paths.measure(path, SCHEMATIC), paths.PathError),
    "paths schematic":    (lambda path, folder: paths.measure(EXTRACTED, path), paths.PathError),
    "pex extraction":     (lambda path, folder: pex.compose(design.load(), path), pex.ExtractionError),
    "model wiring":       (lambda path, folder: model.wiring(path), model.ModelError),
    "model values":       (lambda path, folder: comparison.measured(path), model.ModelError),
    "gate netlist":       (lambda path, folder: gate.resistance(path, folder / "gate"), gate.GateError),
    "design":             (lambda path, folder: design.load(path), design.DesignError),
    "sizing config":      (lambda path, folder: sizing.configure(path), sizing.SizingError),
    "sizing patch":       (lambda path, folder: sizing.patch_changes(path), sizing.SizingError),
    "floor limits":       (lambda path, folder: floor.limits(path), floor.FloorError),
    "ip3 waveform":       (lambda path, folder: ip3.read(path), ip3.IP3Error),
    "ngspice wrdata":     (lambda path, folder: devices.blocks(path, ["id"], False), devices.DeviceError),
    "supply report":      (lambda path, folder: supply.attach(path, "study\n"), supply.SupplyError),
}


def written(tmp_path, content):
    path = tmp_path / "input"
    path.write_bytes(content)
    return path


def one_line(error, path):
    text = str(error.value)
    assert len(text.splitlines()) == 1, text
    assert str(path) in text


@pytest.mark.parametrize("content", CONTENTS)
@pytest.mark.parametrize("reader", READERS)
def test_a_broken_file_fails_with_one_line(tmp_path, reader, content):
    read, error = READERS[reader]
    path = written(tmp_path, CONTENTS[content])
    with pytest.raises(error) as raised:
        read(path, tmp_path)
    one_line(raised, path)


@pytest.mark.parametrize("content", CONTENTS)
@pytest.mark.parametrize("broken", ["run.sp", "cells.spice"])
def test_a_broken_rf_run_fails_with_one_line(tmp_path, content, broken):
    run = run_folder(tmp_path / "rf", broken, CONTENTS[content])
    readers = {"run.sp": [(noise.deck, noise.NoiseError), (lambda run: supply.deck(run, "vdd"), supply.SupplyError),
                          (lambda run: comparison._run(run, tmp_path / "model", "x.sp", "", [], "18"), model.ModelError)],
               "cells.spice": [(lambda run: noise.study(run, tmp_path / "noise"), noise.NoiseError),
                               (lambda run: comparison.ngspice_noise(run, tmp_path / "model"), model.ModelError)]}
    for read, error in readers[broken]:
        with pytest.raises(error) as raised:
            read(run)
        one_line(raised, run / broken)


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("content", CONTENTS)
def test_a_broken_table_fails_with_one_line(tmp_path, content, kind):
    folder = table_folder(tmp_path / "tables", kind, CONTENTS[content])
    with pytest.raises(devices.DeviceError) as raised:
        devices.load(kind, "tt", folder)
    one_line(raised, folder / devices.KINDS[kind].file)


@pytest.mark.parametrize("content", CONTENTS)
def test_a_broken_path_report_fails_with_one_line(tmp_path, content):
    out = written(tmp_path, CONTENTS[content])
    arguments = argparse.Namespace(extracted=str(EXTRACTED), schematic=str(SCHEMATIC), out=str(out), check=None,
                                   name="a test")
    with pytest.raises(paths.PathError) as raised:
        paths.main(arguments)
    one_line(raised, out)


@pytest.mark.parametrize("content", CONTENTS)
def test_a_broken_sizing_to_check_fails_with_one_line(tmp_path, capsys, content):
    path = written(tmp_path, CONTENTS[content])
    status = cli.main(["size", "--config", str(CASES / "sizing" / "feasible.toml"), "--extracted",
                       str(CASES / "extracted_lna_core_rc.spice"), "--storage", f"sqlite:///{tmp_path / 'study.db'}",
                       "--check", str(path)])
    assert status == 1
    [line] = capsys.readouterr().err.strip().splitlines()
    assert str(path) in line


@pytest.mark.parametrize("content", CONTENTS)
def test_a_broken_netlist_fails_the_proof_bench_with_one_line(tmp_path, monkeypatch, capsys, content):
    netlist = written(tmp_path, CONTENTS[content])
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                        "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    assert cli.main(["proof"]) == 1
    [line] = capsys.readouterr().err.strip().splitlines()
    assert str(netlist) in line
    assert not (tmp_path / "run").exists()

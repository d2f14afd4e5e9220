# ============================================================================
# test_crossings.py  IDD at the supply and temperature crossings
# ============================================================================
import argparse
import copy
import itertools
import math
import shutil

import numpy
import pytest

from biarx import crossings, design, devices, kit, model, netlist, passives, proof, spice, spiral
from biarx.crossings import TABLE, CrossingError
from conftest import ROOT

TABLES = ROOT / "tables"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIGNOFF = ROOT / "signoff" / "lna.toml"
CROSSINGS = crossings.read()
HOT = "ff_cold 85 C 1.26 V"
# model against ngspice on the schematic, relative
TOLERANCE = 0.02


def crossing(name):
    return next(found for found in CROSSINGS if found.name == name)


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Crossings of the IDD rows
# ----------------------------------------------------------------------------
def test_crossings_of_idd_range_and_idd_hot():
    range_points = {(corner, temperature, vdd) for corner in ("tt", "ss_hot", "ff_cold")
                    for temperature, vdd in itertools.product((-40.0, 85.0), (1.14, 1.26))}
    hot_points = {("tt", 85.0, 1.20), ("ss_hot", 85.0, 1.14), ("ff_cold", 85.0, 1.26)}
    found = {(item.corner, item.temperature, item.vdd): item for item in CROSSINGS}
    assert set(found) == range_points | hot_points and len(CROSSINGS) == 13
    for point, item in found.items():
        rows = (("idd_range",) if point in range_points else ()) + (("idd_hot",) if point in hot_points else ())
        assert item.rows == rows and item.limit == pytest.approx(6.5e-3)
        setting = passives.CORNERS[item.corner]
        assert (item.process, item.res, item.cap) == (setting.process, setting.res, setting.cap)
    assert [item.corner for item in CROSSINGS] == sorted((item.corner for item in CROSSINGS),
                                                         key=list(passives.CORNERS).index)


@pytest.mark.parametrize("first, second", [(6.5, 6.0), (6.0, 6.5)])
def test_a_crossing_of_two_rows_takes_the_lower_max_in_both_orders(tmp_path, first, second):
    range_row = "max    = 6.5\nunit   = \"mA\"\nat     = {temp = [-40, 85]"
    hot_row = "max    = 6.5\nunit   = \"mA\"\nat     = {temp = [85]}"
    assert LIMITS.read_text().count(range_row) == 1 and SIGNOFF.read_text().count(hot_row) == 1
    limits = LIMITS.read_text().replace(range_row, range_row.replace("6.5", str(first)))
    signoff = SIGNOFF.read_text().replace(hot_row, hot_row.replace("6.5", str(second)))
    found = {item.name: item for item in crossings.read(written(tmp_path, "limits.toml", limits),
                                                       written(tmp_path, "lna.toml", signoff))}
    assert found[HOT].limit == pytest.approx(6.0e-3)
    assert found["ff_cold -40 C 1.14 V"].limit == pytest.approx(first * 1e-3)
    assert found["tt 85 C 1.2 V"].limit == pytest.approx(second * 1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("at     = {temp = [-40, 85], vdd = [1.14, 1.26]}", "at     = {temp = [-40, 85], cload = [\"1p\"]}",
     "at must set only temp and vdd"),
    ("at     = {temp = [-40, 85], vdd = [1.14, 1.26]}", "at     = {temp = [-40, \"hot\"]}", "not a number"),
    ("at     = {temp = [-40, 85], vdd = [1.14, 1.26]}", "at     = {temp = []}", "not a number"),
    ("at     = {temp = [-40, 85], vdd = [1.14, 1.26]}", "at     = {temp = [-40, 85]}\ncorners = [\"sf\"]",
     "corners \\['sf'\\] are not those of"),
    ("max    = 6.5\nunit   = \"mA\"\nat", "unit   = \"mA\"\nat", "row idd_range: no max"),
    ("[[corner]]\nname    = \"tt\"\nprocess = \"tt\"\nvdd     = 1.20\n",
     "[[corner]]\nname    = \"tt\"\nprocess = \"tt\"\nvdd     = \"1.2\"\n", "corner tt vdd: not a number"),
    ("[[corner]]\nname    = \"tt\"\nprocess = \"tt\"\n", "[[corner]]\nname    = \"tt\"\n", "without a name or"),
    ("name    = \"tt\"", "name    = \"tt\"\nname    = \"tt2\"", "not TOML"),
])
def test_a_broken_limits_file_fails(tmp_path, old, new, message):
    text = LIMITS.read_text()
    assert old in text
    path = written(tmp_path, "limits.toml", text.replace(old, new, 1))
    with pytest.raises(CrossingError, match=message):
        crossings.read(path, SIGNOFF)


def test_files_without_an_idd_row_with_at_fail(tmp_path):
    limits = written(tmp_path, "limits.toml", LIMITS.read_text().replace("name   = \"idd_range\"", "name = \"x\"")
                     .replace("at     = {temp = [-40, 85], vdd = [1.14, 1.26]}\n", ""))
    signoff = written(tmp_path, "lna.toml", SIGNOFF.read_text().replace("at     = {temp = [85]}\n", ""))
    with pytest.raises(CrossingError, match="no rf.idd_ma row with at"):
        crossings.read(limits, signoff)


def test_limits_without_corners_fail(tmp_path):
    text = "\n".join(line for line in LIMITS.read_text().splitlines() if line != "[[corner]]")
    path = written(tmp_path, "limits.toml", text.replace("name    = \"tt\"", "").split("[[spec]]", 1)[1])
    with pytest.raises(CrossingError, match="no \\[\\[corner\\]\\] tables"):
        crossings.read(written(tmp_path, "bare.toml", "[[spec]]" + path.read_text()), SIGNOFF)


def test_a_missing_signoff_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="no signoff file"):
        crossings.read(LIMITS, tmp_path / "lna.toml")


# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    root = tmp_path_factory.mktemp("crossings")
    first, second = root / "first", root / "second"
    assert crossings.generate(first, root / "run_first", 2) == [first / TABLE]
    crossings.generate(second, root / "run_second", 1)
    return first, second


def test_generation_is_repeatable(generated):
    first, second = generated
    assert (first / TABLE).read_bytes() == (second / TABLE).read_bytes()


def test_committed_table_equals_a_fresh_generation(generated):
    lines = len(crossings.header(CROSSINGS)) + len(CROSSINGS) * len(devices.WIDTHS) * len(devices.LENGTHS) * len(crossings.SOURCES)
    assert crossings.compare(generated[0], TABLES) == {TABLE: lines}


def test_compare_fails_on_one_changed_line(generated, tmp_path):
    lines = (generated[0] / TABLE).read_text().splitlines(keepends=True)
    number = len(lines) - 7
    lines[number - 1] = lines[number - 1][:-3] + ("1\n" if lines[number - 1][-3] != "1" else "2\n")
    written(tmp_path, TABLE, "".join(lines))
    with pytest.raises(CrossingError, match=f"{TABLE}:{number}: differs from a fresh generation"):
        crossings.compare(generated[0], tmp_path)


def test_check_command_passes_and_fails(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(TABLES / TABLE, folder)
    arguments = argparse.Namespace(out=str(folder), run=str(tmp_path / "run"), jobs=2, check=True)
    crossings.main(arguments)
    assert f"{TABLE} in {folder} equals a fresh generation" in capsys.readouterr().out
    text = (folder / TABLE).read_text()
    (folder / TABLE).write_text(text[:-1] + ("1" if text[-2] != "1" else "2") + "\n")
    with pytest.raises(CrossingError, match="differs from a fresh generation"):
        crossings.main(arguments)
    (folder / TABLE).unlink()
    with pytest.raises(CrossingError, match="no table to check"):
        crossings.main(arguments)


def test_bad_jobs(tmp_path):
    with pytest.raises(CrossingError, match="jobs must be 1 or more"):
        crossings.generate(tmp_path, tmp_path, 0)


def test_generator_line_of_the_committed_table():
    assert (TABLES / TABLE).read_text().splitlines()[0].startswith(crossings.GENERATOR)


# ----------------------------------------------------------------------------
# Table against ngspice
# ----------------------------------------------------------------------------
def sweep(found, width, length, step, folder):
    """Supply current of one finger over vs at one crossing, from a sweep of step V."""
    kind = devices.KINDS[crossings.KIND]
    text = "\n".join([
        f"* one finger at {found.name}",
        f".lib {kit.root() / devices.MODELS} {found.process}",
        f".temp {found.temperature:g}",
        f"vtop top 0 dc {found.vdd:g}",
        "vsource src 0 dc 0",
        "vm top gd dc 0",
        kind.instance("x1 gd gd src 0", width, length, 1),
        ".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
        f"dc vsource 0 {crossings.SOURCES[-1]:g} {step:g}", "wrdata sweep.txt i(vm)",
        ".endc", ".end", "",
    ])
    spice.run(folder, "sweep.sp", text, RuntimeError)
    [rows] = devices.blocks(folder / "sweep.txt", ["i(vm)"], False)
    return rows


@pytest.mark.parametrize("name", [HOT, "ss_hot -40 C 1.14 V", "tt -40 C 1.26 V"])
def test_table_between_its_source_points_against_a_fine_sweep(name, tmp_path):
    # the logarithm of the current on 20 mV steps, within 0.1 % over the whole sweep when made
    found = crossing(name)
    curves = crossings.load(found)
    rows = sweep(found, 10e-6, 0.13e-6, 0.005, tmp_path)
    assert len(rows) == 201
    assert max(abs(curves.current(10e-6, 0.13e-6, source) / current - 1) for source, current in rows) < 2e-3


def test_table_on_its_grid_returns_the_stored_value():
    found = crossing("tt 85 C 1.2 V")
    curves = crossings.load(found)
    lines = [line for line in (TABLES / TABLE).read_text().splitlines() if line.startswith("tt,85,1.2,5e-06,2e-07,")]
    assert len(lines) == len(crossings.SOURCES)
    for line in lines:
        *_, source, current = line.split(",")
        assert curves.current(5e-6, 0.2e-6, float(source)) == pytest.approx(float(current), rel=1e-12)


@pytest.mark.parametrize("w, l, vs, message", [
    (11e-6, 0.13e-6, 0.6, "w = 1.1e-05 m is not on the grid"), (7.5e-6, 0.13e-6, 0.6, "w = 7.5e-06 m is not"),
    (10e-6, 0.165e-6, 0.6, "l = 1.65e-07 m is not on the grid"), (10e-6, 0.13e-6, 1.01, "vs = 1.01 is outside"),
    (10e-6, 0.13e-6, -0.01, "vs = -0.01 is outside"), (math.nan, 0.13e-6, 0.6, "w = nan m is not"),
    (10e-6, 0.13e-6, math.nan, "vs = nan is outside"),
])
def test_a_point_off_the_table(w, l, vs, message):
    with pytest.raises(crossings.PointError, match=f"{HOT}: {message}"):
        crossings.load(crossing(HOT)).current(w, l, vs)


def test_a_finger_of_the_grid_given_with_rounding():
    curves = crossings.load(crossing(HOT))
    assert curves.current(320.0 / 32 * 1e-6, 0.13e-6, 0.7) == curves.current(10e-6, 0.13e-6, 0.7)


# ----------------------------------------------------------------------------
# Table faults
# ----------------------------------------------------------------------------
def faulty(tmp_path, change):
    folder = tmp_path / "tables"
    folder.mkdir()
    lines = (TABLES / TABLE).read_text().splitlines()
    (folder / TABLE).write_text("\n".join(change(lines)) + "\n")
    return folder


def replaced(lines, number, old, new):
    return [line.replace(old, new) if index == number else line for index, line in enumerate(lines, 1)]


BODY = len(crossings.header(CROSSINGS)) + 1


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["# crossings by hand"] + lines[1:], ":1: the first line does not name the generator"),
    (lambda lines: lines[:BODY - 2] + lines[BODY - 1:], "the column line is not"),
    (lambda lines: replaced(lines, BODY + 3, "e-0", "e-O"), f":{BODY + 3}: a garbled value"),
    (lambda lines: replaced(lines, BODY + 3, "e-0", "e+inf"), f":{BODY + 3}: a garbled value"),
    (lambda lines: replaced(lines, BODY + 3, ",0.06,", ",0.061,"), f":{BODY + 3}: vs = 0.061 is not on the grid"),
    (lambda lines: replaced(lines, BODY + 3, ",2e-06,", ",3e-06,"), f":{BODY + 3}: w = 3e-06 is not on the grid"),
    (lambda lines: replaced(lines, BODY + 3, ",0.06,", ",0.06,-"), f":{BODY + 3}: a drain current that is not"),
    (lambda lines: replaced(lines, BODY + 3, ",0.06,", ",0.06,0,"), f":{BODY + 3}: 8 fields, not 7"),
    (lambda lines: replaced(lines, BODY + 3, ",0.06,", ",0.04,"), f":{BODY + 3}: a second row for one grid point"),
    (lambda lines: lines[:BODY + 3] + lines[BODY + 4:], "truncated, no row for tt at -40 C and 1.14 V"),
    (lambda lines: lines[:-1], "truncated, no row for ff_cold at 85 C and 1.26 V"),
])
def test_a_broken_table_fails(tmp_path, change, message):
    folder = faulty(tmp_path, change)
    with pytest.raises(CrossingError, match=message) as error:
        crossings.load(crossing(HOT), folder)
    assert "\n" not in str(error.value) and str(folder / TABLE) in str(error.value)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CrossingError, match="no crossing table"):
        crossings.load(crossing(HOT), tmp_path)


def test_a_table_without_the_crossing_fails(tmp_path):
    folder = faulty(tmp_path, lambda lines: [line for line in lines if not line.startswith("ff_cold,85,1.26,")])
    with pytest.raises(CrossingError, match=f"no rows for {HOT}; run the table generator"):
        crossings.load(crossing(HOT), folder)


@pytest.mark.parametrize("content", [b"\x7fELF\x02\x01\x01\x00\x00\x00", b"# generated \xff\xfe\xc3(\n"])
def test_a_binary_or_undecodable_input_fails_with_one_line(tmp_path, content):
    (tmp_path / TABLE).write_bytes(content)
    with pytest.raises(CrossingError) as error:
        crossings.load(crossing(HOT), tmp_path)
    assert "\n" not in str(error.value) and str(tmp_path / TABLE) in str(error.value)
    path = tmp_path / "limits.toml"
    path.write_bytes(content)
    with pytest.raises(CrossingError) as error:
        crossings.read(path, SIGNOFF)
    assert "\n" not in str(error.value) and str(path) in str(error.value)


# ----------------------------------------------------------------------------
# The model
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ss_hot 85 C 1.14 V", "ff_cold -40 C 1.26 V"])
def test_a_crossing_at_a_corners_own_point_equals_the_corners_idd(name):
    # the gm/ID table and the crossing table apart, with the spiral's drop left out of both
    data = design.load()
    found = crossing(name)
    worst = max(model.idd(data, found.corner, band) for band in model.BANDS)
    assert model.crossing_idd(data, found) == pytest.approx(worst, rel=2e-3)


def test_worst_band_is_the_band_of_both_pull_ups():
    data = design.load()
    found = crossing(HOT)
    by_band = {band: model.crossing_idd(data, found, band) for band in model.BANDS}
    assert model.crossing_idd(data, found) == by_band["18"] > by_band["21"] > by_band["24"]
    pull_up = found.vdd / passives.resistor("rhigh", data["rt2"]["w"], data["rt2"]["l"], "ff_cold", temperature=85.0)
    assert by_band["18"] - by_band["21"] == pytest.approx(pull_up, rel=1e-9)


def test_idd_rises_with_vdd_and_temperature():
    data = design.load()
    values = {(item.corner, item.temperature, item.vdd): model.crossing_idd(data, item) for item in CROSSINGS}
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert values[corner, 85.0, 1.26] > values[corner, 85.0, 1.14] > values[corner, -40.0, 1.14]
        assert values[corner, 85.0, 1.26] > values[corner, -40.0, 1.26] > values[corner, -40.0, 1.14]
    assert max(values, key=values.get) == ("ff_cold", 85.0, 1.26)


def test_a_replica_current_is_taken_as_it_is(tmp_path):
    data = design.load()
    found = crossing(HOT)
    pull_ups = model.crossing_idd(data, found) - model.crossing_idd(data, found, "24")
    # no crossing table is read when the current is given
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    (folder / TABLE).unlink()
    assert model.crossing_idd(data, found, current=3e-3, folder=folder) == pytest.approx(3e-3 + pull_ups, rel=1e-9)


def test_a_finger_off_the_table_is_a_model_error():
    data = copy.deepcopy(design.load())
    data["mcg"]["w"] = 12.0 * data["mcg"]["ng"]
    with pytest.raises(model.ModelError, match=f"mcg at {HOT}: w = 1.2e-05 m is not on the grid"):
        model.crossing_idd(data, crossing(HOT))


def test_no_bias_point_is_a_model_error():
    data = copy.deepcopy(design.load())
    data["rb"].update(w=1.0, l=1000.0)
    with pytest.raises(model.ModelError, match="no bias point"):
        model.crossing_idd(data, crossing(HOT))


def test_an_unknown_band_is_a_model_error():
    with pytest.raises(model.ModelError, match="no band '19'"):
        model.crossing_idd(design.load(), crossing(HOT), "19")


def test_a_missing_crossing_table_is_not_a_model_error(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    (folder / TABLE).unlink()
    with pytest.raises(CrossingError, match="no crossing table"):
        model.crossing_idd(design.load(), crossing(HOT), folder=folder)
    assert not issubclass(CrossingError, model.ModelError)


# ----------------------------------------------------------------------------
# The model against ngspice on the schematic
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """lna_core's schematic and the spiral model, written from the committed sizing."""
    folder = tmp_path_factory.mktemp("schematic")
    data = design.load()
    netlist.write(data, folder)
    spiral.write(data, folder / "spiral.lib")
    return folder


def spice_idd(found, folder, run):
    """IDD (A) of the rf bench's harness at one crossing, high-gain mode, worst band, from ngspice."""
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    lines = [f"* IDD of lna_core at {found.name}", f".lib {models / 'cornerMOSlv.lib'} {found.process}",
             f".lib {models / 'cornerRES.lib'} {found.res}", f".lib {models / 'cornerCAP.lib'} {found.cap}",
             f".temp {found.temperature:g}", f".param vdd={found.vdd:g}", f".include {folder / 'spiral.lib'}",
             f".include {folder / 'lna_core.spice'}", *proof.harness(), ".control"]
    for band, (t1, t2, frequency) in model.BANDS.items():
        lines += [f"alterparam t1={t1}", f"alterparam t2={t2}", f"alterparam fband={frequency:g}",
                  "alterparam low=0", "reset", "op", f"let idd_b{band} = -i(vdd)", f"print idd_b{band}"]
    output = spice.run(run, "idd.sp", "\n".join(lines + [".endc", ".end", ""]), RuntimeError)
    values = [float(line.split()[2]) for line in output.splitlines() if line.startswith("idd_b")]
    assert len(values) == len(model.BANDS) and all(numpy.isfinite(values))
    return max(values)


@pytest.mark.parametrize("name", [item.name for item in CROSSINGS])
def test_model_against_ngspice_on_the_schematic(schematic, name, tmp_path):
    found = crossing(name)
    ours = model.crossing_idd(design.load(), found, paths={})
    theirs = spice_idd(found, schematic, tmp_path)
    print(f"IDD at {name}: model {ours * 1e3:.4f} mA, ngspice {theirs * 1e3:.4f} mA, "
          f"{100 * (ours / theirs - 1):+.2f} %")
    assert ours == pytest.approx(theirs, rel=TOLERANCE)



def test_the_tables_command_covers_the_crossing_table_first(monkeypatch):
    from biarx import cli, devices, tables

    order = []
    monkeypatch.setattr(crossings, "main", lambda args: order.append("crossings"))
    monkeypatch.setattr(devices, "main", lambda args: order.append("devices"))
    assert cli.main(["tables", "--check"]) == 0
    assert order == ["crossings", "devices"]
    assert tables.main is not None

# ============================================================================
# test_paths.py  Wire resistance of the RF paths
# ============================================================================
import math
import re

import pytest

from biarx import cli, design, paths
from conftest import CASES

FOLDER = CASES / "paths"
CASE = FOLDER / "lna_core.spice"
SCHEMATIC = FOLDER / "schematic.spice"


def series(*ohms):
    return sum(ohms)


def parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


def one(extracted, row, schematic=SCHEMATIC):
    [(_, ohms)] = paths.measure(extracted, schematic, [row])
    return ohms


def edited(tmp_path, text, name="lna_core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def valued(text, values):
    """The case with the named wire resistors set to new values."""
    for name, ohms in values.items():
        text, count = re.subn(rf"^({name} \S+ \S+) \S+$", rf"\g<1> {ohms}", text, flags=re.M)
        assert count == 1
    return text


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ladder():
    expected = series(1.5, parallel(4.0, series(2.2, parallel(3.3, series(0.47, 6.8)))))
    ohms = one(FOLDER / "ladder.spice", ("ladder", "vss", "cf2:bottom", "pin:vss", None))
    assert ohms == pytest.approx(expected, rel=1e-9)


def test_unbalanced_bridge():
    r1, r2, r3, r4, r5 = 1.0, 2.0, 3.0, 4.5, 5.0
    expected = ((r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4))
                / ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4)))
    ohms = one(FOLDER / "bridge.spice", ("bridge", "tank", "mcg:d", "pin:tank", None))
    assert ohms == pytest.approx(expected, rel=1e-9)


def test_group_is_shorted():
    _, _, instances = paths.extraction(CASE)
    groups = paths.terminals(instances, paths.schematic(SCHEMATIC), CASE)
    assert groups[("mcg", "d")] == {"tank__t1", "tank__t2"}

    # the 5 ohm resistor between the two drains carries no current
    ohms = one(CASE, ("drain", "tank", "mcg:d", "pin:tank", None))
    assert ohms == pytest.approx(parallel(0.2, 0.3), rel=1e-9)


def test_touching_groups_are_zero():
    assert one(CASE, ("touch", "tank", "pin:tank", "pin:tank", None)) == 0.0
    assert paths.effective([("a", "b", 0.0), ("b", "c", 2.0)], {"a"}, {"b"}, "short") == 0.0
    assert paths.effective([("a", "b", 0.0), ("b", "c", 2.0)], {"a"}, {"c"}, "short") == 2.0


def test_every_path_of_the_case():
    found = {row[0]: ohms for row, ohms in paths.measure(CASE, SCHEMATIC)}
    assert found == pytest.approx({
        "gate": parallel(0.5, 0.5), "feedback": 4.0, "source": series(0.1, parallel(0.3, 0.6)),
        "drain": parallel(0.2, 0.3), "tank bank ct0": 0.7, "tank bank ct1": 0.8, "tank bank ct2": 0.9,
        "tank bank c1": 1.1, "tank bank mhg": 1.2, "out": 0.6, "cf2 return": parallel(0.25, 0.25),
        "rb return": 1.5, "switch return mt1": parallel(1.0, 1.0), "switch return mt2": parallel(1.2, 1.2),
        "switch return mlg": 2.5}, rel=1e-9)


def test_stand_in_extraction():
    rows = [("source", "src", "cin:bottom", "mcg:s", 0.5), ("drain", "tank", "mcg:d", "pin:tank", None)]
    found = [ohms for _, ohms in paths.measure(CASES / "extracted_lna_core_rc.spice", SCHEMATIC, rows)]
    assert found == pytest.approx([parallel(0.112, 0.108), parallel(0.0412, 0.0398)], rel=1e-9)


# ----------------------------------------------------------------------------
# Worst switch return
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("mt1, mt2, switch", [(3.0, 1.2, "mt1"), (1.2, 3.0, "mt2")])
def test_worst_switch_return(tmp_path, mt1, mt2, switch):
    text = valued(CASE.read_text(), {"Rw26": mt1, "Rw27": mt1, "Rw29": mt2, "Rw30": mt2})
    results = paths.measure(edited(tmp_path, text), SCHEMATIC)
    row, ohms = paths.worst(results)
    assert row[2] == f"{switch}:s"
    assert ohms == pytest.approx(max(mt1, mt2) / 2, rel=1e-9)
    assert f"The worst switch return is that of {switch}, {ohms:.3f} ohm" in paths.report(
        results, "commit 0000000", CASE, SCHEMATIC)


# ----------------------------------------------------------------------------
# Status against a target
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ohms, target, expected", [
    (1.001, 1.0, "missed"), (1.0, 1.0, "met"), (0.999, 1.0, "met"),
    (0.501, 0.5, "missed"), (0.5, 0.5, "met"), (3.0, None, "none")])
def test_status_just_past_and_at_a_target(ohms, target, expected):
    assert paths.status(ohms, target) == expected


def test_switch_return_just_past_its_target_is_missed(tmp_path):
    target = {row[0]: row[4] for row in paths.PATHS}["switch return mt2"]
    ohms = 2 * (target + 0.001)
    text = valued(CASE.read_text(), {"Rw26": 1.2, "Rw27": 1.2, "Rw29": ohms, "Rw30": ohms})
    results = paths.measure(edited(tmp_path, text), SCHEMATIC)
    row, found = paths.worst(results)
    assert row[0] == "switch return mt2"
    assert found == pytest.approx(target + 0.001, rel=1e-9)
    lines = paths.report(results, "commit 0000000", CASE, SCHEMATIC).splitlines()
    assert lines[lines.index("   * - switch return mt2") + 5] == "     - missed"
    assert lines[-1] == (f"The worst switch return is that of mt2, {found:.3f} ohm against a target of "
                         f"{target:g} ohm (missed).")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("Rw4 src__t0 src__n1 0.1", "Rw4 src__t0 src__n1", "garbled line"),
    ("Rw4 src__t0 src__n1 0.1", "Rw4 src__t0 src__n1 abc", "garbled line"),
    ("Rw4 src__t0 src__n1 0.1", "Rw4 src__t0 src__n1 -0.1", "garbled line"),
    ("X17 swg lg vss__t12 vss__t8", "X17 swg lg", "garbled line"),
    ("X4 tank__t3 gate__t1 cap_cmim l=5u w=5u", "X4 tank__t3 gate__t1 cap_cmim l=5u", "garbled line"),
    ("X4 tank__t3 gate__t1 cap_cmim l=5u w=5u", "X4 tank__t3 gate__t1 cap_cmim l=5u w=6u", "matches no device"),
    ("X4 tank__t3 gate__t1", "X4 gate__t1 tank__t3", "matches no device"),
    ("Rw20 vss vss__t2 1.5\n", "", "path rb return .* not connected"),
    ("Rw0 gate gate__t1 4.0\nRw1 gate gate__t2 0.5\nRw2 gate gate__t3 0.5\nRw3 gate__t2 gate__t3 1.0\n", "",
     "path gate .* net gate has no wire resistor"),
])
def test_broken_extraction(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(paths.PathError, match=message):
        paths.measure(edited(tmp_path, text.replace(old, new)), SCHEMATIC)


@pytest.mark.parametrize("row, message", [
    (("bias", "bias", "pin:vss", "pin:vss", None), "path bias .* net bias has no node"),
    (("gate", "gate", "cf3:top", "mcg:g", None), "path gate .* cf3:top has no node"),
    (("gate", "gate", "cf2:side", "mcg:g", None), "path gate .* cf2:side has no node"),
    (("sw1", "sw1", "pin:sw1", "mt1:d", None), "path sw1 .* pin:sw1 has no node"),
    (("drain", "gate", "mcg:d", "mcg:g", None), "path drain .* mcg:d is on net tank, not gate"),
])
def test_broken_path(row, message):
    with pytest.raises(paths.PathError, match=message):
        paths.measure(CASE, SCHEMATIC, [row])


def test_missing_files(tmp_path):
    with pytest.raises(paths.PathError, match="no extraction"):
        paths.measure(tmp_path / "lna_core.spice", SCHEMATIC)
    with pytest.raises(paths.PathError, match="no schematic"):
        paths.measure(CASE, tmp_path / "lna_core.spice")


def test_schematic_line_that_is_no_instance(tmp_path):
    text = SCHEMATIC.read_text().replace(".ends", "rstray gate vss 1k\n.ends")
    with pytest.raises(paths.PathError, match="garbled line 'rstray"):
        paths.measure(CASE, edited(tmp_path, text, "schematic.spice"))


def test_device_of_two_names(tmp_path):
    text = SCHEMATIC.read_text().replace(".ends", "xcf3_1 gate vss cap_cmim w=61.25u l=61.25u\n.ends")
    with pytest.raises(paths.PathError, match="matches cf2 and cf3"):
        paths.measure(CASE, edited(tmp_path, text, "schematic.spice"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_writes_the_report(tmp_path, capsys):
    out = tmp_path / "doc" / "paths.rst"
    arguments = ["paths", "--extracted", str(CASE), "--schematic", str(SCHEMATIC), "--out", str(out)]
    assert cli.main(arguments) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == ".. Generated by biarx paths from tests/cases/paths/lna_core.spice; do not edit."
    assert lines.index("   * - drain") + 3 == lines.index("     - 0.120")
    assert sum(line.startswith("   * - ") for line in lines) == len(paths.PATHS) + 1
    assert lines[-1] == "The worst switch return is that of mt2, 0.600 ohm against a target of 2 ohm (met)."

    assert cli.main(["paths", "--extracted", str(tmp_path / "none.spice"), "--out", str(out)]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_command_keeps_the_supply_study(tmp_path):
    out = tmp_path / "paths.rst"
    out.write_text(f"old report\n\n{paths.SUPPLY_MARK}\nstudy\n")
    assert cli.main(["paths", "--extracted", str(CASE), "--schematic", str(SCHEMATIC), "--out", str(out)]) == 0
    text = out.read_text()
    assert "old report" not in text
    assert text.endswith(f"\n\n{paths.SUPPLY_MARK}\nstudy\n")


# ----------------------------------------------------------------------------
# Committed resistances
# ----------------------------------------------------------------------------
def results(**ohms):
    return [((name, "net", "a", "b", None), value) for name, value in ohms.items()]


@pytest.mark.parametrize("built, committed, strays", [
    (2.49, 2.0, False), (2.51, 2.0, True), (1.51, 2.0, False), (1.49, 2.0, True),
    (0.69, 0.4, False), (0.71, 0.4, True), (0.11, 0.4, False), (0.09, 0.4, True)])
def test_compare_just_inside_and_past_the_tolerance(built, committed, strays):
    found = paths.compare(results(gate=built), {"gate": committed}, "lna.toml")
    assert bool(found) == strays


@pytest.mark.parametrize("committed", [None, {}, {"gate": 1.0}, {"gate": 1.0, "source": 0.4, "drain": 1.0},
                                       {"gate": "one", "source": 0.4}, {"gate": -1.0, "source": 0.4},
                                       {"gate": 0.0, "source": 0.4}, {"gate": math.nan, "source": 0.4},
                                       {"gate": math.inf, "source": 0.4}, {"gate": 1.0, "source": -math.inf}])
def test_compare_with_missing_or_garbled_committed_figures_fails(committed):
    with pytest.raises(paths.PathError):
        paths.compare(results(gate=1.0, source=0.4), committed, "lna.toml")


def test_command_fails_where_a_path_strays(tmp_path, capsys):
    out = tmp_path / "paths.rst"
    arguments = ["paths", "--extracted", str(CASE), "--schematic", str(SCHEMATIC), "--out", str(out)]
    assert cli.main(arguments) == 0
    figures = {line.split(":")[0]: float(line.split()[-3]) for line in capsys.readouterr().out.splitlines()}
    sizing = tmp_path / "lna.toml"
    text = design.DEFAULT.read_text().split("[paths]")[0]
    committed = "\n".join(f'"{name}" = {value}' for name, value in figures.items())
    sizing.write_text(text + "[paths]\n" + committed + "\n")
    written = out.read_text()
    out.write_text(written + "kept\n")
    assert cli.main(arguments + ["--check", str(sizing)]) == 0
    assert out.read_text() == written + "kept\n"
    sizing.write_text(text + "[paths]\n" + committed.replace(f'"gate" = {figures["gate"]}', '"gate" = 9.0') + "\n")
    assert cli.main(arguments + ["--check", str(sizing)]) == 1
    assert "gate" in capsys.readouterr().err


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "0.0"])
def test_command_fails_on_a_committed_resistance_that_is_no_finite_positive_number(tmp_path, capsys, word):
    sizing = tmp_path / "lna.toml"
    text = design.DEFAULT.read_text()
    old = re.search(r'^"gate" += .*$', text, re.M).group(0)
    sizing.write_text(text.replace(old, f'"gate"               = {word}'))
    arguments = ["paths", "--extracted", str(CASE), "--schematic", str(SCHEMATIC), "--check", str(sizing)]
    assert cli.main(arguments) == 1
    [line] = capsys.readouterr().err.strip().splitlines()
    assert "[paths] gate must be a finite resistance" in line and line.endswith(f"not {float(word)!r}")


def test_the_sizing_reader_knows_every_path_in_order():
    assert tuple(row[0] for row in paths.PATHS) == design.PATH_NAMES

# ============================================================================
# test_design.py  Sizing file reader
# ============================================================================
import re

import pytest

from biarx import design


def test_committed_sizing_loads():
    data = design.load()
    assert data["mcg"]["ng"] >= 1
    assert design.mim_farads(data["cf2"]) > 1e-12


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="no sizing file"):
        design.load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(design.DEFAULT.read_text().replace("[mcg]", "[mcg"))
    with pytest.raises(design.DesignError, match="not TOML"):
        design.load(path)


def test_missing_section(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(design.DEFAULT.read_text().replace("[ct2]", "[ct9]"))
    with pytest.raises(design.DesignError, match=r"\[ct2\]"):
        design.load(path)


@pytest.mark.parametrize("old, new", [("w  = 320.0", "w  = -320.0"), ("ng = 32", "ng = 32.5"), ("nr = 5", "nr = 0")])
def test_bad_values(tmp_path, old, new):
    text = design.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "lna.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(design.DesignError):
        design.load(path)


def test_mim_unit_just_past_its_side(tmp_path):
    text = design.DEFAULT.read_text()
    path = tmp_path / "lna.toml"
    for side, good in (("70.005", False), ("70.0", True)):
        path.write_text(re.sub(r"(\[cf2\][^\n]*\nw\s*=\s*)[\d.]+", lambda match: match.group(1) + side, text))
        if good:
            assert design.load(path)["cf2"]["w"] == 70.0
        else:
            with pytest.raises(design.DesignError, match="at most 70"):
                design.load(path)


# ----------------------------------------------------------------------------
# Every value a finite number
# ----------------------------------------------------------------------------
def edited(tmp_path, section, key, word):
    """The committed sizing with one value of one section written as word."""
    text = design.DEFAULT.read_text()
    pattern = rf"(^\[{section}\][^\[]*?^{re.escape(key)}\s*=\s*)[^\s#]+"
    changed, count = re.subn(pattern, lambda match: match.group(1) + word, text, count=1, flags=re.M | re.S)
    assert count == 1, (section, key)
    path = tmp_path / "lna.toml"
    path.write_text(changed)
    return path


def fails_naming(path, section, key):
    with pytest.raises(design.DesignError) as error:
        design.load(path)
    text, name = str(error.value), key.strip('"')
    assert len(text.splitlines()) == 1, text
    assert text.startswith(f"{path}: [{section}] {name} must be "), text
    return text


# each value as TOML writes it and as the error prints it
WORDS = {
    "nan":      ("nan",    "nan"),
    "inf":      ("inf",    "inf"),
    "-inf":     ("-inf",   "-inf"),
    "string":   ("'wide'", "'wide'"),
    "bool":     ("true",   "True"),
    "zero":     ("0",      "0"),
    "negative": ("-1.0",   "-1.0"),
}


# a width, a length, a spiral value, each count and two paths; a path of 0 ohm loads
KEYS = [("cf2", "w"), ("mcg", "l"), ("l1", "d"), ("mcg", "ng"), ("cin", "count"), ("l1", "nr"), ("paths", '"gate"'),
        ("paths", '"cf2 return"')]
BROKEN = [(section, key, word) for section, key in KEYS for word in WORDS if not (section == "paths" and word == "zero")]


@pytest.mark.parametrize("section, key, word", BROKEN, ids=["-".join((section, key.strip('"'), word))
                                                           for section, key, word in BROKEN])
def test_a_value_that_is_no_finite_number_fails_naming_section_and_key(tmp_path, section, key, word):
    written, printed = WORDS[word]
    text = fails_naming(edited(tmp_path, section, key, written), section, key)
    assert text.endswith(f", not {printed}"), text


def test_the_message_of_a_nan_width(tmp_path):
    path = edited(tmp_path, "cf2", "w", "nan")
    with pytest.raises(design.DesignError) as error:
        design.load(path)
    assert str(error.value) == f"{path}: [cf2] w must be a finite number above 0, not nan"


def test_a_width_just_above_0_loads(tmp_path):
    assert design.load(edited(tmp_path, "cf2", "w", "1e-9"))["cf2"]["w"] == 1e-9


def test_a_path_of_exactly_0_loads(tmp_path):
    assert design.load(edited(tmp_path, "paths", '"gate"', "0.0"))["paths"]["gate"] == 0.0
    fails_naming(edited(tmp_path, "paths", '"gate"', "-1e-9"), "paths", "gate")


def test_paths_may_be_left_out(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(design.DEFAULT.read_text().split("[paths]")[0])
    assert "paths" not in design.load(path)


@pytest.mark.parametrize("word, good", [("1", True), ("1.0", True), ("0.5", False), ("1.5", False)])
@pytest.mark.parametrize("section, key", [("mcg", "ng"), ("cin", "count"), ("l1", "nr")])
def test_a_count_of_1_loads_and_a_fraction_fails(tmp_path, section, key, word, good):
    path = edited(tmp_path, section, key, word)
    if good:
        assert design.load(path)[section][key] == 1
    else:
        assert "whole number of at least 1" in fails_naming(path, section, key)


@pytest.mark.parametrize("old, new, message", [
    ("ng = 32", "ng = 32\nnf = 2", r"\[mcg\] has unknown key\(s\) nf"),
    ("l  = 0.13\nng = 32", "ng = 32", r"\[mcg\] l is missing"),
    ('"gate"  ', '"gates" ', "unknown path 'gates'"),
    ("[paths]", "[wires]\nx = 1\n\n[paths]", "unknown section"),
], ids=["unknown key", "missing key", "unknown path", "unknown section"])
def test_a_garbled_sizing_fails(tmp_path, old, new, message):
    text = design.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "lna.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


def test_paths_that_are_no_table_fail(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text("paths = 2\n" + design.DEFAULT.read_text().split("[paths]")[0])
    with pytest.raises(design.DesignError, match=r"\[paths\] must be a table, not 2"):
        design.load(path)


@pytest.mark.parametrize("word", ["nan", "'1'", "0"])
def test_an_equation_point_that_is_no_finite_number_fails(tmp_path, word):
    path = tmp_path / "lna.toml"
    path.write_text(design.DEFAULT.read_text() + f"\n[equation]\nmcg_l = 0.13\ncf1 = {word}\n")
    fails_naming(path, "equation", "cf1")

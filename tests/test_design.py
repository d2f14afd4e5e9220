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

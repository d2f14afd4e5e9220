# ============================================================================
# test_spiral.py  Spiral inductance, resistance and model
# ============================================================================
import math

import pytest

from biarx import design, spiral
from conftest import run_ngspice


def test_current_sheet_against_modified_wheeler():
    # both expressions are in Mohan et al.; the octagon's Wheeler constants are 2.25 and 3.55
    w, s, d, nr = 5.0, 2.1, 110.0, 5
    outer = spiral.outer_diameter(w, s, d, nr)
    mean, fill = (outer + d) / 2 * 1e-6, (outer - d) / (outer + d)
    wheeler = 2.25 * 4e-7 * math.pi * nr ** 2 * mean / (1 + 3.55 * fill)
    assert spiral.inductance(w, s, d, nr) == pytest.approx(wheeler, rel=0.05)
    assert spiral.inductance(w, s, d, nr) == pytest.approx(5.53e-9, rel=0.01)


def test_bad_dimensions():
    with pytest.raises(ValueError):
        spiral.inductance(5.0, 2.1, -110.0, 5)
    with pytest.raises(ValueError):
        spiral.resistance({"tm2": (100.0, 1.0), "tm1": (0.0, 0.0)}, 5.0, 0.0, 27.0)


METAL = {"tm2": (11600.0, 4700.0), "tm1": (1100.0, 500.0), "overlap": 550.0}


def test_resistance_at_low_frequency_is_the_sheet_figure():
    # at 1 kHz the skin depth is far beyond the metal, so R is sheet x squares
    squares = {name: METAL[name][0] / 5.0 / 5.0 for name in ("tm2", "tm1")}
    direct = 0.011 * squares["tm2"] + 0.018 * squares["tm1"]
    assert spiral.resistance(METAL, 5.0, 1e3, 27.0) == pytest.approx(direct, rel=0.002)
    assert spiral.resistance(METAL, 5.0, 1e3, 85.0) == pytest.approx(direct * (1 + 3.9e-3 * 58), rel=0.002)


def test_skin_effect_raises_resistance():
    dc = spiral.resistance(METAL, 5.0, 1e3, 27.0)
    # at 1.8 GHz in TopMetal2 the skin depth is 2.15 um against 3 um of metal
    depth = math.sqrt(3.3e-8 / (math.pi * 1.8e9 * 4e-7 * math.pi))
    assert depth == pytest.approx(2.15e-6, rel=0.01)
    assert spiral.resistance(METAL, 5.0, 1.8e9, 27.0) / dc == pytest.approx(1.8, abs=0.1)


@pytest.mark.parametrize("area, winner", [(11600.0, "drawn"), (2000.0, "q")])
def test_series_takes_the_larger_in_both_orders(area, winner):
    metal = dict(METAL, tm2=(area, 1.0))
    inductance = 5.5e-9
    by_q = 2 * math.pi * 1.8e9 * inductance / 8
    drawn = spiral.resistance(metal, 5.0, 1.8e9, 27.0)
    assert (drawn > by_q) == (winner == "drawn")
    assert spiral.series(metal, 5.0, inductance, 1.8e9, 27.0) == pytest.approx(max(drawn, by_q))


def test_model_resistance_in_ngspice_equals_python(tmp_path):
    data = design.load()
    path = spiral.write(data, tmp_path / "spiral.lib")
    model = spiral.model(data)
    expected = spiral.series(model["metal"], data["l1"]["w"], model["inductance"], 1.8e9, 85.0)
    deck = "\n".join(["* spiral series resistance", ".param fband=1.8e9", ".temp 85", f".include {path}",
                      "xl plus 0 0 inductor2", "vplus plus 0 1", ".control", "op", "let r = -1 / i(vplus)",
                      "print r", ".endc", ".end", ""])
    status, output, figures = run_ngspice(deck, tmp_path)
    assert status == 0, output
    assert figures["r"][0] == pytest.approx(expected, rel=1e-4)

# ============================================================================
# test_spiral.py  Spiral inductance, resistance and model
# ============================================================================
import math

import pytest

from biarx import design, spiral
from conftest import CASES, run_ngspice

BANDS = (1.8e9, 2.1e9, 2.4e9)


def test_inductance_of_a_hand_example():
    # w 5, s 2.1, d 110 um and 5 turns; the PCell adds one 10 nm grid step per gap
    outer = 110 + 2 * 5 * 5 + 2 * 4 * (2.1 + 0.01)
    assert outer == pytest.approx(176.88)
    assert spiral.outer_diameter(5.0, 2.1, 110.0, 5) == pytest.approx(outer, abs=1e-9)

    # current sheet of Mohan et al., octagon: c1 1.07, c2 2.29, c3 0, c4 0.19
    mean, fill = (176.88 + 110) / 2 * 1e-6, (176.88 - 110) / (176.88 + 110)
    sheet = 4e-7 * math.pi * 25 * mean * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    assert sheet == pytest.approx(5.533e-9, rel=1e-3)
    assert spiral.inductance(5.0, 2.1, 110.0, 5) == pytest.approx(sheet, rel=1e-6)

    # modified Wheeler, octagon: K1 2.25, K2 3.55, within 5 % of the current sheet
    wheeler = 2.25 * 4e-7 * math.pi * 25 * mean / (1 + 3.55 * fill)
    assert spiral.inductance(5.0, 2.1, 110.0, 5) == pytest.approx(wheeler, rel=0.05)


def test_bad_dimensions():
    with pytest.raises(ValueError):
        spiral.inductance(5.0, 2.1, -110.0, 5)
    with pytest.raises(ValueError):
        spiral.resistance({"tm2": (100.0, 1.0), "tm1": (0.0, 0.0)}, 5.0, 0.0, 27.0)


# a track without TopVia2, and the same track with the committed sizing's cuts
METAL = {"tm2": (11600.0, 4700.0), "tm1": (1100.0, 500.0), "overlap": 550.0, "vias": (), "feeds": ()}
CUT_METAL = dict(METAL, vias=(4,) * 10, feeds=(6, 6))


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


def test_via_resistance_of_the_committed_sizing():
    l1 = design.load()["l1"]
    metal = spiral.drawn(l1["w"], l1["s"], l1["d"], l1["nr"])
    assert metal["vias"] == (4,) * 10
    assert metal["feeds"] == (6, 6)
    assert spiral.cut_resistance(metal["vias"]) == pytest.approx(2.75)
    assert spiral.via_resistance(metal, 27.0) == pytest.approx(2.75 + 2 * 1.1 / 6)
    assert spiral.via_resistance(metal, 85.0) == pytest.approx((2.75 + 2 * 1.1 / 6) * (1 + 3.9e-3 * 58))


@pytest.mark.parametrize("frequency, temperature", [(1e3, 27.0), (1.8e9, 85.0), (2.4e9, -40.0)])
def test_vias_add_to_the_track_without_skin_effect(frequency, temperature):
    track = spiral.resistance(METAL, 5.0, frequency, temperature)
    added = spiral.resistance(CUT_METAL, 5.0, frequency, temperature) - track
    assert added == pytest.approx((2.75 + 2 * 1.1 / 6) * (1 + 3.9e-3 * (temperature - 27)))


@pytest.mark.parametrize("area, vias, winner", [
    (11600.0, (4,) * 10, "drawn"),
    (2000.0, (), "q"),
    (8800.0, (), "both"),
])
def test_coefficients_meet_the_model_at_the_three_temperatures(area, vias, winner):
    metal = dict(METAL, tm2=(area, 1.0), vias=vias)
    inductance = 5.5e-9
    by_q = 2 * math.pi * 1.8e9 * inductance / 8
    drawn = [spiral.resistance(metal, 5.0, 1.8e9, t) for t in spiral.FIT]
    wins = {"drawn" if r > by_q else "q" for r in drawn}
    assert wins == ({"drawn", "q"} if winner == "both" else {winner})

    r27, tc1, tc2 = spiral.coefficients(metal, 5.0, inductance, 1.8e9)
    for temperature in spiral.FIT:
        delta = temperature - 27
        expected = spiral.series(metal, 5.0, inductance, 1.8e9, temperature)
        assert r27 * (1 + tc1 * delta + tc2 * delta ** 2) == pytest.approx(expected, rel=1e-12)
    if winner == "q":
        assert (tc1, tc2) == pytest.approx((0.0, 0.0), abs=1e-15)


def ngspice_resistance(lib, folder, points, before=()):
    """R across inductor2 in ngspice at each (fband, temperature), the band set as the benches set it."""
    control = [*before]
    for index, (frequency, temperature) in enumerate(points):
        control += [f"alterparam fband={frequency:g}", "reset", f"option temp={temperature:g}", "op",
                    f"let r_{index} = -1 / i(vplus)", f"print r_{index}"]
    deck = "\n".join(["* spiral series resistance", ".param fband=1e9", f".include {lib}", "xl plus 0 0 inductor2",
                      "vplus plus 0 1", ".control", *control, ".endc", ".end", ""])
    status, output, figures = run_ngspice(deck, folder)
    assert status == 0, output
    assert not [line for line in output.splitlines() if line.lower().startswith("error")], output
    values = [figures.get(f"r_{index}", []) for index in range(len(points))]
    assert all(len(value) == 1 for value in values), output
    return [value[0] for value in values]


POINTS = [(frequency, temperature) for frequency in BANDS for temperature in spiral.FIT]


def test_model_resistance_in_ngspice_equals_python(tmp_path):
    data = design.load()
    path = spiral.write(data, tmp_path / "spiral.lib")
    model = spiral.model(data)
    measured = ngspice_resistance(path, tmp_path, POINTS)
    for (frequency, temperature), value in zip(POINTS, measured):
        expected = spiral.series(model["metal"], data["l1"]["w"], model["inductance"], frequency, temperature)
        assert value == pytest.approx(expected, rel=1e-4), (frequency, temperature)


def test_model_resistance_is_the_temper_form_plus_the_vias(tmp_path):
    data = design.load()
    path = spiral.write(data, tmp_path / "spiral.lib")
    model = spiral.model(data)
    new = ngspice_resistance(path, tmp_path / "new", POINTS)
    old = ngspice_resistance(CASES / "spiral_temper.lib", tmp_path / "old", POINTS)
    compared = 0
    for (frequency, temperature), before, after in zip(POINTS, old, new):
        by_q = 2 * math.pi * frequency * model["inductance"] / 8
        if before > by_q * 1.001:
            vias = spiral.via_resistance(model["metal"], temperature)
            assert after - vias == pytest.approx(before, rel=1e-3), (frequency, temperature)
            compared += 1
    assert compared >= 6


def test_model_ignores_option_tnom(tmp_path):
    data = design.load()
    path = spiral.write(data, tmp_path / "spiral.lib")
    points = [(1.8e9, 85.0), (2.4e9, -40.0)]
    plain = ngspice_resistance(path, tmp_path / "plain", points)
    shifted = ngspice_resistance(path, tmp_path / "shifted", points, before=["option tnom=28"])
    assert shifted == pytest.approx(plain, rel=1e-6)


def shown(lib, folder):
    """ngspice's listing of the resistors and then the behavioural sources of inductor2."""
    deck = "\n".join(["* inductor2 as ngspice holds it", ".param fband=1.8e9", f".include {lib}",
                      "xl plus 0 0 inductor2", "vplus plus 0 1",
                      ".control", "op", "show r", "echo sources", "show b", ".endc", ".end", ""])
    status, output, _ = run_ngspice(deck, folder)
    assert status == 0, output
    resistors, _, sources = output.partition("\nsources\n")
    assert sources, output
    return resistors, sources


def test_rspiral_is_a_plain_resistor(tmp_path):
    path = spiral.write(design.load(), tmp_path / "spiral.lib")
    line = next(line for line in path.read_text().splitlines() if line.startswith("rspiral "))
    assert "temper" not in line and "v(" not in line and "i(" not in line
    resistors, sources = shown(path, tmp_path)
    assert "r.xl.rspiral" in resistors
    assert "No matching instances" in sources and "ASRC" not in sources


def test_temper_form_is_a_behavioural_source(tmp_path):
    resistors, sources = shown(CASES / "spiral_temper.lib", tmp_path)
    assert "r.xl.rspiral" not in resistors and "No matching instances" in resistors
    assert "ASRC" in sources and "b.xl.brspiral" in sources


@pytest.mark.parametrize("frequency, temperature", [(1.8e9, 27.0), (1.8e9, 85.0), (2.4e9, 85.0)])
def test_noise_of_the_committed_model(tmp_path, frequency, temperature):
    data = design.load()
    path = spiral.write(data, tmp_path / "spiral.lib")
    ratio = spiral.noise_ratio(path, data, tmp_path / "run", frequency, temperature)
    assert ratio == pytest.approx(1.0, abs=0.01)


def test_noise_of_a_temper_model_fails(tmp_path):
    lib = CASES / "spiral_temper.lib"
    assert "temper in the resistor" in lib.read_text().splitlines()[2]
    ratio = spiral.noise_ratio(lib, design.load(), tmp_path, 1.8e9, 27.0)
    assert abs(ratio - 1) > 0.01


def test_noise_of_a_missing_lib_raises(tmp_path):
    with pytest.raises(spiral.SpiralError, match="no spiral model"):
        spiral.noise_ratio(tmp_path / "spiral.lib", design.load(), tmp_path / "run", 1.8e9, 27.0)


def test_noise_of_a_garbled_lib_raises(tmp_path):
    data = design.load()
    text = spiral.write(data, tmp_path / "spiral.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index(".ends inductor2")])
    with pytest.raises(spiral.SpiralError, match="ngspice failed"):
        spiral.noise_ratio(cut, data, tmp_path / "run", 1.8e9, 27.0)

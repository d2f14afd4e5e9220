# ============================================================================
# test_rf_bench.py  Known answers for the rf bench's measurements
# ============================================================================
import math

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice

BANDS = {"b18": 1.8e9, "b21": 2.1e9, "b24": 2.4e9}
T0 = 290.0


def run_case(case, folder, temperature=27.0):
    deck = "\n".join([
        f"* rf bench on the known-answer case {case}",
        f".temp {temperature:g}",
        ".param vdd=1.2",
        f".include {CASES / (case + '.cir')}",
        f".include {ROOT / 'benches' / 'rf_bench.inc'}",
        ".end", ""])
    return run_ngspice(deck, folder)


def one(figures, name):
    assert name in figures, f"the bench printed no {name}"
    return figures[name][-1]


def band_edges(f0):
    return f0 - 25e6, f0 + 25e6


def db20(value):
    return 20 * math.log10(abs(value))


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------
# the bench loads out with 100 fF
LOAD = 100e-15


def divider_rc(f):
    shunt = 1 / (1 / 100 + 2j * math.pi * f * (2e-12 + LOAD))
    return db20(shunt / (100 + shunt))


def divider_cr(f):
    shunt = 1 / (1 / 100 + 2j * math.pi * f * LOAD)
    return db20(shunt / (shunt + 1 / (2j * math.pi * f * 1e-12)))


@pytest.mark.parametrize("case, gain, edge", [("rf_divider_rc", divider_rc, 1), ("rf_divider_cr", divider_cr, 0)])
def test_gain_is_the_worst_band_edge(tmp_path, case, gain, edge):
    status, output, figures = run_case(case, tmp_path)
    assert status == 0, output
    for band, f0 in BANDS.items():
        expected = gain(band_edges(f0)[edge])
        other = gain(band_edges(f0)[1 - edge])
        assert abs(other - expected) > 0.02, "the case must tell the two edges apart"
        assert one(figures, f"gain_{band}") == pytest.approx(expected, abs=0.005)


def test_gain_step(tmp_path):
    status, output, figures = run_case("rf_step", tmp_path)
    assert status == 0, output
    for band, f0 in BANDS.items():
        load = 2j * math.pi * f0 * LOAD
        high = 1 / (1 / 100 + load)
        low = 1 / (1 / 100 + 0.1 + load)
        expected = db20(high / (100 + high)) - db20(low / (100 + low))
        assert one(figures, f"step_{band}") == pytest.approx(expected, abs=0.01)


# ----------------------------------------------------------------------------
# S11
# ----------------------------------------------------------------------------
def reflection(impedance):
    return db20((impedance - 50) / (impedance + 50))


@pytest.mark.parametrize("case, resistance", [("rf_reflect_r75", 75.0), ("rf_reflect_r97", 97.0)])
def test_s11_of_a_resistor(tmp_path, case, resistance):
    status, output, figures = run_case(case, tmp_path)
    assert status == 0, output
    expected = reflection(resistance)
    for band in BANDS:
        assert one(figures, f"s11_{band}") == pytest.approx(expected, abs=0.02)
        assert one(figures, f"s11_low_{band}") == pytest.approx(expected, abs=0.02)


def test_s11_just_past_the_limit(tmp_path):
    # 97 ohm reflects at -9.90 dB, so the band figure must read worse than -10 dB
    status, output, figures = run_case("rf_reflect_r97", tmp_path)
    assert status == 0, output
    for band in BANDS:
        assert one(figures, f"s11_{band}") > -10.0


def series_rl(f):
    return reflection(50 + 2j * math.pi * f * 1e-9)


def series_rc(f):
    return reflection(60 + 1 / (2j * math.pi * f * 5e-12))


@pytest.mark.parametrize("case, s11, edge", [("rf_reflect_rl", series_rl, 1), ("rf_reflect_rc", series_rc, 0)])
def test_s11_is_the_worst_band_edge(tmp_path, case, s11, edge):
    status, output, figures = run_case(case, tmp_path)
    assert status == 0, output
    for band, f0 in BANDS.items():
        expected = s11(band_edges(f0)[edge])
        assert abs(s11(band_edges(f0)[1 - edge]) - expected) > 0.02
        assert one(figures, f"s11_{band}") == pytest.approx(expected, abs=0.02)


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------
def attenuator_nf(temperature):
    """F = 1 + (L - 1) T / T0 of the T pad, L its available loss from a 50 ohm source."""
    series, shunt, source = 16.61, 66.93, 50.0
    thevenin = shunt / (source + series + shunt)
    output = series + 1 / (1 / shunt + 1 / (source + series))
    loss = output / source / thevenin ** 2
    return 10 * math.log10(1 + (loss - 1) * (temperature + 273.15) / T0)


@pytest.mark.parametrize("temperature", [27.0, 85.0, -40.0])
def test_nf_of_a_matched_attenuator(tmp_path, temperature):
    status, output, figures = run_case("rf_attenuator", tmp_path, temperature)
    assert status == 0, output
    expected = attenuator_nf(temperature)
    for band in BANDS:
        assert one(figures, f"nf_{band}") == pytest.approx(expected, abs=0.05)


def test_nf_hand_figures_differ_with_temperature():
    # the three points must be far enough apart that a source at the circuit
    # temperature instead of 290 K would fail the 0.05 dB tolerance
    figures = [attenuator_nf(t) for t in (27.0, 85.0, -40.0)]
    assert np.ptp(figures) > 0.5


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["rf_supply_b18", "rf_supply_b24"])
def test_idd_is_the_worst_band(tmp_path, case):
    status, output, figures = run_case(case, tmp_path)
    assert status == 0, output
    assert one(figures, "idd_ma") == pytest.approx(1.0 + 2.0 * 1.2, abs=1e-3)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def test_missing_block_gives_no_figure(tmp_path):
    status, output, figures = run_case("rf_no_block", tmp_path)
    for name in ("gain_b18", "nf_b18", "s11_b18", "idd_ma"):
        assert name not in figures, output


def test_garbled_case_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    # the case cut off after its first element, so the block is never closed
    text = "\n".join((CASES / "rf_divider_rc.cir").read_text().splitlines()[:3])
    deck = "\n".join(["* garbled case", ".param vdd=1.2", text, f".include {ROOT / 'benches' / 'rf_bench.inc'}",
                      ".end", ""])
    status, output, figures = run_ngspice(deck, garbled)
    for name in ("gain_b18", "nf_b18", "s11_b18", "idd_ma"):
        assert name not in figures, output

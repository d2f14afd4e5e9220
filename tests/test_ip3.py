# ============================================================================
# test_ip3.py  Known answers and broken inputs of the ip3 bench
# ============================================================================
import math
import subprocess
import sys

import numpy as np
import pytest

from biarx import ip3, model
from conftest import CASES, ROOT, figures_of, run_ngspice

BENCH = ROOT / "benches" / "ip3.sp"
LEVELS = (-36.0, -30.0)
BANDS = {"18": 1.8e9, "21": 2.1e9, "24": 2.4e9}

# polynomial.cir: y = 4 x - 16 x^3, x the voltage at the matched input
POLYNOMIAL_DB = 0.2

# the bench's window: 500 ns on a 10 ps grid, written from 100 ns on
START, STEP, SAMPLES = 100e-9, 10e-12, 50000


def run_deck(case, folder):
    deck = "\n".join([f"* ip3 bench on the known-answer case {case.stem}", ".param vdd=1.2",
                      f".include {case}", f".include {BENCH}", ".end", ""])
    return run_ngspice(deck, folder)


def run_post(folder):
    """The post script as signoff runs it, from the project's root; returns (exit status, output, figures)."""
    result = subprocess.run([sys.executable, "-m", "biarx.ip3", str(folder)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    return result.returncode, output, figures_of(output)


def assert_fails(folder, message):
    status, output, figures = run_post(folder)
    assert status != 0, output
    assert [line for line in output.splitlines() if line.startswith("Error:")], output
    assert message in output, output
    assert not [name for name in figures if name.startswith("iip3_b")], output


# ----------------------------------------------------------------------------
# Known answer through the bench and the post script
# ----------------------------------------------------------------------------
def test_polynomial_known_answer(tmp_path):
    case = CASES / "ip3" / "polynomial.cir"
    assert "4 * v(in, vss) - 16 * v(in, vss) * v(in, vss) * v(in, vss)" in case.read_text()
    status, output, _ = run_deck(case, tmp_path)
    assert status == 0, output

    # the window the post script reads
    names = sorted(path.name for path in tmp_path.glob("ip3_*.dat"))
    assert names == sorted(f"ip3_b{band}_{level:g}.dat" for band in BANDS for level in LEVELS)
    time, _ = ip3.read(tmp_path / "ip3_b21_-30.dat")
    assert len(time) == SAMPLES + 1
    assert time[0] == pytest.approx(START, rel=1e-9)
    assert time[-1] - time[0] == pytest.approx(SAMPLES * STEP, rel=1e-9)

    status, output, figures = run_post(tmp_path)
    assert status == 0, output

    # A^2 = 4/3 * 4/16 = 1/3 V^2 at the input and P_av = A^2 / (2 * 50), so 1/300 W, 5.2288 dBm
    expected = 5.2288
    for band in BANDS:
        assert len(figures.get(f"iip3_b{band}", [])) == 1, output
        assert figures[f"iip3_b{band}"][0] == pytest.approx(expected, abs=POLYNOMIAL_DB), band
        assert figures[f"iip3_spread_b{band}"][0] < 0.1, band


def test_levels_that_disagree_fail_through_the_bench(tmp_path):
    status, output, _ = run_deck(CASES / "ip3" / "fifth_order.cir", tmp_path)
    assert status == 0, output
    assert_fails(tmp_path, "more than 1 dB")


def test_missing_block_gives_no_figure(tmp_path):
    status, output, _ = run_deck(CASES / "rf_no_block.cir", tmp_path)
    assert status != 0, output
    assert not list(tmp_path.glob("ip3_*.dat"))
    assert_fails(tmp_path, "waveform files")


# ----------------------------------------------------------------------------
# Intercepts of tones of unequal amplitude
# ----------------------------------------------------------------------------
def test_lower_product_is_taken_against_tone1():
    # tone1 ten times tone2, the lower product the worse:
    # lower -32 + 10 log10(0.1 / 1e-3) = -32 + 20 = -12 dBm
    # upper -32 + 10 log10(0.01 / 1e-5) = -32 + 30 = -2 dBm
    found = {"tone1": 0.1, "tone2": 0.01, "lower": 1e-3, "upper": 1e-5}
    lower, upper = ip3.intercepts(-32.0, found)
    assert lower == pytest.approx(-12.0, abs=1e-9)
    assert upper == pytest.approx(-2.0, abs=1e-9)

    # 10 dB less per tone: the tones fall by sqrt(10) and the products by 10^1.5,
    # so tone1 / lower = 1000 and tone2 / upper = 10000
    # lower -42 + 30 = -12 dBm
    # upper -42 + 40 = -2 dBm
    scaled = {"tone1": 0.1 / math.sqrt(10), "tone2": 0.01 / math.sqrt(10), "lower": 1e-3 / 10 ** 1.5,
              "upper": 1e-5 / 10 ** 1.5}
    levels = {-32.0: (lower, upper), -42.0: ip3.intercepts(-42.0, scaled)}
    assert levels[-42.0] == pytest.approx((-12.0, -2.0), abs=1e-9)
    figure, spread = ip3.band(levels)
    assert figure == pytest.approx(-12.0, abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_upper_product_is_taken_against_tone2():
    # tone2 ten times tone1, the upper product the worse:
    # lower -32 + 10 log10(0.01 / 1e-5) = -32 + 30 = -2 dBm
    # upper -32 + 10 log10(0.1 / 1e-3) = -32 + 20 = -12 dBm
    found = {"tone1": 0.01, "tone2": 0.1, "lower": 1e-5, "upper": 1e-3}
    lower, upper = ip3.intercepts(-32.0, found)
    assert lower == pytest.approx(-2.0, abs=1e-9)
    assert upper == pytest.approx(-12.0, abs=1e-9)

    # the upper product again the worse at -42 dBm per tone:
    # lower -42 + 10 log10(0.01 / 1e-7) = -42 + 50 = 8 dBm
    # upper -42 + 10 log10(0.1 / (1e-4 * 10^0.05)) = -42 + 29.5 = -12.5 dBm
    other = {"tone1": 0.01, "tone2": 0.1, "lower": 1e-7, "upper": 1e-4 * 10 ** 0.05}
    levels = {-32.0: (lower, upper), -42.0: ip3.intercepts(-42.0, other)}
    assert levels[-42.0] == pytest.approx((8.0, -12.5), abs=1e-9)
    figure, spread = ip3.band(levels)
    assert figure == pytest.approx(-12.5, abs=1e-9)
    assert spread == pytest.approx(0.5, abs=1e-9)


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
def write(path, f0, level, lower, upper, amplitude=0.05, time=None):
    """A wrdata file of two tones of amplitude at f0 and f0 + 2 MHz and products set for the given intercepts."""
    time = START + STEP * np.arange(SAMPLES + 1) if time is None else time
    spacing = ip3.SPACING
    waves = 1.2 + amplitude * np.cos(2 * np.pi * f0 * time + 0.3) \
        + amplitude * np.cos(2 * np.pi * (f0 + spacing) * time + 1.1)
    for intercept, offset, phase in ((lower, -1, 2.0), (upper, 2, -0.7)):
        product = amplitude * 10 ** (-(intercept - level) / 10)
        waves = waves + product * np.cos(2 * np.pi * (f0 + offset * spacing) * time + phase)
    rows = "\n".join(f" {moment:.10e}  {value:.10e} " for moment, value in zip(time, waves))
    path.write_text(" time              out              \n" + rows + "\n")


def folder_of(tmp_path, intercepts):
    """Every band's two files; intercepts maps (band, level) to (lower, upper) and defaults to 3 dBm."""
    for band, f0 in BANDS.items():
        for level in LEVELS:
            lower, upper = intercepts.get((band, level), (3.0, 3.0))
            write(tmp_path / f"ip3_b{band}_{level:g}.dat", f0, level, lower, upper)
    return tmp_path


def test_synthetic_known_answer(tmp_path):
    status, output, figures = run_post(folder_of(tmp_path, {}))
    assert status == 0, output
    for band in BANDS:
        assert figures[f"iip3_b{band}"] == [pytest.approx(3.0, abs=1e-4)]
        assert figures[f"iip3_spread_b{band}"] == [pytest.approx(0.0, abs=1e-4)]


@pytest.mark.parametrize("lower, upper", [(2.0, 4.5), (4.5, 2.0)])
def test_worse_product_is_taken(tmp_path, lower, upper):
    intercepts = {(band, level): (lower, upper) for band in BANDS for level in LEVELS}
    status, output, figures = run_post(folder_of(tmp_path, intercepts))
    assert status == 0, output
    for band in BANDS:
        assert figures[f"iip3_b{band}"] == [pytest.approx(2.0, abs=1e-4)]


@pytest.mark.parametrize("first, second", [(3.0, 2.2), (2.2, 3.0)])
def test_worse_level_is_taken(tmp_path, first, second):
    intercepts = {("21", LEVELS[0]): (first, first), ("21", LEVELS[1]): (second, second)}
    status, output, figures = run_post(folder_of(tmp_path, intercepts))
    assert status == 0, output
    assert figures["iip3_b21"] == [pytest.approx(2.2, abs=1e-4)]
    assert figures["iip3_spread_b21"] == [pytest.approx(0.8, abs=1e-4)]


@pytest.mark.parametrize("spread", [0.98, -0.98])
def test_levels_just_inside_agree(tmp_path, spread):
    intercepts = {("18", LEVELS[1]): (3.0 + spread, 3.0 + spread)}
    status, output, figures = run_post(folder_of(tmp_path, intercepts))
    assert status == 0, output
    assert figures["iip3_b18"] == [pytest.approx(min(3.0, 3.0 + spread), abs=1e-4)]


@pytest.mark.parametrize("spread", [1.02, -1.02])
def test_levels_just_past_fail(tmp_path, spread):
    intercepts = {("18", LEVELS[1]): (3.0 + spread, 3.0 + spread)}
    assert_fails(folder_of(tmp_path, intercepts), "more than 1 dB")


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    folder = folder_of(tmp_path, {})
    (folder / "ip3_b24_-36.dat").unlink()
    assert_fails(folder, "band 24: 1 waveform files")


def test_empty_file_fails(tmp_path):
    folder = folder_of(tmp_path, {})
    (folder / "ip3_b21_-30.dat").write_text("")
    assert_fails(folder, "empty waveform file")


def garble_text(path):
    lines = path.read_text().splitlines()
    lines[1000] = " 1.0100000000e-07  nan-ish"
    path.write_text("\n".join(lines) + "\n")


def garble_row(path):
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].split()[0]
    path.write_text("\n".join(lines) + "\n")


def garble_header(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")


def cut_short(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


GARBLED = {
    "text in a row": (garble_text, "garbled line"),
    "one column": (garble_row, "garbled line"),
    "no header": (garble_header, "not 'time out'"),
    "cut short": (cut_short, "not a whole number"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(tmp_path, name):
    folder = folder_of(tmp_path, {})
    garble, message = GARBLED[name]
    garble(folder / "ip3_b18_-36.dat")
    assert_fails(folder, message)


def test_uneven_grid_fails(tmp_path):
    folder = folder_of(tmp_path, {})
    time = START + STEP * np.arange(SAMPLES + 1)
    time[20000:] += 0.5 * STEP
    time[-1] = START + STEP * SAMPLES
    write(folder / "ip3_b21_-36.dat", BANDS["21"], -36.0, 3.0, 3.0, time=time)
    assert_fails(folder, "not uniform")


def test_record_off_a_whole_period_fails(tmp_path):
    folder = folder_of(tmp_path, {})
    time = START + STEP * np.arange(SAMPLES + 101)
    write(folder / "ip3_b21_-36.dat", BANDS["21"], -36.0, 3.0, 3.0, time=time)
    assert_fails(folder, "not a whole number")


def test_tone_of_another_band_is_not_found(tmp_path):
    folder = folder_of(tmp_path, {})
    write(folder / "ip3_b21_-30.dat", BANDS["24"], -30.0, 3.0, 3.0)
    assert_fails(folder, "no tone1 at 2.1e+09 Hz")


def test_buried_product_is_not_found(tmp_path):
    folder = folder_of(tmp_path, {})
    path = folder / "ip3_b18_-30.dat"
    write(path, BANDS["18"], -30.0, 3.0, 3.0)
    time, values = ip3.read(path)
    # 1 mV rms of white noise puts the floor about 10 dB under the -30 dBm products
    noise = np.random.default_rng(1).normal(0.0, 1e-3, len(values))
    rows = "\n".join(f" {moment:.10e}  {value:.10e} " for moment, value in zip(time, values + noise))
    path.write_text(" time out\n" + rows + "\n")
    assert_fails(folder, "over the floor")


def test_stray_file_fails(tmp_path):
    folder = folder_of(tmp_path, {})
    (folder / "ip3_b30_-30.dat").write_text(" time out\n")
    assert_fails(folder, "not a waveform file of a band")


def test_no_folder_fails(tmp_path):
    assert_fails(tmp_path / "absent", "no run folder")


# ----------------------------------------------------------------------------
# Estimate from the device tables
# ----------------------------------------------------------------------------
def test_estimate_by_hand():
    # 8 gm / |gm3| = 0.2 V^2 at the gate; a matched 50 ohm input doubles the EMF, so 0.8 V^2 and 2 mW
    assert ip3.estimate(0.05, -2.0, 50.0, 1.0) == pytest.approx(10 * math.log10(2.0), abs=1e-9)
    assert ip3.estimate(0.05, 2.0, 50.0, 1.0) == pytest.approx(10 * math.log10(2.0), abs=1e-9)
    # |Zin + Rs|^2 / |Zin|^2 = 6250 / 1250 = 5 and |loop|^2 = 2, so 2 V^2 and 5 mW
    assert ip3.estimate(0.05, -2.0, 25 + 25j, 1 + 1j) == pytest.approx(10 * math.log10(5.0), abs=1e-9)


def test_estimate_needs_a_third_order_term():
    with pytest.raises(ip3.IP3Error):
        ip3.estimate(0.05, 0.0, 50.0, 1.0)


def test_model_estimate_takes_the_whole_device():
    data = model.load()
    found = ip3.model_estimate("tt", "21")
    device = model.bias(data, "tt", data["paths"])
    assert found["gm"] == pytest.approx(device["gm"], rel=1e-12)
    assert found["gm3"] == pytest.approx(device["gm3"], rel=1e-12)
    entry = data["mcg"]
    per_finger = model.table("nmos_rf", "tt").at(entry["w"] / entry["ng"] * 1e-6, entry["l"] * 1e-6, device["vgs"],
                                                 device["vgs"], device["vs"])
    assert found["gm"] == pytest.approx(per_finger["gm"] * entry["ng"], rel=1e-9)
    assert found["gm3"] == pytest.approx(per_finger["gm3"] * entry["ng"], rel=1e-9)
    assert math.isfinite(found["iip3"])

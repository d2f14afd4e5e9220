# ============================================================================
# test_rf_bench.py  Known answers and planted breaks of the rf bench
# ============================================================================
import cmath
import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice

BENCH = ROOT / "benches" / "rf_bench.inc"
BREAKS = ROOT / "tests" / "faults" / "rf_bench"
BANDS = {"b18": 1.8e9, "b21": 2.1e9, "b24": 2.4e9}
T0 = 290.0
KELVIN = 273.15

# the bench loads out with 100 fF and reaches in through 1 mohm during .sp
LOAD = 100e-15
PORT = 1e-3

# tolerances, dB and mA
GAIN_DB = 0.005
S11_DB = 0.01
NF_DB = 0.005
IDD_MA = 1e-3


def run_case(case, folder, temperature=27.0, bench=BENCH):
    deck = "\n".join([
        f"* rf bench on the known-answer case {case}",
        f".temp {temperature:g}",
        ".param vdd=1.2",
        f".include {CASES / (case + '.cir')}",
        f".include {bench}",
        ".end", ""])
    return run_ngspice(deck, folder)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
def sweep(f0):
    """The 11 points of the bench's linear sweep over f0 +- 25 MHz."""
    return np.linspace(f0 - 25e6, f0 + 25e6, 11)


def db20(value):
    return 20 * math.log10(abs(value))


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def capacitor(f, c):
    return 1 / (2j * math.pi * f * c)


def inductor(f, l):
    return 2j * math.pi * f * l


def reflection(impedance):
    return db20((PORT + impedance - 50) / (PORT + impedance + 50))


def passive_nf(thevenin, impedance, temperature):
    """F = 1 + (T / T0) (Re Zout / (Rs |H|^2) - 1) of a passive network at T fed from 50 ohm at T0.

    thevenin is the open-circuit v(out) per source volt and impedance the
    output impedance with the source in place. A noiseless load on out
    scales signal and noise alike, so the 100 fF load drops out.
    """
    ratio = (temperature + KELVIN) / T0
    return 10 * math.log10(1 + ratio * (impedance.real / (50 * abs(thevenin) ** 2) - 1))


# ----------------------------------------------------------------------------
# Known answers, figure by figure
# ----------------------------------------------------------------------------
def divider_rc(temperature):
    def gain(f):
        shunt = parallel(100, capacitor(f, 2e-12 + LOAD))
        return db20(shunt / (100 + shunt))
    return {f"gain_{band}": min(map(gain, sweep(f0))) for band, f0 in BANDS.items()}


def divider_cr(temperature):
    def gain(f):
        shunt = parallel(100, capacitor(f, LOAD))
        return db20(shunt / (shunt + capacitor(f, 1e-12)))
    return {f"gain_{band}": min(map(gain, sweep(f0))) for band, f0 in BANDS.items()}


def step(shunt_low):
    def figures(temperature):
        found = {}
        for band, f0 in BANDS.items():
            high = parallel(100, capacitor(f0, LOAD))
            low = parallel(high, shunt_low(f0))
            found[f"step_{band}"] = db20(high / (100 + high)) - db20(low / (100 + low))
        return found
    return figures


def reflect(impedance):
    def figures(temperature):
        found = {}
        for band, f0 in BANDS.items():
            worst = max(reflection(impedance(f)) for f in sweep(f0))
            found[f"s11_{band}"] = worst
            found[f"s11_low_{band}"] = worst
        return found
    return figures


def weak_output(f):
    """rweak into rout beside the load, as the S11 cases hang it on in."""
    return 1e6 + parallel(1e6, capacitor(f, LOAD))


def attenuator(temperature):
    series, shunt = 16.61, 66.93
    thevenin = shunt / (50 + series + shunt)
    impedance = series + parallel(shunt, 50 + series)
    nf = passive_nf(complex(thevenin), complex(impedance), temperature)
    return {f"nf_{band}": nf for band in BANDS}


def shunt_at_input(shunt):
    """10 ohm from in to out with a shunt at in, worst NF over each band."""
    def nf(f, temperature):
        branch = shunt(f)
        return passive_nf(branch / (50 + branch), 10 + parallel(50, branch), temperature)

    def figures(temperature):
        return {f"nf_{band}": max(nf(f, temperature) for f in sweep(f0)) for band, f0 in BANDS.items()}
    return figures


def low_gain(temperature):
    """rf_low_gain: 75 ohm at in, a noiseless 75 ohm more with lg, 10 ohm to out."""
    found = {"idd_ma": 1.0}
    for band, f0 in BANDS.items():
        def port(f, low):
            shunts = [75.0, 90 / 1.2] if low else [75.0]
            return parallel(*shunts, 10 + capacitor(f, LOAD))
        found[f"s11_{band}"] = max(reflection(port(f, False)) for f in sweep(f0))
        found[f"s11_low_{band}"] = max(reflection(port(f, True)) for f in sweep(f0))
        found[f"nf_{band}"] = passive_nf(complex(75 / 125), complex(10 + parallel(50, 75)), temperature)
    return found


def supply(current_ma):
    def figures(temperature):
        return {"idd_ma": current_ma}
    return figures


TOLERANCE = {"gain": GAIN_DB, "step": GAIN_DB, "s11": S11_DB, "nf": NF_DB, "idd": IDD_MA}

# each run: case, temperature and the hand figures it must print
KNOWN = {
    "rf_divider_rc": ("rf_divider_rc", 27.0, divider_rc),
    "rf_divider_cr": ("rf_divider_cr", 27.0, divider_cr),
    "rf_step": ("rf_step", 27.0, step(lambda f: 10.0)),
    "rf_step_slope": ("rf_step_slope", 27.0, step(lambda f: capacitor(f, 2e-12) + parallel(1.0, 1e9))),
    "rf_reflect_r75": ("rf_reflect_r75", 27.0, reflect(lambda f: parallel(75.0, weak_output(f)))),
    "rf_reflect_r97": ("rf_reflect_r97", 27.0, reflect(lambda f: parallel(97.0, weak_output(f)))),
    "rf_reflect_rl": ("rf_reflect_rl", 27.0, reflect(lambda f: parallel(50 + inductor(f, 1e-9), weak_output(f)))),
    "rf_reflect_rc": ("rf_reflect_rc", 27.0, reflect(lambda f: parallel(60 + capacitor(f, 5e-12), weak_output(f)))),
    "rf_attenuator@-40": ("rf_attenuator", -40.0, attenuator),
    "rf_attenuator@27": ("rf_attenuator", 27.0, attenuator),
    "rf_attenuator@85": ("rf_attenuator", 85.0, attenuator),
    "rf_noise_rc": ("rf_noise_rc", 27.0, shunt_at_input(lambda f: 20 + capacitor(f, 2e-12))),
    "rf_noise_rl": ("rf_noise_rl", 27.0, shunt_at_input(lambda f: 20 + inductor(f, 3e-9))),
    "rf_low_gain": ("rf_low_gain", 27.0, low_gain),
    "rf_supply_b18": ("rf_supply_b18", 27.0, supply(1.0 + 2.0 * 1.2)),
    "rf_supply_b21": ("rf_supply_b21", 27.0, supply(3.0)),
    "rf_supply_b24": ("rf_supply_b24", 27.0, supply(1.0 + 2.0 * 1.2)),
}


def check(run, status, output, figures):
    """Every hand figure of the run printed exactly once and within its tolerance."""
    _, temperature, expected = KNOWN[run]
    assert status == 0, output
    for name, value in expected(temperature).items():
        assert len(figures.get(name, [])) == 1, f"{run}: the bench printed {figures.get(name)} for {name}"
        tolerance = TOLERANCE[name.split("_")[0]]
        assert figures[name][0] == pytest.approx(value, abs=tolerance), f"{run}: {name}"


@pytest.mark.parametrize("run", KNOWN)
def test_known_answer(tmp_path, run):
    case, temperature, _ = KNOWN[run]
    check(run, *run_case(case, tmp_path, temperature))


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
def test_no_dc_solution_gives_no_figure(tmp_path):
    status, output, figures = run_case("rf_no_dc", tmp_path)
    assert status != 0
    assert figures == {}, output
    assert "Error: no operating point in band 18" in output


def test_failed_measure_voids_the_run(tmp_path):
    status, output, figures = run_case("rf_dead_b24", tmp_path)
    assert status != 0
    assert "Error: no gain at f0 in band 24" in output
    assert "gain_b21" in figures, "the case must run the two other bands"
    assert "idd_ma" not in figures
    assert not [name for name in figures if name.endswith("b24")], output


def test_missing_block_gives_no_figure(tmp_path):
    status, output, figures = run_case("rf_no_block", tmp_path)
    assert status != 0
    assert figures == {}, output


def test_garbled_case_gives_no_figure(tmp_path):
    # the case cut off after its first element, so the block is never closed
    text = "\n".join((CASES / "rf_divider_rc.cir").read_text().splitlines()[:6])
    assert text.splitlines()[-1].startswith("rtop")
    deck = "\n".join(["* garbled case", ".param vdd=1.2", text, f".include {BENCH}", ".end", ""])
    status, output, figures = run_ngspice(deck, tmp_path)
    assert status != 0
    assert figures == {}, output


# ----------------------------------------------------------------------------
# Planted breaks
# ----------------------------------------------------------------------------
# each deliberate break of the bench and the known-answer runs that catch it
CAUGHT_BY = {
    "nf_worst_vecmin": ["rf_noise_rc", "rf_noise_rl"],
    "nf_worst_mean": ["rf_noise_rc", "rf_noise_rl"],
    "s11_low_worst_min": ["rf_reflect_rl", "rf_reflect_rc"],
    "idd_in_low_gain": ["rf_low_gain"],
    "nf_in_low_gain": ["rf_low_gain"],
    "s11_modes_swapped": ["rf_low_gain"],
    "band21_tune1_low": ["rf_supply_b21"],
    "step_at_lower_edge": ["rf_step_slope"],
    "source_at_circuit_temperature": ["rf_attenuator@-40", "rf_attenuator@27", "rf_attenuator@85"],
}
GUARDED = {"source_temperature_unread"}


def patched(tmp_path, name):
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches" / BENCH.name)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(BREAKS / f"{name}.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    bench = copy / "benches" / BENCH.name
    assert bench.read_text() != BENCH.read_text()
    return bench


def test_every_break_is_listed():
    patches = {path.stem for path in BREAKS.glob("*.patch")}
    assert patches == set(CAUGHT_BY) | GUARDED
    for path in BREAKS.glob("*.patch"):
        assert path.read_text().startswith("This is a deliberate test bug"), path.name


@pytest.mark.parametrize("name", CAUGHT_BY)
def test_break_is_caught(tmp_path, name):
    bench = patched(tmp_path, name)
    for run in CAUGHT_BY[name]:
        case, temperature, _ = KNOWN[run]
        with pytest.raises(AssertionError):
            check(run, *run_case(case, tmp_path / run, temperature, bench))


def test_unread_source_temperature_quits(tmp_path):
    bench = patched(tmp_path, "source_temperature_unread")
    status, output, figures = run_case("rf_attenuator", tmp_path / "run", 27.0, bench)
    assert status != 0
    assert "Error: no circuit temperature read from rs" in output
    assert figures == {}, output

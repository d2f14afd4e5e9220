# ============================================================================
# test_supply.py  Supply study decks, figures and report
# ============================================================================
import math
import shutil

import pytest

from biarx import paths, supply
from conftest import CASES, ROOT

CASE = CASES / "supply"
BENCH = ROOT / "benches" / "rf_bench.inc"


@pytest.fixture
def run(tmp_path):
    """A run folder as signoff leaves it, with the bench written into the deck."""
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    header = ["* supply study case", ".temp 27", ".param vdd=1.2", ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(header + BENCH.read_text().splitlines() + [".end", ""]))
    return folder


def resonance(inductance):
    return 1 / (2 * math.pi * math.sqrt(inductance * (1e-12 + 100e-15)))


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_peak_moves_with_the_bond_in_vdd(run, tmp_path):
    results = supply.simulate(run, tmp_path / "study")
    for band in supply.BANDS:
        ideal, bonded = results["ideal"][band], results["vdd"][band]
        assert ideal["fpeak"] == pytest.approx(resonance(5e-9), rel=1e-3)
        assert bonded["fpeak"] == pytest.approx(resonance(6e-9), rel=1e-3)
        assert ideal["peak"] == pytest.approx(20 * math.log10(0.02 * 500), abs=0.02)
    verdict = supply.held(results)
    assert not any(ok for _, _, ok in verdict.values())
    assert verdict["18"][0] == pytest.approx(1 - math.sqrt(5 / 6), rel=1e-2)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def figures(fpeak, peak):
    return {"gain": 0.0, "peak": peak, "fpeak": fpeak, "nf": 0.0, "s11": 0.0, "step": 0.0}


@pytest.mark.parametrize("fpeak, peak, ok", [
    (1.8e9 * 1.0099, 15.0, True), (1.8e9 * 1.0101, 15.0, False), (1.8e9 * 0.9899, 15.0, False),
    (1.8e9, 15.49, True), (1.8e9, 15.51, False), (1.8e9, 14.49, False)])
def test_held_just_inside_and_past_each_limit(fpeak, peak, ok):
    results = {"ideal": {band: figures(1.8e9, 15.0) for band in supply.BANDS},
               "vdd": {band: figures(fpeak, peak) for band in supply.BANDS}}
    assert all(verdict[2] == ok for verdict in supply.held(results).values())


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="no run.sp"):
        supply.deck(tmp_path, "vdd")


def test_deck_without_the_supply_line_fails(run):
    text = (run / "run.sp").read_text().replace("vdd vdd 0 {vdd}", "vdd vdd 0 1.2")
    (run / "run.sp").write_text(text)
    with pytest.raises(supply.SupplyError, match="not there exactly once"):
        supply.deck(run, "vdd")


def test_unknown_case_fails(run):
    with pytest.raises(supply.SupplyError, match="no supply case"):
        supply.deck(run, "nocase")


@pytest.mark.parametrize("output", ["", "peak_b18 = 1\npeak_b18 = 2\n", "peak_b18 = 1\nfpeak_b18 = garbled\n"])
def test_missing_or_repeated_figure_fails(output):
    with pytest.raises(supply.SupplyError, match="printed"):
        supply.parse(output, "run")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def test_study_stays_below_the_path_report(tmp_path):
    report = tmp_path / "paths.rst"
    with pytest.raises(supply.SupplyError, match="no path report"):
        supply.attach(report, "study\n")
    report.write_text("paths\n")
    supply.attach(report, f"{paths.SUPPLY_MARK}\nfirst\n")
    supply.attach(report, f"{paths.SUPPLY_MARK}\nsecond\n")
    assert report.read_text() == f"paths\n\n{paths.SUPPLY_MARK}\nsecond\n"

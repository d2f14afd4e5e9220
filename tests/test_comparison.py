# ============================================================================
# test_comparison.py  Network model against ngspice, and its report
# ============================================================================
import math
from types import SimpleNamespace

import pytest

from biarx import comparison, model
from biarx.model import ModelError

# ----------------------------------------------------------------------------
# signoff's figures and the tolerances
# ----------------------------------------------------------------------------
def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_measured_reads_signoff_values(tmp_path):
    rows = comparison.measured(values(tmp_path, "row,where,value,unit,netlist\ngain_b18,tt,15.2,dB,layout\n"
                                           "gain_b18,ss_hot,13.1,dB,layout\n"))
    assert rows == {"gain_b18": {"tt": 15.2, "ss_hot": 13.1}}


HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, message", [
    ("", "not signoff's"), ("name,corner,value,unit,netlist\ngain_b18,tt,1,dB,layout\n", "not signoff's"),
    ("row,where,value\ngain_b18,tt,1\n", "not signoff's"), (HEADER + "gain_b18,tt,abc,dB,layout\n", "garbled"),
    (HEADER + "gain_b18\n", "garbled"), (HEADER + "gain_b18,tt,nan,dB,layout\n", "garbled"),
    (HEADER + "gain_b18,tt,15.2,dB\n", "garbled")])
def test_measured_fails_on_a_garbled_file(tmp_path, text, message):
    with pytest.raises(model.ModelError, match=message):
        comparison.measured(values(tmp_path, text))


@pytest.mark.parametrize("netlist, wanted", [("schematic", "layout"), ("layout", "schematic")])
def test_measured_fails_on_figures_of_the_other_netlist(tmp_path, netlist, wanted):
    path = values(tmp_path, HEADER + f"gain_b18,tt,15.2,dB,{wanted}\ngain_b21,tt,16.2,dB,{netlist}\n")
    with pytest.raises(model.ModelError, match=f"a figure of the {netlist} netlist, not the {wanted}"):
        comparison.measured(path, wanted)


def test_measured_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="no figures"):
        comparison.measured(tmp_path / "values.csv")


def rows(gain=0.0, s11=0.0):
    ours = {f"{kind}_b{band}": 10.0 for kind in ("gain", "s11") for band in model.BANDS}
    theirs = {row: {"tt": value} for row, value in ours.items()}
    ours["gain_b21"] += gain
    ours["s11_b24"] += s11
    return ours, theirs


@pytest.mark.parametrize("offset, held", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_gain_tolerance_either_side(offset, held):
    result = {row: ok for row, *_, ok in comparison.agreement(*rows(gain=offset))}
    assert result["gain_b21"] is held
    assert all(ok for row, ok in result.items() if row != "gain_b21")


@pytest.mark.parametrize("offset, held", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_s11_tolerance_either_side(offset, held):
    result = {row: ok for row, *_, ok in comparison.agreement(*rows(s11=offset))}
    assert result["s11_b24"] is held


@pytest.mark.parametrize("row, offset, held", [
    ("gain_b18", 0.49, True), ("gain_b18", 0.51, False), ("gain_b18", -0.49, True), ("gain_b18", -0.51, False),
    ("s11_b21", 1.99, True), ("s11_b21", 2.01, False), ("s11_b21", -1.99, True), ("s11_b21", -2.01, False)])
def test_schematic_agreement_either_side(tmp_path, row, offset, held):
    ngspice = {f"{kind}_b{band}": -12.0 if kind == "s11" else 16.0 for kind in ("gain", "s11") for band in model.BANDS}
    path = values(tmp_path, HEADER + "".join(f"{name},tt,{value},dB,schematic\n" for name, value in ngspice.items()))
    ours = dict(ngspice)
    ours[row] += offset
    result = {name: ok for name, *_, ok in comparison.agreement(ours, comparison.measured(path, "schematic"))}
    assert result[row] is held
    assert all(ok for name, ok in result.items() if name != row)


def test_agreement_fails_where_a_row_is_missing():
    ours, theirs = rows()
    del theirs["s11_b18"]["tt"]
    with pytest.raises(model.ModelError, match="s11_b18"):
        comparison.agreement(ours, theirs)


@pytest.mark.parametrize("ours, theirs, held", [(0.30, 0.249, False), (0.249, 0.30, False),
                                                 (0.30, 0.251, True), (0.251, 0.30, True)])
def test_share_tolerance_in_both_orders(ours, theirs, held):
    [(group, *_, ok)] = [item for item in comparison.share_agreement({"mcg": ours}, {"mcg": theirs})]
    assert group == "mcg" and ok is held


def test_share_of_a_group_that_one_side_lacks():
    result = {group: ok for group, *_, ok in comparison.share_agreement({"mcg": 0.2}, {"mcg": 0.2, "wiring": 0.06})}
    assert result == {"mcg": True, "wiring": False}



@pytest.mark.parametrize("ratio, held", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_sink_tolerance_either_side(ratio, held):
    assert comparison.sink_held(1.6 * ratio, 1.6) is held


def test_sink_fails_on_a_ratio_that_is_not_positive():
    with pytest.raises(model.ModelError):
        comparison.sink_held(0.0, 1.6)


@pytest.mark.parametrize("lines", [["xr1 src__a vss__b vss rppd w=10u l=6u"] * 2, ["xr1 src tank vss rppd w=1u l=1u"],
                                   ["xr1 src vss vss rhigh w=1u l=1u"]])
def test_rb_must_be_one_rppd_between_src_and_vss(lines):
    with pytest.raises(model.ModelError, match="rppd between src and vss"):
        comparison._rb_line(lines)


def test_rb_line_is_found():
    assert comparison._rb_line(["* x", "xr1 src__a vss__b vss rppd w=10u l=6u b=0", "xr2 gate vdd vss rhigh w=1u l=1u"]) == 1



# ----------------------------------------------------------------------------
# Closed-form budget
# ----------------------------------------------------------------------------
class Arguments:
    def __init__(self, signoff, run, corners=("tt",)):
        self.signoff, self.run, self.corners = signoff, run, list(corners)


def test_budget_fails_without_the_proof_output(tmp_path):
    with pytest.raises(model.ModelError, match="proof bench's output") as raised:
        comparison.closed_budget(Arguments(tmp_path, tmp_path / "run"), "tt", ({"source": 1.0}, 2.0))
    assert len(str(raised.value).splitlines()) == 1


@pytest.mark.parametrize("text", ["bias_vg = 1.2\n", "bias_vg = 1.2.3\n"])
def test_budget_fails_on_a_short_or_garbled_proof_output(tmp_path, text):
    folder = tmp_path / "proof" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(model.ModelError) as raised:
        comparison.closed_budget(Arguments(tmp_path, tmp_path / "run"), "tt", ({"source": 1.0}, 2.0))
    assert len(str(raised.value).splitlines()) == 1


# ----------------------------------------------------------------------------
# Corners and the report's place
# ----------------------------------------------------------------------------
def test_rows_carry_their_corner():
    ours = {f"{kind}_b{band}": 10.0 for kind in ("gain", "s11") for band in model.BANDS}
    theirs = {row: {"ss_hot": 10.2, "tt": 9.0} for row in ours}
    found = comparison.agreement(ours, theirs, "ss_hot")
    assert {corner for _, corner, *_ in found} == {"ss_hot"}
    assert all(difference == pytest.approx(-0.2) for *_, difference, _, _ in found)


@pytest.mark.parametrize("names, corners", [(["ff_cold", "tt"], ["tt", "ff_cold"]), (["ss_hot"], ["ss_hot"]),
                                            (["tt", "tt"], ["tt"])])
def test_known_corners_in_their_order(names, corners):
    assert comparison.corners_of(names) == corners


@pytest.mark.parametrize("names", [["nocorner"], ["tt", "tt_hot"], []])
def test_an_unknown_corner_fails_with_one_line(names):
    with pytest.raises(ModelError, match="the corners are tt, ss_hot, ff_cold") as raised:
        comparison.corners_of(names)
    assert len(str(raised.value).splitlines()) == 1


def test_check_writes_only_under_build(tmp_path, monkeypatch):
    monkeypatch.setattr(comparison, "BUILD", tmp_path / "build")
    arguments = SimpleNamespace(out=None, check=True)
    assert comparison.report_path(arguments) == tmp_path / "build" / "model" / "model.rst"
    assert comparison.report_path(SimpleNamespace(out=None, check=False)) == comparison.ROOT / "doc" / "model.rst"
    inside = tmp_path / "build" / "x" / "model.rst"
    assert comparison.report_path(SimpleNamespace(out=str(inside), check=True)) == inside
    for outside in (comparison.ROOT / "doc" / "model.rst", tmp_path / "buildings" / "model.rst"):
        with pytest.raises(ModelError, match="--check writes only under"):
            comparison.report_path(SimpleNamespace(out=str(outside), check=True))


# ----------------------------------------------------------------------------
# Gain peaks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ours, theirs, held", [(1.0029, 1.0, True), (1.0031, 1.0, False), (0.9971, 1.0, True),
                                                (0.9969, 1.0, False), (1.0, 1.0031, False), (1.0, 0.9969, False)])
def test_peak_tolerance_either_side(ours, theirs, held):
    assert comparison.peak_held(ours * 2.1e9, theirs * 2.1e9) is held


@pytest.mark.parametrize("ours, theirs", [(0.0, 2e9), (2e9, math.nan), (-2e9, 2e9)])
def test_peak_of_no_frequency_fails(ours, theirs):
    with pytest.raises(ModelError):
        comparison.peak_held(ours, theirs)


@pytest.mark.parametrize("rising", [True, False])
def test_vertex_of_a_parabola_by_hand(rising):
    # g = 10 - 0.5 (f - 1.8003 GHz)^2 per MHz^2, sampled every MHz: the vertex lies 0.3 MHz past 1.800 GHz
    frequencies = [1.797e9 + step * 1e6 for step in range(7)]
    if not rising:
        frequencies = frequencies[::-1]
    gains = [10 - 0.5 * ((frequency - 1.8003e9) / 1e6) ** 2 for frequency in frequencies]
    frequency, gain = model.vertex(frequencies, gains)
    assert frequency == pytest.approx(1.8003e9, abs=1.0)
    assert gain == pytest.approx(10.0, abs=1e-9)


def test_vertex_at_the_edge_of_a_sweep_fails():
    with pytest.raises(ModelError, match="edge of the sweep"):
        model.vertex([1e9, 2e9, 3e9], [3.0, 2.0, 1.0])
    with pytest.raises(ModelError, match="no peak"):
        model.vertex([1e9, 2e9], [1.0, 2.0])


@pytest.mark.parametrize("text, message", [("", "0 points"), ("1.8e9 2.0\n1.9e9\n", "garbled"),
                                           ("1.8e9 abc\n", "garbled"), ("1.8e9 -1\n", "garbled")])
def test_ngspice_peak_fails_on_a_short_or_garbled_sweep(tmp_path, monkeypatch, text, message):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* deck\n.control\n.endc\n")
    (run / "cells.spice").write_text("* cells\n")

    def fake(run, folder, name, cells, body, band):
        (folder / "peak.txt").write_text(text)
        return ""

    monkeypatch.setattr(comparison, "_run", fake)
    (tmp_path / "peak").mkdir()
    with pytest.raises(ModelError, match=message):
        comparison.ngspice_peak(run, tmp_path / "peak", "18")


def test_ngspice_peak_without_its_sweep_fails(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* deck\n.control\n.endc\n")
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(comparison, "_run", lambda *args: "")
    with pytest.raises(ModelError, match="no peak sweep"):
        comparison.ngspice_peak(run, tmp_path / "peak", "18")


# ----------------------------------------------------------------------------
# The verdict of --check
# ----------------------------------------------------------------------------
def study(gain_miss=0.0, peak_miss=0.0):
    """A study whose figures all hold but for the given offsets of gain_b21 at ss_hot and the 2.4 GHz peak."""
    def rows(offset):
        found = []
        for corner in ("tt", "ss_hot", "ff_cold"):
            for kind, tolerance in comparison.TOLERANCE.items():
                for band in model.BANDS:
                    moved = offset if (kind, band, corner) == ("gain", "21", "ss_hot") else 0.1
                    found.append((f"{kind}_b{band}", corner, 16.0 + moved, 16.0, moved, tolerance,
                                  abs(moved) <= tolerance))
        return found

    peaks = {band: ((2e9 * (1 + (peak_miss if band == "24" else 0.0)), 17.0), (2e9, 17.0),
                    comparison.peak_held(2e9 * (1 + (peak_miss if band == "24" else 0.0)), 2e9))
             for band in model.BANDS}
    return {"rows": rows(gain_miss), "schematic": {"rows": rows(0.0), "peaks": peaks},
            "shares": [("mcg", 0.2, 0.21, -0.01, True)], "sink": (1.6, 1.68, 1.61, True)}


@pytest.mark.parametrize("gain_miss, peak_miss, count", [(0.0, 0.0, 0), (0.51, 0.0, 1), (0.0, 0.0031, 1),
                                                         (-0.51, 0.0031, 2)])
def test_misses_count_each_figure_outside(gain_miss, peak_miss, count):
    found = comparison.misses(study(gain_miss, peak_miss))
    assert len(found) == count, found


@pytest.mark.parametrize("gain_miss, peak_miss, fails", [(0.0, 0.0, False), (0.51, 0.0, True), (0.0, 0.0031, True),
                                                         (0.51, 0.0031, True)])
def test_check_fails_on_a_single_miss(tmp_path, monkeypatch, gain_miss, peak_miss, fails):
    monkeypatch.setattr(comparison, "BUILD", tmp_path)
    monkeypatch.setattr(comparison, "gather", lambda args, corners: study(gain_miss, peak_miss))
    monkeypatch.setattr(comparison, "report", lambda found: "report")
    monkeypatch.setattr(comparison, "printed", lambda found: [])
    arguments = SimpleNamespace(corners=["tt", "ss_hot", "ff_cold"], out=str(tmp_path / "model.rst"), check=True)
    if fails:
        with pytest.raises(ModelError, match="outside their tolerance"):
            comparison.main(arguments)
    else:
        assert comparison.main(arguments) == "report"
    assert (tmp_path / "model.rst").read_text() == "report"

    # without --check the same figures are only printed
    arguments.check = False
    assert comparison.main(arguments) == "report"

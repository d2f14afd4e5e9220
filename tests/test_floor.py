# ============================================================================
# test_floor.py  NF floor study over bias variants
# ============================================================================
import argparse
import copy
import math
import tomllib

import pytest

from biarx import design, floor, model, passives
from conftest import CASES

CASE = CASES / "floor"
EXTRACTED = CASES / "extracted_lna_core_rc.spice"
BANDS = tuple(model.BANDS)


@pytest.fixture(scope="module")
def data():
    return design.load()


@pytest.fixture(scope="module")
def parasitics():
    return model.wiring(EXTRACTED)


@pytest.fixture(scope="module")
def targets(data, parasitics):
    return floor.references(data, parasitics)


@pytest.fixture(scope="module")
def limit():
    return floor.limits()


def flat(gain=20.0, s11=-15.0, nf=3.0, idd=5e-3):
    return {corner: {"gain": {name: gain for name in BANDS}, "s11": {name: s11 for name in BANDS},
                     "nf": {name: nf for name in BANDS}, "idd": idd} for corner in floor.CORNERS}


def judged(figures, limit, variant="gate", status=None):
    misses = floor.missed(figures, limit)
    held = not any(misses.values())
    return {"where": floor.point(variant, 5.0, 32, 0.13, 6.2, None), "figures": figures, "misses": misses,
            "status": status or ("held" if held else "rows"), "shares": None, "sides": None, "rb_ohm": None}


def loose(limit):
    """Gain, S11 and IDD rows at made-up loose values, so that a known-answer study can hold them."""
    changed = dict(limit, idd=20e-3)
    for name in BANDS:
        changed[f"gain_b{name}"] = 10.0
        changed[f"s11_b{name}"] = -7.0
    return changed


def unreachable(limit):
    """Gain rows at a made-up 100 dB, which no point holds."""
    return dict(limit, **{f"gain_b{name}": 100.0 for name in BANDS})


# ----------------------------------------------------------------------------
# Limits and the row filter
# ----------------------------------------------------------------------------
def test_limits_are_read_from_the_locked_file(limit):
    rows = {row["name"]: row for row in tomllib.loads(floor.LIMITS.read_text())["spec"]}
    for name in BANDS:
        assert limit[f"gain_b{name}"] == rows[f"gain_b{name}"]["min"]
        for kind in ("s11", "nf", "nf_goal"):
            assert limit[f"{kind}_b{name}"] == rows[f"{kind}_b{name}"]["max"]
    assert limit["idd"] == pytest.approx(rows["idd"]["max"] * 1e-3, rel=1e-12)
    assert len(limit) == 1 + 4 * len(BANDS)


@pytest.mark.parametrize("path, message", [(CASE / "missing.limits.toml", "no limits file"),
                                           (CASE / "garbled.toml", "not a limits file"),
                                           (CASE / "no_idd.limits.toml", "row idd has no max")])
def test_limits_fail_on_a_missing_garbled_or_short_file(path, message):
    with pytest.raises(floor.FloorError, match=message):
        floor.limits(path)


# steps off a row, outward for a miss: dB, dB, A
STEPS = {"gain": -0.01, "s11": 0.01, "idd": 1e-6}


@pytest.mark.parametrize("kind, step, kept", [
    ("gain", 1, False), ("gain", 0, True), ("gain", -1, True),
    ("s11", 1, False), ("s11", 0, True), ("s11", -1, True),
    ("idd", 1, False), ("idd", 0, True), ("idd", -1, True),
    ("gain", None, False),
], ids=lambda value: str(value))
def test_a_point_just_past_a_row_is_rejected_and_just_inside_kept(limit, kind, step, kept):
    row = limit["idd" if kind == "idd" else f"{kind}_b21"]
    value = math.nan if step is None else row + step * STEPS[kind]
    figures = flat()
    if kind == "idd":
        figures["ss_hot"]["idd"] = value
    else:
        figures["ss_hot"][kind]["21"] = value
    misses = floor.missed(figures, limit)
    assert floor.holds(judged(figures, limit)) is kept
    assert bool(misses[kind]) is not kept
    assert sum(len(found) for found in misses.values()) == (0 if kept else 1)
    if not kept:
        assert "ss_hot" in misses[kind][0]


def test_gain_relaxed_keeps_a_point_that_misses_gain_alone(limit):
    gain = min(limit[f"gain_b{name}"] for name in BANDS) - 1.0
    s11 = max(limit[f"s11_b{name}"] for name in BANDS) + 1.0
    result = judged(flat(gain=gain), limit)
    assert not floor.holds(result) and floor.holds(result, floor.RELAXED)
    result = judged(flat(gain=gain, s11=s11), limit)
    assert not floor.holds(result, floor.RELAXED)


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(3.1, 3.4), (3.4, 3.1)])
def test_worst_of_corners_in_both_orders(first, second):
    figures = flat(nf=2.5)
    figures["tt"]["nf"]["24"] = first
    figures["ss_hot"]["nf"]["18"] = second
    assert floor.worst(figures) == 3.4
    assert floor.worst(figures, ("tt",)) == first


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_of_variants_and_floors_in_both_orders(limit, order):
    higher = judged(flat(nf=3.4), limit, "gate")
    lower = judged(flat(nf=3.2), limit, "replica")
    lower["figures"]["tt"]["nf"]["21"] = 3.6          # lower's worst is 3.6, above higher's 3.4
    higher["figures"]["ff_cold"]["nf"]["24"] = 2.9
    results = [(higher, lower)[index] for index in order]
    assert floor.best(results)["where"]["variant"] == "gate"
    assert floor.best(results, corners=("ss_hot",))["where"]["variant"] == "replica"
    found = floor.floors(results)
    assert found["tt"]["21"] == 3.4 and found["tt"]["18"] == 3.2 and found["ff_cold"]["24"] == 2.9


def test_picks_skip_points_that_miss_a_row_or_failed_their_trim(limit):
    missing = judged(flat(gain=limit["gain_b18"] - 0.5, nf=1.0), limit, "gate")
    trimmed = {"where": floor.point("wide", 5.0, 64, 0.13, 5.0, 3e-3), "figures": None, "misses": None,
               "status": "trim", "shares": None, "sides": None, "rb_ohm": None}
    kept = judged(flat(nf=3.3), limit, "long")
    assert floor.best([missing, trimmed, kept])["where"]["variant"] == "long"
    assert floor.floors([missing, trimmed, kept])["ss_hot"]["18"] == 3.3
    assert floor.best([missing, trimmed]) is None
    assert floor.floors([missing, trimmed])["tt"]["24"] is None


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
def test_replica_idd_counts_a_tenth_more_and_the_pullups(data):
    vdd = passives.CORNERS["tt"].vdd
    pullups = sum(vdd / passives.resistor("rhigh", data[name]["w"], data[name]["l"], "tt") for name in ("rt1", "rt2"))
    # 4 mA in mcg, 0.4 mA in the replica, and the 1.8 GHz band turns on both pull-ups
    assert floor.idd(data, "tt", {"id": 1.0}, current=4e-3) == pytest.approx(4.4e-3 + pullups, rel=1e-12)
    assert 10e-6 < pullups < 200e-6


def test_idd_with_the_gate_at_vdd_equals_the_model(data):
    for corner in floor.CORNERS:
        device = model.bias(data, corner, data["paths"])
        expected = max(model.idd(data, corner, name) for name in BANDS)
        assert floor.idd(data, corner, device) == pytest.approx(expected, rel=1e-12)


def test_figures_equal_the_model_s_own_evaluation(data, parasitics):
    found, _ = floor.figures(data, floor.biases(data, None), parasitics)
    expected = model.evaluate(data, ("ss_hot",), parasitics)["ss_hot"]
    for name in BANDS:
        for kind in ("gain", "s11", "nf"):
            assert found["ss_hot"][kind][name] == pytest.approx(expected[f"{kind}_b{name}"], abs=1e-9)
    assert found["ss_hot"]["idd"] * 1e3 == pytest.approx(expected["idd_ma"], rel=1e-12)


def test_shares_add_up_to_the_noise_factor(data, parasitics):
    devices = floor.biases(data, None)
    _, shares = floor.figures(data, devices, parasitics)
    centre = model.band(data, floor.NOISE_CORNER, floor.NOISE_BAND, parasitics=parasitics)["centre"]
    added = sum(share / shares["source"] for group, share in shares.items() if group != "source")
    assert 1 + added == pytest.approx(centre["f"], rel=1e-9)


# ----------------------------------------------------------------------------
# Tank re-tune
# ----------------------------------------------------------------------------
def test_the_committed_design_re_tunes_to_its_own_bank(data, parasitics, targets):
    device = model.bias(data, "tt", data["paths"])
    tuned = floor.retune(data, targets, device, parasitics)
    for name in ("ct0", "ct1", "ct2"):
        assert tuned[name]["w"] == pytest.approx(data[name]["w"], abs=0.03)


def test_a_re_tuned_peak_sits_on_its_target_by_a_second_search(data, parasitics, targets):
    changed = floor.sized(data, floor.point("gate", 7.5, 28, 0.13, 6.2, None))
    device = model.bias(changed, "tt", changed["paths"])
    tuned = floor.retune(changed, targets, device, parasitics)
    assert tuned["ct0"]["w"] != data["ct0"]["w"]
    for name in BANDS:
        # model.peak steps the gain over a grid, apart from the slope bisection of the re-tune
        # the fixture's wiring is light, so the 2.4 GHz target sits 9 % above f0
        frequency, _ = model.peak(tuned, "tt", name, parasitics=parasitics, reach=0.12, step=0.25e6)
        assert frequency == pytest.approx(targets[name], abs=1e6)


@pytest.mark.parametrize("band, target, message", [("24", 3.0e9, "ct0 reaches its lower bound"),
                                                   ("18", 0.6e9, "ct2 reaches its upper bound")])
def test_a_re_tune_that_reaches_a_bound_fails(data, parasitics, targets, band, target, message):
    device = model.bias(data, "tt", data["paths"])
    with pytest.raises(floor.TrimError, match=message):
        floor.retune(data, dict(targets, **{band: target}), device, parasitics)


def test_a_point_past_the_tank_limit_is_reported_and_never_kept(data, parasitics, targets, limit):
    result = floor.judge(floor.point("gate", 15.0, 48, 0.13, 6.2, None), data, parasitics, targets, loose(limit))
    assert result["status"] == "trim" and "ct0 reaches its lower bound" in result["reason"]
    assert result["figures"] is None and floor.best([result]) is None
    study = {"results": [result], "committed": floor.committed(data, parasitics), "targets": targets,
             "limits": {15.0: 2}}
    text = floor.report(study, limit, "a test run")
    counts = text.split("The outcome of every point")[1].split("4. Floor")[0]
    assert "     - 15\n     - 1\n     - 0\n     - 1\n     - 0\n     - 0" in counts


def test_tank_limit_is_the_last_count_of_fingers_that_fits(data, parasitics, targets):
    found = floor.tank_limit(data, 10.0, parasitics, targets)
    assert 1 < found < floor.LIMIT_FINGERS

    def ct0_above_bound(fingers):
        changed = copy.deepcopy(data)
        changed["mcg"].update(w=floor.FINGER * fingers, ng=fingers)
        changed["l1"]["w"] = 10.0
        changed["ct0"].update(w=floor.SIDES[0], l=floor.SIDES[0])
        device = model.bias(changed, "tt", changed["paths"])
        return floor.slope(changed, "24", targets["24"], device, parasitics) > 0

    assert ct0_above_bound(found) and not ct0_above_bound(found + 1)


# ----------------------------------------------------------------------------
# A study with a known winner
# ----------------------------------------------------------------------------
def test_gate_at_vdd_beats_a_replica_with_half_the_rb(data, parasitics, limit):
    # The same current through half the rb halves vs, so rb's noise term Rs/rb
    # doubles (about 0.35 of F at ss_hot) while gm barely moves, and NF rises.
    current = model.bias(data, "tt", data["paths"])["id"]
    grid = [floor.point("replica", 5.0, 32, 0.13, 3.1, current), floor.point("gate", 5.0, 32, 0.13, 6.2, None)]
    study = floor.run(data, parasitics, loose(limit), 2, grid=grid, tracks=(5.0,))
    assert [result["status"] for result in study["results"]] == ["held", "held"]
    winner = floor.best(study["results"])
    assert winner["where"]["variant"] == "gate"
    replica = study["results"][0]
    assert replica["shares"]["rb"] / replica["shares"]["source"] > 1.5 * (
        winner["shares"]["rb"] / winner["shares"]["source"])
    text = floor.report(study, loose(limit), "a test run")
    assert text.startswith(".. Generated by biarx floor")
    for section in range(1, 8):
        assert f"\n{section}. " in text

    # NF rows just above and just below the lowest NF of the worst band at ss_hot
    _, lowest = floor.lowest(study["results"], "ss_hot", floor.ROWS)
    for step, word in ((0.01, "can"), (-0.01, "cannot")):
        bounds = dict(loose(limit), **{f"nf_b{name}": lowest + step for name in BANDS})
        text = floor.report(study, bounds, "a test run")
        assert f"so NF of at most {lowest + step:g} dB {word} be met at ss_hot" in text


def test_a_study_where_nothing_holds_says_so(data, parasitics, limit):
    bounds = unreachable(limit)
    result = floor.judge(floor.point("gate", 5.0, 32, 0.13, 6.2, None), data, parasitics,
                         floor.references(data, parasitics), bounds)
    assert result["status"] == "rows" and "gain_b18" in result["reason"]
    study = {"results": [result], "committed": floor.committed(data, parasitics),
             "targets": floor.references(data, parasitics), "limits": {5.0: 36}}
    text = floor.report(study, bounds, "a test run")
    nf_row = max(limit[f"nf_b{name}"] for name in BANDS)
    assert "the floor with every row held is empty" in text
    assert f"At ss_hot NF of at most {nf_row:g} dB cannot be met with every other row held" in text


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def arguments(out, **changes):
    values = dict(design=design.DEFAULT, extracted=EXTRACTED, out=out, name=None, jobs=2)
    values.update(changes)
    return argparse.Namespace(**values)


@pytest.mark.parametrize("changes, error, message", [
    ({"design": CASE / "missing.toml"}, design.DesignError, "no sizing file"),
    ({"design": CASE / "garbled.toml"}, design.DesignError, "not TOML"),
    ({"extracted": CASE / "missing.spice"}, model.ModelError, "no extracted netlist"),
    ({"jobs": 0}, floor.FloorError, "jobs must be"),
])
def test_bad_inputs_fail(tmp_path, changes, error, message):
    with pytest.raises(error, match=message):
        floor.main(arguments(tmp_path / "noise_floor.rst", **changes))
    assert not (tmp_path / "noise_floor.rst").exists()

# ============================================================================
# test_devices.py  gm/ID tables of the sg13_lv devices
# ============================================================================
import argparse
import re
import shutil

import numpy
import pytest

from biarx import devices, kit, spice
from conftest import CASES, ROOT

TABLES = ROOT / "tables"
DEVICE_CASES = CASES / "devices"
REFERENCE = (0.13e-6, 0.6, 0.6, 0.6)
# the corner of the grid where flicker is largest, short and far in strong inversion
STRONG = (0.13e-6, 1.25, 0.9, 0.0)
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def committed(kind="nmos", corner="tt"):
    if not (TABLES / devices.KINDS[kind].file).is_file():
        pytest.fail(f"{TABLES} holds no {devices.KINDS[kind].file}; run the table generator")
    return devices.load(kind, corner, TABLES)


# ----------------------------------------------------------------------------
# Fresh single-point runs
# ----------------------------------------------------------------------------
def single(kind_name, corner, point, folder, quiet=False, sweep=None):
    """One finger at one bias point: op, AC drives of each terminal, noise at 1 GHz; figures by name."""
    kind = devices.KINDS[kind_name]
    library, celsius = devices.CORNERS[corner]
    l, vgs, vds, vsb = point
    sign = kind.polarity
    device = f"@n.x1.n{kind.device}"
    model = f"x1:sg13g2_lv_{kind.device[-4:]}_psp" + ("_rf" if kind.rfmode else "")
    lines = [
        "* one finger",
        f".lib {kit.root() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {library}",
        f".temp {celsius:g}",
        f"vd d 0 dc {sign * vds:g} ac 0",
        f"vg g 0 dc {sign * vgs:g} ac 0",
        f"vs s 0 dc 0 ac 0",
        f"vb b 0 dc {-sign * vsb:g} ac 0",
        f"x1 d g s b {kind.device} w={kind.finger * 1e6:g}u l={l * 1e6:g}u ng=1 rfmode={kind.rfmode} pre_layout=0",
        "hout out 0 vd 1",
        ".control",
        "set numdgt=12",
    ]
    if quiet:
        # gate resistance and flicker taken out of the model
        lines += [f"altermod {model} {name}=0" for name in ("rgo", "rshg", "rint", "nfalw", "nfblw", "nfclw")]
    if sweep:
        lines += [f"dc vg {sign * sweep[0]:g} {sign * sweep[1]:g} {sign * sweep[2]:g}",
                  "wrdata sweep.txt i(vd)", "destroy all"]
    lines += ["op"]
    for name in ("ids", "gm", "gds", "gmb", "rg", "sfl", "cgs", "cgd", "cgb", "cgsol", "cgdol", "csb", "cdb",
                 "cjs", "cjd", "cgg"):
        lines += [f"let op_{name} = {device}[{name}]", f"print op_{name}"]
    omega = f"(2*pi*{devices.CAPACITANCE_FREQUENCY:g})"
    for driven, reads in (("s", "g"), ("d", "g"), ("b", "gsd"), ("g", "g")):
        lines += [f"alter v{driven} acmag = 1", f"ac lin 1 {devices.CAPACITANCE_FREQUENCY:g} "
                                                   f"{devices.CAPACITANCE_FREQUENCY:g}"]
        lines += [item for read in reads for item in (f"let c_{read}{driven} = imag(i(v{read}))/{omega}",
                                                       f"print c_{read}{driven}")]
        if driven == "g":
            lines += [f"ac lin 1 {devices.GATE_FREQUENCY:g} {devices.GATE_FREQUENCY:g}",
                      "let zin_re = real(-1/i(vg))", "print zin_re"]
        lines += [f"alter v{driven} acmag = 0"]
    lines += ["alter vg acmag = 1",
              f"noise v(out) vg lin 1 {devices.NOISE_FREQUENCY:g} {devices.NOISE_FREQUENCY:g}",
              "let sid = onoise_spectrum^2", "print sid", ".endc", ".end", ""]
    output = spice.run(folder, "single.sp", "\n".join(lines), devices.DeviceError)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def gamma_of(figures, corner, subtract=True):
    thermal = 4 * devices.BOLTZMANN * (devices.CORNERS[corner][1] + devices.KELVIN)
    density = figures["sid"]
    if subtract:
        density -= thermal * figures["op_rg"] * figures["op_gm"] ** 2 + figures["op_sfl"] / devices.NOISE_FREQUENCY
    return density / (thermal * figures["op_gm"])


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("corner", devices.CORNERS)
def test_one_point_per_corner_against_a_fresh_run(kind, corner, tmp_path):
    table = committed(kind, corner).at(*REFERENCE)
    figures = single(kind, corner, REFERENCE, tmp_path)
    fresh = {
        "id": abs(figures["op_ids"]), "gm": figures["op_gm"], "gds": figures["op_gds"],
        "cgs": figures["c_gs"], "cgd": figures["c_gd"], "cgb": figures["c_gb"], "csb": figures["c_sb"],
        "cdb": figures["c_db"], "rg": figures["zin_re"], "gamma": gamma_of(figures, corner),
    }
    print(kind, corner, {name: f"{table[name]:.5g} / {value:.5g}" for name, value in fresh.items()})
    for name in ("id", "gm", "gds", "rg"):
        assert table[name] == pytest.approx(fresh[name], rel=0.01), name
    for name in ("cgs", "cgd", "cgb", "csb", "cdb"):
        assert table[name] == pytest.approx(fresh[name], rel=0.02), name
    assert table["gamma"] == pytest.approx(fresh["gamma"], rel=0.05)

    # the gate row of the capacitance matrix sums to the gate's own capacitance
    assert table["cgs"] + table["cgd"] + table["cgb"] == pytest.approx(-figures["c_gg"], rel=0.02)


def test_operating_point_capacitances_hold_the_pmos_table(tmp_path):
    table = committed("pmos", "tt").at(*REFERENCE)
    figures = single("pmos", "tt", REFERENCE, tmp_path)
    operating = {
        "cgs": figures["op_cgs"] + figures["op_cgsol"], "cgd": figures["op_cgd"] + figures["op_cgdol"],
        "cgb": figures["op_cgb"], "csb": figures["op_csb"] + figures["op_cjs"],
        "cdb": figures["op_cdb"] + figures["op_cjd"],
    }
    for name, value in operating.items():
        print(f"pmos {name}: AC {table[name]:.5g} F, operating point {value:.5g} F")
        assert table[name] == pytest.approx(value, rel=0.02), name


def test_operating_point_capacitances_of_the_rf_model_stray(tmp_path):
    # rfmode=1 reports capacitances that its own AC response does not show, so the tables use AC
    table = committed("nmos", "tt").at(*REFERENCE)
    figures = single("nmos", "tt", REFERENCE, tmp_path)
    operating = figures["op_cgs"] + figures["op_cgsol"]
    print(f"nmos cgs: AC {table['cgs']:.5g} F, operating point {operating:.5g} F")
    assert abs(operating / table["cgs"] - 1) > 0.2


# ----------------------------------------------------------------------------
# gm3 and gamma
# ----------------------------------------------------------------------------
def test_gm3_holds_at_finer_steps(tmp_path):
    l, vgs, vds, vsb = REFERENCE
    table = committed("nmos", "tt").at(*REFERENCE)["gm3"]
    # the first points of a sweep converge less tightly, so the sweep starts 20 mV early
    single("nmos", "tt", REFERENCE, tmp_path, sweep=(vgs - 0.02, vgs + 0.02, 0.001))
    rows = numpy.loadtxt(tmp_path / "sweep.txt")
    volts, current = rows[:, 0], numpy.abs(rows[:, 1])
    middle = int(numpy.argmin(abs(volts - vgs)))
    for step in (1, 2):
        h = 0.001 * step
        third = (current[middle + 2 * step] - 2 * current[middle + step] + 2 * current[middle - step]
                 - current[middle - 2 * step]) / (2 * h ** 3)
        print(f"gm3 at {h * 1e3:g} mV steps {third:.5g}, table {table:.5g} A/V^3")
        assert table == pytest.approx(third, rel=0.02)
    window = slice(middle - 10, middle + 11)
    fit = numpy.polynomial.Polynomial.fit(volts[window] - vgs, current[window], 7).convert().deriv(3)(0.0)
    print(f"gm3 of a polynomial fit {fit:.5g} A/V^3")
    assert table == pytest.approx(fit, rel=0.02)


def test_gamma_equals_a_run_without_gate_resistance_and_flicker(tmp_path):
    table = committed("nmos", "tt").at(*STRONG)
    loud = single("nmos", "tt", STRONG, tmp_path / "model")
    quiet = single("nmos", "tt", STRONG, tmp_path / "quiet", quiet=True)
    thermal = 4 * devices.BOLTZMANN * (27 + devices.KELVIN)
    gate = thermal * loud["op_rg"] * loud["op_gm"] ** 2 / loud["sid"]
    flicker = loud["op_sfl"] / devices.NOISE_FREQUENCY / loud["sid"]
    print(f"of Sid: gate resistance {100 * gate:.1f} %, flicker {100 * flicker:.1f} %")
    print(f"gamma: table {table['gamma']:.6g}, without both {gamma_of(quiet, 'tt', subtract=False):.6g}, "
          f"with both {gamma_of(loud, 'tt', subtract=False):.5g}")
    assert quiet["op_rg"] == 0 and quiet["op_sfl"] == 0
    assert table["gamma"] == pytest.approx(gamma_of(quiet, "tt", subtract=False), rel=0.01)


def test_flicker_at_the_reference_point_is_small(tmp_path):
    figures = single("nmos", "tt", REFERENCE, tmp_path)
    share = figures["op_sfl"] / devices.NOISE_FREQUENCY / figures["sid"]
    print(f"flicker at 1 GHz: {100 * share:.2f} % of Sid")
    assert 0 < share < 0.02


@pytest.mark.xfail(strict=True, reason="flicker at 1 GHz is 4.5 % (nmos) and 30.7 % (pmos) of Sid at tt, l = 0.13 um, "
                                       "vgs = 1.25 V, vds = 0.9 V, vsb = 0; gamma leaves it out")
@pytest.mark.parametrize("kind", devices.KINDS)
def test_flicker_is_small_over_the_whole_grid(kind, tmp_path):
    figures = single(kind, "tt", STRONG, tmp_path)
    share = figures["op_sfl"] / devices.NOISE_FREQUENCY / figures["sid"]
    print(f"{kind} flicker at 1 GHz: {100 * share:.1f} % of Sid")
    assert share < 0.02


def test_gamma_in_strong_inversion_and_its_trend_with_length():
    table = committed("nmos", "tt")
    long = table.at(0.35e-6, 0.8, 0.6, 0.0)["gamma"]
    short = table.at(0.13e-6, 0.8, 0.6, 0.0)["gamma"]
    print(f"gamma at vgs = 0.8 V, vds = 0.6 V: l = 0.35 um {long:.4f}, l = 0.13 um {short:.4f}")
    assert 0.6 <= long <= 1.5

    # the model does not raise gamma at the shorter length
    assert short < long


# ----------------------------------------------------------------------------
# One bias point anywhere
# ----------------------------------------------------------------------------
# between grid points in vgs only, and in every axis
OFF_GATE = ((0.13e-6, 0.675, 0.6, 0.6), (0.2e-6, 0.6123, 0.3, 0.3))
OFF_GRID = (0.165e-6, 0.675, 0.45, 0.15)


def share(found, expected):
    return 100 * (found / expected - 1)


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("corner", devices.CORNERS)
@pytest.mark.parametrize("point", [REFERENCE, (0.35e-6, 0.4, 0.9, 0.0)])
def test_point_equals_the_table_on_the_grid(kind, corner, point, tmp_path):
    table = committed(kind, corner).at(*point)
    found = devices.single(kind, corner, *point, tmp_path)
    assert sorted(found) == sorted(devices.COLUMNS)
    print(kind, corner, point, " ".join(f"{name} {share(found[name], table[name]):+.4f}%" for name in devices.COLUMNS))
    for name in ("id", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "csb", "cdb", "rg", "rgate"):
        assert found[name] == pytest.approx(table[name], rel=0.005), name
    for name in ("gamma", "gm3"):
        assert found[name] == pytest.approx(table[name], rel=0.02), name


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("point", OFF_GATE)
def test_point_between_gates_holds_the_interpolation(kind, point, tmp_path):
    table = committed(kind, "tt").at(*point)
    found = devices.single(kind, "tt", *point, tmp_path)
    print(kind, point, f"id {share(found['id'], table['id']):+.2f}%, gm {share(found['gm'], table['gm']):+.2f}%")
    for name in ("id", "gm"):
        assert found[name] == pytest.approx(table[name], rel=0.03), name


def between(kind, figures):
    return pytest.param(kind, marks=pytest.mark.xfail(strict=True, reason=(
        f"a fresh {kind} point at tt, l = 0.165 um, vgs = 0.675 V, vds = 0.45 V, vsb = 0.15 V differs from the "
        f"table, linear in l, vds and vsb, by {figures}")))


@pytest.mark.parametrize("kind", [between("nmos", "id +5.33 %, gm +5.30 %"), between("pmos", "id -7.81 %, gm -6.95 %")])
def test_point_between_every_axis_holds_the_interpolation(kind, tmp_path):
    table = committed(kind, "tt").at(*OFF_GRID)
    found = devices.single(kind, "tt", *OFF_GRID, tmp_path)
    print(kind, OFF_GRID, f"id {share(found['id'], table['id']):+.2f}%, gm {share(found['gm'], table['gm']):+.2f}%")
    for name in ("id", "gm"):
        assert found[name] == pytest.approx(table[name], rel=0.03), name


@pytest.mark.parametrize("kind", devices.KINDS)
def test_point_between_every_axis_against_a_fresh_run(kind, tmp_path):
    found = devices.single(kind, "tt", *OFF_GRID, tmp_path / "point")
    figures = single(kind, "tt", OFF_GRID, tmp_path / "fresh")
    fresh = {
        "id": abs(figures["op_ids"]), "gm": figures["op_gm"], "gds": figures["op_gds"], "gmb": figures["op_gmb"],
        "cgs": figures["c_gs"], "cgd": figures["c_gd"], "cgb": figures["c_gb"], "csb": figures["c_sb"],
        "cdb": figures["c_db"], "rg": figures["zin_re"], "rgate": figures["op_rg"], "gamma": gamma_of(figures, "tt"),
    }
    print(kind, OFF_GRID, " ".join(f"{name} {share(found[name], value):+.4f}%" for name, value in fresh.items()))
    for name in ("id", "gm", "gds", "gmb", "rg", "rgate"):
        assert found[name] == pytest.approx(fresh[name], rel=0.01), name
    for name in ("cgs", "cgd", "cgb", "csb", "cdb"):
        assert found[name] == pytest.approx(fresh[name], rel=0.02), name
    assert found["gamma"] == pytest.approx(fresh["gamma"], rel=0.05)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_point_gm3_against_a_fine_sweep(kind, tmp_path):
    l, vgs, vds, vsb = OFF_GRID
    found = devices.single(kind, "tt", *OFF_GRID, tmp_path / "point")["gm3"]
    # the first points of a sweep converge less tightly, so the sweep starts 20 mV early
    single(kind, "tt", OFF_GRID, tmp_path / "fresh", sweep=(vgs - 0.02, vgs + 0.02, 0.001))
    rows = numpy.loadtxt(tmp_path / "fresh" / "sweep.txt")
    volts, current = numpy.abs(rows[:, 0]), numpy.abs(rows[:, 1])
    middle = int(numpy.argmin(abs(volts - vgs)))
    assert volts[middle] == pytest.approx(vgs, abs=1e-9)
    for step in (1, 2):
        h = 0.001 * step
        third = (current[middle + 2 * step] - 2 * current[middle + step] + 2 * current[middle - step]
                 - current[middle - 2 * step]) / (2 * h ** 3)
        print(f"{kind} gm3 at {h * 1e3:g} mV steps {third:.5g}, single {found:.5g} A/V^3")
        assert found == pytest.approx(third, rel=0.02)
    window = slice(middle - 10, middle + 11)
    fit = numpy.polynomial.Polynomial.fit(volts[window] - vgs, current[window], 7).convert().deriv(3)(0.0)
    print(f"{kind} gm3 of a polynomial fit {fit:.5g}, single {found:.5g} A/V^3")
    assert found == pytest.approx(fit, rel=0.02)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_point_at_the_edges_of_the_bias_range(kind, tmp_path):
    for point in ((0.13e-6, 1.3, 1.3, 1.3), (0.13e-6, 0.0, 0.6, 0.0)):
        found = devices.single(kind, "ff_cold", *point, tmp_path)
        print(kind, point, f"id {found['id']:.4g} A, gm {found['gm']:.4g} S")
        assert found["id"] > 0 and found["gm"] > 0


def test_point_of_full_precision(tmp_path):
    # a deck with vgs in 12 digits ended this sweep one point short
    point = (8.521310531486645e-07, 0.970305566414071, 0.429210638666147, 0.7638547879866273)
    assert devices.single("pmos", "ff_cold", *point, tmp_path)["id"] > 0
    assert "0.970305566414071" in (tmp_path / "sg13_lv_pmos_ff_cold_point.sp").read_text()


@pytest.mark.parametrize("place, value", [(0, 0.1299e-6), (0, 10.001e-6), (1, -0.001), (1, 1.301),
                                          (2, -0.001), (2, 1.301), (3, -0.001), (3, 1.301), (1, float("nan"))])
def test_point_just_outside_the_range(place, value, tmp_path):
    point = list(REFERENCE)
    point[place] = value
    with pytest.raises(devices.DeviceError, match="is outside"):
        devices.single("nmos", "tt", *point, tmp_path)
    assert not list(tmp_path.iterdir())


def test_point_of_an_unknown_kind_or_corner(tmp_path):
    with pytest.raises(devices.DeviceError, match="no device kind"):
        devices.single("npn", "tt", *REFERENCE, tmp_path)
    with pytest.raises(devices.DeviceError, match="no corner"):
        devices.single("nmos", "hot", *REFERENCE, tmp_path)


def test_point_with_a_broken_model_path(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "MODELS", devices.MODELS.with_name("missing.lib"))
    with pytest.raises(devices.DeviceError, match="ngspice failed"):
        devices.single("nmos", "tt", *REFERENCE, tmp_path)


def spoiled(tmp_path, monkeypatch, spoil):
    """A run whose output files are those of a good run, changed by spoil before they are read."""
    devices.single("nmos", "tt", *REFERENCE, tmp_path / "good")

    def run(folder, name, text, error):
        for output in ("sweep.txt", "ac.txt", "noise.txt"):
            shutil.copy(tmp_path / "good" / output, folder / output)
        spoil(folder)
        return ""

    monkeypatch.setattr(devices.spice, "run", run)
    return tmp_path / "spoiled"


def test_point_reads_copied_output(tmp_path, monkeypatch):
    table = committed().at(*REFERENCE)
    found = devices.single("nmos", "tt", *REFERENCE, spoiled(tmp_path, monkeypatch, lambda folder: None))
    for name in devices.COLUMNS:
        assert found[name] == pytest.approx(table[name], rel=1e-4), name


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "noise.txt").unlink(), "wrote no"),
    (lambda folder: (folder / "ac.txt").write_text(""), "0 AC and 1 noise runs"),
    (lambda folder: (folder / "sweep.txt").write_text(
        "".join((folder / "sweep.txt").read_text().splitlines(keepends=True)[:-1])), "not 21 points long"),
    (lambda folder: (folder / "sweep.txt").write_text((folder / "sweep.txt").read_text().replace("e-", "x-", 1)),
     "not a number"),
])
def test_point_with_unreadable_output(spoil, message, tmp_path, monkeypatch):
    folder = spoiled(tmp_path, monkeypatch, spoil)
    with pytest.raises(devices.DeviceError, match=message):
        devices.single("nmos", "tt", *REFERENCE, folder)


def test_point_without_gm(tmp_path, monkeypatch):
    def spoil(folder):
        lines = (folder / "sweep.txt").read_text().splitlines()
        rows = [lines[0]] + [" ".join(words[:2] + ["0"] + words[3:]) for words in map(str.split, lines[1:])]
        (folder / "sweep.txt").write_text("\n".join(rows) + "\n")

    folder = spoiled(tmp_path, monkeypatch, spoil)
    with pytest.raises(devices.DeviceError, match="gamma has no meaning"):
        devices.single("nmos", "tt", *REFERENCE, folder)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_missing_table(tmp_path):
    with pytest.raises(devices.DeviceError, match="no table"):
        devices.load("nmos", "tt", tmp_path)


def test_truncated_table():
    with pytest.raises(devices.DeviceError, match="truncated"):
        devices.load("nmos", "tt", DEVICE_CASES / "truncated")


def test_table_with_one_row_cut_out(tmp_path):
    lines = (TABLES / "sg13_lv_nmos.csv").read_text().splitlines(keepends=True)
    del lines[500]
    (tmp_path / "sg13_lv_nmos.csv").write_text("".join(lines))
    with pytest.raises(devices.DeviceError, match="truncated"):
        devices.load("nmos", "tt", tmp_path)


def test_garbled_value():
    with pytest.raises(devices.DeviceError, match="sg13_lv_nmos.csv:14: a garbled value"):
        devices.load("nmos", "tt", DEVICE_CASES / "garbled")


def test_header_without_the_generator():
    with pytest.raises(devices.DeviceError, match="does not name the generator"):
        devices.load("nmos", "tt", DEVICE_CASES / "unnamed")


def test_empty_table(tmp_path):
    (tmp_path / "sg13_lv_nmos.csv").write_text("")
    with pytest.raises(devices.DeviceError, match="does not name the generator"):
        devices.load("nmos", "tt", tmp_path)


def test_unknown_kind_and_corner():
    with pytest.raises(devices.DeviceError, match="no device kind"):
        devices.load("npn", "tt", TABLES)
    with pytest.raises(devices.DeviceError, match="no corner"):
        devices.load("nmos", "hot", TABLES)


@pytest.mark.parametrize("place, value", [(0, 0.1299e-6), (0, 0.3501e-6), (1, 0.2499), (1, 1.2501),
                                          (2, 0.0049), (2, 0.9001), (3, -0.0001), (3, 0.9001)])
def test_point_just_outside_the_grid(place, value):
    table = committed()
    point = list(REFERENCE)
    point[place] = value
    with pytest.raises(devices.DeviceError, match="outside the grid"):
        table.at(*point)


def test_corners_of_the_grid_are_inside():
    table = committed()
    for point in ((0.13e-6, 0.25, 0.005, 0.0), (0.35e-6, 1.25, 0.9, 0.6)):
        assert table.at(*point)["id"] > 0


def test_grid_point_returns_the_stored_value():
    table = committed()
    line = (TABLES / "sg13_lv_nmos.csv").read_text().splitlines()
    row = next(text for text in line if text.startswith("tt,2e-07,0.7,0.3,0.3,"))
    stored = dict(zip(devices.COLUMNS, (float(word) for word in row.split(",")[5:])))
    found = table.at(0.2e-6, 0.7, 0.3, 0.3)
    for name in devices.COLUMNS:
        assert found[name] == pytest.approx(stored[name], rel=1e-12, abs=1e-30), name


def test_between_points_lies_between_the_neighbours():
    table = committed()
    found = table.at(0.165e-6, 0.675, 0.45, 0.15)
    neighbours = [table.at(l, vgs, vds, vsb) for l in (0.13e-6, 0.2e-6) for vgs in (0.65, 0.7)
                  for vds in (0.3, 0.6) for vsb in (0.0, 0.3)]
    for name in devices.COLUMNS:
        values = [point[name] for point in neighbours]
        assert min(values) <= found[name] <= max(values), name


@pytest.mark.parametrize("kind", devices.KINDS)
def test_vgs_for_inverts_at(kind):
    table = committed(kind)
    for l, vgs, vds, vsb in ((0.13e-6, 0.6, 0.6, 0.6), (0.27e-6, 0.333, 0.45, 0.1), (0.35e-6, 1.2, 0.9, 0.0),
                             (0.2e-6, 0.26, 0.005, 0.6)):
        current = table.at(l, vgs, vds, vsb)["id"]
        solved = table.vgs_for(l, current, vds, vsb)
        assert solved == pytest.approx(vgs, rel=1e-4)
        assert table.at(l, solved, vds, vsb)["id"] == pytest.approx(current, rel=1e-4)


def test_vgs_for_a_current_the_table_does_not_hold():
    table = committed()
    top = table.at(0.13e-6, 1.25, 0.6, 0.6)["id"]
    with pytest.raises(devices.DeviceError, match="outside the table"):
        table.vgs_for(0.13e-6, top * 1.001, 0.6, 0.6)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        table.vgs_for(0.13e-6, -1e-6, 0.6, 0.6)
    assert table.vgs_for(0.13e-6, top, 0.6, 0.6) == pytest.approx(1.25, rel=1e-6)


# ----------------------------------------------------------------------------
# Output of ngspice
# ----------------------------------------------------------------------------
def test_missing_and_garbled_output_of_ngspice(tmp_path):
    names = ["@n.xg000.nsg13_lv_nmos[ids]"]
    with pytest.raises(devices.DeviceError, match="wrote no"):
        devices.blocks(tmp_path / "sweep.txt", names, False)
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep @n.xg000.nsg13_lv_nmos[ids]\n 2.0e-01 1.0e-9\n 2.05e-01 1.x0e-9\n")
    with pytest.raises(devices.DeviceError, match="not a number"):
        devices.blocks(path, names, False)
    path.write_text(" v-sweep @n.xg000.nsg13_lv_nmos[ids]\n 2.0e-01 nan\n")
    with pytest.raises(devices.DeviceError, match="not finite"):
        devices.blocks(path, names, False)
    path.write_text(" v-sweep @n.xg000.nsg13_lv_nmos[gm]\n 2.0e-01 1.0e-9\n")
    with pytest.raises(devices.DeviceError, match="unexpected vectors"):
        devices.blocks(path, names, False)


def test_jobs_below_one(tmp_path):
    with pytest.raises(devices.DeviceError, match="jobs"):
        devices.generate(tmp_path / "out", tmp_path / "run", 0)


# ----------------------------------------------------------------------------
# Check against the committed tables
# ----------------------------------------------------------------------------
def copied(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for kind in devices.KINDS.values():
        shutil.copy(TABLES / kind.file, folder / kind.file)
    return folder


def last_digit_changed(path):
    lines = path.read_text().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines) if line.startswith("ss_hot,2e-07,0.9,0.6,0.3,"))
    words = lines[number].rstrip("\n").split(",")
    mantissa, exponent = words[10].split("e")
    digit = (int(mantissa[-1]) + 1) % 10
    words[10] = f"{mantissa[:-1]}{digit}e{exponent}"
    lines[number] = ",".join(words) + "\n"
    path.write_text("".join(lines))
    return number + 1


def test_check_passes_on_equal_tables_and_reads_every_line(tmp_path):
    compared = devices.compare(copied(tmp_path / "fresh"), TABLES)
    assert compared == {kind.file: len((TABLES / kind.file).read_text().splitlines())
                        for kind in devices.KINDS.values()}
    assert all(count > 1 for count in compared.values())


@pytest.mark.parametrize("kind", devices.KINDS)
def test_check_fails_on_a_change_in_the_last_digit(kind, tmp_path):
    kept = copied(tmp_path / "kept")
    number = last_digit_changed(kept / devices.KINDS[kind].file)
    with pytest.raises(devices.DeviceError, match=f"{devices.KINDS[kind].file}:{number}: differs"):
        devices.compare(TABLES, kept)


def test_check_command_fails_on_a_change(tmp_path, monkeypatch):
    # a copy of the committed tables stands in for a fresh generation
    monkeypatch.setattr(devices, "generate", lambda out, run, jobs: copied(tmp_path / "run"))
    arguments = argparse.Namespace(out=str(copied(tmp_path / "kept")), run=str(tmp_path / "run"), jobs=2, check=True)
    devices.main(arguments)
    last_digit_changed(tmp_path / "kept" / "sg13_lv_pmos.csv")
    with pytest.raises(devices.DeviceError, match="differs"):
        devices.main(arguments)


def test_check_without_a_committed_table(tmp_path):
    kept = copied(tmp_path / "kept")
    (kept / "sg13_lv_nmos.csv").unlink()
    with pytest.raises(devices.DeviceError, match="no table"):
        devices.compare(TABLES, kept)


def test_check_of_a_shorter_table(tmp_path):
    kept = copied(tmp_path / "kept")
    path = kept / "sg13_lv_nmos.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(devices.DeviceError, match="lines"):
        devices.compare(TABLES, kept)


def test_rgate_is_the_models_own_gate_resistance():
    # rgo 40 + rshg 20.38 + rint 10.02 ohm of the kit's RF model, one 10 um finger at tt
    point = committed().at(*REFERENCE)
    assert point["rgate"] == pytest.approx(70.40, abs=0.05)
    assert point["rg"] > point["rgate"]

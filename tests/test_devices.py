# ============================================================================
# test_devices.py  gm/ID tables of the sg13_lv devices
# ============================================================================
import argparse
import re
import shutil
from pathlib import Path

import numpy
import pytest

from biarx import devices, kit, spice
from conftest import CASES, ROOT

TABLES = ROOT / "tables"
# Each case holds the first 18 lines of the committed sg13_lv_nmos_rf.csv, its header, column line and
# seven tt rows. garbled has the decimal point of gds on line 16 replaced by the letter l, truncated is
# left as cut, and unnamed has "# sg13_lv_nmos_rf table" for its first line.
DEVICE_CASES = CASES / "devices"
# points (w, l, vgs, vds, vsb), the 10 um finger that the RF tables were first made for
REFERENCE = (10e-6, 0.13e-6, 0.6, 0.6, 0.45)
# the corner of the grid where flicker is largest, short and far in strong inversion
STRONG = (10e-6, 0.13e-6, 1.25, 0.9, 0.0)
# finger width and count of each kind in the tests; 5 um is the grid's pmos finger nearest mhg's 4 um
FINGERS = {"nmos_rf": (10e-6, 1), "nmos": (10e-6, 2), "pmos": (5e-6, 64)}
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def committed(kind="nmos_rf", corner="tt"):
    if not (TABLES / devices.KINDS[kind].file).is_file():
        pytest.fail(f"{TABLES} holds no {devices.KINDS[kind].file}; run the table generator")
    return devices.load(kind, corner, TABLES)


def sized(kind, point):
    """The point with the finger width of kind, and its finger count."""
    width, count = FINGERS[kind]
    return (width, *point[1:]), count


# ----------------------------------------------------------------------------
# Fresh single-point runs
# ----------------------------------------------------------------------------
def single(kind_name, corner, point, folder, fingers=1, pre_layout=0, quiet=False, sweep=None):
    """A device of fingers fingers at one bias point: op, AC drives of each terminal, noise at 1 GHz;
    figures by name for one finger. sweep.txt holds the current of the whole device."""
    kind = devices.KINDS[kind_name]
    library, celsius = devices.CORNERS[corner]
    w, l, vgs, vds, vsb = point
    sign = kind.polarity
    device = f"@n.x1.n{kind.device}"
    model = f"x1:sg13g2_lv_{kind.device[-4:]}_psp" + ("_rf" if kind.rfmode else "")
    lines = [
        f"* {fingers} fingers",
        f".lib {kit.root() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {library}",
        f".temp {celsius:g}",
        f"vd d 0 dc {sign * vds:g} ac 0",
        f"vg g 0 dc {sign * vgs:g} ac 0",
        f"vs s 0 dc 0 ac 0",
        f"vb b 0 dc {-sign * vsb:g} ac 0",
        f"x1 d g s b {kind.device} w={w * fingers * 1e6:.12g}u l={l * 1e6:.12g}u ng={fingers} rfmode={kind.rfmode} "
        f"pre_layout={pre_layout}",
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
    for driven, reads in (("s", "gs"), ("d", "gd"), ("b", "gsd"), ("g", "g")):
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

    # one finger of the device
    for name in figures:
        figures[name] *= fingers if name in ("op_rg", "zin_re") else 1 / fingers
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
    point, fingers = sized(kind, REFERENCE)
    table = committed(kind, corner).at(*point, fingers)
    figures = single(kind, corner, point, tmp_path, fingers)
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
    point, fingers = sized("pmos", REFERENCE)
    table = committed("pmos", "tt").at(*point, fingers)
    figures = single("pmos", "tt", point, tmp_path, fingers)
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
    table = committed("nmos_rf", "tt").at(*REFERENCE)
    figures = single("nmos_rf", "tt", REFERENCE, tmp_path)
    operating = figures["op_cgs"] + figures["op_cgsol"]
    print(f"nmos_rf cgs: AC {table['cgs']:.5g} F, operating point {operating:.5g} F")
    assert abs(operating / table["cgs"] - 1) > 0.2


# ----------------------------------------------------------------------------
# Finger width, finger count and layout view
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("width", [3e-6, 10e-6])
def test_gate_resistance_of_an_rf_finger_against_a_fresh_run(width, tmp_path):
    # rg is interpolated in 1/w; linear in w it read 155.3 ohm at 3 um against 135.3 ohm fresh
    point = (width, *REFERENCE[1:])
    stored = committed("nmos_rf", "tt").at(*point)
    fresh = single("nmos_rf", "tt", point, tmp_path)
    print(f"rg of a {width * 1e6:g} um finger: table {stored['rg']:.4g} ohm, fresh {fresh['zin_re']:.4g} ohm "
          f"({share(stored['rg'], fresh['zin_re']):+.1f} %); rgate table {stored['rgate']:.4g} ohm, fresh "
          f"{fresh['op_rg']:.4g} ohm ({share(stored['rgate'], fresh['op_rg']):+.1f} %)")
    assert stored["rg"] == pytest.approx(fresh["zin_re"], rel=0.10)
    assert stored["rgate"] == pytest.approx(fresh["op_rg"], rel=0.10)


def test_gate_resistance_of_a_narrow_rf_finger_exceeds_a_wide_one(tmp_path):
    # The kit's RF model adds rint / (w l) to rgo and the gate's sheet resistance, and below about
    # 7 um that term outweighs the sheet's share, so the narrower finger has the larger rg.
    table = committed("nmos_rf", "tt")
    stored, fresh = {}, {}
    for width in (3e-6, 10e-6):
        point = (width, *REFERENCE[1:])
        stored[width] = table.at(*point)
        fresh[width] = single("nmos_rf", "tt", point, tmp_path / f"{width * 1e6:g}u")
        print(f"{width * 1e6:g} um finger: rg table {stored[width]['rg']:.4g} ohm, fresh "
              f"{fresh[width]['zin_re']:.4g} ohm; rgate table {stored[width]['rgate']:.4g} ohm, fresh "
              f"{fresh[width]['op_rg']:.4g} ohm")
    assert stored[3e-6]["rg"] > 1.2 * stored[10e-6]["rg"]
    assert fresh[3e-6]["zin_re"] > 1.2 * fresh[10e-6]["zin_re"]
    assert fresh[3e-6]["op_rg"] > fresh[10e-6]["op_rg"]


def test_finger_between_widths_is_not_a_scaled_wide_finger(tmp_path):
    point = (3.29e-6, *REFERENCE[1:])
    table = committed("nmos_rf", "tt")
    found = table.at(*point)
    wide = table.at(*REFERENCE)
    figures = single("nmos_rf", "tt", point, tmp_path)
    fresh = {"id": figures["op_ids"], "gm": figures["op_gm"]}
    for name, value in fresh.items():
        print(f"{name} of a 3.29 um finger: table {found[name]:.5g} ({share(found[name], value):+.2f} %), "
              f"fresh {value:.5g}, 10 um finger x 0.329 {wide[name] * 0.329:.5g} "
              f"({share(wide[name] * 0.329, value):+.2f} %)")
        # linear in w between 2 and 5 um the table read 3.9 % high in id and 3.0 % in gm
        assert found[name] == pytest.approx(value, rel=0.05), name
        assert abs(wide[name] * 0.329 / value - 1) > 0.10, name


@pytest.mark.parametrize("gate, drain", [(0.25, 0.9), (1.2, 0.005)], ids=["off", "on"])
def test_switch_of_eight_fingers_against_a_fresh_run(gate, drain, tmp_path):
    point = (5e-6, 0.13e-6, gate, drain, 0.0)
    table = committed("nmos", "tt").at(*point, 8)
    for pre_layout, columns in ((0, devices.CAPACITIVE), (1, devices.SCHEMATIC)):
        figures = single("nmos", "tt", point, tmp_path / f"pre_layout{pre_layout}", 8, pre_layout)
        for name, column in zip(devices.CAPACITIVE, columns):
            fresh = figures[f"c_{name[1:]}"]
            print(f"8 fingers, vgs = {gate:g} V, {column}: table {table[column]:.5g} F, fresh {fresh:.5g} F "
                  f"({share(table[column], fresh):+.2f} %)")
            assert table[column] == pytest.approx(fresh, rel=0.02), column


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_node_capacitances_of_the_rf_finger_against_a_fresh_run(corner, tmp_path):
    table = committed("nmos_rf", corner).at(*REFERENCE)
    for pre_layout, suffix in ((0, ""), (1, "_sch")):
        figures = single("nmos_rf", corner, REFERENCE, tmp_path / f"pre_layout{pre_layout}", 1, pre_layout)
        for name, fresh in (("css", -figures["c_ss"]), ("cdd", -figures["c_dd"])):
            column = name + suffix
            print(f"{corner} {column}: table {table[column]:.5g} F, fresh {fresh:.5g} F, beside "
                  f"{table['cgs' + suffix] + table['csb' + suffix] if name == 'css' else table['cgd' + suffix] + table['cdb' + suffix]:.5g} F")
            assert table[column] == pytest.approx(fresh, rel=0.02), column
    # the source node holds less than cgs + csb, because the gate's charge is not the source's
    assert table["css"] < 0.9 * (table["cgs"] + table["csb"])


@pytest.mark.parametrize("kind, drain", [("nmos", 1.2), ("nmos", 1.14), ("pmos", 0.0), ("pmos", 1.26)])
def test_switch_off_against_a_fresh_run(kind, drain, tmp_path):
    point = (5e-6, 0.13e-6, 0.0, drain, 0.0)
    table = committed(kind, "tt").off_at(5e-6, 0.13e-6, drain, 8)
    figures = single(kind, "tt", point, tmp_path, 8)
    fresh = {"cgs": figures["c_gs"], "cgd": figures["c_gd"], "cgb": figures["c_gb"], "csb": figures["c_sb"],
             "cdb": figures["c_db"], "css": -figures["c_ss"], "cdd": -figures["c_dd"]}
    for name, value in fresh.items():
        print(f"{kind} off at vds = {drain:g} V, {name}: table {table[name]:.5g} F, fresh {value:.5g} F")
        assert table[name] == pytest.approx(value, rel=0.02), name


def test_switch_off_differs_from_the_main_tables_edge():
    on_edge = committed("nmos", "tt").at(5e-6, 0.13e-6, 0.25, 0.9, 0.0, 8)
    off = committed("nmos", "tt").off_at(5e-6, 0.13e-6, 1.2, 8)
    print(f"cdb + cgd at the edge {on_edge['cdb'] + on_edge['cgd']:.5g} F, off at 1.2 V {off['cdb'] + off['cgd']:.5g} F")
    assert off["cdb"] + off["cgd"] < on_edge["cdb"] + on_edge["cgd"]


@pytest.mark.parametrize("place, value", [("w", 1.9e-6), ("l", 0.36e-6), ("vds", 1.27), ("vds", -0.01)])
def test_switch_off_outside_the_grid(place, value):
    point = dict(w=5e-6, l=0.13e-6, vds=1.2)
    point[place] = value
    with pytest.raises(devices.DeviceError, match=f"{place} = "):
        committed("nmos", "tt").off_at(point["w"], point["l"], point["vds"], 8)


def test_the_rf_model_has_no_switch_off():
    with pytest.raises(devices.DeviceError, match="holds no switch off"):
        committed("nmos_rf", "tt").off_at(10e-6, 0.13e-6, 1.2)


def test_schematic_adds_overlap_and_fringe():
    point = committed("nmos_rf", "tt").at(*REFERENCE)
    print(" ".join(f"{name} {point[name]:.5g} F, {name}_sch {point[name + '_sch']:.5g} F" for name in ("cgs", "cgd")))
    assert point["cgs_sch"] > point["cgs"]
    assert point["cgd_sch"] > point["cgd"]


# ----------------------------------------------------------------------------
# gm3 and gamma
# ----------------------------------------------------------------------------
def test_gm3_holds_at_finer_steps(tmp_path):
    w, l, vgs, vds, vsb = REFERENCE
    table = committed("nmos_rf", "tt").at(*REFERENCE)["gm3"]
    # the first points of a sweep converge less tightly, so the sweep starts 20 mV early
    single("nmos_rf", "tt", REFERENCE, tmp_path, sweep=(vgs - 0.02, vgs + 0.02, 0.001))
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
    table = committed("nmos_rf", "tt").at(*STRONG)
    loud = single("nmos_rf", "tt", STRONG, tmp_path / "model")
    quiet = single("nmos_rf", "tt", STRONG, tmp_path / "quiet", quiet=True)
    thermal = 4 * devices.BOLTZMANN * (27 + devices.KELVIN)
    gate = thermal * loud["op_rg"] * loud["op_gm"] ** 2 / loud["sid"]
    flicker = loud["op_sfl"] / devices.NOISE_FREQUENCY / loud["sid"]
    print(f"of Sid: gate resistance {100 * gate:.1f} %, flicker {100 * flicker:.1f} %")
    print(f"gamma: table {table['gamma']:.6g}, without both {gamma_of(quiet, 'tt', subtract=False):.6g}, "
          f"with both {gamma_of(loud, 'tt', subtract=False):.5g}")
    assert quiet["op_rg"] == 0 and quiet["op_sfl"] == 0
    assert table["gamma"] == pytest.approx(gamma_of(quiet, "tt", subtract=False), rel=0.01)


def test_flicker_at_the_reference_point_is_small(tmp_path):
    figures = single("nmos_rf", "tt", REFERENCE, tmp_path)
    share = figures["op_sfl"] / devices.NOISE_FREQUENCY / figures["sid"]
    print(f"flicker at 1 GHz: {100 * share:.2f} % of Sid")
    assert 0 < share < 0.02


def flickering(kind, figure):
    width, fingers = FINGERS[kind]
    return pytest.param(kind, marks=pytest.mark.xfail(strict=True, reason=(
        f"flicker at 1 GHz is {figure} of Sid of {kind} ({fingers} x {width * 1e6:g} um) at tt, "
        "l = 0.13 um, vgs = 1.25 V, vds = 0.9 V, vsb = 0; gamma leaves it out")))


@pytest.mark.parametrize("kind", [flickering("nmos_rf", "4.5 %"), flickering("nmos", "6.5 %"),
                                  flickering("pmos", "30.6 %")])
def test_flicker_is_small_over_the_whole_grid(kind, tmp_path):
    point, fingers = sized(kind, STRONG)
    figures = single(kind, "tt", point, tmp_path, fingers)
    share = figures["op_sfl"] / devices.NOISE_FREQUENCY / figures["sid"]
    print(f"{kind} flicker at 1 GHz: {100 * share:.1f} % of Sid")
    assert share < 0.02


def test_gamma_in_strong_inversion_and_its_trend_with_length():
    table = committed("nmos_rf", "tt")
    long = table.at(10e-6, 0.35e-6, 0.8, 0.6, 0.0)["gamma"]
    short = table.at(10e-6, 0.13e-6, 0.8, 0.6, 0.0)["gamma"]
    print(f"gamma at vgs = 0.8 V, vds = 0.6 V: l = 0.35 um {long:.4f}, l = 0.13 um {short:.4f}")
    assert 0.6 <= long <= 1.5

    # the model does not raise gamma at the shorter length
    assert short < long


# ----------------------------------------------------------------------------
# One bias point anywhere
# ----------------------------------------------------------------------------
# between grid points in vgs only, and in l, vgs, vds and vsb
OFF_GATE = ((10e-6, 0.13e-6, 0.675, 0.6, 0.45), (10e-6, 0.2e-6, 0.6123, 0.3, 0.45))
OFF_GRID = (10e-6, 0.165e-6, 0.675, 0.45, 0.15)


def share(found, expected):
    return 100 * (found / expected - 1)


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("corner", devices.CORNERS)
@pytest.mark.parametrize("point", [REFERENCE, (10e-6, 0.35e-6, 0.4, 0.9, 0.0)])
def test_point_equals_the_table_on_the_grid(kind, corner, point, tmp_path):
    point, fingers = sized(kind, point)
    table = committed(kind, corner).at(*point, fingers)
    found = devices.single(kind, corner, *point, tmp_path, fingers)
    assert sorted(found) == sorted(devices.COLUMNS)
    print(kind, corner, point, " ".join(f"{name} {share(found[name], table[name]):+.4f}%" for name in devices.COLUMNS))
    for name in ("id", "gm", "gds", "gmb", *devices.CAPACITIVE, "rg", "rgate", *devices.SCHEMATIC):
        assert found[name] == pytest.approx(table[name], rel=0.005), name
    for name in ("gamma", "gm3"):
        assert found[name] == pytest.approx(table[name], rel=0.02), name


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("point", OFF_GATE)
def test_point_between_gates_holds_the_interpolation(kind, point, tmp_path):
    point, fingers = sized(kind, point)
    table = committed(kind, "tt").at(*point, fingers)
    found = devices.single(kind, "tt", *point, tmp_path, fingers)
    print(kind, point, f"id {share(found['id'], table['id']):+.2f}%, gm {share(found['gm'], table['gm']):+.2f}%")
    for name in ("id", "gm"):
        assert found[name] == pytest.approx(table[name], rel=0.03), name


# id, gm and gds hold within 2 % of a fresh run between every axis, and between the finger widths
BETWEEN = {"every axis": (0.165e-6, 0.675, 0.45, 0.15), "widths": (0.13e-6, 0.6, 0.6, 0.45)}


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("where", BETWEEN)
def test_point_between_every_axis_holds_the_interpolation(kind, corner, where, tmp_path):
    width, fingers = FINGERS[kind]
    if where == "widths":
        width = 3.3e-6
    point = (width, *BETWEEN[where])
    table = committed(kind, corner).at(*point, fingers)
    found = devices.single(kind, corner, *point, tmp_path, fingers)
    print(kind, corner, point, " ".join(f"{name} {share(table[name], found[name]):+.2f}%" for name in ("id", "gm", "gds")))
    for name in ("id", "gm", "gds"):
        assert table[name] == pytest.approx(found[name], rel=0.02), name


@pytest.mark.parametrize("kind", devices.KINDS)
def test_point_between_every_axis_against_a_fresh_run(kind, tmp_path):
    point, fingers = sized(kind, OFF_GRID)
    found = devices.single(kind, "tt", *point, tmp_path / "point", fingers)
    figures = single(kind, "tt", point, tmp_path / "fresh", fingers)
    fresh = {
        "id": abs(figures["op_ids"]), "gm": figures["op_gm"], "gds": figures["op_gds"], "gmb": figures["op_gmb"],
        "cgs": figures["c_gs"], "cgd": figures["c_gd"], "cgb": figures["c_gb"], "csb": figures["c_sb"],
        "cdb": figures["c_db"], "rg": figures["zin_re"], "rgate": figures["op_rg"], "gamma": gamma_of(figures, "tt"),
    }
    print(kind, point, " ".join(f"{name} {share(found[name], value):+.4f}%" for name, value in fresh.items()))
    for name in ("id", "gm", "gds", "gmb", "rg", "rgate"):
        assert found[name] == pytest.approx(fresh[name], rel=0.01), name
    for name in ("cgs", "cgd", "cgb", "csb", "cdb"):
        assert found[name] == pytest.approx(fresh[name], rel=0.02), name
    assert found["gamma"] == pytest.approx(fresh["gamma"], rel=0.05)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_point_gm3_against_a_fine_sweep(kind, tmp_path):
    point, fingers = sized(kind, OFF_GRID)
    w, l, vgs, vds, vsb = point
    found = devices.single(kind, "tt", *point, tmp_path / "point", fingers)["gm3"]
    # the first points of a sweep converge less tightly, so the sweep starts 20 mV early
    single(kind, "tt", point, tmp_path / "fresh", fingers, sweep=(vgs - 0.02, vgs + 0.02, 0.001))
    rows = numpy.loadtxt(tmp_path / "fresh" / "sweep.txt")
    volts, current = numpy.abs(rows[:, 0]), numpy.abs(rows[:, 1]) / fingers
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
    for edge in ((10e-6, 0.13e-6, 1.3, 1.3, 1.3), (10e-6, 0.13e-6, 0.0, 0.6, 0.0)):
        point, fingers = sized(kind, edge)
        found = devices.single(kind, "ff_cold", *point, tmp_path, fingers)
        print(kind, point, f"id {found['id']:.4g} A, gm {found['gm']:.4g} S")
        assert found["id"] > 0 and found["gm"] > 0


def test_point_of_full_precision(tmp_path):
    # a deck with vgs in 12 digits ended this sweep one point short
    point = (4e-6, 8.521310531486645e-07, 0.970305566414071, 0.429210638666147, 0.7638547879866273)
    assert devices.single("pmos", "ff_cold", *point, tmp_path, 16)["id"] > 0
    deck = (tmp_path / "sg13_lv_pmos_ff_cold_point_gate.sp").read_text()
    assert "0.970305566414071" in deck and " w=64u " in deck and " ng=16 " in deck


@pytest.mark.parametrize("place, value", [(0, 0.1499e-6), (0, 10.001e-6), (1, 0.1299e-6), (1, 10.001e-6),
                                          (2, -0.001), (2, 1.301), (3, -0.001), (3, 1.301), (4, -0.001), (4, 1.301),
                                          (2, float("nan"))])
def test_point_just_outside_the_range(place, value, tmp_path):
    point = list(REFERENCE)
    point[place] = value
    with pytest.raises(devices.DeviceError, match="is outside"):
        devices.single("nmos_rf", "tt", *point, tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("fingers", [0, 65, 2.0])
def test_point_of_a_finger_count_outside_the_range(fingers, tmp_path):
    with pytest.raises(devices.DeviceError, match="not a finger count"):
        devices.single("nmos", "tt", *REFERENCE, tmp_path, fingers)
    assert not list(tmp_path.iterdir())


def test_point_of_an_unknown_kind_or_corner(tmp_path):
    with pytest.raises(devices.DeviceError, match="no device kind"):
        devices.single("npn", "tt", *REFERENCE, tmp_path)
    with pytest.raises(devices.DeviceError, match="no corner"):
        devices.single("nmos_rf", "hot", *REFERENCE, tmp_path)


def test_point_with_a_broken_model_path(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "MODELS", devices.MODELS.with_name("missing.lib"))
    with pytest.raises(devices.DeviceError, match="ngspice failed"):
        devices.single("nmos_rf", "tt", *REFERENCE, tmp_path)


def spoiled(tmp_path, monkeypatch, spoil):
    """A run whose output files are those of a good run, changed by spoil before they are read."""
    devices.single("nmos_rf", "tt", *REFERENCE, tmp_path / "good")

    def run(folder, name, text, error):
        # the second of the two runs finds the outputs in place
        if name.endswith("_capacitance.sp"):
            for output in devices.OUTPUTS:
                shutil.copy(tmp_path / "good" / output, folder / output)
            spoil(folder)
        return ""

    monkeypatch.setattr(devices.spice, "run", run)
    return tmp_path / "spoiled"


def test_point_reads_copied_output(tmp_path, monkeypatch):
    table = committed().at(*REFERENCE)
    found = devices.single("nmos_rf", "tt", *REFERENCE, spoiled(tmp_path, monkeypatch, lambda folder: None))
    for name in devices.COLUMNS:
        assert found[name] == pytest.approx(table[name], rel=1e-4), name


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "noise.txt").unlink(), "wrote no"),
    (lambda folder: (folder / "ac.txt").write_text(""), "0 AC, 1 gate and 1 noise runs"),
    (lambda folder: (folder / "gate.txt").unlink(), "wrote no"),
    (lambda folder: (folder / "sweep.txt").write_text(
        "".join((folder / "sweep.txt").read_text().splitlines(keepends=True)[:-1])), "not 21 points long"),
    (lambda folder: (folder / "sweep.txt").write_text((folder / "sweep.txt").read_text().replace("e-", "x-", 1)),
     "not a number"),
])
def test_point_with_unreadable_output(spoil, message, tmp_path, monkeypatch):
    folder = spoiled(tmp_path, monkeypatch, spoil)
    with pytest.raises(devices.DeviceError, match=message):
        devices.single("nmos_rf", "tt", *REFERENCE, folder)


def test_point_without_gm(tmp_path, monkeypatch):
    def spoil(folder):
        lines = (folder / "sweep.txt").read_text().splitlines()
        rows = [lines[0]] + [" ".join(words[:2] + ["0"] + words[3:]) for words in map(str.split, lines[1:])]
        (folder / "sweep.txt").write_text("\n".join(rows) + "\n")

    folder = spoiled(tmp_path, monkeypatch, spoil)
    with pytest.raises(devices.DeviceError, match="gamma has no meaning"):
        devices.single("nmos_rf", "tt", *REFERENCE, folder)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_missing_table(tmp_path):
    with pytest.raises(devices.DeviceError, match="no table"):
        devices.load("nmos_rf", "tt", tmp_path)


def test_truncated_table():
    with pytest.raises(devices.DeviceError, match="truncated"):
        devices.load("nmos_rf", "tt", DEVICE_CASES / "truncated")


def test_table_with_one_row_cut_out(tmp_path):
    lines = (TABLES / "sg13_lv_nmos_rf.csv").read_text().splitlines(keepends=True)
    del lines[500]
    (tmp_path / "sg13_lv_nmos_rf.csv").write_text("".join(lines))
    with pytest.raises(devices.DeviceError, match="truncated"):
        devices.load("nmos_rf", "tt", tmp_path)


def test_table_without_one_finger_width(tmp_path):
    lines = (TABLES / "sg13_lv_nmos_rf.csv").read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.startswith("#") or line.split(",")[2] != "5e-06"]
    assert len(kept) < len(lines)
    (tmp_path / "sg13_lv_nmos_rf.csv").write_text("".join(kept))
    with pytest.raises(devices.DeviceError) as raised:
        devices.load("nmos_rf", "tt", tmp_path)
    [line] = str(raised.value).splitlines()
    assert "truncated" in line and "w = 5e-06," in line


def test_garbled_value():
    with pytest.raises(devices.DeviceError, match="sg13_lv_nmos_rf.csv:16: a garbled value"):
        devices.load("nmos_rf", "tt", DEVICE_CASES / "garbled")


def test_header_without_the_generator():
    with pytest.raises(devices.DeviceError, match="does not name the generator"):
        devices.load("nmos_rf", "tt", DEVICE_CASES / "unnamed")


def test_empty_table(tmp_path):
    (tmp_path / "sg13_lv_nmos_rf.csv").write_text("")
    with pytest.raises(devices.DeviceError, match="does not name the generator"):
        devices.load("nmos_rf", "tt", tmp_path)


def test_unknown_kind_and_corner():
    with pytest.raises(devices.DeviceError, match="no device kind"):
        devices.load("npn", "tt", TABLES)
    with pytest.raises(devices.DeviceError, match="no corner"):
        devices.load("nmos_rf", "hot", TABLES)


@pytest.mark.parametrize("place, value", [(0, 1.99e-6), (0, 10.01e-6), (1, 0.1299e-6), (1, 0.3501e-6), (2, 0.2499),
                                          (2, 1.2501), (3, 0.0049), (3, 0.9001), (4, -0.0001), (4, 0.9001)])
def test_point_just_outside_the_grid(place, value):
    table = committed()
    point = list(REFERENCE)
    point[place] = value
    with pytest.raises(devices.DeviceError, match="outside the grid"):
        table.at(*point)


@pytest.mark.parametrize("kind, fingers", [("nmos", 3), ("nmos", 1), ("nmos", 66), ("nmos", None), ("nmos", 8.0),
                                           ("pmos", 15), ("pmos", 0), ("pmos", None), ("nmos_rf", 2),
                                           ("nmos_rf", 0), ("nmos_rf", True)])
def test_finger_count_off_the_table(kind, fingers):
    point, _ = sized(kind, REFERENCE)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        committed(kind).at(*point, fingers)


def test_corners_of_the_grid_are_inside():
    table = committed()
    for point in ((2e-6, 0.13e-6, 0.25, 0.005, 0.0), (10e-6, 0.35e-6, 1.25, 0.9, 0.9)):
        assert table.at(*point)["id"] > 0
    table = committed("pmos")
    for fingers in (2, 64):
        assert table.at(2e-6, 0.13e-6, 0.25, 0.005, 0.0, fingers)["id"] > 0


@pytest.mark.parametrize("kind", devices.KINDS)
def test_grid_point_returns_the_stored_value(kind):
    (width, l, vgs, vds, vsb), fingers = sized(kind, (None, 0.2e-6, 0.7, 0.3, 0.45))
    table = committed(kind)
    line = (TABLES / devices.KINDS[kind].file).read_text().splitlines()
    row = next(text for text in line if text.startswith(f"tt,{fingers},{width:g},2e-07,0.7,0.3,0.45,"))
    stored = dict(zip(devices.COLUMNS, (float(word) for word in row.split(",")[7:])))
    found = table.at(width, l, vgs, vds, vsb, fingers)
    for name in devices.COLUMNS:
        assert found[name] == pytest.approx(stored[name], rel=1e-12, abs=1e-30), name


@pytest.mark.parametrize("kind", devices.KINDS)
def test_between_points_lies_between_the_neighbours(kind):
    table = committed(kind)
    counts = devices.KINDS[kind].fingers
    fingers = 8 if len(counts) > 1 else counts[0]
    found = table.at(7e-6, 0.165e-6, 0.675, 0.45, 0.15, fingers)
    neighbours = [table.at(w, l, vgs, vds, vsb, count) for count in counts for w in (5e-6, 10e-6)
                  for l in (0.15e-6, 0.2e-6) for vgs in (0.65, 0.7) for vds in (0.3, 0.6) for vsb in (0.0, 0.45)]
    # gds is the slope of the Hermite cubic of id in vds, which need not lie between its end values
    for name in (name for name in devices.COLUMNS if name != "gds"):
        values = [point[name] for point in neighbours]
        assert min(values) <= found[name] <= max(values), name


# unequal steps with a peak, a flat step, a left end held at zero by its sign and a right end held to three secants
PCHIP_AXIS = (0.0, 0.4, 0.5, 1.0, 1.3, 2.0)
PCHIP_VALUES = ((1.0, 1.1, 5.0, 3.0, 3.0, -1.0), (0.0, -1.0, -1.5, -4.0, -7.0, -6.3))


@pytest.mark.parametrize("x", (0.0, 0.1, 0.45, 0.7, 1.0, 1.15, 1.9, 2.0))
def test_pchip_equals_scipys(x):
    from scipy.interpolate import PchipInterpolator
    values = numpy.array(PCHIP_VALUES)
    expected = PchipInterpolator(numpy.array(PCHIP_AXIS), values, axis=1)(x)
    assert devices._pchip(PCHIP_AXIS, values, x, 1) == pytest.approx(expected, rel=1e-12, abs=1e-12)
    two = PchipInterpolator(numpy.array(PCHIP_AXIS[:2]), values[:, :2], axis=1)(min(x, 0.4))
    assert devices._pchip(PCHIP_AXIS[:2], values[:, :2], min(x, 0.4), 1) == pytest.approx(two, rel=1e-12)


@pytest.mark.parametrize("kind", devices.KINDS)
def test_vgs_for_inverts_at(kind):
    table = committed(kind)
    fingers = FINGERS[kind][1]
    for w, l, vgs, vds, vsb in ((10e-6, 0.13e-6, 0.6, 0.6, 0.6), (3.29e-6, 0.27e-6, 0.333, 0.45, 0.1),
                                (2e-6, 0.35e-6, 1.2, 0.9, 0.0), (5e-6, 0.2e-6, 0.26, 0.005, 0.6)):
        current = table.at(w, l, vgs, vds, vsb, fingers)["id"]
        solved = table.vgs_for(w, l, current, vds, vsb, fingers)
        assert solved == pytest.approx(vgs, rel=1e-4)
        assert table.at(w, l, solved, vds, vsb, fingers)["id"] == pytest.approx(current, rel=1e-4)


def test_vgs_for_a_current_the_table_does_not_hold():
    table = committed()
    top = table.at(10e-6, 0.13e-6, 1.25, 0.6, 0.6)["id"]
    with pytest.raises(devices.DeviceError, match="outside the table"):
        table.vgs_for(10e-6, 0.13e-6, top * 1.001, 0.6, 0.6)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        table.vgs_for(10e-6, 0.13e-6, -1e-6, 0.6, 0.6)
    assert table.vgs_for(10e-6, 0.13e-6, top, 0.6, 0.6) == pytest.approx(1.25, rel=1e-6)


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
    for _, file, _, _ in devices.tables():
        shutil.copy(TABLES / file, folder / file)
    return folder


def last_digit_changed(path):
    lines = path.read_text().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines)
                  if line.startswith("ss_hot,") and (line.split(",")[3:7] == ["2e-07", "0.9", "0.6", "0.45"]
                                                     or line.split(",")[3:5] == ["2e-07", "0.6"]))
    words = lines[number].rstrip("\n").split(",")
    mantissa, exponent = words[-3].split("e")
    digit = (int(mantissa[-1]) + 1) % 10
    words[-3] = f"{mantissa[:-1]}{digit}e{exponent}"
    lines[number] = ",".join(words) + "\n"
    path.write_text("".join(lines))
    return number + 1


def test_check_passes_on_equal_tables_and_reads_every_line(tmp_path):
    compared = devices.compare(copied(tmp_path / "fresh"), TABLES)
    assert compared == {file: len((TABLES / file).read_text().splitlines()) for _, file, _, _ in devices.tables()}
    assert {"sg13_lv_nmos_off.csv", "sg13_lv_pmos_off.csv"} < set(compared)
    assert all(count > 1 for count in compared.values())


@pytest.mark.parametrize("file", [file for _, file, _, _ in devices.tables()])
def test_check_fails_on_a_change_in_the_last_digit(file, tmp_path):
    kept = copied(tmp_path / "kept")
    number = last_digit_changed(kept / file)
    with pytest.raises(devices.DeviceError, match=f"{file}:{number}: differs"):
        devices.compare(TABLES, kept)


def test_check_command_fails_on_a_change(tmp_path, monkeypatch):
    # copies of the committed tables stand in for a fresh generation
    passive = devices.passives.TABLE

    def passives(out, run, jobs):
        Path(out).mkdir(parents=True, exist_ok=True)
        return [shutil.copy(TABLES / passive, Path(out) / passive)]

    monkeypatch.setattr(devices.passives, "generate", passives)
    monkeypatch.setattr(devices, "generate", lambda out, run, jobs: copied(tmp_path / "run"))
    kept = copied(tmp_path / "kept")
    shutil.copy(TABLES / passive, kept / passive)
    arguments = argparse.Namespace(out=str(kept), run=str(tmp_path / "run"), jobs=2, check=True)
    devices.main(arguments)
    last_digit_changed(kept / "sg13_lv_pmos.csv")
    with pytest.raises(devices.DeviceError, match="differs"):
        devices.main(arguments)


def test_check_without_a_committed_table(tmp_path):
    kept = copied(tmp_path / "kept")
    (kept / "sg13_lv_nmos_rf.csv").unlink()
    with pytest.raises(devices.DeviceError, match="no table"):
        devices.compare(TABLES, kept)


def test_check_of_a_shorter_table(tmp_path):
    kept = copied(tmp_path / "kept")
    path = kept / "sg13_lv_nmos_rf.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(devices.DeviceError, match="lines"):
        devices.compare(TABLES, kept)


def test_rgate_is_the_models_own_gate_resistance():
    # rgo 40 + rshg 20.38 + rint 10.02 ohm of the kit's RF model, one 10 um finger at tt
    point = committed().at(*REFERENCE)
    assert point["rgate"] == pytest.approx(70.40, abs=0.05)
    assert point["rg"] > point["rgate"]


# ----------------------------------------------------------------------------
# Off tables
# ----------------------------------------------------------------------------
def test_a_switch_without_its_off_table_fails(tmp_path):
    kept = copied(tmp_path / "kept")
    (kept / "sg13_lv_nmos_off.csv").unlink()
    with pytest.raises(devices.DeviceError, match="sg13_lv_nmos_off.csv: no table"):
        devices.load("nmos", "tt", kept)


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:-1], "truncated, no row for ff_cold"),
    (lambda lines: lines[:-1] + [lines[-1].replace("e-", "x-", 1)], "a garbled value"),
    (lambda lines: lines + [lines[-1]], "a second row"),
    (lambda lines: ["# an off table"] + lines[1:], "does not name the generator"),
    (lambda lines: lines[:-1] + [lines[-1].replace(",1.26,", ",1.3,", 1)], "vds = 1.3 is not on the grid")])
def test_a_spoilt_off_table_fails_with_one_line(tmp_path, spoil, message):
    kept = copied(tmp_path / "kept")
    path = kept / "sg13_lv_pmos_off.csv"
    path.write_text("\n".join(spoil(path.read_text().splitlines())) + "\n")
    with pytest.raises(devices.DeviceError, match=message) as raised:
        devices.load("pmos", "ff_cold", kept)
    assert len(str(raised.value).splitlines()) == 1

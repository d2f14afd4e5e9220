# ============================================================================
# test_passives.py  Kit passive table against ngspice and hand figures
# ============================================================================
import math
import shutil
import tomllib

import pytest

from biarx import kit, spice
from biarx.passives import (CORNERS, GENERATOR, TABLE, PassiveError, compare, crossing_temperatures, generate,
                            label, mim, mos_cap, resistor)
from conftest import ROOT, figures_of

TABLES = ROOT / "tables"
CIN = {"w": 50.0, "l": 50.0, "count": 2}
CDEC = {"w": 1300.0, "l": 4.0, "ng": 26}

# sizes that the generation does not run
MIM_ENTRY = {"w": 30.0, "l": 12.0, "count": 3}
RPPD = (3.0, 4.5)
RHIGH = (0.7, 13.0)
MOS_ENTRY = {"w": 800.0, "l": 5.0, "ng": 20}

# The MIM and resistor forms are those of the kit's subcircuits, so only the table's six digits part them from
# ngspice. The MOS form leaves out how PSP's charge per area moves with length, less than 0.13 % from 2 to 8 um.
EXACT = 1e-4
MOS_TOLERANCE = 2e-3


# ----------------------------------------------------------------------------
# ngspice runs, one deck per corner
# ----------------------------------------------------------------------------
def deck(corner):
    setting = CORNERS[corner]
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    units = [f"xmim_{index} mim 0 cap_cmim w={MIM_ENTRY['w']:g}u l={MIM_ENTRY['l']:g}u"
             for index in range(MIM_ENTRY["count"])]
    return "\n".join([
        f"* passives against ngspice at {corner}",
        f".lib {models / 'cornerCAP.lib'} {setting.cap}",
        f".lib {models / 'cornerRES.lib'} {setting.res}",
        f".lib {models / 'cornerMOSlv.lib'} {setting.process}",
        f".temp {setting.temperature}",
        "",
        "vmim mim 0 dc 0 ac 1",
        *units,
        "vrppd rppd 0 dc 0.1",
        f"xrppd rppd 0 0 rppd w={RPPD[0]}u l={RPPD[1]}u b=0",
        "vrhigh rhigh 0 dc 0.1",
        f"xrhigh rhigh 0 0 rhigh w={RHIGH[0]}u l={RHIGH[1]}u b=0",
        "vrgh rgh 0 dc 0.7",
        "vrgl rgl 0 dc 0.6",
        "xrgb rgh rgl 0 rhigh w=0.5u l=8u b=0",
        "vrbh rbh 0 dc 0.7",
        "vrbl rbl 0 dc 0.6",
        "xrbb rbh rbl 0 rppd w=10u l=6.2u b=0",
        f"vmos mos 0 dc {setting.vdd} ac 1",
        f"xmos 0 mos 0 0 sg13_lv_nmos w={MOS_ENTRY['w']:g}u l={MOS_ENTRY['l']:g}u ng={MOS_ENTRY['ng']}",
        "",
        ".control",
        "set numdgt=12",
        "op",
        "let rppd_ohm = 0.1 / -i(vrppd)",
        "let rhigh_ohm = 0.1 / -i(vrhigh)",
        "let rg_biased_ohm = 0.1 / -i(vrgh)",
        "let rb_biased_ohm = 0.1 / -i(vrbh)",
        "print rppd_ohm", "print rhigh_ohm", "print rg_biased_ohm", "print rb_biased_ohm",
        "ac lin 1 2e9 2e9",
        "let zmim = -1 / i(vmim)",
        "let zmos = -1 / i(vmos)",
        "let mim_farad = -1 / (2 * pi * 2e9 * imag(zmim))",
        "let mim_ohm = real(zmim)",
        "let mos_farad = -1 / (2 * pi * 2e9 * imag(zmos))",
        "let mos_ohm = real(zmos)",
        "print mim_farad", "print mim_ohm", "print mos_farad", "print mos_ohm",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    runs = {}

    def figures(corner):
        if corner not in runs:
            folder = tmp_path_factory.mktemp(f"passives_{corner}")
            runs[corner] = figures_of(spice.run(folder, "check.sp", deck(corner), RuntimeError))
        return runs[corner]

    return figures


def figure(found, name):
    assert len(found.get(name, [])) == 1, f"ngspice printed no single {name}"
    return found[name][0]


# ----------------------------------------------------------------------------
# Against ngspice, at sizes the generation does not run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_mim_against_ngspice(simulate, corner):
    capacitance, resistance = mim(MIM_ENTRY, corner)
    found = simulate(corner)
    assert capacitance == pytest.approx(figure(found, "mim_farad"), rel=EXACT)
    assert resistance == pytest.approx(figure(found, "mim_ohm"), rel=EXACT)


@pytest.mark.parametrize("corner", CORNERS)
def test_resistors_against_ngspice(simulate, corner):
    found = simulate(corner)
    assert resistor("rppd", *RPPD, corner) == pytest.approx(figure(found, "rppd_ohm"), rel=EXACT)
    assert resistor("rhigh", *RHIGH, corner) == pytest.approx(figure(found, "rhigh_ohm"), rel=EXACT)


@pytest.mark.parametrize("corner", CORNERS)
def test_resistors_biased_near_the_top_of_their_range(simulate, corner):
    # pins at 0.7 V and 0.6 V over the bulk, against the zero-bias value
    found = simulate(corner)
    assert resistor("rhigh", 0.5, 8.0, corner) == pytest.approx(figure(found, "rg_biased_ohm"), rel=0.005)
    assert resistor("rppd", 10.0, 6.2, corner) == pytest.approx(figure(found, "rb_biased_ohm"), rel=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_mos_cap_against_ngspice(simulate, corner):
    capacitance, resistance = mos_cap(MOS_ENTRY, corner, CORNERS[corner].vdd)
    found = simulate(corner)
    assert capacitance == pytest.approx(figure(found, "mos_farad"), rel=MOS_TOLERANCE)
    assert resistance == pytest.approx(figure(found, "mos_ohm"), rel=MOS_TOLERANCE)


# ----------------------------------------------------------------------------
# Resistors at the IDD crossings' temperatures
# ----------------------------------------------------------------------------
CROSSING_POINTS = [("tt", -40.0), ("tt", 85.0), ("ss_hot", -40.0), ("ff_cold", 85.0)]


def test_crossing_temperatures_from_the_signoff_files():
    # idd_range takes -40 and 85 C at every corner; the corners' own temperatures need no rows
    assert crossing_temperatures() == CROSSING_POINTS


@pytest.mark.parametrize("corner, temperature", CROSSING_POINTS)
def test_resistors_at_a_crossing_against_ngspice(corner, temperature, tmp_path):
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    deck = "\n".join([
        f"* resistors at {corner} and {temperature:g} C",
        f".lib {models / 'cornerRES.lib'} {CORNERS[corner].res}",
        f".temp {temperature:g}",
        "vrppd rppd 0 dc 0.1",
        f"xrppd rppd 0 0 rppd w={RPPD[0]}u l={RPPD[1]}u b=0",
        "vrhigh rhigh 0 dc 0.1",
        f"xrhigh rhigh 0 0 rhigh w={RHIGH[0]}u l={RHIGH[1]}u b=0",
        ".control", "set numdgt=12", "op",
        "let rppd_ohm = 0.1 / -i(vrppd)", "let rhigh_ohm = 0.1 / -i(vrhigh)",
        "print rppd_ohm", "print rhigh_ohm",
        ".endc", ".end", "",
    ])
    found = figures_of(spice.run(tmp_path, "check.sp", deck, RuntimeError))
    assert resistor("rppd", *RPPD, corner, temperature=temperature) == pytest.approx(figure(found, "rppd_ohm"),
                                                                                      rel=EXACT)
    assert resistor("rhigh", *RHIGH, corner, temperature=temperature) == pytest.approx(figure(found, "rhigh_ohm"),
                                                                                        rel=EXACT)


@pytest.mark.parametrize("corner", CORNERS)
def test_resistor_at_its_corners_own_temperature_is_the_corners(corner):
    own = CORNERS[corner].temperature
    for kind, w, l in (("rppd", 10.0, 6.2), ("rhigh", 0.5, 20.0)):
        assert resistor(kind, w, l, corner, temperature=own) == resistor(kind, w, l, corner)


def test_resistor_temperature_order():
    # rhigh falls with temperature and rppd rises, at tt
    for kind, rising in (("rppd", True), ("rhigh", False)):
        values = [resistor(kind, 10.0, 6.2, "tt", temperature=temperature) for temperature in (-40.0, 27.0, 85.0)]
        assert values == sorted(values, reverse=not rising)


def test_resistor_at_a_temperature_without_rows():
    with pytest.raises(PassiveError, match="no row for tt@0C rppd"):
        resistor("rppd", 10.0, 6.2, "tt", temperature=0.0)


@pytest.mark.parametrize("temperature", ["85", True, math.nan])
def test_resistor_at_a_garbled_temperature(temperature):
    with pytest.raises(PassiveError, match="temperature must be a number"):
        resistor("rppd", 10.0, 6.2, "tt", temperature=temperature)


def test_crossing_rows_follow_the_corner_rows():
    lines = (TABLES / TABLE).read_text().splitlines()
    body = lines.index("corner,kind,quantity,value,unit")
    corners = [line.split(",")[0] for line in lines[body + 1:]]
    assert corners[:len(CORNERS) * 14] == [corner for corner in CORNERS for _ in range(14)]
    assert corners[len(CORNERS) * 14:] == [label(*point) for point in CROSSING_POINTS for _ in range(6)]


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
def test_mim_by_hand():
    # each 50 x 50 um unit: 2500 um2 x 1.5 fF/um2 + 200 um x 0.04 fF/um, and 55 mohm
    capacitance, resistance = mim(CIN, "tt")
    assert capacitance == pytest.approx(2 * (2500 * 1.5e-15 + 200 * 40e-18), rel=1e-5)
    assert resistance == pytest.approx(0.055 / 2, rel=1e-5)

    # ss_hot: 1.1 x the area term, 58 K over the 27 C reference
    capacitance, _ = mim(CIN, "ss_hot")
    assert capacitance == pytest.approx(2 * (2500 * 1.65e-15 + 200 * 40e-18) * (1 + 58 * 3.6e-6 + 58 ** 2 * 2e-9),
                                        rel=1e-5)


def test_resistors_by_hand():
    # rhigh 0.5 x 8 um: 1360 ohm/sq over 8 / (0.5 - 0.08) squares, and two heads of 80e-6 / 0.5e-6 ohm
    assert resistor("rhigh", 0.5, 8.0, "tt") == pytest.approx(1360 * 8 / 0.42 + 2 * 160, rel=1e-5)

    # rppd 10 x 6.2 um: 260 ohm/sq over 6.2 / (10 + 0.012) squares, and two heads of 35e-6 / 10e-6 ohm
    assert resistor("rppd", 10.0, 6.2, "tt") == pytest.approx(260 * 6.2 / 10.012 + 2 * 3.5, rel=1e-5)

    # rppd at ss_hot: body tc1 170 ppm/K and tc2 0.4 ppm/K2, heads tc1 -950 ppm/K, 58 K up
    body = 286 * 6.2 / 10.012 * (1 + 58 * (170e-6 + 58 * 0.4e-6))
    heads = 2 * 3.5 * (1 - 58 * 950e-6)
    assert resistor("rppd", 10.0, 6.2, "ss_hot") == pytest.approx(body + heads, rel=1e-5)


def test_mos_cap_by_hand():
    # gate contact: rint 1.3025e-11 ohm m2 over the 1300 x 4 um gate, and the gate leakage as it shows at 2 GHz
    _, resistance = mos_cap(CDEC, "tt", 1.2)
    contact = 1.3025e-11 / (1300e-6 * 4e-6)
    assert contact < resistance < 1.01 * contact

    # oxide: 3.9 x 8.854e-12 / 2.2404 nm = 15.41 fF/um2 over 26 x 50.01 x 3.927 um = 78.71 pF; overlap and fringe
    # add 2 x 26 x 15.41 fF/um2 x 50.01 um x 29.4 nm + 20 fF = 1.20 pF. Poly depletion, the quantum correction
    # and the inversion layer take 14 % to 22 % off the oxide part at 1.2 V.
    capacitance, _ = mos_cap(CDEC, "tt", 1.2)
    assert 0.78 * 78.71e-12 + 1.20e-12 < capacitance < 0.86 * 78.71e-12 + 1.20e-12


# ----------------------------------------------------------------------------
# Corner order
# ----------------------------------------------------------------------------
def test_cap_corner_order():
    # cornerCAP.lib: cap_wcs has 1.1 x and cap_bcs 0.9 x the typical area term, so the MIM is largest at ss_hot
    values = {corner: mim(CIN, corner)[0] for corner in CORNERS}
    assert values["ss_hot"] > values["tt"] > values["ff_cold"]


def test_res_corner_order():
    # cornerRES.lib: res_wcs has the highest sheet resistance (rhigh 1700, rppd 286 ohm/sq) and res_bcs the lowest
    for kind, w, l in (("rhigh", 0.5, 8.0), ("rppd", 10.0, 6.2)):
        values = {corner: resistor(kind, w, l, corner) for corner in CORNERS}
        assert values["ss_hot"] > values["tt"] > values["ff_cold"]


def test_corners_agree_with_the_limits():
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    written = {entry["name"]: (f"mos_{entry['process']}", f"res_{entry.get('res', 'typ')}",
                               f"cap_{entry.get('cap', 'typ')}", float(entry["temp"]), float(entry["vdd"]))
               for entry in limits["corner"]}
    assert written == {name: tuple(setting) for name, setting in CORNERS.items()}


def test_cdec_connection_in_the_template():
    # mos_cap takes the gate on vdd and drain, source and bulk on vss
    text = (ROOT / "templates" / "lna_core.spice.j2").read_text()
    assert 'mos("cdec", "vss", "vdd", "vss", "vss", "sg13_lv_nmos")' in text


# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    root = tmp_path_factory.mktemp("generated")
    first, second = root / "first", root / "second"
    assert generate(first, root / "run_first", 2) == [first / TABLE]
    generate(second, root / "run_second", 1)
    return first, second


def test_generation_is_repeatable(generated):
    first, second = generated
    assert (first / TABLE).read_bytes() == (second / TABLE).read_bytes()
    assert compare(first, second) == {TABLE: len((first / TABLE).read_text().splitlines())}


def test_committed_table_equals_a_fresh_generation(generated):
    compare(generated[0], TABLES)


def test_compare_fails_on_one_changed_line(generated, tmp_path):
    lines = (generated[0] / TABLE).read_text().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("ss_hot,rhigh,sheet,"))
    lines[number - 1] = lines[number - 1].replace("e+03", "e+02")
    (tmp_path / TABLE).write_text("".join(lines))
    with pytest.raises(PassiveError, match=f"{TABLE}:{number}: differs from a fresh generation"):
        compare(generated[0], tmp_path)


def test_bad_jobs(tmp_path):
    with pytest.raises(PassiveError, match="jobs must be 1 or more"):
        generate(tmp_path, tmp_path, 0)


# ----------------------------------------------------------------------------
# Table faults
# ----------------------------------------------------------------------------
def faulty(tmp_path, change):
    """A tables folder holding the committed table with change applied to its lines."""
    folder = tmp_path / "tables"
    folder.mkdir()
    lines = (TABLES / TABLE).read_text().splitlines()
    (folder / TABLE).write_text("\n".join(change(lines)) + "\n")
    return folder


def one_line(error, folder):
    message = str(error.value)
    assert "\n" not in message and str(folder / TABLE) in message
    return message


def replaced(lines, start, old, new):
    return [line.replace(old, new) if line.startswith(start) else line for line in lines]


def test_missing_table(tmp_path):
    with pytest.raises(PassiveError, match="no passive table") as error:
        mim(CIN, "tt", folder=tmp_path)
    one_line(error, tmp_path)


def test_table_without_generator(tmp_path):
    folder = faulty(tmp_path, lambda lines: ["# passive values by hand"] + lines[1:])
    with pytest.raises(PassiveError, match="first line does not name the generator") as error:
        resistor("rppd", 10.0, 6.2, "tt", folder=folder)
    assert one_line(error, folder).startswith(f"{folder / TABLE}:1:")


def test_table_missing_a_corner(tmp_path):
    folder = faulty(tmp_path, lambda lines: [line for line in lines if not line.startswith("ff_cold,")])
    with pytest.raises(PassiveError, match="no row for ff_cold cap_cmim area") as error:
        mim(CIN, "tt", folder=folder)
    one_line(error, folder)


def test_table_missing_a_quantity(tmp_path):
    folder = faulty(tmp_path, lambda lines: [line for line in lines if not line.startswith("tt,rhigh,head,")])
    with pytest.raises(PassiveError, match="no row for tt rhigh head") as error:
        resistor("rhigh", 0.5, 8.0, "tt", folder=folder)
    one_line(error, folder)


@pytest.mark.parametrize("value, message", [("1.5OOOOe-15", "a garbled value"), ("", "a garbled value"),
                                            ("inf", "not finite"), ("nan", "not finite")])
def test_table_with_a_bad_number(tmp_path, value, message):
    folder = faulty(tmp_path, lambda lines: replaced(lines, "ss_hot,cap_cmim,area,", "1.65036e-15", value))
    lines = (folder / TABLE).read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("ss_hot,cap_cmim,area,"))
    assert value in lines[number - 1]
    with pytest.raises(PassiveError, match=message) as error:
        mos_cap(CDEC, "tt", 1.2, folder=folder)
    assert one_line(error, folder).startswith(f"{folder / TABLE}:{number}:")


def test_table_missing_a_crossing_quantity(tmp_path):
    folder = faulty(tmp_path, lambda lines: [line for line in lines if not line.startswith("tt@85C,rppd,width,")])
    with pytest.raises(PassiveError, match="no row for tt@85C rppd width") as error:
        resistor("rppd", 10.0, 6.2, "tt", folder=folder, temperature=85.0)
    one_line(error, folder)


@pytest.mark.parametrize("old, new, message", [("tt@85C,rppd,", "xx@85C,rppd,", "no corner 'xx@85C' for rppd"),
                                               ("tt@85C,rppd,", "tt@hotC,rppd,", "no corner 'tt@hotC'"),
                                               ("tt@85C,rppd,sheet,", "tt@85C,cap_cmim,sheet,",
                                                "no corner 'tt@85C' for cap_cmim")])
def test_table_with_a_garbled_crossing_row(tmp_path, old, new, message):
    folder = faulty(tmp_path, lambda lines: [line.replace(old, new) for line in lines])
    with pytest.raises(PassiveError, match=message) as error:
        resistor("rppd", 10.0, 6.2, "tt", folder=folder, temperature=85.0)
    one_line(error, folder)


def test_table_with_a_wrong_unit(tmp_path):
    folder = faulty(tmp_path, lambda lines: replaced(lines, "tt,rppd,head,", "ohm*um", "ohm"))
    with pytest.raises(PassiveError, match="rppd head in 'ohm', not ohm\\*um") as error:
        resistor("rppd", 10.0, 6.2, "tt", folder=folder)
    one_line(error, folder)


def test_table_read_from_a_named_folder(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    assert mim(CIN, "ff_cold", folder=folder) == mim(CIN, "ff_cold")
    assert resistor("rhigh", 0.5, 8.0, "ss_hot", folder=folder) == resistor("rhigh", 0.5, 8.0, "ss_hot")
    assert mos_cap(CDEC, "tt", 1.2, folder=folder) == mos_cap(CDEC, "tt", 1.2)


# ----------------------------------------------------------------------------
# Input faults
# ----------------------------------------------------------------------------
def test_unknown_corner():
    with pytest.raises(PassiveError, match="unknown corner"):
        mim(CIN, "sf_hot")
    with pytest.raises(PassiveError, match="unknown corner"):
        resistor("rppd", 10.0, 6.2, "typical")
    with pytest.raises(PassiveError, match="unknown corner"):
        mos_cap(CDEC, None, 1.2)


def test_unknown_kind():
    with pytest.raises(PassiveError, match="unknown resistor kind"):
        resistor("rsil", 10.0, 6.2, "tt")


@pytest.mark.parametrize("entry", [{"w": 0.0, "l": 50.0, "count": 2}, {"w": 50.0, "l": -1.0, "count": 2},
                                   {"w": 50.0, "l": 50.0, "count": 0}, {"w": 50.0, "l": 50.0, "count": 1.5},
                                   {"w": math.nan, "l": 50.0, "count": 2}, {"w": 50.0, "l": 50.0, "count": True},
                                   {"w": 50.0, "l": 50.0}])
def test_bad_mim_entry(entry):
    with pytest.raises(PassiveError):
        mim(entry, "tt")


@pytest.mark.parametrize("w, l", [(0.0, 8.0), (0.5, 0.0), (-0.5, 8.0), ("0.5", 8.0)])
def test_bad_resistor_size(w, l):
    with pytest.raises(PassiveError, match="positive number"):
        resistor("rhigh", w, l, "tt")


def test_rhigh_without_effective_width():
    with pytest.raises(PassiveError, match="has no effective width"):
        resistor("rhigh", 0.08, 8.0, "tt")


@pytest.mark.parametrize("entry", [{"w": 1300.0, "l": 0.0, "ng": 26}, {"w": 1300.0, "l": 4.0, "ng": 0},
                                   {"w": -1.0, "l": 4.0, "ng": 26}, {"w": 1300.0, "l": 4.0}])
def test_bad_mos_cap_entry(entry):
    with pytest.raises(PassiveError):
        mos_cap(entry, "tt", 1.2)


@pytest.mark.parametrize("corner, vgs", [("tt", 0.59), ("tt", 1.26), ("ss_hot", 1.2), ("ff_cold", -1.26),
                                         ("tt", True), ("tt", "1.2")])
def test_mos_cap_only_at_vdd(corner, vgs):
    with pytest.raises(PassiveError, match="holds only vgs") as error:
        mos_cap(CDEC, corner, vgs)
    assert "\n" not in str(error.value)


def test_mos_cap_only_quasi_static():
    with pytest.raises(PassiveError, match="quasi-static"):
        mos_cap(CDEC, "tt", 1.2, channel=True)


def test_mos_cap_only_at_the_table_frequency():
    assert mos_cap(CDEC, "tt", 1.2, frequency=2e9) == mos_cap(CDEC, "tt", 1.2)
    with pytest.raises(PassiveError, match="only the value at 2 GHz"):
        mos_cap(CDEC, "tt", 1.2, frequency=1e9)


def test_generator_line_of_the_committed_table():
    assert (TABLES / TABLE).read_text().splitlines()[0].startswith(GENERATOR)

# ============================================================================
# test_passives.py  Kit passive values against ngspice and hand figures
# ============================================================================
import math
import shutil
import tomllib

import pytest

from biarx import kit, spice
from biarx.passives import CORNERS, PassiveError, mim, mos_cap, resistor, _psp
from conftest import FIGURE, ROOT

CASE = ROOT / "tests" / "fixtures" / "passives"
CIN = {"w": 50.0, "l": 50.0, "count": 2}
CDEC = {"w": 1300.0, "l": 4.0, "ng": 26}
OMEGA = 2 * math.pi * 2e9


# ----------------------------------------------------------------------------
# ngspice runs, one deck per corner
# ----------------------------------------------------------------------------
def nqs_card():
    """The kit's sg13g2_lv_nmos_psp card on the NQS build of PSP, with five collocation points."""
    lines, inside = [], False
    for line in (kit.root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text().splitlines():
        if line.lower().startswith(".model sg13g2_lv_nmos_psp "):
            lines.append(".model cdec_nqs pspnqs103va " + line.split(None, 3)[3])
            inside = True
        elif inside and line.startswith("+"):
            lines.append(line)
        elif inside:
            break
    assert len(lines) > 100, "the kit's sg13g2_lv_nmos_psp card was not found"
    return lines + ["+ swnqs = 5"]


def deck(corner):
    setting = CORNERS[corner]
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* passives against ngspice at {corner}",
        f".lib {models / 'cornerCAP.lib'} {setting.cap}",
        f".lib {models / 'cornerRES.lib'} {setting.res}",
        f".lib {models / 'cornerMOSlv.lib'} {setting.process}",
        f".temp {setting.temperature}",
        "",
        ".subckt nqs_cell d g s b w=1u l=1u ng=1 pre_layout=1",
        *nqs_card(),
        "n1 d g s b cdec_nqs w=w l=l nf=ng dta=0 ngcon=2 delvto=0 factuo=1",
        ".ends",
        "",
        "vcin cin 0 dc 0 ac 1",
        "xcin_1 cin 0 cap_cmim w=50u l=50u",
        "xcin_2 cin 0 cap_cmim w=50u l=50u",
        "vrg rg 0 dc 0.1",
        "xrg rg 0 0 rhigh w=0.5u l=8u b=0",
        "vrb rb 0 dc 0.1",
        "xrb rb 0 0 rppd w=10u l=6.2u b=0",
        "vrgh rgh 0 dc 0.7",
        "vrgl rgl 0 dc 0.6",
        "xrgb rgh rgl 0 rhigh w=0.5u l=8u b=0",
        "vrbh rbh 0 dc 0.7",
        "vrbl rbl 0 dc 0.6",
        "xrbb rbh rbl 0 rppd w=10u l=6.2u b=0",
        f"vcdec gate 0 dc {setting.vdd} ac 1",
        "xcdec 0 gate 0 0 sg13_lv_nmos w=1300u l=4u ng=26",
        f"vnqs gnqs 0 dc {setting.vdd} ac 1",
        "xnqs 0 gnqs 0 0 nqs_cell w=1300u l=4u ng=26",
        "",
        ".control",
        "op",
        "let rg_ohm = 0.1 / -i(vrg)",
        "let rb_ohm = 0.1 / -i(vrb)",
        "let rg_biased_ohm = 0.1 / -i(vrgh)",
        "let rb_biased_ohm = 0.1 / -i(vrbh)",
        "let cdec_gds = @n.xcdec.nsg13_lv_nmos[gds]",
        "print rg_ohm", "print rb_ohm", "print rg_biased_ohm", "print rb_biased_ohm", "print cdec_gds",
        "ac lin 1 2e9 2e9",
        "let zcin = -1 / i(vcin)",
        "let zcdec = -1 / i(vcdec)",
        "let znqs = -1 / i(vnqs)",
        "let cin_farad = -1 / (2 * pi * 2e9 * imag(zcin))",
        "let cin_ohm = real(zcin)",
        "let cdec_farad = -1 / (2 * pi * 2e9 * imag(zcdec))",
        "let cdec_ohm = real(zcdec)",
        "let nqs_farad = -1 / (2 * pi * 2e9 * imag(znqs))",
        "let nqs_ohm = real(znqs)",
        "print cin_farad", "print cin_ohm", "print cdec_farad", "print cdec_ohm", "print nqs_farad", "print nqs_ohm",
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
            output = spice.run(folder, "check.sp", deck(corner), RuntimeError)
            found = {}
            for line in output.splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
            runs[corner] = found
        return runs[corner]

    return figures


def figure(found, name):
    assert name in found, f"ngspice printed no {name}"
    return found[name]


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_mim_against_ngspice(simulate, corner):
    capacitance, resistance = mim(CIN, corner)
    found = simulate(corner)
    assert capacitance == pytest.approx(figure(found, "cin_farad"), rel=0.005)
    assert resistance == pytest.approx(figure(found, "cin_ohm"), rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_resistors_against_ngspice(simulate, corner):
    found = simulate(corner)
    assert resistor("rhigh", 0.5, 8.0, corner) == pytest.approx(figure(found, "rg_ohm"), rel=0.005)
    assert resistor("rppd", 10.0, 6.2, corner) == pytest.approx(figure(found, "rb_ohm"), rel=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_resistors_biased_near_the_top_of_their_range(simulate, corner):
    # pins at 0.7 V and 0.6 V over the bulk, against the zero-bias value
    found = simulate(corner)
    assert resistor("rhigh", 0.5, 8.0, corner) == pytest.approx(figure(found, "rg_biased_ohm"), rel=0.005)
    assert resistor("rppd", 10.0, 6.2, corner) == pytest.approx(figure(found, "rb_biased_ohm"), rel=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_mos_cap_quasi_static_against_the_netlist_device(simulate, corner):
    capacitance, resistance = mos_cap(CDEC, corner, CORNERS[corner].vdd, channel=False)
    found = simulate(corner)
    assert capacitance == pytest.approx(figure(found, "cdec_farad"), rel=0.05)
    assert resistance == pytest.approx(figure(found, "cdec_ohm"), rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_channel_resistance_against_gds(simulate, corner):
    setting = CORNERS[corner]
    channel = _psp(CDEC["w"], CDEC["l"], CDEC["ng"], setting, None).channel(setting.vdd) / CDEC["ng"]
    assert channel == pytest.approx(1 / figure(simulate(corner), "cdec_gds"), rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_mos_cap_with_channel_capacitance_against_psp_nqs(simulate, corner):
    capacitance, _ = mos_cap(CDEC, corner, CORNERS[corner].vdd)
    assert capacitance == pytest.approx(figure(simulate(corner), "nqs_farad"), rel=0.05)


@pytest.mark.xfail(strict=True, reason="the RC line on the DC channel resistance gives 0.618, 0.866 and 0.412 ohm "
                                       "at tt, ss_hot and ff_cold, 10.8 %, 11.0 % and 10.8 % above PSP's own NQS "
                                       "channel (0.558, 0.780 and 0.372 ohm)")
@pytest.mark.parametrize("corner", CORNERS)
def test_mos_cap_with_channel_resistance_against_psp_nqs(simulate, corner):
    _, resistance = mos_cap(CDEC, corner, CORNERS[corner].vdd)
    assert resistance == pytest.approx(figure(simulate(corner), "nqs_ohm"), rel=0.05)


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
def test_mim_by_hand():
    # each 50 x 50 um unit: 2500 um2 x 1.5 fF/um2 + 200 um x 0.04 fF/um, and 55 mohm
    capacitance, resistance = mim(CIN, "tt")
    assert capacitance == pytest.approx(2 * (2500 * 1.5e-15 + 200 * 40e-18), rel=1e-9)
    assert resistance == pytest.approx(0.055 / 2, rel=1e-9)

    # ss_hot: 1.1 x the area term, 58 K over the 27 C reference
    capacitance, _ = mim(CIN, "ss_hot")
    assert capacitance == pytest.approx(2 * (2500 * 1.65e-15 + 200 * 40e-18) * (1 + 58 * 3.6e-6 + 58 ** 2 * 2e-9),
                                        rel=1e-9)


def test_resistors_by_hand():
    # rhigh 0.5 x 8 um: 1360 ohm/sq over 8 / (0.5 - 0.08) squares, and two heads of 80e-6 / 0.5e-6 ohm
    assert resistor("rhigh", 0.5, 8.0, "tt") == pytest.approx(1360 * 8 / 0.42 + 2 * 160, rel=1e-9)

    # rppd 10 x 6.2 um: 260 ohm/sq over 6.2 / (10 + 0.012) squares, and two heads of 35e-6 / 10e-6 ohm
    assert resistor("rppd", 10.0, 6.2, "tt") == pytest.approx(260 * 6.2 / 10.012 + 2 * 3.5, rel=1e-9)

    # rppd at ss_hot: body tc1 170 ppm/K and tc2 0.4 ppm/K2, heads tc1 -950 ppm/K, 58 K up
    body = 286 * 6.2 / 10.012 * (1 + 58 * (170e-6 + 58 * 0.4e-6))
    heads = 2 * 3.5 * (1 - 58 * 950e-6)
    assert resistor("rppd", 10.0, 6.2, "ss_hot") == pytest.approx(body + heads, rel=1e-9)


def test_mos_cap_by_hand():
    # gate contact: rint 1.3025e-11 ohm m2 over one 50 x 4 um finger, 26 fingers in parallel
    _, resistance = mos_cap(CDEC, "tt", 1.2, channel=False)
    assert resistance == pytest.approx(1.3025e-11 / (50e-6 * 4e-6) / 26, rel=1e-6)

    # oxide: 3.9 x 8.854e-12 / 2.2404 nm = 15.41 fF/um2 over 26 x 50.01 x 3.927 um = 78.71 pF; overlap and fringe
    # add 2 x 26 x 15.41 fF/um2 x 50.01 um x 29.4 nm + 20 fF = 1.20 pF. Poly depletion, the quantum correction
    # and the inversion layer take 14 % to 22 % off the oxide part at 1.2 V.
    capacitance, _ = mos_cap(CDEC, "tt", 1.2, channel=False)
    assert 0.78 * 78.71e-12 + 1.20e-12 < capacitance < 0.86 * 78.71e-12 + 1.20e-12

    # inversion layer fed from both ends: at 1 MHz the line adds R / 12 of its 8.085 ohm, scaled by the square
    # of its share of the gate capacitance (about 64.0 of 65.64 pF)
    _, resistance = mos_cap(CDEC, "tt", 1.2, frequency=1e6)
    assert resistance == pytest.approx(0.0025 + 8.085 / 12 * (64.0 / 65.64) ** 2, rel=0.02)


def test_cdec_values_at_vdd():
    # the 2 GHz channel loss sits between the gate contact alone and the whole line resistance
    for corner, setting in CORNERS.items():
        still, contact = mos_cap(CDEC, corner, setting.vdd, channel=False)
        moving, loss = mos_cap(CDEC, corner, setting.vdd)
        assert moving < still
        assert contact < loss < contact + _psp(1300.0, 4.0, 26, setting, None).channel(setting.vdd) / 26 / 12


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
# Failures
# ----------------------------------------------------------------------------
@pytest.fixture
def copied_kit(tmp_path):
    """A libs.tech folder with a copy of the kit's model files, into which a case file can be laid."""
    tech = kit.root() / "libs.tech"
    folder = tmp_path / "libs.tech"
    shutil.copytree(tech / "ngspice" / "models", folder / "ngspice" / "models")
    (folder / "verilog-a").symlink_to(tech / "verilog-a")

    def lay(case):
        for path in (CASE / case).iterdir():
            shutil.copy(path, folder / "ngspice" / "models" / path.name)
        return folder

    return lay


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


@pytest.mark.parametrize("entry, vgs", [({"w": 1300.0, "l": 0.0, "ng": 26}, 1.2),
                                        ({"w": 1300.0, "l": 4.0, "ng": 0}, 1.2),
                                        ({"w": -1.0, "l": 4.0, "ng": 26}, 1.2),
                                        (CDEC, 0.59), (CDEC, 1.61), (CDEC, -1.2)])
def test_bad_mos_cap_input(entry, vgs):
    with pytest.raises(PassiveError):
        mos_cap(entry, "tt", vgs)


def test_missing_kit(tmp_path):
    with pytest.raises(PassiveError, match="is missing"):
        resistor("rhigh", 0.5, 8.0, "tt", folder=tmp_path / "nokit" / "libs.tech")


def test_empty_corner_file(copied_kit):
    folder = copied_kit("no_cap_carea")
    (folder / "ngspice" / "models" / "cornerCAP.lib").write_text("")
    with pytest.raises(PassiveError, match="holds no section cap_typ"):
        mim(CIN, "tt", folder=folder)


def test_garbled_corner_file(copied_kit):
    with pytest.raises(PassiveError, match="cannot read"):
        resistor("rhigh", 0.5, 8.0, "tt", folder=copied_kit("garbled"))


def test_removed_rsh_rppd(copied_kit):
    folder = copied_kit("no_rsh_rppd")
    assert resistor("rhigh", 0.5, 8.0, "ss_hot", folder=folder) == resistor("rhigh", 0.5, 8.0, "ss_hot")
    with pytest.raises(PassiveError, match="rsh_rppd is not defined"):
        resistor("rppd", 10.0, 6.2, "ss_hot", folder=folder)


def test_removed_cap_carea(copied_kit):
    folder = copied_kit("no_cap_carea")
    assert mim(CIN, "tt", folder=folder) == mim(CIN, "tt")
    with pytest.raises(PassiveError, match="cap_carea is not defined"):
        mim(CIN, "ss_hot", folder=folder)


def test_removed_rhigh_tc1(copied_kit):
    # r3_cmc would take tc1 = 0 on its own, which must not pass for the kit's value
    folder = copied_kit("no_tc1")
    assert resistor("rppd", 10.0, 6.2, "tt", folder=folder) == resistor("rppd", 10.0, 6.2, "tt")
    with pytest.raises(PassiveError, match="does not hold tc1"):
        resistor("rhigh", 0.5, 8.0, "tt", folder=folder)


def test_removed_toxo(copied_kit):
    folder = copied_kit("no_toxo")
    assert mos_cap(CDEC, "tt", 1.2, folder=folder) == mos_cap(CDEC, "tt", 1.2)
    with pytest.raises(PassiveError, match="sg13g2_lv_nmos_toxo is not defined"):
        mos_cap(CDEC, "ff_cold", 1.26, folder=folder)


def test_term_left_out_of_the_formula(copied_kit):
    with pytest.raises(PassiveError, match="sets xl"):
        resistor("rppd", 10.0, 6.2, "tt", folder=copied_kit("sets_xl"))

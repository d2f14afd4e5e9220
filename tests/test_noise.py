# ============================================================================
# test_noise.py  Output noise split by device
# ============================================================================
import math
import shutil

import pytest

from biarx import noise
from conftest import CASES

SHUNT = CASES / "noise_shunt"
T0 = 290.0


def test_shunt_resistor_against_hand_figures(tmp_path):
    # at 85 C the shunt is at 358.15 K while the source stays at T0
    excess = 50 / 100 * (85 + 273.15) / T0
    results = noise.study(SHUNT, tmp_path, required=())
    assert sorted(results) == ["18", "21", "24"]
    for nf, share, without in results.values():
        assert nf == pytest.approx(10 * math.log10(1 + excess), abs=0.005)
        assert share["source"] == pytest.approx(1 / (1 + excess), abs=1e-4)
        assert share["wiring"] == pytest.approx(excess / (1 + excess), abs=1e-4)
        assert without["wiring"] == pytest.approx(0.0, abs=0.005)


def test_roles_of_an_rc_extraction():
    found = noise.roles((CASES / "extracted_lna_core_rc.spice").read_text())
    assert found["x5"] == "mcg" and found["x23"] == "mcg"
    assert found["x44"] == "mim"
    assert found["rw0"] == "wiring"
    assert "c0" not in found


@pytest.mark.parametrize("line, role", [
    ("X1 out__a lg tank__b vdd sg13_lv_pmos w=4u l=0.13u", "mhg"),
    ("X2 sw1 tune1 vss vss sg13_lv_nmos w=5u l=0.13u", "mt1"),
    ("X3 vss tune2 sw2 vss sg13_lv_nmos w=5u l=0.13u", "mt2"),
    ("X4 src__a_1t19 vss__l vss rppd l=5.4u w=10u b=0", "rb"),
    ("X5 gate__a_2t1 vdd__l vss rhigh l=8u w=0.5u b=0", "rg"),
    ("X6 out__l vdd vss rhigh l=20u w=0.5u b=0", "rout"),
    ("X7 in vdd vss rhigh l=20u w=0.5u b=0", "other"),
])
def test_role_of_each_device(line, role):
    found = noise.roles(f".subckt lna_core in out\n{line}\n.ends\n")
    assert found[line.split()[0].lower()] == role


def test_totals_drop_the_components():
    values = {"n.x1.nsg13_lv_nmos": 3.0, "n.x1.nsg13_lv_nmos_idid": 2.9, "n.x1.nsg13_lv_nmos_rgate": 0.5,
              "n.xr.nr1": 1.0, "n.xr.nr1_body thermal noise": 0.9, "rs": 2.0, "rs_thermal": 2.0}
    assert noise.totals(values) == {"rs": 2.0, "n.xr.nr1": 1.0, "n.x1.nsg13_lv_nmos": 3.0}


def test_parts_that_do_not_add_to_the_total_fail():
    instances = {"x1": "mcg"}
    values = {"spectrum": 5.0, "rs": 3.0, "n.xdut.x1.nsg13_lv_nmos": 4.0}
    powers, total = noise.split(dict(values), instances)
    assert powers == {"source": 9.0, "mcg": 16.0} and total == 25.0
    with pytest.raises(noise.NoiseError, match="adds to"):
        noise.split(dict(values, spectrum=5.1), instances)
    with pytest.raises(noise.NoiseError, match="no onoise_spectrum"):
        noise.split({"rs": 3.0}, instances)


def test_noise_of_a_device_outside_the_extraction_fails():
    with pytest.raises(noise.NoiseError, match="no device of lna_core"):
        noise.group("n.xdut.x99.nsg13_lv_nmos", {"x1": "mcg"})


def test_band_printed_at_the_wrong_frequency_fails():
    output = "band_mark = 1.8e9\nfrequency = 2.1e9\nonoise_spectrum = 1e-9\n"
    with pytest.raises(noise.NoiseError, match="not at its f0"):
        noise.parse(output)


def test_band_mark_of_no_band_fails():
    with pytest.raises(noise.NoiseError, match="none of the three"):
        noise.parse("band_mark = 2.6e9\nfrequency = 2.6e9\n")


def test_missing_run_folder(tmp_path):
    with pytest.raises(noise.NoiseError, match="no run.sp"):
        noise.study(tmp_path / "tt", tmp_path / "run")


def test_run_without_the_required_devices(tmp_path):
    with pytest.raises(noise.NoiseError, match="holds no mcg"):
        noise.study(SHUNT, tmp_path)


def test_garbled_deck_fails_in_ngspice(tmp_path):
    run = tmp_path / "garbled"
    shutil.copytree(SHUNT, run)
    (run / "cells.spice").write_text((SHUNT / "cells.spice").read_text().replace("rshunt in vss 100", "rshunt in"))
    with pytest.raises(noise.NoiseError, match="ngspice failed"):
        noise.study(run, tmp_path / "out", required=())


def test_report_names_the_run_and_every_band():
    results = {"tt": {"18": (3.0, {"source": 0.5, "mcg": 0.3, "rb": 0.1}, {"rb": 2.5, "mcg": 1.8})}}
    text = noise.report(results, "run X")
    assert "rf runs of run X." in text
    assert "{" not in text and noise.REST in text
    rows = text.split("   * - ")[2:]
    assert len(rows) == 1 and rows[0].split()[:4] == ["tt", "-", "1.8", "GHz"]
    assert "     - 10.0\n" in rows[0]
    assert rows[0].rstrip().endswith("- 2.50\n     - 3.00")

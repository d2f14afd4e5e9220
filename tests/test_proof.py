# ============================================================================
# test_proof.py  Proof bench: the closed form's NF against .noise
# ============================================================================
import math
import tomllib

import pytest

from biarx import cli, closed, model, proof
from conftest import ROOT

LIMITS = ROOT / "signoff" / "lna.limits.toml"

SPICE = {"18": 4.0, "21": 3.5, "24": 3.2}


def value(text, name):
    [line] = [line for line in text if line.startswith(f"{name} = ")]
    return float(line.split("=")[1])


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_error_is_the_magnitude_in_either_sign(offset):
    model = {band: nf + offset for band, nf in SPICE.items()}
    assert proof.errors(model, SPICE) == pytest.approx({band: 0.2 for band in SPICE})


@pytest.fixture(scope="module")
def hand_cut():
    data = model.load()
    return {band: closed.band(data, "tt", band) for band in SPICE}


def test_a_miss_just_past_the_row_is_printed_past_it(hand_cut):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    bound = rows["nf_model_b21"]["max"]
    spice = {band: result["nf"] for band, result in hand_cut.items()}
    spice["21"] += bound + 0.0004
    network = {band: nf + 0.3 for band, nf in spice.items()}
    text = proof.lines(hand_cut, network, spice)
    assert value(text, "nf_error_b21") > bound
    assert value(text, "nf_error_b18") == 0.0
    assert value(text, "nf_equation_b21") == pytest.approx(hand_cut["21"]["nf"], abs=1e-6)
    assert value(text, "nf_network_b21") == pytest.approx(spice["21"] + 0.3, abs=1e-6)


def test_the_printed_budget_repeats_the_closed_form(hand_cut):
    text = proof.lines(hand_cut, {band: 4.0 for band in SPICE}, SPICE)
    for band, result in hand_cut.items():
        terms = sum(value(text, f"term_b{band}_{name}") for name in closed.equations.TERMS)
        assert value(text, f"nf_equation_f0_b{band}") == pytest.approx(10 * math.log10(1 + terms), abs=1e-5)
        found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text}
        again = closed.equations.closed_terms(**proof.printed_inputs(found, band))
        for name, term in again.items():
            assert term == pytest.approx(value(text, f"term_b{band}_{name}"), rel=1e-4, abs=1e-9)


def test_a_missing_band_or_a_nan_fails():
    with pytest.raises(proof.ProofError):
        proof.errors({"18": 4.0, "21": 3.5}, SPICE)
    with pytest.raises(proof.ProofError):
        proof.errors(dict(SPICE, **{"24": float("nan")}), SPICE)


OUTPUT = """
bias_vg = 1.199953e+00
bias_vs = 6.267347e-01
bias_vd = 1.149116e+00
nf_spice_b18 = 4.469224e+00
nf_spice_b21 = 4.123771e+00
nf_spice_b24 = 3.918798e+00
"""


def test_figures_of_the_output():
    found = proof.figures(OUTPUT)
    assert found["bias_vs"] == pytest.approx(0.6267347)
    assert found["nf_spice_b21"] == pytest.approx(4.123771)


@pytest.mark.parametrize("text", [OUTPUT.replace("nf_spice_b24 = 3.918798e+00", ""),
                                  OUTPUT.replace("bias_vs = 6.267347e-01", "bias_vs = nan"),
                                  OUTPUT + "nf_spice_b18 = 4.4\n", ""])
def test_a_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(proof.ProofError):
        proof.figures(text)


def test_the_deck_reads_the_bias_once_and_every_band(tmp_path):
    text = proof.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert text.count("print bias_") == 3
    for band in SPICE:
        assert f"print nf_spice_b{band}" in text
    assert "noise v(out) vs lin 11 1.775e+09 1.825e+09" in text


def test_outside_signoff_it_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(proof.ProofError, match="runs under signoff"):
        proof.environment()


def test_an_unknown_corner_or_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(proof.ProofError, match="does not exist"):
        proof.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(proof.ProofError, match="no corner"):
        proof.environment()


def test_a_garbled_number_fails_with_one_line():
    with pytest.raises(proof.ProofError, match="garbled figure 'bias_vg = 1.2.3'") as raised:
        proof.figures(OUTPUT.replace("bias_vg = 1.199953e+00", "bias_vg = 1.2.3"))
    assert len(str(raised.value).splitlines()) == 1


def test_a_run_folder_that_is_a_file_fails_with_one_line(tmp_path, monkeypatch, capsys):
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    folder.write_text("not a folder\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                        "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    assert cli.main(["proof"]) == 1
    assert capsys.readouterr().err.strip().splitlines() == [f"biarx: SIGNOFF_DIR {folder} is not a folder"]


def test_a_missing_printed_input_fails(hand_cut):
    text = proof.lines(hand_cut, {band: 4.0 for band in SPICE}, SPICE)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text if not line.startswith("input_b18_zo_im")}
    with pytest.raises(proof.ProofError, match="^the proof printed no input_b18_zo_im$"):
        proof.printed_inputs(found, "18")

# ============================================================================
# comparison.py  Network model and closed form against ngspice
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np

from . import ROOT, closed, design, equations, model, noise, proof, read_text, spice
from .model import BANDS, POINTS, ModelError
from .spice import base

# ----------------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------------
TOLERANCE = {"gain": 0.5, "s11": 2.0}       # dB, model against ngspice at every corner
SHARE_TOLERANCE = 0.05                      # of the output noise power, at tt in the 1.8 GHz band
SINK_TOLERANCE = 0.05                       # relative, the rb loading of mcg's noise
PEAK_TOLERANCE = 0.003                      # relative, the gain peak on the schematic at tt
NOISE_BAND = "18"
BUILD = ROOT / "build"                      # where --check may write


def measured(path, netlist="layout"):
    """signoff's figures as {row: {where: value}} from spec/values.csv, every one of them from netlist."""
    rows = {}
    lines = read_text(path, ModelError, "figures of signoff").splitlines()
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise ModelError(f"{path}: not signoff's values.csv")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise ModelError(f"{path}: garbled line '{line}'")
        if fields[4] != netlist:
            raise ModelError(f"{path}: a figure of the {fields[4]} netlist, not the {netlist}: '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise ModelError(f"{path}: garbled line '{line}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: garbled line '{line}'")
        rows.setdefault(fields[0], {})[fields[1]] = value
    return rows


def agreement(model, ngspice, corner="tt"):
    """(row, corner, model, ngspice, difference, tolerance, held) of every gain and S11 row at the corner."""
    results = []
    for kind, tolerance in TOLERANCE.items():
        for name in BANDS:
            row = f"{kind}_b{name}"
            if row not in model or corner not in ngspice.get(row, {}):
                raise ModelError(f"no {row} at {corner} to compare")
            difference = model[row] - ngspice[row][corner]
            results.append((row, corner, model[row], ngspice[row][corner], difference, tolerance,
                            abs(difference) <= tolerance))
    return results


def peak_held(ours, theirs):
    """The model's gain peak (Hz) within PEAK_TOLERANCE of ngspice's."""
    if not (ours > 0 and theirs > 0 and math.isfinite(ours) and math.isfinite(theirs)):
        raise ModelError(f"gain peaks of {ours} and {theirs} Hz")
    return abs(ours / theirs - 1) <= PEAK_TOLERANCE


def share_agreement(model, ngspice):
    """(group, model share, ngspice share, difference, held) over every group either side names."""
    results = []
    for group in sorted(set(model) | set(ngspice), key=lambda name: -max(model.get(name, 0), ngspice.get(name, 0))):
        ours, theirs = model.get(group, 0.0), ngspice.get(group, 0.0)
        results.append((group, ours, theirs, ours - theirs, abs(ours - theirs) <= SHARE_TOLERANCE))
    return results


def sink_held(model_ratio, ngspice_ratio):
    """The model's rb loading of mcg's noise within SINK_TOLERANCE of ngspice's."""
    if not (model_ratio > 0 and ngspice_ratio > 0):
        raise ModelError(f"rb loading ratios of {model_ratio} and {ngspice_ratio}")
    return abs(model_ratio / ngspice_ratio - 1) <= SINK_TOLERANCE


def _rb_line(lines):
    """Index of the rppd between src and vss in lna_core's extracted netlist."""
    found = []
    for index, line in enumerate(lines):
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 5 and words[0][0].lower() == "x" and words[-1].lower() == "rppd":
            if {base(words[1]), base(words[2])} == {"src", "vss"}:
                found.append(index)
    if len(found) != 1:
        raise ModelError(f"the extraction holds {len(found)} rppd between src and vss, not one")
    return found[0]


def _band_control(name, body):
    t1, t2, frequency = BANDS[name]
    return [".control", "set noaskquit", "op", "let tsource = 16.85 - @rs[temp]", 'set dtemp_source = "$&tsource"',
            f"alterparam t1={t1}", f"alterparam t2={t2}", f"alterparam fband={frequency:g}", "alterparam low=0",
            "reset", "alter rs dtemp = $dtemp_source", *body, ".endc", ".end", ""]


def _run(run, folder, name, cells, body, band):
    source, _ = noise.inputs(run)
    lines = read_text(source, ModelError, "rf deck").splitlines()
    if ".control" not in lines:
        raise ModelError(f"{source}: no control block")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    text = "\n".join(lines[:lines.index(".control")] + _band_control(band, body))
    return spice.run(folder, name, text, ModelError)


def ngspice_noise(run, folder, band=NOISE_BAND, sink=False):
    """Each group's output noise power at f0 of the band, from signoff's rf run; sink puts an ideal
    current source carrying rb's current in its place. Returns (powers, total, rb's current)."""
    _, cells_path = noise.inputs(run)
    lines = read_text(cells_path, ModelError, "cells of the rf bench").splitlines()
    index = _rb_line(lines)
    words = lines[index].split()
    plus, minus = words[1], words[2]
    sensed = list(lines)
    sensed[index] = " ".join([words[0], plus + "_rbsense", *words[2:]])
    sensed.insert(index, f"vrbsense {plus} {plus}_rbsense 0")
    output = _run(run, Path(folder) / "sense", "sense.sp", "\n".join(sensed) + "\n",
                  ["let irb = i(v.xdut.vrbsense)", "print irb"], band)
    match = re.search(r"^irb\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not match:
        raise ModelError(f"{folder}: no current of rb in the output")
    current = spice.figure(match.group(1), ModelError, match.group(0))
    if not current > 0:
        raise ModelError(f"{folder}: rb carries {current} A")
    if sink:
        lines = list(lines)
        lines[index] = f"irbsink {plus} {minus} dc {current:.9e}"
    cells = "\n".join(lines) + "\n"
    output = _run(run, Path(folder) / ("sink" if sink else "rb"), "noise.sp", cells,
                  ["noise v(out) vs lin 1 {0:g} {0:g} 1".format(BANDS[band][2]),
                   f"let band_mark = {BANDS[band][2]:g}", "print band_mark", "print all"], band)
    bands = noise.parse(output)
    if band not in bands:
        raise ModelError(f"{folder}: no noise in band {band}")
    powers, total = noise.split(bands[band], noise.roles(cells))
    return powers, total, current


def ngspice_peak(run, folder, band, reach=model.PEAK_REACH, step=model.PEAK_STEP):
    """Frequency (Hz) and gain (dB) of the gain peak of signoff's rf run in one band, from an AC sweep of
    f0 +- reach on a step grid, refined through the three points around the highest."""
    _, cells = noise.inputs(run)
    f0 = BANDS[band][2]
    low, high = f0 * (1 - reach), f0 * (1 + reach)
    count = int(round((high - low) / step)) + 1
    folder = Path(folder)
    data = folder / "peak.txt"
    data.unlink(missing_ok=True)
    _run(run, folder, "peak.sp", read_text(cells, ModelError, "cells of the rf bench"),
         [f"ac lin {count} {low:.9g} {high:.9g}", "let peak_ratio = mag(v(out) / v(in))",
          "wrdata peak.txt peak_ratio"], band)
    frequencies, gains = [], []
    for line in read_text(data, ModelError, "peak sweep").splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{data}: garbled line '{line}'")
        frequency, ratio = (spice.figure(word, ModelError, line) for word in words)
        if not (ratio > 0 and math.isfinite(frequency)):
            raise ModelError(f"{data}: garbled line '{line}'")
        frequencies.append(frequency)
        gains.append(20 * math.log10(ratio))
    if len(frequencies) != count:
        raise ModelError(f"{data}: {len(frequencies)} points, not {count}")
    return model.vertex(frequencies, gains)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
ROWS = ("gain", "s11", "nf", "s11_low", "step")


def rst_table(caption, header, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for column, cell in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + str(cell))
    return lines + [""]


def report(study):
    figures, ngspice, rows, made_from = study["figures"], study["ngspice"], study["rows"], study["made_from"]
    reference = study["reference"]
    lines = [
        ".. " + "=" * 75,
        "..  model.rst  Network model and closed form against ngspice",
        ".. " + "=" * 75,
        ".. Generated by biarx model; do not edit.",
        "",
        "Network model and closed form",
        "=============================",
        "",
        "The network model solves lna_core's small-signal network at each frequency of a band: the 50 ohm "
        "source, cin, rb, mcg from the device tables with its gate resistance, the feedback divider, the spiral "
        "with its series resistance, the tank bank with its switches, c1 with mhg, c2 with mlg, the 100 fF load, "
        "the path resistances of design/lna.toml and the wiring capacitance of the extraction. Every internal "
        "noise source sits at the corner's temperature and the source at 290 K. A band figure is the worst of "
        f"{POINTS} points over f0 +- 25 MHz, as in the rf bench. The ngspice figures are those of {made_from}.",
        "",
        "1. Figures against ngspice",
        "--------------------------",
        "",
    ]
    header = ["Corner", "Band"] + [f"{name} model / ngspice (dB)" for name in ROWS] + ["IDD model / ngspice (mA)"]
    table = []
    for corner, values in figures.items():
        for name in BANDS:
            cells = [corner, f"{int(name) / 10:.1f} GHz"]
            for kind in ROWS:
                row = f"{kind}_b{name}"
                theirs = ngspice.get(row, {}).get(corner)
                cells.append(f"{values[row]:.2f} / " + ("none" if theirs is None else f"{theirs:.2f}"))
            theirs = ngspice.get("idd", {}).get(corner)
            cells.append(f"{values['idd_ma']:.2f} / " + ("none" if theirs is None else f"{theirs:.2f}"))
            table.append(cells)
    lines += rst_table("The model's figures beside signoff's are listed in the table below. signoff measures the "
                       "gain step over its mismatch samples only, so no nominal figure stands beside the model's.",
                       header, table)
    lines += agreement_table(
        f"The gain must hold within {TOLERANCE['gain']:g} dB and S11 within {TOLERANCE['s11']:g} dB at every "
        "corner.", rows)
    lines += schematic_section(study["schematic"])
    lines += [
        "3. Noise split",
        "--------------",
        "",
    ]
    lines += rst_table(
        f"Each group's share of the output noise power at {reference} and f0 of the {int(NOISE_BAND) / 10:.1f} GHz band "
        f"must hold within {100 * SHARE_TOLERANCE:g} points of ngspice's, as listed below.",
        ["Group", "Model (%)", "ngspice (%)", "Difference (points)", "Held"],
        [[group, f"{100 * ours:.1f}", f"{100 * theirs:.1f}", f"{100 * difference:+.1f}", "yes" if held else "no"]
         for group, ours, theirs, difference, held in study["shares"]])
    model_ratio, closed_ratio, ngspice_ratio, held = study["sink"]
    lines += [
        "4. Loading of mcg's noise by rb",
        "-------------------------------",
        "",
        f"At {reference}, rb in parallel with the source raises mcg's noise referred to the input by about "
        "(1 + Rs/rb)^2. "
        "The ratio of mcg's noise to the source's with rb, over the same with an ideal current sink carrying "
        f"rb's current, is {model_ratio:.3f} in the model and {ngspice_ratio:.3f} in ngspice "
        f"({100 * (model_ratio / ngspice_ratio - 1):+.1f} %, tolerance {100 * SINK_TOLERANCE:g} %, "
        f"{'held' if held else 'not held'}), against {closed_ratio:.3f} from (1 + Rs/rb)^2.",
        "",
    ]
    lines += budget_section(*study["budget"], made_from)
    lines += [
        "6. Impedances at f0",
        "-------------------",
        "",
    ]
    lines += rst_table(
        f"alpha, Zload, Zdev and rb || Zdev at {reference} are listed below. Zload is the network at the drains "
        "with mcg left out but for its drain junction.",
        ["Band", "alpha", "Zload (ohm)", "Zdev (ohm)", "rb || Zdev (ohm)"],
        [[f"{int(name) / 10:.1f} GHz", f"{value['alpha']:.4f}", _complex(value["zload"]), _complex(value["zdev"]),
          _complex(value["zin"])] for name, value in study["closed"].items()])
    lines += [
        "7. Tank peaks",
        "-------------",
        "",
        "The tank bank was trimmed in ngspice on the extraction, so ngspice's gain peaks sit at f0. The "
        f"model's peaks at {reference} are listed below, with the ideal supply and with vdd fed through 1 nH and "
        "held by cdec, as in the supply study of doc/paths.rst. mcg's table holds the junctions of a lone finger, as the "
        "schematic draws it, larger than the shared ones that the extraction gives each finger, so on the "
        "extraction the model puts more capacitance on the tank and its peaks lower.",
        "",
    ]
    lines += rst_table(
        "Each band's peak in the model is listed in the table below.",
        ["Band", "Peak, ideal supply (GHz)", "Off f0 (%)", "Peak, vdd through 1 nH (GHz)", "Shift (%)"],
        [[f"{int(name) / 10:.1f} GHz", f"{ideal[0] / 1e9:.3f}", f"{100 * (ideal[0] / BANDS[name][2] - 1):+.1f}",
          f"{fed[0] / 1e9:.3f}", f"{100 * (fed[0] / ideal[0] - 1):+.2f}"]
         for name, (ideal, fed) in study["peaks"].items()])
    return "\n".join(lines)


def agreement_table(caption, rows):
    return rst_table(
        caption, ["Row", "Corner", "Model (dB)", "ngspice (dB)", "Difference (dB)", "Held"],
        [[row, corner, f"{ours:.2f}", f"{theirs:.2f}", f"{difference:+.2f}", "yes" if held else "no"]
         for row, corner, ours, theirs, difference, _, held in rows])


def schematic_section(schematic):
    """The model with the schematic's devices, no paths and no wiring, against ngspice on the schematic."""
    lines = [
        "2. Schematic level",
        "------------------",
        "",
        "The sizing judges candidates that have no extraction of their own, so the model must hold on the "
        "schematic as well. Here it takes the devices as a schematic gives them, with the kit's pre_layout=1, "
        "whose overlap and fringe capacitances the extraction's wiring stands for with pre_layout=0, and it "
        f"leaves out the paths and the wiring. The ngspice figures are those of {schematic['made_from']}.",
        "",
    ]
    lines += agreement_table(
        f"The gain must hold within {TOLERANCE['gain']:g} dB and S11 within {TOLERANCE['s11']:g} dB at every "
        "corner on the schematic too.", schematic["rows"])
    corner = schematic["peak_corner"]
    lines += rst_table(
        f"The gain peak of each band at {corner} on the schematic is listed below, the model's from its own sweep "
        f"and ngspice's from an AC sweep of the rf deck over f0 +- {100 * model.PEAK_REACH:g} %, both on a "
        f"{model.PEAK_STEP / 1e6:g} MHz grid refined by a parabola through the three highest points. The model's "
        f"peak must lie within {100 * PEAK_TOLERANCE:g} % of ngspice's.",
        ["Band", "Model (GHz)", "ngspice (GHz)", "Difference (%)", "Model gain (dB)", "ngspice gain (dB)", "Held"],
        [[f"{int(name) / 10:.1f} GHz", f"{ours[0] / 1e9:.4f}", f"{theirs[0] / 1e9:.4f}",
          f"{100 * (ours[0] / theirs[0] - 1):+.2f}", f"{ours[1]:.2f}", f"{theirs[1]:.2f}", "yes" if held else "no"]
         for name, (ours, theirs, held) in schematic["peaks"].items()])
    return lines


# ngspice's groups beside each term of the closed form; the paths and MIM plates stand apart
SPLIT = {
    "source":  ("source",),
    "series":  (),
    "rb":      ("rb",),
    "mcg":     ("mcg",),
    "bias":    ("rg",),
    "tank":    ("spiral", "mt1", "mt2", "rt1", "rt2", "rout", "rlg", "mlg"),
    "out":     ("mhg",),
    "paths":   ("wiring", "mim"),
}
TERM_NAMES = {
    "series":  "cin's plate and the source path",
    "rb":      "rb",
    "channel": "mcg, channel",
    "gate":    "mcg, gate resistance",
    "bias":    "rg, and cf1 and cf2 with their plates and paths",
    "tank":    "loss at the drains (Rp)",
    "out":     "series source at out (mhg, its paths, c1's plate)",
}
BRANCH_NAMES = {
    "spiral": "spiral",
    "ct0": "ct0 with its path",
    "ct1": "ct1 with mt1, rt1 and its path",
    "ct2": "ct2 with mt2, rt2 and its path",
    "c1_and_mhg": "out's load through c1 and mhg, with its direct path to out",
}


def _entries(found, prefix):
    return {key[len(prefix):]: value for key, value in found.items() if key.startswith(prefix)}


def budget_section(proofs, splits, worked, made_from):
    """The closed form's figures and its noise budget beside ngspice's split, from the proof's printed output."""
    corners = list(proofs)
    lines = [
        "5. Closed-form noise factor",
        "---------------------------",
        "",
        "The proof rows judge the closed form of equations (1) to (3), extended by every source that the block "
        "adds. Each internal source adds to F its noise density over 4 k T, times the square of its referral to a "
        "voltage at the input, over Rs, at the corner's temperature over 290 K. The gate node is solved out, with "
        "Cgs between the gate and the source, so Cgs loads the source by Ysrc - Ycgs^2 Zgate, lowers gt by "
        "gm Ycgs Zgate and couples the drains to the source by c = Ycgs (Ycf1 + Ycgd) Zgate. A current at the "
        "drains then refers to the input as Zs (Ysrc' + gt')/(gt' + c) whatever the load, so the loss at the "
        "drains enters as one resistance Rp = 1/Re(Ytank), in which out's load counts with its direct path to out. "
        "mcg's output conductance belongs to gt and not to Rp. mhg lies in series between the drains and out, so "
        "its channel is a series source there, referred through the gain from the source to out. mcg's gate "
        "resistance with the gate path is a voltage in series with the gate, and rg, cf1 and cf2 with their plates "
        "and paths inject their noise at the gate node. mcg's values "
        "come from one finger simulated at the extracted circuit's bias, and the network model with the same finger "
        f"is printed beside the closed form for comparison only. The figures are those of {made_from}.",
        "",
    ]
    rows = []
    for corner in corners:
        for band in noise.BANDS:
            found = proofs[corner]
            equation, network, measured = (found[f"nf_{kind}_b{band}"] for kind in ("equation", "network", "spice"))
            rows.append([corner, f"{int(band) / 10:.1f} GHz", f"{equation:.3f}", f"{network:.3f}", f"{measured:.3f}",
                         f"{equation - measured:+.3f}"])
    lines += rst_table("The closed form, the network model and ngspice .noise give the band NF below, each the "
                       "worst over the band. The proof rows nf_model_bXX judge the magnitude of the last column.",
                       ["Corner", "Band", "Closed form (dB)", "Network model (dB)", "ngspice (dB)",
                        "Closed form - ngspice (dB)"], rows)

    # budget at f0 of the 1.8 GHz band
    band = NOISE_BAND
    header = ["Source of noise"]
    for corner in corners:
        header += [f"{corner} closed form", f"{corner} ngspice"]
    terms = {corner: _entries(proofs[corner], f"term_b{band}_") for corner in corners}
    losses = {corner: _entries(proofs[corner], f"loss_b{band}_") for corner in corners}
    shares = {}
    for corner in corners:
        powers, _ = splits[corner]
        shares[corner] = {group: power / powers["source"] for group, power in powers.items()}

    def ngspice(corner, groups):
        return f"{sum(shares[corner].get(group, 0.0) for group in groups):.4f}" if groups else "in the paths row"

    table = [["Rs, the source"] + [cell for corner in corners for cell in ("1.0000", "1.0000")]]
    for name in equations.TERMS:
        cells = [TERM_NAMES[name]]
        for corner in corners:
            # ngspice gives mcg as one group, beside the sum of its two terms
            beside = "" if name in ("channel", "gate") else ngspice(corner, SPLIT[name])
            cells += [f"{terms[corner][name]:.4f}", beside]
        table.append(cells)
        if name == "gate":
            cells = ["mcg, both"]
            for corner in corners:
                cells += [f"{terms[corner]['channel'] + terms[corner]['gate']:.4f}", ngspice(corner, SPLIT["mcg"])]
            table.append(cells)
        if name == "tank":
            for branch, label in BRANCH_NAMES.items():
                cells = [f"of which {label}"]
                for corner in corners:
                    total = sum(losses[corner].values())
                    cells += [f"{terms[corner]['tank'] * losses[corner].get(branch, 0.0) / total:.4f}", ""]
                table.append(cells)
    cells = ["paths and MIM plates, as ngspice groups them"]
    for corner in corners:
        cells += ["in the rows above", ngspice(corner, SPLIT["paths"])]
    table.append(cells)
    named = {group for groups in SPLIT.values() for group in groups}
    cells = ["the bench and other devices"]
    for corner in corners:
        cells += ["", f"{sum(value for group, value in shares[corner].items() if group not in named):.4f}"]
    table.append(cells)
    cells, decibels = ["F"], ["NF at f0 (dB)"]
    for corner in corners:
        ours = 1 + sum(terms[corner].values())
        powers, total = splits[corner]
        theirs = total / powers["source"]
        cells += [f"{ours:.4f}", f"{theirs:.4f}"]
        decibels += [f"{10 * math.log10(ours):.3f}", f"{10 * math.log10(theirs):.3f}"]
    table += [cells, decibels]
    gaps = ", ".join(f"{1 + sum(terms[corner].values()) - splits[corner][1] / splits[corner][0]['source']:+.3f} at "
                     f"{corner}" for corner in corners)
    paths = ", ".join(f"{sum(shares[corner].get(group, 0.0) for group in SPLIT['paths']):.3f}" for corner in corners)
    lines += rst_table(
        f"Each source's part of F at f0 of the {int(band) / 10:.1f} GHz band is listed below beside ngspice's noise "
        "split of the same rf run, each group's output noise over the source's. ngspice counts the paths and MIM "
        "plates as groups of their own, while the closed form holds them in the branch where they sit, and the "
        "tank row of ngspice sums the spiral, the bank switches with their pull-ups and out's load devices.",
        header, table)
    lines += [
        f"The closed form's F differs from ngspice's by {gaps}. ngspice's paths and MIM plates make {paths} of F "
        "there, while the closed form holds only the path resistances committed in design/lna.toml, each in the "
        "term of the branch where it sits.",
        "",
        "Three parts of the network stay out of the closed form. The drain path (the committed \"drain\" "
        "resistance) adds 0.0008 to 0.0017 dB of noise in the network model over the corners and bands, and with "
        "its impedance 0.0035 dB at tt and 0.0043 dB at ss_hot in the 1.8 GHz band. mcg's gate resistance with the gate path is taken as a "
        "noise voltage without impedance, and mhg's source and drain capacitances sit at the drains and at out "
        "instead of behind their paths. Against a small network built element by element with these parts as "
        "drawn, at both ends of cf2's range, the closed form differs by at most 0.004 dB per term and 0.0015 dB "
        "in total (tests/test_closed.py).",
        "",
    ]

    # one point by hand
    corner, steps, values = worked
    lines += [
        f"The point at {corner} and f0 of the {int(band) / 10:.1f} GHz band is repeated below from the inputs that "
        "the proof printed, rounded to four figures, so that a reader can follow each number.",
        "",
    ]
    inputs = [["Rs", "source resistance", f"{values['Rs']:.4g} ohm"],
              ["Zs", "Rs with cin and the source path in series", _precise(values["Zs"]) + " ohm"],
              ["Rseries", "cin's plate and the source path", f"{values['Rseries']:.4g} ohm"],
              ["Ysrc", "admittance at the source node (1/Zs, rb, mcg's Csb and Cgs)",
               _precise(values["Ysrc"] * 1e3) + " mS"],
              ["gm", "mcg's transconductance", f"{values['gm'] * 1e3:.4g} mS"],
              ["gt", "gm + gmb + gds", f"{values['gt'] * 1e3:.4g} mS"],
              ["gamma", "mcg's channel noise coefficient", f"{values['gamma']:.4g}"],
              ["rb", "rb with its return path", f"{values['rb']:.4g} ohm"],
              ["rgate", "mcg's gate resistance with the gate path, in series with the gate",
               f"{values['rgate']:.4g} ohm"],
              ["rbias", "rg", f"{values['rbias']:.5g} ohm"],
              ["Zgate", "gate node impedance of every branch at the gate, Cgs among them",
               _precise(values["Zgate"]) + " ohm"],
              ["Ycgs", "j omega Cgs of mcg", _precise(values["Ycgs"] * 1e3) + " mS"],
              ["Ycgd", "j omega Cgd of mcg", _precise(values["Ycgd"] * 1e3) + " mS"],
              ["Ycgb", "j omega Cgb of mcg", _precise(values["Ycgb"] * 1e3) + " mS"],
              ["Ycf1", "cf1's branch with its plate and the feedback path", _precise(values["Ycf1"] * 1e3) + " mS"],
              ["Ycf2", "cf2's branch with its plate and the cf2 return path", _precise(values["Ycf2"] * 1e3) + " mS"],
              ["Rp", "1/Re(Ytank) at the drains, out's load with its direct path to out",
               f"{values['Rp']:.4g} ohm"],
              ["Rn", "noise resistance of the series source at out", f"{values['Rn']:.4g} ohm"],
              ["Zhg", "mhg with its paths beside c1", _precise(values["Zhg"]) + " ohm"],
              ["Zo", "out's load", _precise(values["Zo"]) + " ohm"],
              ["Av", "gain from the source voltage to out", _precise(values["Av"])],
              ["T", "corner temperature", f"{values['T']:.2f} K"]]
    lines += rst_table("The inputs are listed in the table below.", ["Input", "Meaning", "Value"], inputs)
    lines += [f"{number}. {step}" for number, step in enumerate(steps, 1)] + [""]
    return lines


def _precise(value):
    value = complex(value)
    return f"{value.real:.4g} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.4g}"


def _complex(value):
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f}"


def closed_budget(args, reference, split):
    """The proof's printed figures per corner, ngspice's split at f0 of the 1.8 GHz band, and the point by hand
    at the reference corner, whose split is given."""
    proofs, splits = {}, {}
    for corner in args.corners:
        path = Path(args.signoff) / "proof" / corner / "command.log"
        text = read_text(path, ModelError, "proof bench's output")
        try:
            proofs[corner] = proof.figures(text)
        except proof.ProofError as error:
            raise ModelError(f"{path}: {error}") from None
        if corner == reference:
            splits[corner] = split
        else:
            powers, total, _ = ngspice_noise(Path(args.signoff) / "rf" / corner, Path(args.run) / f"noise_{corner}")
            splits[corner] = (powers, total)
    try:
        values = proof.printed_inputs(proofs[reference], NOISE_BAND)
    except proof.ProofError as error:
        raise ModelError(f"proof at {reference}: {error}") from None
    steps, _ = closed.worked(values)
    return proofs, splits, (reference, steps, values)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def corners_of(names):
    """The corners asked for, each once and in the order of the corners; an unknown one is an error."""
    unknown = [name for name in names if name not in noise.CORNERS]
    if unknown or not names:
        raise ModelError(f"no corner {', '.join(unknown) or 'given'}; the corners are {', '.join(noise.CORNERS)}")
    return [name for name in noise.CORNERS if name in names]


def report_path(args):
    """doc/model.rst, or with --check a file under build/, which is all that --check may write."""
    if args.out is None:
        return BUILD / "model" / "model.rst" if args.check else ROOT / "doc" / "model.rst"
    out = Path(args.out).resolve()
    if args.check and not out.is_relative_to(BUILD.resolve()):
        raise ModelError(f"--check writes only under {BUILD}, not {args.out}")
    return out


def gather(args, corners):
    """Every figure of the report: the model against signoff's runs on the extraction and the schematic."""
    reference = "tt" if "tt" in corners else corners[0]
    data = design.load(args.design)
    parasitics = model.wiring(args.extracted)
    figures = model.evaluate(data, corners, parasitics)
    ngspice = measured(Path(args.signoff) / "values.csv")
    rows = [row for corner in corners for row in agreement(figures[corner], ngspice, corner)]

    # schematic
    schematic_figures = model.evaluate(data, corners, view="schematic")
    schematic_ngspice = measured(Path(args.schematic) / "values.csv", "schematic")
    schematic_rows = [row for corner in corners
                      for row in agreement(schematic_figures[corner], schematic_ngspice, corner)]
    schematic_peaks = {}
    for name in BANDS:
        ours = model.peak(data, reference, name, view="schematic")
        theirs = ngspice_peak(Path(args.schematic) / "rf" / reference, Path(args.run) / f"peak_{name}", name)
        schematic_peaks[name] = (ours, theirs, peak_held(ours[0], theirs[0]))
    schematic = {"rows": schematic_rows, "peaks": schematic_peaks, "peak_corner": reference,
                 "made_from": args.schematic_name or f"`signoff sim signoff/lna.toml rf --corner "
                                                     f"{','.join(corners)} --schematic` at {noise.revision()}"}

    # noise at the reference corner
    run = Path(args.signoff) / "rf" / reference
    loaded, total, _ = ngspice_noise(run, Path(args.run) / "noise")
    model_shares = model.band(data, reference, NOISE_BAND, parasitics=parasitics)["centre"]["shares"]
    shares = share_agreement(model_shares, {group: power / total for group, power in loaded.items()})
    sunk, _, _ = ngspice_noise(run, Path(args.run) / "sink", sink=True)
    ngspice_ratio = (loaded["mcg"] / loaded["source"]) / (sunk["mcg"] / sunk["source"])
    model_ratio, closed_ratio = model.sink_ratio(data, reference, parasitics=parasitics)
    sink = (model_ratio, closed_ratio, ngspice_ratio, sink_held(model_ratio, ngspice_ratio))

    return {"reference": reference, "figures": figures, "ngspice": ngspice, "rows": rows, "schematic": schematic,
            "shares": shares, "sink": sink,
            "closed": {name: model.closed_form(data, reference, name, parasitics=parasitics) for name in BANDS},
            "peaks": {name: (model.peak(data, reference, name, parasitics),
                             model.peak(data, reference, name, parasitics, supply=1e-9)) for name in BANDS},
            "budget": closed_budget(args, reference, (loaded, total)),
            "made_from": args.name or f"`signoff run signoff/lna.toml` at {noise.revision()}"}


def misses(study):
    """Every figure of the study outside its tolerance, as text."""
    found = [f"{row} at {corner}: model {ours:.2f} dB against ngspice {theirs:.2f} dB, {difference:+.2f} dB"
             for row, corner, ours, theirs, difference, _, held in study["rows"] if not held]
    found += [f"{row} at {corner} on the schematic: model {ours:.2f} dB against ngspice {theirs:.2f} dB, "
              f"{difference:+.2f} dB" for row, corner, ours, theirs, difference, _, held in study["schematic"]["rows"]
              if not held]
    found += [f"gain peak of band {name} on the schematic: model {ours[0] / 1e9:.4f} GHz against ngspice "
              f"{theirs[0] / 1e9:.4f} GHz, {100 * (ours[0] / theirs[0] - 1):+.2f} %"
              for name, (ours, theirs, held) in study["schematic"]["peaks"].items() if not held]
    found += [f"noise share of {group}: model {100 * ours:.1f} % against ngspice {100 * theirs:.1f} %"
              for group, ours, theirs, _, held in study["shares"] if not held]
    model_ratio, _, ngspice_ratio, held = study["sink"]
    if not held:
        found.append(f"rb loading of mcg's noise: model {model_ratio:.3f} against ngspice {ngspice_ratio:.3f}")
    return found


def printed(study):
    """The figures that the command prints, a line each."""
    lines = [f"{row} {corner}: model {ours:.2f} dB, ngspice {theirs:.2f} dB ({difference:+.2f})"
             for row, corner, ours, theirs, difference, _, _ in study["rows"]]
    lines += [f"{row} {corner}, schematic: model {ours:.2f} dB, ngspice {theirs:.2f} dB ({difference:+.2f})"
              for row, corner, ours, theirs, difference, _, _ in study["schematic"]["rows"]]
    lines += [f"peak {name}, schematic: model {ours[0] / 1e9:.4f} GHz, ngspice {theirs[0] / 1e9:.4f} GHz "
              f"({100 * (ours[0] / theirs[0] - 1):+.2f} %)" for name, (ours, theirs, _) in study["schematic"]["peaks"].items()]
    lines += [f"share {group}: model {100 * ours:.1f} %, ngspice {100 * theirs:.1f} %"
              for group, ours, theirs, _, _ in study["shares"]]
    model_ratio, closed_ratio, ngspice_ratio, _ = study["sink"]
    lines.append(f"rb loading: model {model_ratio:.3f}, ngspice {ngspice_ratio:.3f}, (1 + Rs/rb)^2 {closed_ratio:.3f}")
    return lines


def main(args):
    corners = corners_of(args.corners)
    out = report_path(args)
    study = gather(args, corners)
    text = report(study)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    found = misses(study)
    for line in printed(study) + [f"miss: {miss}" for miss in found]:
        print(line)
    if args.check and found:
        raise ModelError(f"{len(found)} figure(s) of the model outside their tolerance")
    return text

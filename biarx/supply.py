# ============================================================================
# supply.py  rf figures with the supply and ground through 1 nH
# ============================================================================
import re
import shutil
from pathlib import Path

from . import design, read_text, spice
from .noise import BANDS as SETTINGS, revision
from .paths import SUPPLY_MARK as MARK

BANDS = tuple(SETTINGS)
BOND = "1n"

# case: what it adds to signoff's rf deck
CASES = {
    "ideal":   "ideal supply and ground",
    "vdd":     "vdd through 1 nH",
    "vdd_vss": "vdd and the chip's vss, the input's return, through 1 nH",
}
FIGURES = ("gain", "peak", "fpeak", "nf", "s11", "step")

# cdec must hold the vdd case within these of the ideal one
PEAK_SHIFT = 0.01
PEAK_GAIN_DB = 0.5

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)")



class SupplyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def swap(lines, old, new, source):
    if lines.count(old) != 1:
        raise SupplyError(f"{source}: the line '{old}' is not there exactly once")
    index = lines.index(old)
    return lines[:index] + new + lines[index + 1:]


def peak_sweep():
    """The gain peak of each band, over a wide sweep."""
    lines = []
    for band, (t1, t2, frequency) in SETTINGS.items():
        lines += [f"alterparam t1={t1}", f"alterparam t2={t2}", f"alterparam fband={frequency:g}",
                  "alterparam low=0", "reset", "alter rs dtemp = $dtemp_source", "destroy all",
                  "ac lin 1301 1.5e9 2.8e9", "let g = db(v(out) / v(in))", f"meas ac peak_b{band} max g",
                  "let slope = deriv(g)", f"meas ac fpeak_b{band} when slope=0 fall=1"]
    return lines


def deck(run, case):
    """signoff's rf deck of one run folder, with the case's inductors and the peak sweep."""
    source = Path(run) / "run.sp"
    if not source.is_file() or not (Path(run) / "cells.spice").is_file():
        raise SupplyError(f"{run}: no run.sp and cells.spice of the rf bench")
    if case not in CASES:
        raise SupplyError(f"no supply case {case}")
    lines = read_text(source, SupplyError, "rf deck").splitlines()
    if case in ("vdd", "vdd_vss"):
        lines = swap(lines, "vdd vdd 0 {vdd}", ["vdd board_vdd 0 {vdd}", f"lbond_vdd board_vdd vdd {BOND}"], source)
    if case == "vdd_vss":
        lines = swap(lines, "xdut in out tank tune1 tune2 lg vdd 0 lna_core",
                     ["xdut in out tank tune1 tune2 lg vdd chip_vss lna_core", f"lbond_vss chip_vss 0 {BOND}"], source)
        lines = swap(lines, "cload out 0 100f", ["cload out chip_vss 100f"], source)
    ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
    if len(ends) != 1:
        raise SupplyError(f"{source}: no single .endc")
    return "\n".join(lines[:ends[0]] + peak_sweep() + lines[ends[0]:]) + "\n"


def parse(output, label):
    """Figures per band from one run, each printed exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and not match.group(1).startswith("gain_at"):
            found.setdefault(match.group(1), []).append(spice.figure(match.group(2), SupplyError, line))
    bands = {}
    for band in BANDS:
        bands[band] = {}
        for name in FIGURES:
            values = found.get(f"{name}_b{band}", [])
            if len(values) != 1:
                raise SupplyError(f"{label}: {name}_b{band} was printed {len(values)} times")
            bands[band][name] = values[0]
    return bands


def simulate(run, folder):
    """Figures of every case, by case and band."""
    results = {}
    for case in CASES:
        text = deck(run, case)
        where = Path(folder) / case
        where.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(run) / "cells.spice", where / "cells.spice")
        output = spice.run(where, "supply.sp", text, SupplyError)
        results[case] = parse(output, where)
    return results


# ----------------------------------------------------------------------------
# Judgement and report
# ----------------------------------------------------------------------------
def held(results):
    """Per band, whether the vdd case keeps the peak within 1 % and 0.5 dB of the ideal one."""
    verdict = {}
    for band in BANDS:
        ideal, bonded = results["ideal"][band], results["vdd"][band]
        shift = abs(bonded["fpeak"] / ideal["fpeak"] - 1)
        drop = abs(bonded["peak"] - ideal["peak"])
        verdict[band] = (shift, drop, shift <= PEAK_SHIFT and drop <= PEAK_GAIN_DB)
    return verdict


def section(results, made_from, cdec):
    lines = [MARK, "", "Supply study", "------------", "",
             f"The figures below were computed by `biarx supply` from signoff's rf run at tt of {made_from}. "
             f"Each case adds 1 nH to that deck: in vdd alone, and then also between the chip's vss and the "
             f"ground of the source, which carries the input's return. cdec ({cdec}) must hold each band's gain "
             f"peak within {PEAK_SHIFT:.0%} of its frequency and {PEAK_GAIN_DB:g} dB of its height against the "
             "ideal case, with vdd through 1 nH. No cdec can mend the second case, which the package must hold. "
             "Gain is v(out) over v(in), both to the source's ground, as the rf bench reads it.", "",
             "The figures of each case and band are listed in the table below.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Band", "     - Peak (GHz)", "     - Peak gain (dB)", "     - gain (dB)",
             "     - NF (dB)", "     - S11 (dB)", "     - Step (dB)"]
    for case, text in CASES.items():
        for band in BANDS:
            values = results[case][band]
            lines += [f"   * - {text}", f"     - {int(band) / 10:.1f} GHz", f"     - {values['fpeak'] / 1e9:.3f}",
                      f"     - {values['peak']:.2f}", f"     - {values['gain']:.2f}", f"     - {values['nf']:.2f}",
                      f"     - {values['s11']:.2f}", f"     - {values['step']:.2f}"]
    lines += ["", "With vdd through 1 nH, the peaks move against the ideal case as listed below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Band", "     - Peak shift (%)", "     - Peak gain change (dB)", "     - Held"]
    for band, (shift, drop, ok) in held(results).items():
        lines += [f"   * - {int(band) / 10:.1f} GHz", f"     - {shift:.2%}"[:-1], f"     - {drop:.2f}",
                  f"     - {'yes' if ok else 'no'}"]
    return "\n".join(lines) + "\n"


def attach(out, text):
    """Write the study into out after the path report, in place of an earlier study."""
    report = read_text(out, SupplyError, "path report to add the study to")
    head = report.split(MARK, 1)[0].rstrip("\n")
    Path(out).write_text(head + "\n\n" + text)


def described(data):
    if "cdec" not in data:
        return "none in the sizing"
    entry = data["cdec"]
    return f"{entry['ng']} fingers of sg13_lv_nmos, {entry['w'] / entry['ng']:g} by {entry['l']:g} um each"


def main(args):
    read_text(args.out, SupplyError, "path report to add the study to")
    results = simulate(args.signoff, args.run)
    attach(args.out, section(results, args.name or revision(), described(design.load(args.design))))
    verdict = held(results)
    for band, (shift, drop, ok) in verdict.items():
        print(f"band {band}: peak shift {shift:.2%}, peak gain change {drop:.2f} dB ({'held' if ok else 'not held'})")
    failed = [band for band, (_, _, ok) in verdict.items() if not ok]
    if failed:
        raise SupplyError(f"cdec does not hold the peaks of bands {', '.join(failed)} with vdd through 1 nH")

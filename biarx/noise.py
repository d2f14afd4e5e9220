# ============================================================================
# noise.py  Output noise of the rf bench, split by device
# ============================================================================
import math
import re
import shutil
import subprocess
from pathlib import Path

from . import ROOT, read_text, spice
from .spice import base, joined_lines

BANDS = {"18": (1, 1, 1.8e9), "21": (1, 0, 2.1e9), "24": (0, 0, 2.4e9)}
CORNERS = ("tt", "ss_hot", "ff_cold")

# groups of lna_core's devices, by model and the nets of their first pins
ROLES = [
    ("mcg",    "sg13_lv_nmos", {"gate"}),
    ("mt1",    "sg13_lv_nmos", {"tune1"}),
    ("mt2",    "sg13_lv_nmos", {"tune2"}),
    ("mlg",    "sg13_lv_nmos", {"lg"}),
    ("mhg",    "sg13_lv_pmos", {"lg"}),
    ("rb",     "rppd",         {"src", "vss"}),
    ("rg",     "rhigh",        {"gate", "vdd"}),
    ("rt1",    "rhigh",        {"sw1", "vdd"}),
    ("rt2",    "rhigh",        {"sw2", "vdd"}),
    ("rout",   "rhigh",        {"out", "vdd"}),
    ("rlg",    "rhigh",        {"swg", "vdd"}),
]
VALUE = re.compile(r"^onoise_(.+?)\s*=\s*([-+0-9.eE]+)\s*$")
FREQUENCY = re.compile(r"^frequency\s*=\s*([-+0-9.eE]+)\s*$")
MARK = re.compile(r"^band_mark\s*=\s*([0-9.eE+]+)\s*$")


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Devices of the extraction
# ----------------------------------------------------------------------------
def roles(text):
    """Instance name (lower case) of each device of lna_core: its group."""
    found = {}
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "lna_core"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] in "*.":
            continue
        name, kind = words[0].lower(), words[0][0].lower()
        if kind == "r":
            found[name] = "wiring"
        elif kind == "c":
            continue
        elif kind == "x":
            found[name] = _role(words)
        else:
            found[name] = "other"
    if not found:
        raise NoiseError("the netlist holds no device of lna_core")
    return found


def _role(words):
    pins = [word for word in words[1:] if "=" not in word]
    model = pins[-1].lower()
    nets = [base(node) for node in pins[:-1]]
    if model == "cap_cmim":
        return "mim"
    for role, kind, wanted in ROLES:
        if model != kind:
            continue
        if kind.startswith("sg13_lv"):
            if nets[1] in wanted:
                return role
        elif set(nets[:2]) == wanted:
            return role
    return "other"


def group(device, instances):
    """Group of one noise source, from ngspice's device path."""
    parts = device.lower().split(".")
    if len(parts) == 1:
        return "source" if parts[0] == "rs" else "bench"
    if "xspiral" in parts:
        return "spiral"
    if "xdut" in parts:
        index = parts.index("xdut")
        if index + 1 >= len(parts) or parts[index + 1] not in instances:
            raise NoiseError(f"noise source {device} is no device of lna_core")
        return instances[parts[index + 1]]
    return "bench"


# ----------------------------------------------------------------------------
# Output of ngspice
# ----------------------------------------------------------------------------
def totals(values):
    """Per-device totals: drop every vector that is a component of another (NAME_part, NAME part)."""
    names = sorted(values, key=len)
    kept = {}
    for name in names:
        if any(name.startswith(other + "_") or name.startswith(other + " ") for other in kept):
            continue
        kept[name] = values[name]
    return kept


def split(values, instances):
    """Output noise power (V^2/Hz) per group, with the total that ngspice gives."""
    if "spectrum" not in values:
        raise NoiseError("no onoise_spectrum in the output")
    total = values.pop("spectrum") ** 2
    powers = {}
    for device, density in totals(values).items():
        name = group(device, instances)
        powers[name] = powers.get(name, 0.0) + density ** 2
    found = sum(powers.values())
    if abs(found - total) > 1e-3 * total:
        raise NoiseError(f"the devices' noise adds to {found:.6g} V^2/Hz, not the total {total:.6g}")
    if powers.get("source", 0.0) <= 0:
        raise NoiseError("the source resistor rs gives no noise")
    return powers, total


def parse(output):
    """Noise values per band mark from one run's output."""
    bands, current = {}, None
    for line in output.splitlines():
        mark = MARK.match(line)
        if mark:
            current = f"{spice.figure(mark.group(1), NoiseError, line) / 1e8:.0f}"
            if current not in BANDS:
                raise NoiseError(f"the output marks a band at {mark.group(1)} Hz, which is none of the three")
            bands[current] = {}
            continue
        if current is None:
            continue
        match = VALUE.match(line)
        if match:
            bands[current][match.group(1).strip()] = spice.figure(match.group(2), NoiseError, line)
        frequency = FREQUENCY.match(line)
        if frequency:
            bands[current]["@frequency"] = spice.figure(frequency.group(1), NoiseError, line)
    for band, values in bands.items():
        if abs(values.pop("@frequency", 0.0) - BANDS[band][2]) > 1.0:
            raise NoiseError(f"the noise printed under band {band} is not at its f0")
    return bands


def figures(powers, total):
    """NF in dB, each group's share and the NF with that group taken out."""
    source = powers["source"]
    nf = 10 * math.log10(total / source)
    share = {name: power / total for name, power in powers.items()}
    without = {name: 10 * math.log10((total - power) / source) for name, power in powers.items() if name != "source"}
    return nf, share, without


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def control():
    lines = [".control", "set noaskquit", "op", "let tsource = 16.85 - @rs[temp]",
             'set dtemp_source = "$&tsource"']
    for band, (t1, t2, frequency) in BANDS.items():
        lines += [f"alterparam t1={t1}", f"alterparam t2={t2}", f"alterparam fband={frequency:g}",
                  "alterparam low=0", "reset", "alter rs dtemp = $dtemp_source",
                  f"noise v(out) vs lin 1 {frequency:g} {frequency:g} 1",
                  f"let band_mark = {frequency:g}", "print band_mark", "print all"]
    return lines + [".endc", ".end", ""]


def inputs(run):
    """run.sp and cells.spice of one rf run folder."""
    source, cells = Path(run) / "run.sp", Path(run) / "cells.spice"
    if not source.is_file() or not cells.is_file():
        raise NoiseError(f"{run}: no run.sp and cells.spice of the rf bench")
    return source, cells


def deck(run):
    """signoff's rf deck of one run folder, its control block replaced."""
    source, _ = inputs(run)
    lines = read_text(source, NoiseError, "rf deck").splitlines()
    if ".control" not in lines:
        raise NoiseError(f"{source}: no control block")
    return "\n".join(lines[:lines.index(".control")] + control())


def simulate(run, folder):
    text = deck(run)
    Path(folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(inputs(run)[1], Path(folder) / "cells.spice")
    return spice.run(folder, "noise.sp", text, NoiseError)


def study(run, folder, required=("mcg", "rb", "mhg")):
    """Per band: (NF, shares, NF without each group) of one signoff rf run folder."""
    instances = roles(read_text(inputs(run)[1], NoiseError, "cells of the rf bench"))
    missing = [name for name in required if name not in instances.values()]
    if missing:
        raise NoiseError(f"{run}: lna_core holds no {', '.join(missing)}")
    bands = parse(simulate(run, folder))
    if sorted(bands) != sorted(BANDS):
        raise NoiseError(f"{folder}: noise of bands {sorted(bands)}, not {sorted(BANDS)}")
    return {band: figures(*split(values, instances)) for band, values in bands.items()}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
COLUMNS = ("source", "mcg", "rb", "spiral", "mhg", "wiring", "mt1", "mt2")
REST = "rg, rout, rt1, rt2, rlg, mlg, the MIM units and the bench"


def revision():
    """The commit that the run was made from, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def report(results, made_from):
    lines = [
        ".. " + "=" * 75,
        "..  noise_split.rst  Output noise of the rf bench by device",
        ".. " + "=" * 75,
        ".. Generated by biarx noise; do not edit.",
        "",
        "Noise split",
        "===========",
        "",
        f"The split below was computed by `biarx noise` from the rf runs of {made_from}. Each band is "
        "simulated at f0 in high-gain mode on the extracted lna_core, with the source resistor held at 290 K. "
        "A share is the device's part of the output noise power, and the rest column sums "
        f"{REST}. The last two columns give the NF with rb or mhg made noiseless, which superposition of "
        "the independent sources gives exactly.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Band",
        "     - NF (dB)",
        *(f"     - {name} (%)" for name in COLUMNS),
        "     - rest (%)",
        "     - NF without rb (dB)",
        "     - NF without mhg (dB)",
    ]
    for corner, bands in results.items():
        for band, (nf, share, without) in bands.items():
            lines += [f"   * - {corner}", f"     - {int(band) / 10:.1f} GHz", f"     - {nf:.2f}"]
            lines += [f"     - {100 * share.get(name, 0.0):.1f}" for name in COLUMNS]
            lines += [f"     - {100 * (1 - sum(share.get(name, 0.0) for name in COLUMNS)):.1f}"]
            lines += [f"     - {without.get('rb', nf):.2f}", f"     - {without.get('mhg', nf):.2f}"]
    return "\n".join(lines) + "\n"


def main(args):
    results = {}
    for corner in args.corners:
        run = Path(args.signoff) / corner
        results[corner] = study(run, Path(args.run) / corner)
    made_from = args.name or f"`signoff run signoff/lna.toml` at {revision()}"
    text = report(results, made_from)
    Path(args.out).write_text(text)
    for corner, bands in results.items():
        for band, (nf, share, without) in bands.items():
            print(f"{corner} b{band}: NF {nf:.2f} dB, " + ", ".join(f"{name} {100 * share.get(name, 0):.1f} %"
                                                                 for name in COLUMNS))
    return text

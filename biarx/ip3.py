# ============================================================================
# ip3.py  Two-tone IIP3 from the ip3 bench's waveforms
# ============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, read_text

RS = 50.0
SPACING = 2e6                   # Hz between the tones, and the FFT's bin
BANDS = {"18": 1.8e9, "21": 2.1e9, "24": 2.4e9}
LEVELS = 2                      # input levels per band
AGREEMENT = 1.0                 # dB, largest spread of the levels' intercepts
MARGIN = 30.0                   # dB over the spectrum's floor, so the floor moves a tone by under 0.3 dB
PERIODS = 1e-4                  # of a 2 MHz period, the slack of a whole record
BINS = 1e-3                     # of a bin, the slack of a tone on its bin
UNIFORM = 1e-3                  # of a step, the slack of the time grid
FILE = re.compile(r"^ip3_b(\d+)_(-?\d+(?:\.\d+)?)\.dat$")

# tone and product offsets from f0, in tone spacings
TONES = {"tone1": 0, "tone2": 1, "lower": -1, "upper": 2}


class IP3Error(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def read(path):
    """Time and v(out) of one wrdata file (header 'time out'); raises IP3Error on a missing, empty or garbled file."""
    lines = read_text(path, IP3Error, "waveform file").split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise IP3Error(f"{path}: empty waveform file")
    if [word.lower() for word in rows[0]] != ["time", "out"]:
        raise IP3Error(f"{path}: header {' '.join(rows[0])!r}, not 'time out'")
    if len(rows) < 3:
        raise IP3Error(f"{path}: {len(rows) - 1} samples")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            pair = [float(word) for word in row]
        except ValueError:
            raise IP3Error(f"{path}: garbled line {number}: {' '.join(row)[:60]!r}") from None
        if len(pair) != 2 or not all(map(math.isfinite, pair)):
            raise IP3Error(f"{path}: garbled line {number}: {' '.join(row)[:60]!r}")
        values.append(pair)
    data = np.array(values)
    return data[:, 0], data[:, 1]


def record(time, values, spacing=SPACING):
    """The samples of a whole number of tone periods on a uniform grid, and the record's length in s.

    The file runs from the window's first sample to its last, which is one
    whole period after the first, so the last sample is dropped.
    """
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(steps - step)) > UNIFORM * step:
        raise IP3Error(f"the time grid is not uniform (steps {steps.min():.6g} to {steps.max():.6g} s)")
    length = (len(time) - 1) * step
    periods = length * spacing
    if round(periods) < 1 or abs(periods - round(periods)) > PERIODS:
        raise IP3Error(f"the record of {length:.6g} s holds {periods:.6f} periods of {spacing:g} Hz, "
                       "not a whole number")
    return values[:-1], length


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def amplitudes(values):
    """Peak amplitude of each FFT bin; no window, because every tone sits on a bin."""
    return np.abs(np.fft.rfft(values)) * 2 / len(values)


def tones(values, length, f0, spacing=SPACING):
    """Amplitudes (V) of the two tones at f0 and f0 + spacing and of the products at f0 - spacing and f0 + 2 spacing.

    Each must stand MARGIN dB over the floor, the median bin between f0 / 4 and
    3 f0 / 4, where no tone or product of the two falls.
    """
    spectrum = amplitudes(values)
    centre = f0 * length
    if abs(centre - round(centre)) > BINS or abs(spacing * length - round(spacing * length)) > BINS:
        raise IP3Error(f"{f0:g} Hz is not on a bin of the {length:.6g} s record")
    centre = round(centre)
    bin_step = round(spacing * length)
    if centre + 2 * bin_step >= len(spectrum) - 1:
        raise IP3Error(f"{f0 + 2 * spacing:g} Hz is above half the sample rate")
    floor = float(np.median(spectrum[round(centre / 4):round(3 * centre / 4)]))
    found = {name: float(spectrum[centre + offset * bin_step]) for name, offset in TONES.items()}
    for name, amplitude in found.items():
        if not amplitude > floor * 10 ** (MARGIN / 20) or not amplitude > 0:
            over = 20 * math.log10(amplitude / floor) if amplitude > 0 and floor > 0 else -math.inf
            raise IP3Error(f"no {name} at {f0 + TONES[name] * spacing:g} Hz: {over:.1f} dB over the floor, "
                           f"under {MARGIN:g} dB")
    return found


def intercepts(level, found):
    """IIP3 (dBm) of the lower and upper product at one level: P_in + (P_tone - P_product) / 2.

    The lower product (f0 - spacing) is taken against the tone at f0, the upper
    (f0 + 2 spacing) against the tone at f0 + spacing.
    """
    lower = level + 10 * math.log10(found["tone1"] / found["lower"])
    upper = level + 10 * math.log10(found["tone2"] / found["upper"])
    return lower, upper


def band(levels, agreement=AGREEMENT):
    """A band's IIP3 (dBm) from the worse product at each level; the levels must agree within agreement dB.

    levels maps each input level (dBm per tone) to its (lower, upper)
    intercepts. The figure is the lower of the levels' intercepts.
    """
    if len(levels) != LEVELS:
        raise IP3Error(f"{len(levels)} input levels ({', '.join(f'{level:g}' for level in sorted(levels))} dBm), "
                       f"not {LEVELS}")
    worst = {level: min(pair) for level, pair in levels.items()}
    spread = max(worst.values()) - min(worst.values())
    if spread > agreement:
        text = ", ".join(f"{value:.3f} dBm at {level:g} dBm" for level, value in sorted(worst.items()))
        raise IP3Error(f"the levels' intercepts are {spread:.3f} dB apart ({text}), more than {agreement:g} dB, "
                       "so the tones are outside the region of slope 3")
    return min(worst.values()), spread


# ----------------------------------------------------------------------------
# A run folder of the bench
# ----------------------------------------------------------------------------
def files(folder):
    """{band: {level: path}} of the bench's waveform files; every band must have them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise IP3Error(f"{folder}: no run folder")
    found = {name: {} for name in BANDS}
    for path in sorted(folder.glob("ip3_*")):
        match = FILE.match(path.name)
        if not match or match.group(1) not in BANDS:
            raise IP3Error(f"{path}: not a waveform file of a band")
        found[match.group(1)][float(match.group(2))] = path
    for name, levels in found.items():
        if len(levels) != LEVELS:
            raise IP3Error(f"band {name}: {len(levels)} waveform files in {folder}, not {LEVELS}")
    return found


def measure(folder):
    """Per band: (IIP3 in dBm, spread between the levels in dB, {level: (lower, upper)})."""
    results = {}
    for name, paths in files(folder).items():
        levels = {}
        for level, path in paths.items():
            try:
                values, length = record(*read(path))
                levels[level] = intercepts(level, tones(values, length, BANDS[name]))
            except IP3Error as error:
                raise IP3Error(f"{path.name}: {error}") from None
        try:
            figure, spread = band(levels)
        except IP3Error as error:
            raise IP3Error(f"band {name}: {error}") from None
        results[name] = (figure, spread, levels)
    return results


def lines(results):
    """Each level's intercepts as text, then the spread and the figure that signoff judges."""
    text = []
    for name, (figure, spread, levels) in results.items():
        for level, (lower, upper) in sorted(levels.items()):
            text.append(f"band {name} at {level:g} dBm per tone: lower product {lower:.4f} dBm, "
                        f"upper product {upper:.4f} dBm")
        text += [f"iip3_spread_b{name} = {spread:.6f}", f"iip3_b{name} = {figure:.6f}"]
    return text


# ----------------------------------------------------------------------------
# Estimate from the device tables
# ----------------------------------------------------------------------------
def estimate(gm, gm3, zin, loop, rs=RS):
    """Input IIP3 (dBm, available power per tone) of a common-gate stage whose only nonlinearity is gm3.

    The drain current is expanded in vgs as gm vgs + gm3 vgs^3 / 6, so two
    tones of amplitude A at the gate-source give a product of gm3 A^3 / 8
    beside a tone of gm A, and the intercept at the gate-source is
    A_gs = sqrt(8 gm / |gm3|). The gate is held by the feedback divider, so
    vgs = -v_s / (1 + alpha gm Zload), and loop = 1 + alpha gm Zload. The source
    node sees the source through the input match, v_s = V_emf Zin / (Zin + Rs).
    With the available power V_emf^2 / (8 Rs),

        IIP3 = (8 gm / |gm3|) |loop|^2 |Zin + Rs|^2 / (8 Rs |Zin|^2)  W.

    Left out: the body effect's and the output conductance's own
    nonlinearity, gm2 working on the products at 2 MHz and 2 f0, the swing of
    vds, and every capacitance's voltage dependence.
    """
    if not (gm > 0 and gm3 != 0 and abs(zin) > 0 and abs(loop) > 0 and rs > 0):
        raise IP3Error(f"no estimate from gm {gm}, gm3 {gm3}, Zin {zin}, loop {loop}")
    swing = 8 * gm / abs(gm3)
    emf = swing * abs(loop) ** 2 * abs(zin + rs) ** 2 / abs(zin) ** 2
    return 10 * math.log10(emf / (8 * rs) / 1e-3)


def model_estimate(corner="tt", name="21", design_path=None):
    """The estimate at f0 of a band, from mcg's bias in the device tables and the section 3 closed forms."""
    from . import design, model
    try:
        data = design.load(design_path or design.DEFAULT)
        form = model.closed_form(data, corner, name)
    except (design.DesignError, model.ModelError) as error:
        raise IP3Error(f"no estimate: {error}") from None
    device = form["bias"]
    loop = 1 + form["alpha"] * device["gm"] * form["zload"]
    return {"iip3": estimate(device["gm"], device["gm3"], form["zin"], loop), "gm": device["gm"],
            "gm3": device["gm3"], "zin": form["zin"], "loop": loop}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m biarx.ip3",
                                     description="IIP3 of each band from the ip3 bench's waveforms")
    parser.add_argument("folder", nargs="?", help="the run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--estimate", action="store_true", help="print the table estimate at tt, 2.1 GHz")
    args = parser.parse_args(argv)
    try:
        kit.root()
        if args.estimate:
            found = model_estimate()
            print(f"gm = {found['gm']:.6g}")
            print(f"gm3 = {found['gm3']:.6g}")
            print(f"iip3_model_b21 = {found['iip3']:.4f}")
            return 0
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise IP3Error("no run folder: give one, or run under signoff, which sets SIGNOFF_DIR")
        for line in lines(measure(folder)):
            print(line)
    except (IP3Error, kit.KitError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

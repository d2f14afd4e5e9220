# ============================================================================
# proof.py  Closed-form NF against ngspice .noise, per corner
# ============================================================================
import math
import os
import re
from pathlib import Path

from . import ROOT, closed, design, devices, model, spice
from .noise import BANDS

BENCH = ROOT / "benches" / "rf_bench.inc"
FINGER = "nmos_rf"
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
NODES = {"vg": "v(xdut.gate)", "vs": "v(xdut.src)", "vd": "v(tank)"}


class ProofError(Exception):
    pass


def environment():
    """signoff's run: (header, netlist, run folder, corner)."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ProofError(f"{', '.join(missing)} not set; the proof bench runs under signoff")
    header, netlist, folder, corner = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ProofError(f"{path} does not exist")
    if Path(folder).exists() and not Path(folder).is_dir():
        raise ProofError(f"SIGNOFF_DIR {folder} is not a folder")
    if corner not in model.passives.CORNERS:
        raise ProofError(f"no corner {corner}; the proof knows {', '.join(model.passives.CORNERS)}")
    return Path(header), Path(netlist), Path(folder), corner


# ----------------------------------------------------------------------------
# ngspice on the extracted netlist
# ----------------------------------------------------------------------------
def harness():
    """The rf bench's circuit lines, ahead of its control block."""
    lines = BENCH.read_text().splitlines()
    if ".control" not in lines:
        raise ProofError(f"{BENCH}: no control block")
    return lines[:lines.index(".control")]


def deck(header, netlist):
    """mcg's node voltages from the operating point, then NF over each band as the rf bench reads it."""
    lines = ["* proof bench of lna_core", f".include {header}", f".include {netlist}", *harness(),
             ".control", "set noaskquit", "op", "let tsource = 16.85 - @rs[temp]",
             'set dtemp_source = "$&tsource"']
    first = True
    for band, (t1, t2, frequency) in BANDS.items():
        lines += [f"alterparam t1={t1}", f"alterparam t2={t2}", f"alterparam fband={frequency:g}",
                  "alterparam low=0", "reset", "alter rs dtemp = $dtemp_source", "destroy all", "op"]
        if first:
            lines += [f"let bias_{name} = {vector}" for name, vector in NODES.items()]
            lines += [f"print bias_{name}" for name in NODES]
            first = False
        lines += ["destroy all", f"noise v(out) vs lin 11 {frequency - model.SPAN:g} {frequency + model.SPAN:g}",
                  "setplot previous",
                  "let nf = 10 * log10(inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50))",
                  f"let nf_spice_b{band} = vecmax(nf)", f"print nf_spice_b{band}"]
    return "\n".join(lines + [".endc", ".end", ""])


def figures(output):
    """Every 'name = number' line of the output, each name once."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ProofError(f"{match.group(1)} printed twice")
            found[match.group(1)] = spice.figure(match.group(2), ProofError, line)
    wanted = [f"bias_{name}" for name in NODES] + [f"nf_spice_b{band}" for band in BANDS]
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ProofError(f"ngspice printed no {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# The model with mcg simulated at that bias
# ----------------------------------------------------------------------------
def finger_device(data, corner, voltages, folder):
    """mcg's values, every finger together, from one finger simulated at the extracted circuit's bias."""
    entry = data["mcg"]
    vs, vgs, vds = voltages["bias_vs"], voltages["bias_vg"] - voltages["bias_vs"], \
        voltages["bias_vd"] - voltages["bias_vs"]
    try:
        point = devices.single(FINGER, corner, model.finger(entry, "mcg"), entry["l"] * 1e-6, vgs, vds, vs, folder)
    except (devices.DeviceError, model.ModelError) as error:
        raise ProofError(f"the finger at vgs {vgs:.4g}, vds {vds:.4g}, vsb {vs:.4g} V: {error}") from None
    values = model.scaled(point, int(entry["ng"]))
    values.update(vs=vs, vgs=vgs, rb=model.passives.resistor("rppd", data["rb"]["w"], data["rb"]["l"], corner))
    return values


def errors(equation_nf, spice_nf):
    """|closed form - ngspice| in dB per band, every band of both present."""
    if sorted(equation_nf) != sorted(BANDS) or sorted(spice_nf) != sorted(BANDS):
        raise ProofError(f"NF of bands {sorted(equation_nf)} and {sorted(spice_nf)}, not {sorted(BANDS)}")
    found = {}
    for band in BANDS:
        ours, theirs = equation_nf[band], spice_nf[band]
        if not (math.isfinite(ours) and math.isfinite(theirs)):
            raise ProofError(f"band {band}: NF of {ours} and {theirs} dB")
        found[band] = abs(ours - theirs)
    return found


# inputs of the closed form as printed, the complex ones as real and imaginary parts
PRINTED = ("Rs", "Zs", "Rseries", "Ysrc", "gm", "gt", "gamma", "rb", "rgate", "rbias", "Zgate", "Rp", "Rn", "Zhg",
           "Zo", "Av", "Ycgs", "Ycgd", "Ycgb", "Ycf1", "Ycf2", "T", "T0")
COMPLEX = ("Zs", "Ysrc", "Zgate", "Zhg", "Zo", "Av", "Ycgs", "Ycgd", "Ycgb", "Ycf1", "Ycf2")


def printed_inputs(found, band):
    """The closed form's inputs at f0 of a band, as the proof printed them."""
    values = {}
    for name in PRINTED:
        key = f"input_b{band}_{name.lower()}"
        keys = [f"{key}_re", f"{key}_im"] if name in COMPLEX else [key]
        missing = [item for item in keys if item not in found]
        if missing:
            raise ProofError(f"the proof printed no {', '.join(missing)}")
        values[name] = complex(found[keys[0]], found[keys[1]]) if len(keys) == 2 else found[key]
    return values


def budget_lines(band, result):
    """The closed form's inputs and terms at f0 of a band, so that a reader can repeat it."""
    text = [f"f0_b{band} = {BANDS[band][2]:.6e}"]
    for name in PRINTED:
        value = complex(result["inputs"][name])
        key = f"input_b{band}_{name.lower()}"
        if name in COMPLEX:
            text += [f"{key}_re = {value.real:.6e}", f"{key}_im = {value.imag:.6e}"]
        else:
            text.append(f"{key} = {value.real:.6e}")
    text += [f"loss_b{band}_{name.replace(' ', '_')} = {value:.6e}"
             for name, value in result["context"]["losses"].items()]
    text += [f"term_b{band}_{name} = {value:.6e}" for name, value in result["terms"].items()]
    return text + [f"nf_equation_f0_b{band} = {result['f0']:.6f}"]


def lines(equation, network_nf, spice_nf):
    """The figures that signoff judges, with enough digits that rounding never hides a miss."""
    equation_nf = {band: result["nf"] for band, result in equation.items()}
    text = []
    for band, error in errors(equation_nf, spice_nf).items():
        text += [f"nf_equation_b{band} = {equation_nf[band]:.6f}", f"nf_network_b{band} = {network_nf[band]:.6f}",
                 f"nf_spice_b{band} = {spice_nf[band]:.6f}", f"nf_error_b{band} = {error:.6f}"]
    for band, result in equation.items():
        text += budget_lines(band, result)
    return text


def main(args):
    header, netlist, folder, corner = environment()
    data = design.load(args.design)
    parasitics = model.wiring(netlist)
    output = spice.run(folder / "proof", "proof.sp", deck(header, netlist), ProofError)
    found = figures(output)
    device = finger_device(data, corner, found, folder / "finger")
    try:
        equation = {band: closed.band(data, corner, band, device=device) for band in BANDS}
    except model.ModelError as error:
        raise ProofError(f"closed form: {error}") from None
    network_nf = {band: model.band(data, corner, band, parasitics=parasitics, device=device)["nf"] for band in BANDS}
    spice_nf = {band: found[f"nf_spice_b{band}"] for band in BANDS}
    for name in NODES:
        print(f"bias_{name} = {found[f'bias_{name}']:.6f}")
    for line in lines(equation, network_nf, spice_nf):
        print(line)

# ============================================================================
# pex.py  Extracted netlist of lna, the spiral added
# ============================================================================
import re
from pathlib import Path

from . import design, read_text, spiral
from .spice import joined_lines

PORTS = ("in", "out", "tank", "tune1", "tune2", "lg", "vdd", "vss")
TOP_PORTS = ("in", "out", "tune1", "tune2", "lg", "vdd", "vss")


class ExtractionError(Exception):
    pass


def core_body(text):
    """The lna_core subcircuit of an extracted netlist, checked for its ports."""
    joined = joined_lines(text)
    start = [index for index, line in enumerate(joined) if re.match(r"\s*\.subckt\s+lna_core\b", line, re.I)]
    if len(start) != 1:
        raise ExtractionError(f"the extraction holds {len(start)} lna_core subcircuits, not one")
    header = joined[start[0]].split()
    ports = tuple(word.lower() for word in header[2:] if "=" not in word)
    if ports != PORTS:
        raise ExtractionError(f"lna_core's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    end = next((index for index in range(start[0] + 1, len(joined))
                if re.match(r"\s*\.ends\b", joined[index], re.I)), None)
    if end is None:
        raise ExtractionError("lna_core is never closed by .ends")
    body = joined[start[0]:end + 1]
    devices = [line for line in body[1:-1] if line.strip() and line.strip()[0] not in "*."]
    if not any(line.strip()[0].lower() in "xm" for line in devices):
        raise ExtractionError("lna_core holds no device")
    return body


def compose(data, extracted):
    extracted = Path(extracted)
    body = core_body(read_text(extracted, ExtractionError, "extraction of lna_core; run signoff extract first"))
    model = spiral.model(data)
    l1 = data["l1"]
    lines = [
        "* lna extracted",
        "* " + "=" * 76,
        "* lna.spice  Extracted netlist of lna, from biarx pex",
        "* " + "=" * 76,
        f"* lna_core from {extracted.name} (signoff extract); the spiral is the inductor2",
        "* device with its capacitance to substrate and between turns from the drawn metal.",
        *body,
        "",
        f".subckt lna {' '.join(TOP_PORTS)}",
        "xcore in out tank tune1 tune2 lg vdd vss lna_core",
        f"xl1 vdd tank vss inductor2 w={l1['w']:g}u s={l1['s']:g}u d={l1['d']:g}u nr_r={l1['nr']}",
        f"cl1_vdd vdd vss {model['to_substrate'] / 2:.6e}",
        f"cl1_tank tank vss {model['to_substrate'] / 2:.6e}",
        f"cl1_turn vdd tank {model['between']:.6e}",
        ".ends lna",
        "",
    ]
    return "\n".join(lines)


def write(data, extracted, path):
    text = compose(data, extracted)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(args):
    return write(design.load(args.design), args.extracted, args.out)

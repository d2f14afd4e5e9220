# ============================================================================
# spice.py  Netlist lines and batch ngspice runs with the kit
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

from . import kit, read_text

# a fence against a hung run, far beyond any deck of the project
FENCE_SECONDS = 1800
ERROR = re.compile(r"^\s*error", re.I | re.M)
INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+["']?([^"'\s]+)""", re.I)


def joined_lines(text):
    lines = []
    for line in text.replace("\r", "").split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def base(node):
    """Net of a node; Magic's resistance extraction names the pieces NET__*."""
    return node.split("__", 1)[0].lower()


def figure(word, error, line):
    """A number that ngspice printed; error naming the line where it does not read as one."""
    try:
        return float(word)
    except ValueError:
        raise error(f"garbled figure '{line.strip()}'") from None


def includes(folder, text):
    """The files that a deck's .include and .lib lines name and that exist, relative paths from folder."""
    found = []
    for line in joined_lines(text):
        match = INCLUDE.match(line)
        if match:
            path = Path(folder) / match.group(2)
            if path.is_file() and path not in found:
                found.append(path)
    return found


def run(folder, name, text, error):
    """Write the deck name into folder and run it on one thread; returns the output, or raises error."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise error("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / name).write_text(text)
    inputs = includes(folder, text)
    for path in inputs:
        read_text(path, error, f"an input of ngspice for {folder / name}")
    environment = {"PATH": "/usr/bin:/bin:" + str(Path(ngspice).parent), "PDK_ROOT": str(kit.root().parent),
                   "PDK": kit.KIT, "OMP_NUM_THREADS": "1", "HOME": str(folder)}
    try:
        result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, env=environment,
                                timeout=FENCE_SECONDS)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {FENCE_SECONDS} s on {folder / name}") from None
    printed = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.out").write_bytes(printed)
    try:
        output = printed.decode()
    except UnicodeDecodeError as decoding:
        listed = ", ".join(str(path) for path in inputs) or "none"
        raise error(f"ngspice printed bytes that are not text (byte {decoding.start}) on {folder / name}, "
                    f"though its own inputs read as text ({listed})") from None
    if result.returncode != 0 or ERROR.search(output):
        raise error(f"ngspice failed on {folder / name}")
    return output

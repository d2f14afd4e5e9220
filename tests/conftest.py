# ============================================================================
# conftest.py  Shared helpers of the tests
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on the PATH")
    return path


def run_ngspice(deck, folder, name="deck.sp"):
    """Run a deck in batch mode on one thread; returns (exit status, output, figures by name)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice_path(), "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=600, env={"PATH": "/usr/bin:/bin:" + str(Path(ngspice_path()).parent),
                                              "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    return result.returncode, output, figures_of(output)


def figures_of(output):
    """Every value printed as 'name = number', in order, by name."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures

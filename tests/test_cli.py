# ============================================================================
# test_cli.py  Command line without the kit
# ============================================================================
import os
import subprocess
import sys

import pytest

from conftest import ROOT

COMMANDS = ["netlist", "spiral", "layout", "pex", "gate"]


def run(arguments, environment, folder):
    return subprocess.run([sys.executable, "-m", "biarx.cli", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment, timeout=120)


@pytest.fixture
def no_kit(tmp_path):
    # a kit root that holds a made-up kit and not ihp-sg13g2
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    return tmp_path


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("where", ["wrong", "kit itself", "unset"])
def test_every_command_names_the_missing_kit(no_kit, tmp_path, command, where):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if where == "wrong":
        environment["PDK_ROOT"] = str(no_kit)
    elif where == "kit itself":
        environment["PDK_ROOT"] = str(no_kit / "nokit")
    out = tmp_path / "out"
    arguments = [command] if command in ("gate",) else [command, "--out", str(out)]
    result = run(arguments, environment, tmp_path)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "ihp-sg13g2" in lines[0] and "PDK_ROOT" in lines[0]
    assert "Traceback" not in result.stderr
    assert not out.exists()

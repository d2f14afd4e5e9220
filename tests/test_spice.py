# ============================================================================
# test_spice.py  One batch ngspice run with the kit's models
# ============================================================================
import re

import pytest

from biarx import spice

DECK = "* divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


class Failed(Exception):
    pass


def test_run_on_one_thread(tmp_path):
    output = spice.run(tmp_path, "divider.sp", DECK, Failed)
    assert "v(b) = 1.000000e+00" in output
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert (tmp_path / "divider.out").read_text() == output


def test_run_reads_one_thread_back(tmp_path):
    deck = "* threads\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho \"threads $num_threads\"\n.endc\n.end\n"
    output = spice.run(tmp_path, "threads.sp", deck, Failed)
    assert re.findall(r"^threads (\S+)$", output, re.M) == ["1"]


def test_error_in_the_output_fails(tmp_path):
    with pytest.raises(Failed, match="ngspice failed"):
        spice.run(tmp_path, "divider.sp", DECK.replace("r2 b 0 1k", "x2 b 0 nosuchcell"), Failed)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(Failed, match="not on the PATH"):
        spice.run(tmp_path, "divider.sp", DECK, Failed)

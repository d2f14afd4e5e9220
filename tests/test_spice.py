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


# ----------------------------------------------------------------------------
# Inputs that are not text
# ----------------------------------------------------------------------------
CONTENTS = {"binary": b"\x7fELF\x02\x01\x01\x00\x00\x00* header\n", "undecodable": b"* header \xff\xfe\xc3(\n"}


def included(deck, line):
    return deck.replace("* divider\n", f"* divider\n{line}\n")


@pytest.mark.parametrize("kind, message", [("binary", "a binary file"), ("undecodable", "not text at byte 9")])
@pytest.mark.parametrize("form", [".include {}", ".lib {} tt", ".include \"{}\"", ".inc header.spice"])
def test_an_include_that_is_not_text_fails_with_one_line(tmp_path, kind, message, form):
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_bytes(CONTENTS[kind])
    with pytest.raises(Failed) as error:
        spice.run(folder, "divider.sp", included(DECK, form.format(header)), Failed)
    text = str(error.value)
    assert len(text.splitlines()) == 1, text
    assert text.startswith(f"{header}: {message}") and text.endswith(str(folder / "divider.sp"))


def test_a_file_below_an_include_that_ngspice_prints_as_bytes_fails_with_one_line(tmp_path):
    binary, inner = tmp_path / "binary.spice", tmp_path / "inner.spice"
    binary.write_bytes(CONTENTS["binary"] + b"\xff\xfe\n")
    inner.write_text(f".include {binary}\n")
    with pytest.raises(Failed) as error:
        spice.run(tmp_path / "run", "divider.sp", included(DECK, f".include {inner}"), Failed)
    text = str(error.value)
    assert len(text.splitlines()) == 1, text
    assert "not text" in text and str(inner) in text


def test_a_text_include_runs(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("* a text include\nr3 b 0 1meg\n")
    output = spice.run(tmp_path / "run", "divider.sp", included(DECK, f".include {inner}"), Failed)
    assert "v(b) = 9.99" in output

# ============================================================================
# test_checks.py  Planted bugs in the project's own checks
# ============================================================================
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CHECKS = ROOT / "tests" / "faults" / "checks"


# each planted bug of a check and the tests that must catch it
CAUGHT_BY = {
    "closed_bias_times_ten": [
        f"tests/test_closed.py::test_each_source_against_the_small_network[{side} um-bias]" for side in (35, 70)
    ],
    "closed_load_full_branch_loss": [
        f"tests/test_closed.py::test_each_source_against_the_small_network[{side} um-tank]" for side in (35, 70)
    ],
    "closed_load_lossless": [
        f"tests/test_closed.py::test_each_source_against_the_small_network[{side} um-tank]" for side in (35, 70)
    ],
    "closed_rb_over_rs": [
        f"tests/test_closed.py::test_each_source_against_the_small_network[{side} um-rb]" for side in (35, 70)
    ],
    "ip3_lower_against_tone2": [
        "tests/test_ip3.py::test_lower_product_is_taken_against_tone1",
        "tests/test_ip3.py::test_upper_product_is_taken_against_tone2",
    ],
    "model_check_one_miss": [
        "tests/test_comparison.py::test_check_fails_on_a_single_miss[0.51-0.0-True]",
        "tests/test_comparison.py::test_check_fails_on_a_single_miss[0.0-0.0031-True]",
    ],
    "paths_met_within_110_percent": [
        "tests/test_paths.py::test_status_just_past_and_at_a_target[1.001-1.0-missed]",
        "tests/test_paths.py::test_switch_return_just_past_its_target_is_missed",
    ],
    "pins_label_prefix": [
        "tests/test_pins.py::test_a_label_that_only_begins_with_the_pin_name_fails[in-in2]",
        "tests/test_pins.py::test_a_label_that_only_begins_with_the_pin_name_fails[tune1-tune10]",
    ],
    "sizing_area_dropped": [
        "tests/test_sizing.py::test_a_point_that_misses_area_alone_is_judged_infeasible[just past]",
    ],
    "sizing_whole_number_dropped": [
        f"tests/test_sizing.py::test_a_broken_configuration_fails[{name} not whole]"
        for name in ("trials", "seed", "startup", "fingers")
    ],
}
RUNS = [(name, node) for name, nodes in CAUGHT_BY.items() for node in nodes]


def listed():
    """The project's tracked and unignored files, relative to its root."""
    if shutil.which("git") is None:
        pytest.fail("git is not on the PATH")
    result = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [name for name in result.stdout.split("\0") if name]


def copied(folder):
    for name in listed():
        source = ROOT / name
        if not source.is_file():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    return folder


def patched(folder, name):
    """A copy of the project with one planted bug applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    copy = copied(folder / "project")
    patch = CHECKS / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    targets = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert targets, patch.name
    for target in targets:
        assert (copy / target).read_text() != (ROOT / target).read_text(), target
    return copy


def test_every_planted_bug_is_listed():
    patches = {path.stem for path in CHECKS.glob("*.patch")}
    assert patches == set(CAUGHT_BY)
    for path in CHECKS.glob("*.patch"):
        assert path.read_text().startswith("This is a deliberate test bug"), path.name


@pytest.mark.parametrize("name, node", RUNS, ids=[f"{name}-{node.split('::')[1]}" for name, node in RUNS])
def test_planted_bug_is_caught(tmp_path, name, node):
    copy = patched(tmp_path, name)
    environment = dict(os.environ, PYTHONPATH=str(copy))

    # the copy's own biarx, not the checkout's
    result = subprocess.run([sys.executable, "-c", "import biarx; print(biarx.ROOT)"], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.stdout.strip() == str(copy.resolve()), result.stdout + result.stderr

    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "-rf", node],
                            cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert f"FAILED {node}" in output, output

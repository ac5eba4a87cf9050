import json
import os
import pathlib
import re
import subprocess

import pytest

HERE = pathlib.Path(__file__).resolve().parent
RULES = HERE.parent / "layout" / "rules.py"
BUILDER = HERE / "cases" / "rules_build.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, METAL5, TOPMETAL2 = (8, 0), (30, 0), (67, 0), (134, 0)
RULE_COUNT = 12


@pytest.fixture(scope="module", autouse=True)
def klayout():
    try:
        result = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"cannot run {PYTHON_EXE}: {error}")
    assert result.returncode == 0, f"{PYTHON_EXE} has no klayout module: {result.stderr}"


def build(tmp_path, boxes):
    path = tmp_path / "cell.gds"
    arguments = [PYTHON_EXE, str(BUILDER), str(path)]
    if boxes is not None:
        arguments.append(json.dumps([[*layer, *corners] for layer, corners in boxes]))
    subprocess.run(arguments, check=True)
    return path


def rules(*paths):
    return subprocess.run([PYTHON_EXE, str(RULES), *map(str, paths)], capture_output=True, text=True)


def judge(tmp_path, boxes):
    """Exit code and the nonzero violation counts, by rule and layer."""
    result = rules(build(tmp_path, boxes))
    counts = re.findall(r": (\S+) (\S+) violations (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == RULE_COUNT, result.stdout + result.stderr
    return result.returncode, {(rule, layer): int(count) for rule, layer, count in counts if count != "0"}


def pair(layer, width, gap, length, shift=0):
    """Two lines side by side, the second raised by shift, so the parallel run is length less shift."""
    return [(layer, (0, 0, width, length)), (layer, (width + gap, shift, 2 * width + gap, length + shift))]


def tie_at(distance, in_nwell=None):
    """A 2 um N+ active at the origin and a 2 um tie the given distance to its right."""
    left = 2 + distance
    boxes = [(ACTIV, (0, 0, 2, 2)), (ACTIV, (left, 0, left + 2, 2)), (PSD, (left - 0.5, -0.5, left + 2.5, 2.5))]
    if in_nwell == "nact":
        boxes.append((NWELL, (-1, -1, 3, 3)))
    if in_nwell == "tie":
        boxes.append((NWELL, (left - 1, -1, left + 3, 3)))
    return boxes


# latch-up tie distance

@pytest.mark.parametrize("boxes, expected", [
    (tie_at(15), {}),
    (tie_at(25), {("LU.b", "Activ"): 1}),
    (tie_at(25, in_nwell="nact"), {}),
    (tie_at(15, in_nwell="tie"), {("LU.b", "Activ"): 1}),
], ids=["15um", "25um", "nact_in_nwell", "tie_in_nwell"])
def test_tie_distance(tmp_path, boxes, expected):
    returncode, counts = judge(tmp_path, boxes)
    assert counts == expected
    assert (returncode != 0) == bool(expected)


def test_far_active_is_placed(tmp_path):
    result = rules(build(tmp_path, tie_at(25)))
    assert "LU.b Activ box 0.000 0.000 2.000 2.000 um" in result.stdout


def test_far_part_of_long_active_is_placed(tmp_path):
    boxes = [(ACTIV, (0, 0, 30, 2)), (ACTIV, (-4, 0, -2, 2)), (PSD, (-4.5, -0.5, -1.5, 2.5))]
    result = rules(build(tmp_path, boxes))
    assert "LU.b Activ box 18.000 0.000 30.000 2.000 um" in result.stdout
    assert "LU.b Activ violations 1" in result.stdout


# wide-metal spacing

@pytest.mark.parametrize("boxes, expected", [
    (pair(METAL1, 0.31, 0.21, 2), {("M1.e", "Metal1"): 1}),
    (pair(METAL1, 0.31, 0.23, 2), {}),
    (pair(METAL1, 0.3, 0.21, 2), {}),
    (pair(METAL1, 0.31, 0.21, 2, shift=1), {}),
    (pair(METAL1, 0.31, 0.21, 2, shift=1.1), {}),
    (pair(METAL3, 0.4, 0.23, 2), {("Mn.e", "Metal3"): 1}),
    (pair(METAL3, 0.4, 0.25, 2), {}),
    (pair(METAL3, 0.39, 0.23, 2), {}),
    (pair(METAL1, 12, 0.5, 20), {("M1.f", "Metal1"): 1}),
    (pair(METAL1, 12, 0.7, 20), {}),
    (pair(METAL5, 12, 0.5, 20), {("Mn.f", "Metal5"): 1}),
    (pair(METAL5, 10, 0.5, 20), {}),
    (pair(METAL5, 12, 0.5, 20, shift=11), {}),
    (pair(TOPMETAL2, 5.1, 4.9, 60), {("TM2.bR", "TopMetal2"): 1}),
    (pair(TOPMETAL2, 5.1, 5.1, 60), {}),
    (pair(TOPMETAL2, 5, 4.9, 60), {}),
    (pair(TOPMETAL2, 5.1, 4.9, 60, shift=15), {}),
], ids=[
    "m1_0.21", "m1_0.23", "m1_width_0.3", "m1_run_1", "m1_run_0.9",
    "m3_0.23", "m3_0.25", "m3_width_0.39",
    "m1_wide_0.5", "m1_wide_0.7", "m5_wide_0.5", "m5_width_10", "m5_run_9",
    "tm2_4.9", "tm2_5.1", "tm2_width_5", "tm2_run_45",
])
def test_wide_spacing(tmp_path, boxes, expected):
    returncode, counts = judge(tmp_path, boxes)
    assert counts == expected
    assert (returncode != 0) == bool(expected)


# unreadable input

def test_missing_file_fails(tmp_path):
    result = rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = rules(path)
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr


def test_truncated_file_fails(tmp_path):
    path = build(tmp_path, pair(METAL1, 0.31, 0.23, 2))
    path.write_bytes(path.read_bytes()[:200])
    result = rules(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_file_without_cell_fails(tmp_path):
    result = rules(build(tmp_path, None))
    assert result.returncode != 0
    assert "top cell" in result.stderr


def test_cell_without_judged_layers_fails(tmp_path):
    result = rules(build(tmp_path, [((235, 4), (0, 0, 5, 5))]))
    assert result.returncode != 0
    assert "no Activ" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    result = rules(build(tmp_path, tie_at(15)), tmp_path / "absent.gds")
    assert result.returncode != 0

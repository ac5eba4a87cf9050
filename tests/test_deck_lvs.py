import os
import pathlib
import re
import subprocess

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = ROOT / "scripts" / "deck_lvs.py"
SCHEMATIC = ROOT / "circuits" / "detector.spice"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    rc = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "detector.tcl")],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True)
    path = folder / "detector.gds"
    assert path.is_file(), (folder / "magic.log").read_text()
    return path


def check(gds, schematic, out):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), str(schematic), "--top", "detector", "--out", str(out)],
                          capture_output=True, text=True)


def with_well(tmp_path, line):
    text = re.sub(r"^xiso .*$", line, SCHEMATIC.read_text(), flags=re.M)
    path = tmp_path / "detector.spice"
    path.write_text(text)
    return path


def test_drawn_detector_matches(layout, tmp_path):
    result = check(layout, SCHEMATIC, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 isolbox extracted and its ring on vdd" in result.stdout


def test_wrong_well_size_fails(layout, tmp_path):
    schematic = with_well(tmp_path, "xiso venv vdd vss isolbox w=7u l=15.3u")
    result = check(layout, schematic, tmp_path / "run")
    assert result.returncode == 1
    assert "do not match" in result.stdout


def test_ring_on_wrong_net_fails(layout, tmp_path):
    schematic = with_well(tmp_path, "xiso venv vss vss isolbox w=14.1u l=15.3u")
    result = check(layout, schematic, tmp_path / "run")
    assert result.returncode == 1


def test_schematic_without_well_fails(layout, tmp_path):
    schematic = with_well(tmp_path, "")
    result = check(layout, schematic, tmp_path / "run")
    assert result.returncode == 1


def test_missing_layout_fails(tmp_path):
    result = check(tmp_path / "none.gds", SCHEMATIC, tmp_path / "run")
    assert result.returncode != 0
    assert "no such file" in result.stdout + result.stderr


def test_garbled_schematic_fails(layout, tmp_path):
    schematic = tmp_path / "detector.spice"
    schematic.write_text("* garbled\n.subckt detector outp\nxq a b\n")
    result = check(layout, schematic, tmp_path / "run")
    assert result.returncode != 0

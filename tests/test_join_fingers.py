import pathlib
import subprocess
import sys

import pytest

from join_fingers import JoinError, join, value

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "join_fingers.py"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and "sg13_lv_nmos" in words:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_instance_with_m():
    text, fingers, count = join((CASES / "fingers.spice").read_text())
    found = devices(text)
    assert (fingers, count) == (4, 2)
    nets, parameters = found["X0"]
    assert nets == ["out", "g", "mid", "vss"]
    assert parameters["m"] == "3"
    assert parameters["w"] == "4u"
    assert "m" not in found["X3"][1]


def test_a_reversed_finger_has_its_areas_exchanged_before_the_average():
    text, _, _ = join((CASES / "fingers.spice").read_text())
    _, parameters = devices(text)["X0"]
    # X1 runs from mid to out, so its as of 0.88p belongs on the out side
    assert value(parameters["ad"]) == pytest.approx((0.76 + 0.88 + 0.76) / 3 * 1e-12)
    assert value(parameters["as"]) == pytest.approx((0.5 + 0.4 + 0.5) / 3 * 1e-12)
    assert value(parameters["pd"]) == pytest.approx((4.38 + 5 + 4.38) / 3 * 1e-6)
    assert value(parameters["ps"]) == pytest.approx((3 + 2.4 + 3) / 3 * 1e-6)


def test_other_lines_are_kept_as_they_were():
    source = (CASES / "fingers.spice").read_text()
    text, _, _ = join(source)
    for line in ("X4 in vss cap_cmim l=8.7u w=8.7u", "Cw0 in out 1.5e-15", ".subckt pair in out g vss", ".ends pair"):
        assert line in text.splitlines()


def test_numbers_with_scale_suffixes():
    assert value("0.76p") == pytest.approx(0.76e-12)
    assert value("4u") == pytest.approx(4e-6)
    assert value("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(JoinError):
        value("4x")


def test_a_garbled_finger_fails():
    with pytest.raises(JoinError, match="no w"):
        join((CASES / "fingers_garbled.spice").read_text())


def test_a_cut_netlist_fails():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    with pytest.raises(JoinError):
        join("\n".join(line for line in lines if not line.startswith(".ends")))
    with pytest.raises(JoinError):
        join("")


def test_a_joined_netlist_is_not_joined_again():
    text, _, _ = join((CASES / "fingers.spice").read_text())
    with pytest.raises(JoinError, match="already joined"):
        join(text)


def test_the_script_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()

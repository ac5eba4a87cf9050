"""The model table writer: known figures land in their cells, and a missing or garbled figure fails."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import model_table  # noqa: E402


def write_runs(root, corners, override=None, drop=None):
    for corner, scale in corners.items():
        for bench, rows in (("model", model_table.ROWS), ("cal", [("", [("cal", "code", "d"), ("cal", "loss_db", "")])])):
            folder = root / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            lines = []
            for _, parts in rows:
                for part_bench, name, _ in parts or []:
                    if part_bench != bench or name == drop:
                        continue
                    value = 3 if name.endswith("code") else scale
                    lines.append(f"{name} = {(override or {}).get(name, value)}")
            (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_known_figures_in_their_columns(tmp_path):
    write_runs(tmp_path, {"tt": 1.5, "ss_hot": 2.25}, override={"gain_error_db": 0.125})
    text = model_table.table({"model": tmp_path / "model", "cal": tmp_path / "cal"}, ["tt", "ss_hot"], "a test")
    lines = text.splitlines()
    row = lines.index("   * - Worst gain error over the 16 codes (dB), and its code")
    assert lines[row + 1] == "     - 0.125 / 3"
    row = lines.index("   * - Input device g_m (mS)")
    assert lines[row + 1:row + 3] == ["     - 1.5", "     - 2.2"]
    row = lines.index("   * - Chosen code and code loss (dB), cal transient")
    assert lines[row + 1] == "     - 3 / 1.500"
    row = lines.index("   * - Shift and offset of the residual")
    assert lines[row + 2] == "     - +2.2% / +2.2 mV"


def test_negative_figures_keep_their_sign(tmp_path):
    write_runs(tmp_path, {"tt": 1.0}, override={"droop_mv": -0.25, "residual_offset_mv": -4})
    text = model_table.table({"model": tmp_path / "model", "cal": tmp_path / "cal"}, ["tt"], "a test")
    lines = text.splitlines()
    assert lines[lines.index("   * - Drift of the best hold over a search (mV, + in a win's favour)") + 1] == "     - -0.25"
    assert lines[lines.index("   * - Shift and offset of the residual") + 1] == "     - +1.0% / -4.0 mV"


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": 1.0}, drop="threshold_mv")
    with pytest.raises(model_table.TableError, match="threshold_mv"):
        model_table.table({"model": tmp_path / "model", "cal": tmp_path / "cal"}, ["tt"], "a test")


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, {"tt": 1.0})
    with pytest.raises(model_table.TableError, match="cannot read"):
        model_table.table({"model": tmp_path / "model", "cal": tmp_path / "cal"}, ["tt", "ff_cold"], "a test")


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": 1.0}, override={"input_gm_ms": "nan-ish"})
    with pytest.raises(model_table.TableError, match="input_gm_ms"):
        model_table.table({"model": tmp_path / "model", "cal": tmp_path / "cal"}, ["tt"], "a test")


def test_fractional_code_fails(tmp_path):
    write_runs(tmp_path, {"tt": 1.0}, override={"model_code": 2.5})
    with pytest.raises(model_table.TableError, match="not whole"):
        model_table.table({"model": tmp_path / "model", "cal": tmp_path / "cal"}, ["tt"], "a test")

import math
import pathlib
import subprocess
import sys
import tomllib

import pytest

from halves_mismatch import MismatchError, read_samples, summary

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "halves_mismatch.py"


def run_script(record, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(record), "-o", str(output)], capture_output=True, text=True)


def test_known_samples():
    run_date, corner, samples = read_samples(CASES / "psrr_mismatch.txt")
    assert (run_date, corner) == ("2026-12-24 20:15 UTC", "tt")
    assert samples == {1: 1.0, 2: 2.0, 3: 3.0, 4: 6.0}
    figures = summary(samples)
    assert figures["samples"] == 4
    assert figures["mean_mismatch_pct"] == pytest.approx(3.0)
    # n - 1 in the sigma, as signoff's own summary
    assert figures["sigma_mismatch_pct"] == pytest.approx(math.sqrt(14 / 3))


@pytest.mark.parametrize("case", ["psrr_mismatch.txt", "psrr_mismatch_reversed.txt"])
def test_largest_sample_in_either_order(case):
    figures = summary(read_samples(CASES / case)[2])
    assert (figures["largest_sample"], figures["largest_mismatch_pct"]) == (4, pytest.approx(6.0))


def test_a_tie_goes_to_the_lowest_sample():
    assert summary({7: 2.0, 3: 2.0, 5: 1.0})["largest_sample"] == 3


def test_written_file(tmp_path):
    output = tmp_path / "halves_mismatch.toml"
    done = run_script(CASES / "psrr_mismatch.txt", output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.startswith(f"# written by scripts/halves_mismatch.py from {CASES / 'psrr_mismatch.txt'} "
                           "(run of 2026-12-24 20:15 UTC) on ")
    figures = tomllib.loads(text)
    assert figures == {"corner": "tt", "samples": 4, "largest_mismatch_pct": 6.0, "largest_sample": 4,
                       "mean_mismatch_pct": 3.0, "sigma_mismatch_pct": pytest.approx(math.sqrt(14 / 3), abs=1e-4)}


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(MismatchError, match=r":8: cannot parse"):
        read_samples(CASES / "psrr_mismatch_garbled.txt")
    output = tmp_path / "halves_mismatch.toml"
    done = run_script(CASES / "psrr_mismatch_garbled.txt", output)
    assert done.returncode != 0
    assert "cannot parse" in done.stderr
    assert not output.exists()


def test_one_sample_fails():
    with pytest.raises(MismatchError, match="at least 2"):
        read_samples(CASES / "psrr_mismatch_single.txt")


def test_a_record_without_its_samples_fails(tmp_path):
    record = tmp_path / "psrr-mismatch.txt"
    record.write_text("\n".join((CASES / "psrr_mismatch.txt").read_text().splitlines()[:4]) + "\n")
    with pytest.raises(MismatchError, match="per sample"):
        read_samples(record)
    with pytest.raises(MismatchError, match="run's date"):
        read_samples(CASES / "empty.txt")


def test_a_missing_file_fails(tmp_path):
    output = tmp_path / "halves_mismatch.toml"
    done = run_script(tmp_path / "none.txt", output)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not output.exists()

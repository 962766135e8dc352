import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_range"
sys.path.insert(0, str(ROOT / "scripts"))

import model_range  # noqa: E402


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_range.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_sizes_at_the_ends_pass():
    count, found = model_range.check([CASES / "in_range.spice"])
    assert (count, found) == (4, [])
    assert run(CASES / "in_range.spice").returncode == 0


@pytest.mark.parametrize("case, device, message", [
    ("long_pmos.spice", "XP1", "L 20 um"),
    ("wide_finger.spice", "XN1", "W 20 um a finger"),
    ("short_nmos.spice", "XN1", "L 0.42 um outside 0.45"),
])
def test_out_of_range_fails(case, device, message):
    count, found = model_range.check([CASES / case])
    assert len(found) == 1
    assert f"/{device}:" in found[0] and message in found[0]
    result = run(CASES / case)
    assert result.returncode == 1
    assert message in result.stdout


def test_one_bad_file_among_good_ones_fails():
    result = run(CASES / "in_range.spice", CASES / "long_pmos.spice", CASES / "no_mos.spice")
    assert result.returncode == 1
    assert "1 of 5" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "cannot read the value 'two'"),
    ("missing_length.spice", "no l="),
    ("no_mos.spice", "no sg13_hv MOS"),
    ("unknown_model.spice", "no stated range for model sg13_lv_nmos"),
    ("absent.spice", "cannot read"),
])
def test_bad_input_fails(case, message):
    with pytest.raises(model_range.RangeError, match=message):
        model_range.check([CASES / case])
    result = run(CASES / case)
    assert result.returncode != 0
    assert result.stderr.startswith("model_range: ")

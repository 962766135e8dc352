import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sample_stats  # noqa: E402


def samples(tmp_path, values, name="error_mv"):
    folders = []
    for index, value in enumerate(values):
        folder = tmp_path / f"tt_sample_{index:03d}"
        folder.mkdir()
        (folder / "run.log").write_text(f"Circuit: testbus\nvref = 0.84\n{name} = {value}\n")
        folders.append(folder)
    return folders


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sample_stats.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_known_mean_and_sigma(tmp_path):
    table = sample_stats.collect(samples(tmp_path, [1.0, 2.0, 6.0]), ["error_mv"])
    mean, sigma = sample_stats.statistics(table["error_mv"])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.6457513, rel=1e-6)  # sqrt(14 / 2)


def test_order_of_samples_does_not_matter(tmp_path):
    first = sample_stats.statistics([-0.5, 2.5, 0.25])
    second = sample_stats.statistics([0.25, 2.5, -0.5])
    assert first == pytest.approx(second)
    assert first[0] == pytest.approx(0.75)


def test_command_line_prints_three_sigma(tmp_path):
    result = run("--figure", "error_mv", *samples(tmp_path, [1.0, 2.0, 6.0]))
    assert result.returncode == 0, result.stderr
    assert "mean 3, sigma 2.646, mean - 3 sigma -4.93725, mean + 3 sigma 10.9373" in result.stdout


def test_missing_figure_fails(tmp_path):
    folders = samples(tmp_path, [1.0, 2.0])
    (folders[1] / "run.log").write_text("ngspice: timestep too small\n")
    with pytest.raises(sample_stats.StatsError, match="no finite figure error_mv"):
        sample_stats.collect(folders, ["error_mv"])


def test_garbled_figure_fails(tmp_path):
    folders = samples(tmp_path, [1.0, "1.2.3"])
    result = run("--figure", "error_mv", *folders)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("values", [[], [1.0]])
def test_too_few_samples_fail(tmp_path, values):
    result = run("--figure", "error_mv", *samples(tmp_path, values))
    assert result.returncode != 0
    assert result.stderr.startswith("sample_stats: ")


def test_missing_log_fails(tmp_path):
    with pytest.raises(sample_stats.StatsError, match="cannot read"):
        sample_stats.collect([tmp_path / "absent"], ["error_mv"])

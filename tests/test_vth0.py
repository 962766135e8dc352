import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vth0"
sys.path.insert(0, str(ROOT / "scripts"))

import vth0  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
VDS = 0.05


# SYNTHETIC DEVICE

def synthetic_sweep(temp_c, vth0_v, kappa_v_per_k, step=1e-3):
    """Linear-region ID whose maximum-gm tangent meets zero exactly at VTH + VDS/2.

    Below the peak gm rises as exp(u/s) and above it falls as 1/(1 + theta u)^2,
    with u = VGS - peak. The exponential tail integrates to s times the peak gm,
    so a peak placed s above VTH + VDS/2 puts the tangent's intercept there.
    """
    kelvin = temp_c + vth0.KELVIN
    vth = vth0_v - kappa_v_per_k * kelvin
    slope = 1.35 * BOLTZMANN_OVER_Q * kelvin
    theta = 0.4
    gm_peak = 4e-6 * (kelvin / 300.0) ** -1.5
    peak = vth + VDS / 2 + slope

    # grid through the peak, as a sweep would land anywhere near it
    offset = 0.37 * step
    vgs = peak + offset + step * np.arange(-round((peak + offset) / step), round((2.5 - peak) / step))
    u = vgs - peak
    below = gm_peak * slope * np.exp(np.minimum(u, 0) / slope)
    above = gm_peak * (slope + np.maximum(u, 0) / (1 + theta * np.maximum(u, 0)))
    current = np.where(u <= 0, below, above)
    return vgs, current, vth


def write_csv(path, sweeps):
    lines = [",".join(vth0.COLUMNS)]
    for temp, vgs, current in sweeps:
        lines += [f"{temp},{v:.9f},{VDS},{i:.12e}" for v, i in zip(vgs, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


TEMPS = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]


@pytest.mark.parametrize("vth0_v, kappa", [(1.10, 1.3e-3), (0.95, 0.6e-3), (1.20, -0.4e-3)])
def test_synthetic_device_recovered(tmp_path, vth0_v, kappa):
    sweeps = [(t, *synthetic_sweep(t, vth0_v, kappa)[:2]) for t in TEMPS]
    result = vth0.extract_file(write_csv(tmp_path / "sweep.csv", sweeps))

    assert result.vth0_v == pytest.approx(vth0_v, abs=1e-3)
    assert result.kappa_v_per_k == pytest.approx(kappa, abs=0.01e-3)
    expected = [synthetic_sweep(t, vth0_v, kappa)[2] for t in TEMPS]
    assert np.allclose(result.vth_v, expected, atol=0.2e-3)
    assert np.array_equal(result.temps_c, TEMPS)


def test_temperature_order_does_not_matter(tmp_path):
    sweeps = [(t, *synthetic_sweep(t, 1.1, 1.3e-3)[:2]) for t in TEMPS]
    rising = vth0.extract_file(write_csv(tmp_path / "rising.csv", sweeps))
    falling = vth0.extract_file(write_csv(tmp_path / "falling.csv", sweeps[::-1]))
    shuffled = vth0.extract_file(write_csv(tmp_path / "shuffled.csv", [sweeps[k] for k in (3, 7, 0, 5, 1, 6, 2, 4)]))

    for other in (falling, shuffled):
        assert other.vth0_v == rising.vth0_v
        assert other.kappa_v_per_k == rising.kappa_v_per_k
        assert np.array_equal(other.temps_c, rising.temps_c)


def test_two_temperatures_are_enough(tmp_path):
    sweeps = [(t, *synthetic_sweep(t, 1.05, 1.1e-3)[:2]) for t in (70.0, 0.0)]
    result = vth0.extract_file(write_csv(tmp_path / "two.csv", sweeps))
    assert result.vth0_v == pytest.approx(1.05, abs=1e-3)
    assert result.kappa_v_per_k == pytest.approx(1.1e-3, abs=0.02e-3)


def test_falling_vgs_sweep_gives_the_same_threshold():
    vgs, current, vth = synthetic_sweep(27.0, 1.1, 1.3e-3)
    rising = vth0.threshold(vgs, current, VDS)
    falling = vth0.threshold(vgs[::-1], current[::-1], VDS)
    assert falling == rising
    assert rising == pytest.approx(vth, abs=0.2e-3)


# MAXIMUM OF GM

def piecewise_sweep(slopes):
    """ID with constant gm on each 0.1 V segment from 0 V, and the intercept of the steepest one."""
    per_segment = 10
    vgs = np.arange(len(slopes) * per_segment + 1) * 0.01
    gm = np.repeat(slopes, per_segment)
    current = np.concatenate(([0.0], np.cumsum(gm * 0.01)))
    start = int(np.argmax(slopes)) * per_segment
    intercept = vgs[start] - current[start] / max(slopes)
    return vgs, current, intercept - VDS / 2


@pytest.mark.parametrize("slopes", [
    [0.0, 0.1e-6, 3e-6, 1e-6, 2e-6, 0.5e-6],
    [0.0, 0.1e-6, 2e-6, 1e-6, 3e-6, 0.5e-6],
])
def test_steepest_segment_is_found_on_either_side(slopes):
    vgs, current, expected = piecewise_sweep(slopes)
    assert vth0.threshold(vgs, current, VDS) == pytest.approx(expected, abs=1e-12)


def test_the_two_orders_differ():
    first = piecewise_sweep([0.0, 0.1e-6, 3e-6, 1e-6, 2e-6, 0.5e-6])[2]
    second = piecewise_sweep([0.0, 0.1e-6, 2e-6, 1e-6, 3e-6, 0.5e-6])[2]
    assert abs(first - second) > 0.05


def test_vds_correction_sign():
    vgs, current, _ = synthetic_sweep(27.0, 1.1, 1.3e-3)
    assert vth0.threshold(vgs, current, 0.1) == pytest.approx(vth0.threshold(vgs, current, 0.05) - 0.025)


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("missing.csv", "cannot read"),
    ("empty.csv", "empty file"),
    ("header_only.csv", "no data rows"),
    ("garbled.csv", "header must be"),
    ("binary.csv", "not a text file"),
    ("short_row.csv", "row 4 has 2 fields"),
    ("non_numeric.csv", "row 3 is not numeric"),
    ("single_temperature.csv", "one temperature only"),
    ("non_monotonic.csv", "not strictly monotonic"),
    ("no_peak.csv", "peaks at the sweep's end"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(vth0.SweepError, match=message):
        vth0.extract_file(CASES / case)


@pytest.mark.parametrize("case", ["missing.csv", "garbled.csv"])
def test_command_line_fails(case):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "vth0.py"), str(CASES / case)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.startswith("vth0: ")
    assert "vth0_v" not in run.stdout


def test_command_line_prints_figures(tmp_path):
    path = write_csv(tmp_path / "sweep.csv", [(t, *synthetic_sweep(t, 1.1, 1.3e-3)[:2]) for t in TEMPS])
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "vth0.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["vth0_v"]) == pytest.approx(1.1, abs=1e-3)
    assert float(figures["kappa_mv_per_k"]) == pytest.approx(1.3, abs=0.01)


def test_varying_vds_fails(tmp_path):
    vgs, current, _ = synthetic_sweep(0.0, 1.1, 1.3e-3, step=0.05)
    lines = [",".join(vth0.COLUMNS)]
    lines += [f"0,{v},{VDS + 0.01 * (k % 2)},{i}" for k, (v, i) in enumerate(zip(vgs, current))]
    path = tmp_path / "vds.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vth0.SweepError, match="VDS changes"):
        vth0.read_sweeps(path)


@pytest.mark.parametrize("vds", [0.0, -0.05, 1.0])
def test_vds_out_of_range_fails(vds):
    vgs, current, _ = synthetic_sweep(27.0, 1.1, 1.3e-3)
    with pytest.raises(vth0.SweepError, match="VDS"):
        vth0.threshold(vgs, current, vds)


def test_flat_sweep_fails():
    with pytest.raises(vth0.SweepError, match="never rises"):
        vth0.threshold(np.linspace(0, 1, 11), np.full(11, 1e-9), VDS)


def test_too_few_points_fail():
    with pytest.raises(vth0.SweepError, match="at least"):
        vth0.threshold([0.0, 0.5, 1.0], [0.0, 1e-7, 1e-6], VDS)


# SUBTHRESHOLD LAW

ASPECT = 0.1  # W/L of the synthetic device


def law_sweep(temp_c, vth0_v, kappa_v_per_k, eta, step=1e-3, vds=VDS):
    """Low-VDS sweep that follows ID = K mu Cox (eta - 1) VT^2 exp((VGS - VTH)/(eta VT)) in weak inversion.

    ID = K mu Cox VDS eta VT ln(1 + c exp(x)) / (1 + theta eta VT ln(1 + exp(x))), with
    x = (VGS - VTH)/(eta VT), is exponential well below VTH and linear with a gm of
    nearly K mu Cox VDS above it; c carries the law's prefactor and its (1 - exp(-VDS/VT)).
    """
    kelvin = temp_c + vth0.KELVIN
    thermal = BOLTZMANN_OVER_Q * kelvin
    vth = vth0_v - kappa_v_per_k * kelvin
    mu_cox = 150e-6 * (kelvin / 300.0) ** -1.5
    theta = 0.05
    vgs = np.arange(0.0, 3.3 + step / 2, step)
    x = (vgs - vth) / (eta * thermal)
    c = (eta - 1) * thermal * (1 - np.exp(-vds / thermal)) / (eta * vds)
    current = (ASPECT * mu_cox * vds * eta * thermal * np.logaddexp(0, x + np.log(c))
               / (1 + theta * eta * thermal * np.logaddexp(0, x)))
    return vgs, current, vth


def law_csv(path, vth0_v, kappa, eta, temps=TEMPS):
    return write_csv(path, [(t, *law_sweep(t, vth0_v, kappa, eta)[:2]) for t in temps])


@pytest.mark.parametrize("vth0_v, kappa, eta", [(0.85, 1.09e-3, 1.38), (0.70, 0.5e-3, 1.25),
                                                (0.95, -0.3e-3, 1.60)])
def test_subthreshold_device_recovered(tmp_path, vth0_v, kappa, eta):
    result = vth0.extract_subthreshold_file(law_csv(tmp_path / "law.csv", vth0_v, kappa, eta))

    # mu Cox from the gm peak reads a little low under theta, which moves VTH by under 0.5 mV;
    # a factor of 2 in mu Cox or in I0 would move it by about 25 mV
    assert result.vth0_v == pytest.approx(vth0_v, abs=1e-3)
    assert result.kappa_v_per_k == pytest.approx(kappa, abs=0.01e-3)
    assert np.allclose(result.eta, eta, rtol=0.005)
    assert np.array_equal(result.temps_c, TEMPS)


@pytest.mark.parametrize("vds", [0.02, 0.1])
def test_vds_factor_is_applied(vds):
    # without 1 - exp(-VDS/VT) the line would sit 22 mV high at 20 mV and 1 mV high at 100 mV
    vgs, current, vth = law_sweep(27.0, 0.85, 1.09e-3, 1.38, vds=vds)
    assert vth0.weak_inversion(vgs, current, vds, 27.0).vth_v == pytest.approx(vth, abs=0.5e-3)


def test_temperature_order_does_not_matter_for_the_law(tmp_path):
    sweeps = [(t, *law_sweep(t, 0.85, 1.09e-3, 1.38)[:2]) for t in TEMPS]
    rising = vth0.extract_subthreshold_file(write_csv(tmp_path / "rising.csv", sweeps))
    falling = vth0.extract_subthreshold_file(write_csv(tmp_path / "falling.csv", sweeps[::-1]))
    assert falling.vth0_v == rising.vth0_v
    assert falling.kappa_v_per_k == rising.kappa_v_per_k


def test_no_weak_inversion_fails():
    # square law with saturation: gm peaks at 0.58 V, and ln ID is steepest only at the first points
    vgs = np.linspace(0.01, 2.0, 200)
    current = 1e-6 * vgs ** 2 / (1 + vgs ** 2)
    with pytest.raises(vth0.SweepError, match="no weak-inversion region"):
        vth0.weak_inversion(vgs, current, VDS, 27.0)


def test_garbled_file_fails_for_the_law():
    with pytest.raises(vth0.SweepError, match="header must be"):
        vth0.extract_subthreshold_file(CASES / "garbled.csv")


def test_command_line_prints_both_thresholds(tmp_path):
    path = law_csv(tmp_path / "law.csv", 0.85, 1.09e-3, 1.38)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "vth0.py"), str(path), "--law"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["vth0_v"]) == pytest.approx(0.85, abs=1e-3)
    assert float(figures["kappa_mv_per_k"]) == pytest.approx(1.09, abs=0.01)
    assert "vth0_max_gm_v" in figures

#!/usr/bin/env python3
"""VTH0 of an nMOS from threshold sweeps at several temperatures.

Input is one CSV file with the header line temp_c,vgs_v,vds_v,id_a and one
row for each point. The rows of one temperature form one sweep of VGS at a
fixed small VDS, in either direction.

The threshold that the reference technique uses is that of its subthreshold
law, ID = K I0 exp((VGS - VTH)/(eta VT)) with I0 = mu Cox (eta - 1) VT^2
("A threshold-voltage-referenced CMOS voltage reference and its application
to process-variation compensation", title in translation, Section 2). At each temperature a line is fitted to ln ID against VGS in weak
inversion, which gives eta, and VTH is where that line reaches
K mu Cox (eta - 1) VT^2. mu Cox comes from the largest transconductance of
the same low-VDS sweep, where ID = K mu Cox (VGS - VTH) VDS, so K mu Cox is
gm max / VDS and W/L is not needed. ID is divided by 1 - exp(-VDS/VT) to give
the saturated weak-inversion current that the law describes.

The maximum-transconductance extrapolation, VGS(gm max) - ID/gm max - VDS/2,
is kept beside it. It lies well above the subthreshold-law VTH and has a
steeper slope, so it is not the technique's VTH0.

VTH(T) = VTH0 - kappa T is fitted by least squares over absolute temperature.
"""

import argparse
import csv
import sys
from dataclasses import dataclass

import numpy as np

KELVIN = 273.15
COLUMNS = ("temp_c", "vgs_v", "vds_v", "id_a")
MIN_POINTS = 5
MAX_VDS = 0.2  # above this the channel is no longer near-uniform at threshold
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
WEAK_SLOPE_SHARE = 0.95  # weak inversion: ln ID rises at least this share of its steepest
MIN_WEAK_DECADES = 2.0


class SweepError(ValueError):
    pass


@dataclass
class Sweep:
    temp_c: float
    vgs_v: np.ndarray
    id_a: np.ndarray
    vds_v: float


@dataclass
class WeakInversion:
    vth_v: float
    eta: float
    k_mu_cox_a_per_v2: float
    window_v: tuple


@dataclass
class SubthresholdResult:
    vth0_v: float
    kappa_v_per_k: float
    temps_c: np.ndarray
    vth_v: np.ndarray
    eta: np.ndarray
    k_mu_cox_a_per_v2: np.ndarray
    residual_rms_v: float


@dataclass
class Result:
    vth0_v: float
    kappa_v_per_k: float
    temps_c: np.ndarray
    vth_v: np.ndarray
    residual_rms_v: float


# READING

def read_sweeps(path):
    """Sweeps of a CSV file, one for each temperature, in rising temperature."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SweepError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SweepError(f"{path}: not a text file") from None

    try:
        rows = [row for row in csv.reader(text.splitlines()) if any(field.strip() for field in row)]
    except csv.Error as error:
        raise SweepError(f"{path}: unreadable CSV: {error}") from None
    if not rows:
        raise SweepError(f"{path}: empty file")
    header = tuple(field.strip().lower() for field in rows[0])
    if header != COLUMNS:
        raise SweepError(f"{path}: header must be {','.join(COLUMNS)}, found {','.join(rows[0])}")
    if len(rows) == 1:
        raise SweepError(f"{path}: no data rows")

    points = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise SweepError(f"{path}: row {number} has {len(row)} fields, expected {len(COLUMNS)}")
        try:
            temp, vgs, vds, current = (float(field) for field in row)
        except ValueError:
            raise SweepError(f"{path}: row {number} is not numeric: {','.join(row)}") from None
        if not all(np.isfinite((temp, vgs, vds, current))):
            raise SweepError(f"{path}: row {number} has a value that is not finite")
        if temp <= -KELVIN:
            raise SweepError(f"{path}: row {number}: temperature {temp} C is below absolute zero")
        points.setdefault(temp, []).append((vgs, vds, current))

    sweeps = []
    for temp in sorted(points):
        data = np.array(points[temp])
        vds = data[:, 1]
        if np.ptp(vds) > 1e-9 * max(1.0, abs(vds[0])):
            raise SweepError(f"{path}: VDS changes within the sweep at {temp} C")
        sweeps.append(Sweep(temp, data[:, 0], data[:, 2], float(vds[0])))
    return sweeps


# EXTRACTION

def ordered_sweep(vgs_v, id_a, vds_v, label):
    vgs = np.asarray(vgs_v, dtype=float)
    current = np.asarray(id_a, dtype=float)
    if vgs.shape != current.shape or vgs.ndim != 1:
        raise SweepError(f"{label}: VGS and ID must be equal-length vectors")
    if vgs.size < MIN_POINTS:
        raise SweepError(f"{label}: {vgs.size} points, at least {MIN_POINTS} needed")
    if not 0 < vds_v <= MAX_VDS:
        raise SweepError(f"{label}: VDS of {vds_v} V is outside (0, {MAX_VDS}] V")

    steps = np.diff(vgs)
    if np.all(steps < 0):
        vgs, current = vgs[::-1], current[::-1]
    elif not np.all(steps > 0):
        raise SweepError(f"{label}: VGS is not strictly monotonic")
    return vgs, current


def transconductance_peak(vgs, current, label):
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise SweepError(f"{label}: ID never rises with VGS")
    if peak in (0, vgs.size - 1):
        raise SweepError(f"{label}: transconductance peaks at the sweep's end ({vgs[peak]:.4g} V), "
                         "so the sweep does not reach past its maximum")
    return gm, peak


def threshold(vgs_v, id_a, vds_v, label="sweep"):
    """VTH of one sweep by the maximum-transconductance extrapolation."""
    vgs, current = ordered_sweep(vgs_v, id_a, vds_v, label)
    gm, peak = transconductance_peak(vgs, current, label)

    # The tangent's intercept is stationary at the gm peak, so the grid point
    # nearest it needs no interpolation.
    return vgs[peak] - current[peak] / gm[peak] - vds_v / 2


def weak_inversion(vgs_v, id_a, vds_v, temp_c, label="sweep"):
    """VTH, eta and K mu Cox of one sweep by the subthreshold law."""
    vgs, current = ordered_sweep(vgs_v, id_a, vds_v, label)
    gm, peak = transconductance_peak(vgs, current, label)
    thermal = BOLTZMANN_OVER_Q * (temp_c + KELVIN)
    k_mu_cox = gm[peak] / vds_v

    # Below the gm peak, where ID is positive, the steepest ln ID marks weak
    # inversion; the window grows both ways while the slope stays near it.
    below = np.arange(peak)
    below = below[current[below] > 0]
    if below.size < MIN_POINTS:
        raise SweepError(f"{label}: no positive current below the transconductance peak")
    saturated = current[below] / (1 - np.exp(-vds_v / thermal))
    log_current = np.log(saturated)
    slope = np.gradient(log_current, vgs[below])
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise SweepError(f"{label}: ID never rises in weak inversion")
    first = last = steepest
    while first > 0 and slope[first - 1] >= WEAK_SLOPE_SHARE * slope[steepest]:
        first -= 1
    while last < below.size - 1 and slope[last + 1] >= WEAK_SLOPE_SHARE * slope[steepest]:
        last += 1
    decades = (log_current[last] - log_current[first]) / np.log(10)
    if last - first + 1 < MIN_POINTS or decades < MIN_WEAK_DECADES:
        raise SweepError(f"{label}: no weak-inversion region (ln ID is near its steepest over "
                         f"{decades:.2f} decades, at least {MIN_WEAK_DECADES} needed)")

    window = slice(first, last + 1)
    gain, offset = np.polyfit(vgs[below][window], log_current[window], 1)
    eta = 1 / (gain * thermal)
    if eta <= 1:
        raise SweepError(f"{label}: slope factor eta of {eta:.3f} is not above 1")
    specific = k_mu_cox * (eta - 1) * thermal ** 2
    vth = (np.log(specific) - offset) / gain
    return WeakInversion(vth, eta, k_mu_cox, (vgs[below][first], vgs[below][last]))


def fit_line(temps_c, vth_v):
    """VTH0 and kappa of VTH = VTH0 - kappa T over absolute temperature."""
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    vth = np.asarray(vth_v, dtype=float)
    if np.unique(kelvin).size < 2:
        raise SweepError("one temperature only, at least two are needed for VTH0")
    slope, intercept = np.polyfit(kelvin, vth, 1)
    residual = vth - (intercept + slope * kelvin)
    return intercept, -slope, float(np.sqrt(np.mean(residual ** 2)))


def extract(sweeps):
    if len(sweeps) < 2:
        raise SweepError("one temperature only, at least two are needed for VTH0")
    temps = np.array([sweep.temp_c for sweep in sweeps])
    vth = np.array([threshold(sweep.vgs_v, sweep.id_a, sweep.vds_v, f"sweep at {sweep.temp_c:g} C")
                    for sweep in sweeps])
    order = np.argsort(temps)
    vth0, kappa, residual = fit_line(temps[order], vth[order])
    return Result(vth0, kappa, temps[order], vth[order], residual)


def extract_file(path):
    return extract(read_sweeps(path))


def extract_subthreshold(sweeps):
    if len(sweeps) < 2:
        raise SweepError("one temperature only, at least two are needed for VTH0")
    sweeps = sorted(sweeps, key=lambda sweep: sweep.temp_c)
    points = [weak_inversion(sweep.vgs_v, sweep.id_a, sweep.vds_v, sweep.temp_c,
                             f"sweep at {sweep.temp_c:g} C") for sweep in sweeps]
    temps = np.array([sweep.temp_c for sweep in sweeps])
    vth = np.array([point.vth_v for point in points])
    vth0, kappa, residual = fit_line(temps, vth)
    return SubthresholdResult(vth0, kappa, temps, vth, np.array([point.eta for point in points]),
                              np.array([point.k_mu_cox_a_per_v2 for point in points]), residual)


def extract_subthreshold_file(path):
    return extract_subthreshold(read_sweeps(path))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract VTH0 and kappa from threshold sweeps.")
    parser.add_argument("csv", help="sweeps with columns " + ",".join(COLUMNS))
    parser.add_argument("--law", action="store_true",
                        help="VTH0 of the subthreshold law, with the maximum-gm value beside it")
    args = parser.parse_args(argv)
    try:
        result = extract_file(args.csv)
        law = extract_subthreshold_file(args.csv) if args.law else None
    except SweepError as error:
        raise SystemExit(f"vth0: {error}") from None

    if law is not None:
        print("temp_c  vth_v     eta     vth_max_gm_v")
        for temp, vth, eta, vth_gm in zip(law.temps_c, law.vth_v, law.eta, result.vth_v):
            print(f"{temp:6.1f}  {vth:.6f}  {eta:.4f}  {vth_gm:.6f}")
        print(f"vth0_v = {law.vth0_v:.6f}")
        print(f"kappa_mv_per_k = {law.kappa_v_per_k * 1e3:.5f}")
        print(f"fit_rms_mv = {law.residual_rms_v * 1e3:.4f}")
        print(f"vth0_max_gm_v = {result.vth0_v:.6f}")
        print(f"kappa_max_gm_mv_per_k = {result.kappa_v_per_k * 1e3:.5f}")
        return 0

    print("temp_c  vth_v")
    for temp, vth in zip(result.temps_c, result.vth_v):
        print(f"{temp:6.1f}  {vth:.6f}")
    print(f"vth0_v = {result.vth0_v:.6f}")
    print(f"kappa_mv_per_k = {result.kappa_v_per_k * 1e3:.5f}")
    print(f"fit_rms_mv = {result.residual_rms_v * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

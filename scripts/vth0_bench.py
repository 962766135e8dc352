#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vth0  # noqa: E402

TEMP_START, TEMP_STOP, TEMP_STEP = 0, 70, 10  # the specification's range, VTH(T) is fitted over it
TEMPS_C = list(range(TEMP_START, TEMP_STOP + 1, TEMP_STEP))
VDS = 0.05
VGS_STOP = 3.3
VGS_STEP = 1e-3
VREF_LOAD = "2p"
SCHEMATIC = Path("build/xschem/wavzero_core.spice")
LOG_FAULTS = re.compile(r"error|abort|no convergence|singular matrix|timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line)
    return cells


def device_geometry(netlist_path, cell="stack", device="xm4"):
    cells = subcircuits(Path(netlist_path).read_text())
    if cell not in cells:
        raise BenchError(f"{netlist_path} has no subcircuit {cell}")
    for line in cells[cell]:
        words = line.split()
        if words[0].lower() != device:
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model != "sg13_hv_nmos":
            raise BenchError(f"{device.upper()} in {cell} is a {model}, not an sg13_hv_nmos")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        for key in ("w", "l"):
            if key not in params:
                raise BenchError(f"{device.upper()} in {cell} has no {key}= in {netlist_path}")
        return params["w"], params["l"], params.get("ng", "1")
    raise BenchError(f"no device {device.upper()} in subcircuit {cell} of {netlist_path}")


def check_core(netlist_path):
    if "wavzero_core" not in subcircuits(Path(netlist_path).read_text()):
        raise BenchError(f"{netlist_path} has no subcircuit wavzero_core "
                         "(the bench's cell must be the core)")


# NGSPICE

def write_spiceinit(folder, header_path):
    models = None
    for line in Path(header_path).read_text().splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)/cornerMOShv\.lib", line, re.IGNORECASE)
        if match:
            models = Path(match.group(1))
    if models is None:
        raise BenchError(f"{header_path} does not load cornerMOShv.lib")
    osdi = sorted((models.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models in {models.parent / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    faults = [line for line in text.splitlines() if LOG_FAULTS.search(line)]
    if run.returncode != 0 or faults:
        detail = faults[0].strip() if faults else f"exit code {run.returncode}"
        raise BenchError(f"ngspice failed on {deck_path}: {detail} (see {log_path})")
    return text


# THRESHOLD SWEEPS

def sweep_deck(header, netlist, geometry):
    width, length, fingers = geometry
    return f"""vth0 threshold sweeps of the stack's M4
.include {header}
.include {netlist}
xm4 d g 0 0 sg13_hv_nmos w={width} l={length} ng={fingers}
vds d 0 {VDS}
vgs g 0 0
.save i(vds)
.control
dc vgs 0 {VGS_STOP} {VGS_STEP} temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}
wrdata vth0_sweep.txt -i(vds)
.endc
.end
"""


def sweep_csv(folder):
    data_path = folder / "vth0_sweep.txt"
    try:
        data = np.loadtxt(data_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {data_path}: {error}") from None
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape != (points * len(TEMPS_C), 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{data_path}: expected {points * len(TEMPS_C)} finite rows of 2 columns, "
                         f"found shape {data.shape}")
    vgs = data[:, 0].reshape(len(TEMPS_C), points)
    current = data[:, 1].reshape(len(TEMPS_C), points)

    # Subthreshold current must rise with temperature, which shows that the
    # outer sweep reached the device.
    low = int(round(0.3 / VGS_STEP))
    if not np.all(np.diff(current[:, low]) > 0):
        raise BenchError(f"{data_path}: current at 0.3 V does not rise with temperature")

    csv_path = folder / "vth0_sweep.csv"
    lines = [",".join(vth0.COLUMNS)]
    for temp, row_vgs, row_current in zip(TEMPS_C, vgs, current):
        lines += [f"{temp},{v:.6f},{VDS},{i:.10e}" for v, i in zip(row_vgs, row_current)]
    csv_path.write_text("\n".join(lines) + "\n")
    return csv_path


# CORE OPERATING POINT

def core_deck(header, netlist, flat):
    # The schematic keeps the blocks as subcircuits (xcore.xstack.a); the
    # extraction is flat and names their nets xstack_a, so the nodesets follow.
    b = "_" if flat else "."
    return f"""vth0 operating point of wavzero_core
.include {header}
.include {netlist}
xcore vdd 0 vref vrefc pg ng wavzero_core
vdd vdd 0 {{vdd}}
cref vref 0 {VREF_LOAD}
* start the operating point near the conducting, released state
.nodeset v(xcore.arm)=0 v(vref)=0.85 v(vrefc)=0.85 v(pg)={{vdd-0.75}} v(ng)=0.6
+ v(xcore.xstack{b}a)=0.62 v(xcore.xstack{b}b)=0.75 v(xcore.xstack{b}s1)=0.12 v(xcore.xstack{b}s2)=0.22
+ v(xcore.xloop{b}sr)=0.065 v(xcore.xpre{b}tmr)={{vdd}} v(xcore.xpre{b}ef)=0 v(xcore.hold)={{vdd}}
.save v(vref) v(xcore.arm) v(xcore.xpre{b}ef)
.control
op
let arm = v(xcore.arm)
let en = v(xcore.xpre{b}ef)
if arm > 0.1
  echo "vth0: start-up kick still on in the core's operating point"
  quit 1
end
if en > 0.1
  echo "vth0: precharge follower still on in the core's operating point"
  quit 1
end
let vref_out = v(vref)
echo "vref_v = $&vref_out"
.endc
.end
"""


def parse_vref(text):
    match = re.search(r"^vref_v = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("no VREF in the operating-point log")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"VREF is not a number: {match.group(1)}") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        raise SystemExit(f"vth0_bench: {error.args[0]} is not set, run under signoff") from None
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        # An extracted core is flat, so M4's drawn size is read from the schematic,
        # which LVS has matched to it.
        flat = "stack" not in subcircuits(netlist.read_text())
        source = SCHEMATIC if flat else netlist
        geometry = device_geometry(source)
        print(f"M4 of stack: w {geometry[0]}, l {geometry[1]}, ng {geometry[2]}")
        write_spiceinit(folder, header)

        run_ngspice(folder, "vth0_sweep", sweep_deck(header, netlist, geometry))
        sweep_path = sweep_csv(folder)
        law = vth0.extract_subthreshold_file(sweep_path)
        max_gm = vth0.extract_file(sweep_path)
        print("temp_c  vth_v     eta     vth_max_gm_v")
        for temp, vth, eta, vth_gm in zip(law.temps_c, law.vth_v, law.eta, max_gm.vth_v):
            print(f"{temp:6.1f}  {vth:.6f}  {eta:.4f}  {vth_gm:.6f}")
        print(f"fit residual {law.residual_rms_v * 1e3:.3f} mV rms")

        check_core(netlist)
        vref = parse_vref(run_ngspice(folder, "vth0_core", core_deck(header, netlist, flat)))
    except (BenchError, vth0.SweepError, OSError) as error:
        raise SystemExit(f"vth0_bench: {error}") from None

    print(f"vth0_v = {law.vth0_v:.6f}")
    print(f"kappa_mv_per_k = {law.kappa_v_per_k * 1e3:.5f}")
    print(f"vref_v = {vref:.6f}")
    print(f"error_mv = {(vref - law.vth0_v) * 1e3:.3f}")
    print(f"vth0_max_gm_v = {max_gm.vth0_v:.6f}")
    print(f"kappa_max_gm_mv_per_k = {max_gm.kappa_v_per_k * 1e3:.5f}")
    print(f"error_max_gm_mv = {(vref - max_gm.vth0_v) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

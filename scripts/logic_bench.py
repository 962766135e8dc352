#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wavzero_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "wavzero_ctrl_tb.sv"
RESET = ROOT / "tests" / "logic" / "wavzero_ctrl_reset_tb.sv"

# The same build is run at the slowest and at the signed-off tester clock.
CLOCKS_HZ = (1.0e6, 50.0e6)


class BenchError(Exception):
    pass


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def compile_bench(top, sources, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources], work)
    return image


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, flags=re.MULTILINE)
    if len(values) != 1 or "$finish called" not in log:
        raise BenchError(f"no single '{name}' line in a finished run\n{log}")
    return int(values[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed", file=sys.stderr)
            return 1

    work_dir = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(dir=work_dir) as scratch:
        work = Path(scratch)
        try:
            bench = compile_bench("wavzero_ctrl_tb", [RTL, BENCH], work)
            reset = compile_bench("wavzero_ctrl_reset_tb", [RTL, RESET], work)

            failures = 0
            for clock_hz in CLOCKS_HZ:
                log = run(["vvp", "-n", str(bench), f"+clk_hz={clock_hz:.6g}"], work)
                sys.stderr.write(log)
                failures += figure(log, "failures")

            log = run(["vvp", "-n", str(reset)], work)
            sys.stderr.write(log)
            failures += figure(log, "failures")
            unknowns = figure(log, "reset_unknowns")
        except BenchError as error:
            print(error, file=sys.stderr)
            return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

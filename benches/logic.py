#!/usr/bin/env python3
"""Calibration logic in Icarus: the self-checking bench around the model and the reset test."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

# top module, sources and the figure that its run prints
BENCHES = [
    ("cal_ctrl_tb", ["tb/cal_ctrl_tb.sv", "model/calibration_path.sv", "rtl/cal_ctrl.sv"], "failures"),
    ("cal_ctrl_reset_tb", ["tb/cal_ctrl_reset_tb.sv", "rtl/cal_ctrl.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(output, name):
    """The count on the one line 'NAME = N' of a simulation's output."""
    lines = [line.strip() for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def run_bench(top, sources, name, folder, root=ROOT):
    """Compile and run one bench in folder, and return its figure."""
    folder = os.path.abspath(folder)
    image = os.path.join(folder, f"{top}.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", image, "-s", top]
    compile_command += [str(pathlib.Path(root) / source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, cwd=folder)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile (iverilog exit {compiled.returncode})")

    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    sys.stderr.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top} run failed (vvp exit {ran.returncode})")
    return figure(ran.stdout, name)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    status = 0
    for top, sources, name in BENCHES:
        try:
            print(f"{name} = {run_bench(top, sources, name, folder)}", flush=True)
        except (BenchError, OSError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

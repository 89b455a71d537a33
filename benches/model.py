#!/usr/bin/env python3
"""Model bench: block runs at this corner that give the model its parameters.

So far it runs the coupling network at all 32 trim codes and prints the trim steps that it extracts.
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

BITS = 5
CODES = 2 ** BITS
FREQUENCY = 1e6

# Cf2 is taken from the signal path itself, so that the ratio follows any change there
SIGNAL_PATH = pathlib.Path(__file__).resolve().parents[1] / "ip" / "signal_path.sp"
CF2_LINE = re.compile(r"^xcf2([pn])\S*\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s+.*\S)\s*$", re.M)

DECK = """coupling network at every trim code, amplify phase after calibration
.include {header}
.include {netlist}
.options rshunt=1e12

vsup vdd 0 {{vdd}}
vvcm vcm 0 0.9

* amplify phase, conversion, array reset open
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vcal cal 0 0
vcalb calb 0 {{vdd}}
vrst rst 0 0
vrstb rstb 0 {{vdd}}
{bit_sources}

* 1 V differential on the main outputs, virtual grounds held by 0 V sources
vmp mp 0 dc 0.9 ac 0.5
vmn mn 0 dc 0.9 ac 0.5 180
vgp gp 0 0.9
vgn gn 0 0.9
xdut mp mn gp gn vcm p1 p1b p2 p2b rst rstb cal calb {bit_ports} vdd 0 trim_coupling

* Cf2 of both sides, driven the same way
vfp fp 0 dc 0.9 ac 0.5
vfn fn 0 dc 0.9 ac 0.5 180
vhp hp 0 0.9
vhn hn 0 0.9
{cf2}

.control
{runs}
.endc
.end
"""

RUN = """{alters}
ac lin 1 {frequency} {frequency}
let coupling = (imag(i(vgp)) - imag(i(vgn)))/(2*pi*{frequency})
let feedback = (imag(i(vhp)) - imag(i(vhn)))/(2*pi*{frequency})
echo "coupling {code} $&coupling $&feedback"
"""

LINE = re.compile(r"coupling\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class MeasurementError(Exception):
    pass


def cf2_units(text):
    """Device and size of every Cf2 unit on each side, from the signal path's netlist."""
    units = {"p": [], "n": []}
    for side, device in CF2_LINE.findall(text):
        units[side].append(device)
    if not units["p"] or sorted(units["p"]) != sorted(units["n"]):
        raise MeasurementError(f"Cf2 units do not match between the sides: {units}")
    return units


def deck(header, netlist, vdd, units):
    bit_sources = []
    for bit in range(BITS):
        bit_sources.append(f"vt{bit} t{bit} 0 0")
        bit_sources.append(f"vt{bit}b t{bit}b 0 {{vdd}}")
    bit_ports = " ".join(f"t{bit}" for bit in range(BITS)) + " " + " ".join(f"t{bit}b" for bit in range(BITS))
    cf2 = []
    for side in ("p", "n"):
        for index, device in enumerate(units[side]):
            cf2.append(f"xcf2{side}{index} f{side} h{side} {device}")
    runs = []
    for code in range(CODES):
        alters = []
        for bit in range(BITS):
            high = (code >> bit) & 1
            alters.append(f"alter vt{bit} dc = {vdd if high else 0}")
            alters.append(f"alter vt{bit}b dc = {0 if high else vdd}")
        runs.append(RUN.format(alters="\n".join(alters), frequency=f"{FREQUENCY:g}", code=code))
    return DECK.format(header=header, netlist=netlist, bit_sources="\n".join(bit_sources),
                       bit_ports=bit_ports, cf2="\n".join(cf2), runs="\n".join(runs))


def coupling_ratios(text):
    """c = Cc / Cf2 at every code, from the 'coupling CODE CC CF2' lines of the run."""
    ratios = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("coupling "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"garbled line '{line.strip()}'")
        try:
            code, coupling, feedback = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise MeasurementError(f"garbled line '{line.strip()}'") from error
        if code in ratios:
            raise MeasurementError(f"code {code} twice")
        if not (feedback > 0 and math.isfinite(coupling)):
            raise MeasurementError(f"code {code}: coupling {coupling}, Cf2 {feedback}")
        ratios[code] = coupling / feedback
    missing = [code for code in range(CODES) if code not in ratios]
    if missing:
        raise MeasurementError(f"no coupling for codes {missing}")
    return [ratios[code] for code in range(CODES)]


def trim_figures(ratios):
    """Gain change between adjacent codes and over the whole trim, in % of the span.

    The residue carries (1 - c) times the main output, which is the residue itself to first order, so a
    change of c moves the gain by the same fraction.
    """
    if len(ratios) != CODES:
        raise MeasurementError(f"{len(ratios)} codes, {CODES} needed")
    steps = [100 * (ratios[code + 1] - ratios[code]) for code in range(CODES - 1)]
    return {
        "trim_step_min_pct": min(steps),
        "trim_step_max_pct": max(steps),
        "trim_range_pct": 100 * (ratios[-1] - ratios[0]),
    }


def run_coupling(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise MeasurementError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set by the sign-off run")
    units = cf2_units(SIGNAL_PATH.read_text())
    path = os.path.join(folder, "coupling.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, float(vdd), units))
    ran = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "coupling.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"^\s*(Error|error:)", ran.stdout + ran.stderr, re.M):
        raise MeasurementError(f"the coupling run failed (ngspice exit {ran.returncode}), see coupling.log")
    return coupling_ratios(ran.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_")
    try:
        figures = trim_figures(run_coupling(folder))
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

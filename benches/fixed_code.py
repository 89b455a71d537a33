#!/usr/bin/env python3
"""Whole stage on transistors at fixed trim codes: gain error per code, adder factor and hold step."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import stage_post  # noqa: E402
from stage_post import MeasurementError  # noqa: E402

TEMPLATE = HERE / "fixed_code.sp"
NAME = "fixed_code"
DECK = f"{NAME}.sp"
LOG = f"{NAME}.log"
WAVEFORMS = f"{NAME}.txt"

CODES = (16, 0, 31)
BITS = 5
MID_CODE = 2 ** (BITS - 1)
OPTIONS = "method=gear reltol=1e-3 klu"

# clock timing of the deck
PERIOD = 100e-9
FIRST_EDGE = 10e-9
RAMP_END = 200e-9
EDGE = 0.2e-9
INPUT_LEAD = 30e-9
TRIM_DELAY = 1e-9
STOP_AFTER = 15e-9
AMPLIFY_MIDDLE = 25e-9

# Clock edge that starts the first full-scale sample. It is the stage bench's start-up count at tt, where the
# CPU time is tight, and two clocks more at the other corners, because a start at clock 5 at ss_cold still
# moved the gain error at code 16 by 0.006 pp. A corner not listed gets the latest start.
START_CLOCKS = {"tt": 8, "ss_cold": 12, "ss_hot": 10, "ff_hot": 9}

VCM = 0.9
HALF_SCALE = stage_post.FULL_SCALE / 4
FULL_SCALE_TOLERANCE = 1e-3

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|\berror:|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|(?-i:^\s*Error)", re.I)
CPU_LINE = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


def edge(clock):
    return FIRST_EDGE + clock * PERIOD


def order(codes):
    """The mid code first, where the stage sits from power-up as after calibration, then the rest as given."""
    codes = list(codes)
    return [MID_CODE] + [code for code in codes if code != MID_CODE] if MID_CODE in codes else codes


def check_plan(codes, starts):
    codes, starts = list(codes), list(starts)
    if not codes:
        raise ValueError("no trim codes")
    if any(not isinstance(code, int) or not 0 <= code < 2 ** BITS for code in codes):
        raise ValueError(f"trim codes must be integers from 0 to {2 ** BITS - 1}: {codes}")
    if len(set(codes)) != len(codes):
        raise ValueError(f"a trim code twice: {codes}")
    if not starts or edge(starts[0]) - INPUT_LEAD < RAMP_END:
        raise ValueError(f"the first block must start after the supply ramp: {starts}")
    for first, second in zip(starts, starts[1:]):
        if second < first + 2 * len(codes) + 1:
            raise ValueError(f"blocks at clocks {starts} overlap or leave no idle clock between them")
    return order(codes), starts


def level(high):
    return "{vdd_logic}" if high else "0"


def trim_sources(codes, starts):
    lines = []
    for bit in range(BITS):
        state = (codes[0] >> bit) & 1
        points = [("0", "0"), ("200n", level(state))]
        for start in starts:
            for index, code in enumerate(codes):
                wanted = (code >> bit) & 1
                if wanted == state:
                    continue
                when = edge(start + 2 * index) + TRIM_DELAY
                points += [(f"{when * 1e9:.4f}n", level(state)), (f"{(when + EDGE) * 1e9:.4f}n", level(wanted))]
                state = wanted
        lines.append(f"vt{bit} trim{bit} 0 pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")")
    return "\n".join(lines)


def input_sources(codes, starts):
    # plus side level for each full-scale step, the minus side mirrors it about the common mode
    steps = []
    for start in starts:
        for index in range(2 * len(codes)):
            steps.append((edge(start + index) - INPUT_LEAD, HALF_SCALE if index % 2 == 0 else -HALF_SCALE))
        steps.append((edge(start + 2 * len(codes)) - INPUT_LEAD, 0.0))
    lines = []
    for name, sign in (("inp_s", 1), ("inn_s", -1)):
        points = [f"0 {VCM:.4f}"]
        previous = 0.0
        for when, value in steps:
            points.append(f"{when * 1e9:.4f}n {VCM + sign * previous:.4f}")
            points.append(f"{(when + EDGE) * 1e9:.4f}n {VCM + sign * value:.4f}")
            previous = value
        source = "vinp" if sign > 0 else "vinn"
        lines.append(f"{source} {name} 0 pwl(" + "\n+ ".join(
            " ".join(points[index:index + 2]) for index in range(0, len(points), 2)) + ")")
    return "\n".join(lines)


def stop_time(codes, starts):
    return edge(starts[-1] + 2 * len(codes)) + STOP_AFTER


def block_window(start, count):
    """Times of the frozen residues of one block of count codes whose first sample starts at clock start."""
    return edge(start) + PERIOD / 2, edge(start + 2 * count) + PERIOD / 2


def start_clock(corner=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    return START_CLOCKS.get(corner, max(START_CLOCKS.values()))


def deck(header, netlist, root, codes, starts=None, options=OPTIONS):
    codes, starts = check_plan(codes, starts or (start_clock(),))
    fields = {
        "header": str(header),
        "netlist": str(netlist),
        "root": str(root),
        "trim": trim_sources(codes, starts),
        "input": input_sources(codes, starts),
        "options": options,
        "stop": f"{stop_time(codes, starts) * 1e9:.4f}n",
    }
    text = TEMPLATE.read_text()
    for name, value in fields.items():
        marker = f"@{name}@"
        if marker not in text:
            raise ValueError(f"{TEMPLATE} has no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise ValueError(f"{TEMPLATE} has unknown fields {left}")
    return text


def latched_code(data, when, supply):
    time = stage_post.column(data, "time")
    code = 0
    for bit in range(BITS):
        if stage_post.at(time, stage_post.column(data, f"v(xdut.t{bit})"), when) > supply / 2:
            code |= 1 << bit
    return code


def full_scale_conversions(data, supply, logic_high, start=0.0, stop=math.inf):
    """The conversions at plus or minus full scale frozen inside the window, each with its latched trim code."""
    _, converted = stage_post.conversions(data, logic_high)
    chosen = []
    for conversion in converted:
        if not start <= conversion["edge"] < stop:
            continue
        if abs(abs(conversion["vin"]) - stage_post.FULL_SCALE / 2) > FULL_SCALE_TOLERANCE:
            continue
        sign = 1 if conversion["vin"] > 0 else -1
        if conversion["code"] != sign:
            raise MeasurementError(f"sub-ADC gave d = {conversion['code']} at {sign:+d} full scale, "
                                   f"residue frozen at {conversion['edge'] * 1e9:.1f} ns")
        conversion = dict(conversion, sign=sign,
                          trim=latched_code(data, conversion["edge"] - AMPLIFY_MIDDLE, supply))
        chosen.append(conversion)
    return chosen


def gain_errors(chosen):
    """Signed gain error in % at each trim code, from its residues at plus and minus full scale."""
    pairs = {}
    for conversion in chosen:
        slot = pairs.setdefault(conversion["trim"], {})
        if conversion["sign"] in slot:
            raise MeasurementError(f"code {conversion['trim']} has two conversions at "
                                   f"{conversion['sign']:+d} full scale")
        slot[conversion["sign"]] = conversion
    if not pairs:
        raise MeasurementError("no conversion at full scale")
    errors = {}
    for code, slot in sorted(pairs.items()):
        if set(slot) != {1, -1}:
            raise MeasurementError(f"code {code} lacks its conversion at {'minus' if 1 in slot else 'plus'} full scale")
        errors[code] = float(100 * stage_post.span_gain_error(slot[1], slot[-1]))
    return errors


def figures(path, supply, logic_high, start=0.0, stop=math.inf):
    data = stage_post.load(path)
    chosen = full_scale_conversions(data, supply, logic_high, start, stop)
    adder = stage_post.adder_figures(chosen, -math.inf)
    return {"gain_error_pct": gain_errors(chosen), "adder_k": float(adder["adder_k"]),
            "hold_step_mv": float(adder["hold_step_mv"]), "adder_residue_uv": float(adder["adder_residue_uv"])}


def analysis_seconds(text):
    found = CPU_LINE.findall(text)
    return float(found[-1]) if found else math.nan


def ngspice(folder, name, text):
    """Write NAME.sp into folder and run ngspice there; the log's text comes back. A non-zero exit or an
    error line in the log fails the run."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    ran = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if ran.returncode != 0:
        raise MeasurementError(f"ngspice exit {ran.returncode}, see {log}")
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise MeasurementError(f"ngspice: '{errors[0]}', see {log}")
    return output


def simulate(folder, header, netlist, codes, starts=None, options=OPTIONS):
    """Write the deck into folder and run ngspice there; the log's text comes back."""
    folder = pathlib.Path(folder)
    waveforms = folder / WAVEFORMS
    if waveforms.exists():
        waveforms.unlink()
    text = ngspice(folder, NAME, deck(header, netlist, ROOT, codes, starts, options))
    if not waveforms.exists():
        raise MeasurementError(f"ngspice wrote no {waveforms}")
    return text


def corner_levels(supply=None, logic_high=None):
    if supply is None:
        supply = float(os.environ["SIGNOFF_VDD"])
    if logic_high is None:
        logic_high = float(os.environ.get("SIGNOFF_VDD_LOGIC", supply))
    return supply, logic_high


def check_codes(result, codes):
    if sorted(result["gain_error_pct"]) != sorted(codes):
        raise MeasurementError(f"codes {sorted(result['gain_error_pct'])} measured, {sorted(codes)} run")
    return result


def run(folder, header, netlist, codes, supply=None, logic_high=None, corner=None):
    supply, logic_high = corner_levels(supply, logic_high)
    simulate(folder, header, netlist, codes, (start_clock(corner),))
    return check_codes(figures(pathlib.Path(folder) / WAVEFORMS, supply, logic_high), codes)


def named(result, prefix=""):
    lines = [f"{prefix}gain_error_code{code}_pct = {value:.6g}" for code, value in result["gain_error_pct"].items()]
    lines.append(f"{prefix}adder_k = {result['adder_k']:.6g}")
    lines.append(f"{prefix}hold_step_mv = {result['hold_step_mv']:.6g}")
    lines.append(f"{prefix}adder_residue_uv = {result['adder_residue_uv']:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--later", type=int, default=0,
                        help="repeat the conversions this many clocks later and print both and their difference")
    parser.add_argument("--options", default=OPTIONS, help="simulator options")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.environ.get("SIGNOFF_VDD"):
        print("fixed_code: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set by the sign-off run",
              file=sys.stderr)
        return 1
    try:
        supply, logic_high = corner_levels()
        first = start_clock()
        starts = (first,) if not arguments.later else (first, first + arguments.later)
        text = simulate(folder, header, netlist, CODES, starts, arguments.options)
        path = pathlib.Path(folder) / WAVEFORMS
        blocks = [check_codes(figures(path, supply, logic_high, *block_window(start, len(CODES))), CODES)
                  for start in starts]
    except (MeasurementError, ValueError, OSError) as error:
        print(f"fixed_code: {error}", file=sys.stderr)
        return 1

    lines = named(blocks[0])
    if len(blocks) > 1:
        early, late = blocks
        lines += named(late, "later_")
        shifts = [abs(late["gain_error_pct"][code] - early["gain_error_pct"][code]) for code in CODES]
        lines.append(f"gain_error_shift_max_pp = {max(shifts):.6g}")
        lines.append(f"adder_k_shift_pct = {100 * abs(early['adder_k'] / late['adder_k'] - 1):.6g}")
    lines.append(f"analysis_cpu_s = {analysis_seconds(text):.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

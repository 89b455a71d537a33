#!/usr/bin/env python3
"""Figures of the stage bench, read from the waveforms that benches/stage.sp writes."""

import os
import sys

import numpy as np

FULL_SCALE = 1.6
LSB = FULL_SCALE / 1024
VCM = 0.9
CM_WINDOW = 0.020
RAMP_END = 200e-9
LIVE_LEAD = 0.3e-9
FIT_START = 1.0e-6
MIN_AUX_SPREAD = 2e-3
MAX_CONDITION = 1e3
CM_CLOCKS = 23
MEMORY_LEAD = 1e-9
MEMORY_MIN_RESIDUE = FULL_SCALE / 8
MEMORY_MIN_EACH_SIGN = 2


class MeasurementError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasurementError(f"unparsed line in {path}: {error}") from error
    if not header or rows.size == 0 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path} has {len(header)} names but {rows.shape[1] if rows.size else 0} columns")
    return {name: rows[:, index] for index, name in enumerate(header)}


def column(data, name):
    if name not in data:
        raise MeasurementError(f"missing waveform {name}")
    return data[name]


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[hits], values[hits + 1]
    fraction = (level - start) / (stop - start)
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def at(time, values, when):
    return np.interp(when, time, values)


def conversions(data, logic_high):
    """One entry for each clock edge at which a residue is frozen.

    The residue is read across CA between the falls of p2e and p2. The live sum of the two outputs and
    both common modes are read just before p2e falls, clear of the adder switches' kick.
    """
    time = column(data, "time")
    clock_edges = crossings(time, column(data, "v(clk)"), logic_high / 2, True)
    p2e_falls = crossings(time, column(data, "v(xdut.p2e)"), logic_high / 2, False)
    p2_falls = crossings(time, column(data, "v(xdut.p2)"), logic_high / 2, False)
    residue = ((column(data, "v(resap)") - column(data, "v(resmn)"))
               - (column(data, "v(resan)") - column(data, "v(resmp)")))
    vin = column(data, "v(inp_s)") - column(data, "v(inn_s)")
    main = column(data, "v(xdut.outmp)") - column(data, "v(xdut.outmn)")
    aux = column(data, "v(xdut.outap)") - column(data, "v(xdut.outan)")
    result = []
    for edge in clock_edges:
        early = p2e_falls[(p2e_falls > edge) & (p2e_falls < edge + 5e-9)]
        late = p2_falls[(p2_falls > edge) & (p2_falls < edge + 8e-9)]
        if early.size == 0 or late.size == 0 or late[0] <= early[0]:
            continue
        sample = 0.5 * (early[0] + late[0])
        before = early[0] - LIVE_LEAD
        high = at(time, column(data, "v(dhi)"), edge - 5e-9) > logic_high / 2
        low = at(time, column(data, "v(dlo)"), edge - 5e-9) > logic_high / 2
        code = 1 if (high and low) else (-1 if not (high or low) else 0)
        result.append({
            "edge": edge,
            "sample": sample,
            "residue": at(time, residue, sample),
            "vin": at(time, vin, edge - 55e-9),
            "code": code,
            "live": at(time, main + aux, before),
            "aux": at(time, aux, before),
            "cm_main": at(time, 0.5 * (column(data, "v(xdut.outmp)") + column(data, "v(xdut.outmn)")), before),
            "cm_aux": at(time, 0.5 * (column(data, "v(xdut.outap)") + column(data, "v(xdut.outan)")), before),
            "vref": at(time, column(data, "v(refp)") - column(data, "v(refn)"), sample),
        })
    return clock_edges, result


def startup_clocks(clock_edges, converted):
    """Clocks after the supply ramp until both common modes stay within the window.

    A run that ends outside the window gives one more than the clocks it ran, so the figure still fails
    against any limit inside the run.
    """
    after_ramp = clock_edges[clock_edges > RAMP_END]
    samples = [c for c in converted if c["edge"] > RAMP_END]
    if not samples:
        raise MeasurementError("no conversion after the supply ramp")
    settled = [abs(c["cm_main"] - VCM) <= CM_WINDOW and abs(c["cm_aux"] - VCM) <= CM_WINDOW for c in samples]
    if not settled[-1]:
        last = samples[-1]
        print(f"stage_post: common modes {last['cm_main']:.4f} V and {last['cm_aux']:.4f} V at the end of the run",
              file=sys.stderr)
        return int(after_ramp.size) + 1
    last_bad = max((index for index, ok in enumerate(settled) if not ok), default=-1)
    first_good_edge = samples[last_bad + 1]["edge"]
    return int(np.count_nonzero(after_ramp <= first_good_edge + 1e-12))


def calibration_clocks(data, clock_edges, logic_high):
    time = column(data, "time")
    releases = crossings(time, column(data, "v(rst_n)"), logic_high / 2, True)
    dones = crossings(time, column(data, "v(done)"), logic_high / 2, True)
    if releases.size == 0:
        raise MeasurementError("reset is never released")
    dones = dones[dones > releases[0]]
    if dones.size == 0:
        raise MeasurementError("done never rises after reset")
    return int(np.count_nonzero((clock_edges > releases[0]) & (clock_edges < dones[0]))), dones[0]


def ideal(conversion):
    return 2 * conversion["vin"] - conversion["code"] * conversion["vref"]


def span_gain_error(high, low):
    """Held span of two conversions against their ideal span, less one."""
    return (high["residue"] - low["residue"]) / (ideal(high) - ideal(low)) - 1


def staircase_figures(converted, after):
    steps = [c for c in converted if c["edge"] - 55e-9 > after and abs(c["vin"]) > 1e-6]
    if len(steps) < 9:
        raise MeasurementError(f"only {len(steps)} staircase conversions after calibration, at least 9 needed")
    plus = [c for c in steps if abs(c["vin"] - FULL_SCALE / 2) < 1e-3]
    minus = [c for c in steps if abs(c["vin"] + FULL_SCALE / 2) < 1e-3]
    if not plus or not minus:
        raise MeasurementError("staircase lacks a conversion at plus or minus full scale")
    high, low = plus[0], minus[0]
    gain_error = span_gain_error(high, low)
    errors = np.array([c["residue"] - ideal(c) for c in steps])
    offset = errors.mean()
    worst = np.max(np.abs(errors - offset))
    return {
        "gain_error_pct": abs(gain_error) * 100,
        "gain_error_signed_pct": gain_error * 100,
        "residue_error_lsb": worst / 2 / LSB,
        "offset_mv": offset * 1e3,
        "staircase_levels": len(steps),
    }, steps


def adder_figures(converted, after):
    """Adder factor k, hold step and a term in the residue, fitted over the conversions after start-up.

    CA holds live + k vm2 + g live + step. The g term is the adder switch's charge that follows the main
    output; in calibration vm2 follows the residue as well, so without g its share would land in k. The
    search runs codes far from the final one, so vm2 spreads over several millivolts there.
    """
    points = [c for c in converted if c["edge"] > after]
    aux = np.array([c["aux"] for c in points])
    if len(points) < 4 or np.ptp(aux) < MIN_AUX_SPREAD:
        raise MeasurementError(f"{len(points)} conversions with {np.ptp(aux) * 1e3 if len(points) else 0:.3g} mV "
                               "of auxiliary output spread, too little to fit the adder factor")
    live = np.array([c["live"] for c in points])
    design = np.column_stack([aux, live, np.ones_like(aux)])
    scaled = design / np.abs(design).max(axis=0)
    if np.linalg.cond(scaled) > MAX_CONDITION:
        raise MeasurementError("the auxiliary output follows the residue in every conversion, so k and the "
                               "term in the residue can't be told apart")
    held_minus_live = np.array([c["residue"] - c["live"] for c in points])
    (slope, residue_term, step), *_ = np.linalg.lstsq(design, held_minus_live, rcond=None)
    return {"adder_k": slope, "hold_step_mv": step * 1e3,
            "adder_residue_uv": residue_term * FULL_SCALE / 2 * 1e6}


def common_mode_figures(data, clock_edges, converted, logic_high):
    """Both common modes after CM_CLOCKS clocks, and the main amplifier's memory from then on.

    The memory is the part of the main output at the end of a sample phase that follows the residue
    before it, fitted over every residue of at least a quarter of full scale with a constant beside it,
    so that the main amplifier's own offset in the sample phase is not taken for memory.
    """
    if clock_edges.size <= CM_CLOCKS:
        raise MeasurementError(f"the run has {clock_edges.size} clocks, fewer than the {CM_CLOCKS + 1} needed")
    edge = clock_edges[CM_CLOCKS]
    reading = [c for c in converted if abs(c["edge"] - edge) < 1e-12]
    if not reading:
        raise MeasurementError(f"no residue is frozen after clock {CM_CLOCKS}")
    cm_main_mv = (reading[0]["cm_main"] - VCM) * 1e3
    cm_aux_mv = (reading[0]["cm_aux"] - VCM) * 1e3

    time = column(data, "time")
    p1_falls = crossings(time, column(data, "v(xdut.p1)"), logic_high / 2, False)
    main = column(data, "v(xdut.outmp)") - column(data, "v(xdut.outmn)")
    before, left = [], []
    for conversion in converted:
        residue = conversion["live"] - conversion["aux"]
        following = p1_falls[p1_falls > conversion["sample"]]
        if conversion["edge"] < edge or abs(residue) < MEMORY_MIN_RESIDUE or following.size == 0:
            continue
        before.append(residue)
        left.append(at(time, main, following[0] - MEMORY_LEAD))
    before = np.array(before)
    if min(np.count_nonzero(before > 0), np.count_nonzero(before < 0)) < MEMORY_MIN_EACH_SIGN:
        raise MeasurementError(f"too few full-scale residues of each sign after clock {CM_CLOCKS} to fit the memory")
    (slope, offset), *_ = np.linalg.lstsq(np.column_stack([before, np.ones_like(before)]), np.array(left), rcond=None)
    return {
        "cm_main_mv": cm_main_mv,
        "cm_aux_mv": cm_aux_mv,
        "cm_main_abs_mv": abs(cm_main_mv),
        "cm_aux_abs_mv": abs(cm_aux_mv),
        "memory_pct": abs(slope) * 100,
        "memory_offset_mv": offset * 1e3,
    }


def power_mw(data, start, stop, supply):
    time = column(data, "time")
    current = -column(data, "i(vdd)")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few points in the power window")
    charge = np.trapezoid(current[window], time[window])
    return charge / (time[window][-1] - time[window][0]) * supply * 1e3


def trim_code(data, logic_high):
    bits = [at(column(data, "time"), column(data, f"v(trim{bit})"), column(data, "time")[-1]) > logic_high / 2
            for bit in range(5)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def figures(data, supply, logic_high):
    clock_edges, converted = conversions(data, logic_high)
    result = {"startup_clocks": startup_clocks(clock_edges, converted)}
    result["cal_clocks"], done_time = calibration_clocks(data, clock_edges, logic_high)
    staircase, steps = staircase_figures(converted, done_time)
    result.update(staircase)
    result["power_mw"] = power_mw(data, steps[0]["edge"] - 100e-9, steps[-1]["edge"], supply)
    result["trim_code"] = trim_code(data, logic_high)
    result.update(common_mode_figures(data, clock_edges, converted, logic_high))
    result.update(adder_figures(converted, FIT_START))
    return result


def print_figures(result):
    """Each figure as the 'name = number' line that signoff reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        logic_high = float(os.environ.get("SIGNOFF_VDD_LOGIC", supply))
        result = figures(load(os.path.join(folder, "stage.txt")), supply, logic_high)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run of the residue stage, and the model's output spectrum."""

import argparse
import contextlib
import functools
import io
import json
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import settling_post  # noqa: E402
import spectrum  # noqa: E402
import stage_post  # noqa: E402
import wrdata  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
LIMITS = ROOT / "signoff" / "residue.limits.toml"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
CODE_BITS = 10
CODES = 2 ** CODE_BITS
# sample clock of tb/pipeline_sine_tb.sv, which the code file does not carry
SAMPLE_RATE_HZ = 10e6
AMPLIFY_NS = 45
# floor of the log axes, so that an exact zero still shows
ERROR_FLOOR_PCT = 1e-6
DBFS_FLOOR = -200.0
COLOURS = ["#1f5fa8", "#2a9d5c", "#d07a14", "#c0392b", "#7d3c98", "#555555"]
MARKERS = ["o", "s", "^", "v", "D", "x"]
PALETTE = 64


class PlotError(Exception):
    pass


def read_limits(limits=LIMITS):
    """The corners, and the settling limit that the settling plot shows."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
        corners = [corner["name"] for corner in table["corner"]]
        settling = [row["max"] for row in table["spec"] if row.get("figure") == "settling.error_pct"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"cannot read the corners and the settling limit from {limits}: {error}") from error
    if not corners or len(settling) != 1:
        raise PlotError(f"{limits} holds {len(corners)} corners and {len(settling)} settling limits")
    return corners, settling[0]


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# where the data came from

def logic_high(folder):
    """The logic supply of one run, from the .param line that signoff writes into its deck."""
    path = folder / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\.param\s+vdd_logic\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise PlotError(f"{path} sets no vdd_logic")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise PlotError(f"{path}: vdd_logic is {match.group(1)}") from error
    if not value > 0:
        raise PlotError(f"{path}: vdd_logic is {value}")
    return value


def extracted_cells(folder):
    """Cells of one run that signoff took from the layout, by the titles it writes into cells.spice."""
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not text.startswith("* The cells of bench"):
        raise PlotError(f"{path} does not start with the cells' title")
    return list(dict.fromkeys(re.findall(r"^\*\s+(\S+), extracted\b", text, re.M)))


def netlist_source(bench_folder, corners):
    """How a bench's runs simulated the circuit, in words, the same for every corner or an error."""
    found = {tuple(extracted_cells(bench_folder / corner)) for corner in corners}
    if len(found) != 1:
        raise PlotError(f"the corners of {bench_folder} differ in which cells are extracted")
    cells = found.pop()
    if not cells:
        return "with every block as a schematic"
    return f"with {listed(cells)} extracted from the layout and the other blocks as schematics"


@contextlib.contextmanager
def naming(path):
    """Name the waveform file in a measurement error that does not name it already."""
    try:
        yield path
    except stage_post.MeasurementError as error:
        if str(path) in str(error):
            raise PlotError(str(error)) from error
        raise PlotError(f"{path}: {error}") from error


# stage bench: staircase and calibration

def read_stage(folder, corners):
    result = {}
    for corner in corners:
        with naming(folder / corner / "stage.txt") as path:
            result[corner] = stage_levels(path, logic_high(path.parent))
    return result


def stage_levels(path, high):
    data = stage_post.load(path)
    clock_edges, converted = stage_post.conversions(data, high)
    cal_clocks, done_time = stage_post.calibration_clocks(data, clock_edges, high)
    figures, steps = stage_post.staircase_figures(converted, done_time)
    ideal = np.array([stage_post.ideal(step) for step in steps])
    held = np.array([step["residue"] for step in steps])
    errors = held - ideal
    return {
        "vin": np.array([step["vin"] for step in steps]),
        "residue": held,
        "error_lsb": (errors - errors.mean()) / 2 / stage_post.LSB,
        "worst_lsb": figures["residue_error_lsb"],
        "cal_clocks": cal_clocks,
        **calibration_trace(data, clock_edges, high),
    }


def calibration_trace(data, clock_edges, high):
    """Trim code and done after each clock edge from reset release on.

    Each value is read a quarter period after its edge, when the logic's outputs have moved, so clock n
    is the n-th edge after release and done first reads high at the clock count of the calibration row.
    """
    time = stage_post.column(data, "time")
    releases = stage_post.crossings(time, stage_post.column(data, "v(rst_n)"), high / 2, True)
    if releases.size == 0:
        raise stage_post.MeasurementError("reset is never released")
    edges = clock_edges[clock_edges > releases[0]]
    if edges.size < 2:
        raise stage_post.MeasurementError("fewer than two clocks after reset release")
    when = edges + np.median(np.diff(clock_edges)) / 4
    when = when[when <= time[-1]]
    bits = [stage_post.at(time, stage_post.column(data, f"v(trim{bit})"), when) > high / 2 for bit in range(5)]
    code = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    done = stage_post.at(time, stage_post.column(data, "v(done)"), when) > high / 2
    return {"clock": np.arange(1, when.size + 1), "code": code, "done": done.astype(int)}


# settling bench

def read_settling(folder, corners):
    result = {}
    for corner in corners:
        with naming(folder / corner / "settle.txt") as path:
            result[corner] = settling_traces(path, logic_high(path.parent))
    return result


def settling_traces(path, high):
    """The residue through the last normal amplify phase of each sign, and its error against the long one."""
    data = stage_post.load(path)
    clock_edges, converted = stage_post.conversions(data, high)
    short, long = settling_post.settled_residues(clock_edges, converted)
    time = stage_post.column(data, "time")
    residue = ((stage_post.column(data, "v(resap)") - stage_post.column(data, "v(resmn)"))
               - (stage_post.column(data, "v(resan)") - stage_post.column(data, "v(resmp)")))
    p2_rises = stage_post.crossings(time, stage_post.column(data, "v(xdut.p2)"), high / 2, True)
    traces = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        steps = [c for c in short if c["vin"] * sign > 0]
        settled = [c["residue"] for c in long if c["vin"] * sign > 0]
        if not steps or not settled:
            raise stage_post.MeasurementError(f"no {name} full-scale residue in both clock periods")
        last, reference = steps[-1], settled[-1]
        earlier = p2_rises[p2_rises < last["sample"]]
        if earlier.size == 0:
            raise stage_post.MeasurementError("no amplify phase before the last full-scale residue")
        start = earlier[-1]
        window = (time > start) & (time < last["sample"])
        if np.count_nonzero(window) < 2:
            raise stage_post.MeasurementError("too few points in the amplify phase")
        when = np.concatenate([[start], time[window], [last["sample"]]])
        values = np.concatenate([[stage_post.at(time, residue, start)], residue[window], [last["residue"]]])
        error = np.abs(values - reference) / abs(reference) * 100
        traces[name] = {
            "time_ns": (when - start) * 1e9,
            "residue": values,
            "error_pct": np.maximum(error, ERROR_FLOOR_PCT),
            "held_error_pct": abs(last["residue"] - reference) / abs(reference) * 100,
        }
    return traces


# loop and noise benches, from their wrdata files

def read_table(path, count):
    try:
        return wrdata.read_table(path, count)
    except wrdata.FormatError as error:
        raise PlotError(str(error)) from error


def read_loops(folder, corners):
    result = {}
    for corner in corners:
        result[corner] = {}
        for loop in ("main", "aux"):
            frequency, values = read_table(folder / corner / f"loop_{loop}.txt", 2)
            result[corner][loop] = {"frequency": frequency, "magnitude_db": values[:, 0], "phase_deg": values[:, 1]}
    return result


def read_noise(folder, corners):
    result = {}
    for corner in corners:
        path = folder / corner / "noise_density.txt"
        frequency, values = read_table(path, 1)
        if np.any(values[:, 0] <= 0):
            raise PlotError(f"{path} holds a density that is not positive")
        result[corner] = {"frequency": frequency, "density": values[:, 0]}
    return result


# model records

def sine_path(folder):
    """The sine code file of one corner's records, named by the sine_file of its records.json."""
    path = folder / "records.json"
    try:
        name = json.loads(path.read_text())["sine_file"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"cannot read sine_file from {path}: {error}") from error
    if not isinstance(name, str) or not name or pathlib.PurePath(name).name != name:
        raise PlotError(f"{path}: sine_file {name!r} is not a file name in its folder")
    return folder / name


def read_sine(folder):
    """Codes and cycles of one corner's sine record, in the format of scripts/spectrum.py."""
    path = sine_path(folder)
    try:
        header, codes = spectrum.read_codes(path, ("samples", "cycles", "bits"))
    except spectrum.SpectrumError as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from error
    samples, cycles, bits = header["samples"], header["cycles"], header["bits"]
    if bits != CODE_BITS:
        raise PlotError(f"{path} holds {bits}-bit codes, {CODE_BITS} expected")
    if not 0 < cycles < samples / 2:
        raise PlotError(f"{path}: cycles {cycles} is not between 0 and half of {samples} samples")
    return codes, cycles


def spectrum_dbfs(codes, rate):
    """Bins 1 to N/2 in dB against a full-scale sine of 2**(bits-1) codes, rectangular window."""
    count = codes.size
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    level = 20 * np.log10(np.maximum(amplitude[1:] / (CODES / 2), 10 ** (DBFS_FLOOR / 20)))
    frequency = np.arange(1, amplitude.size) * rate / count
    return frequency, level


def read_model(folder, corners):
    result = {}
    for corner in corners:
        codes, cycles = read_sine(folder / corner)
        frequency, level = spectrum_dbfs(codes, SAMPLE_RATE_HZ)
        result[corner] = {"frequency": frequency, "dbfs": level, "cycles": cycles, "samples": codes.size}
    return result


# drawing

def figure(rows=1, ratios=None, columns=1, share=True):
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6, "lines.linewidth": 1.0})
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, sharex=share, squeeze=False,
                             gridspec_kw={"height_ratios": ratios} if ratios else None)
    for axis in axes.flat:
        axis.grid(True, color="#dddddd", linewidth=0.5)
    return fig, axes


def save(fig, path, source):
    """Write the figure with an adaptive palette, which keeps a plot of many curves small, and a tEXt
    chunk that names this script and the folder that the data came from."""
    fig.tight_layout(pad=0.5)
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"{GENERATOR} from {source}")
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(PALETTE).save(path, format="PNG", optimize=True, pnginfo=info)


def draw_residue(stage, path, source):
    fig, axes = figure(2, [3, 2])
    top, bottom = axes[0, 0], axes[1, 0]
    vref = stage_post.FULL_SCALE / 2
    for code, low, high in ((-1, -vref, -vref / 4), (0, -vref / 4, vref / 4), (1, vref / 4, vref)):
        vin = np.array([low, high])
        top.plot(vin, 2 * vin - code * vref, color="#999999", linewidth=2.5, zorder=1,
                 label="ideal 2 vin - d vref" if code == 0 else None)
    for index, (corner, data) in enumerate(stage.items()):
        colour, marker = COLOURS[index % len(COLOURS)], MARKERS[index % len(MARKERS)]
        top.plot(data["vin"], data["residue"], marker, markersize=3, color=colour, label=corner, zorder=2,
                 fillstyle="none")
        bottom.plot(data["vin"], data["error_lsb"], marker, markersize=3, color=colour, fillstyle="none",
                    label=f"{corner}, worst {data['worst_lsb']:.3f}")
    top.set_ylabel("held residue (V)")
    top.legend(loc="upper left", ncol=2)
    bottom.axhline(0, color="#999999", linewidth=0.8)
    bottom.set_ylabel("error, offset removed\n(10-bit LSB at the input)")
    bottom.set_xlabel("differential input (V)")
    bottom.legend(loc="best", ncol=2)
    save(fig, path, source)


def draw_settling(settling, path, source, limit_pct):
    fig, axes = figure(2, [1, 1])
    top, bottom = axes[0, 0], axes[1, 0]
    for index, (corner, traces) in enumerate(settling.items()):
        colour = COLOURS[index % len(COLOURS)]
        for name, style in (("plus", "-"), ("minus", "--")):
            trace = traces[name]
            label = f"{corner}, {'+' if name == 'plus' else '-'}full scale"
            top.plot(trace["time_ns"], trace["residue"], style, color=colour, label=label)
            bottom.semilogy(trace["time_ns"], trace["error_pct"], style, color=colour)
    top.set_ylabel("residue (V)")
    top.legend(loc="center right", ncol=2)
    bottom.axhline(limit_pct, color="#c0392b", linewidth=0.8, linestyle=":")
    bottom.text(1, limit_pct * 1.5, f"limit {limit_pct:g} %", color="#c0392b", fontsize=6)
    for axis in (top, bottom):
        axis.axvline(AMPLIFY_NS, color="#999999", linewidth=0.8, linestyle=":")
    bottom.set_ylabel("error against the\nsettled residue (%)")
    bottom.set_xlabel("time from the start of the amplify phase (ns)")
    save(fig, path, source)


def draw_loops(loops, path, source):
    fig, axes = figure(2, [1, 1])
    top, bottom = axes[0, 0], axes[1, 0]
    for index, (corner, data) in enumerate(loops.items()):
        colour = COLOURS[index % len(COLOURS)]
        for loop, style in (("main", "-"), ("aux", "--")):
            trace = data[loop]
            label = f"{corner}, {'main' if loop == 'main' else 'auxiliary'}"
            top.semilogx(trace["frequency"], trace["magnitude_db"], style, color=colour, label=label)
            bottom.semilogx(trace["frequency"], trace["phase_deg"], style, color=colour)
    top.axhline(0, color="#999999", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.legend(loc="lower left", ncol=2)
    bottom.axhline(-180, color="#999999", linewidth=0.8)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(fig, path, source)


def draw_noise(noise, path, source):
    fig, axes = figure()
    axis = axes[0, 0]
    for index, (corner, data) in enumerate(noise.items()):
        axis.loglog(data["frequency"], data["density"] * 1e9, color=COLOURS[index % len(COLOURS)], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("residue noise density (nV/rtHz)")
    input_axis = axis.secondary_yaxis("right", functions=(lambda density: density / 2, lambda density: density * 2))
    input_axis.set_ylabel("referred to the input (nV/rtHz)")
    axis.legend(loc="lower left")
    axis.set_title("amplify phase from .noise, an estimate", loc="right")
    save(fig, path, source)


def draw_calibration(stage, path, source):
    fig, axes = figure(2, [3, 1])
    top, bottom = axes[0, 0], axes[1, 0]
    # later corners are drawn thinner on top, so that equal codes stay visible
    width = 1.0 + 0.8 * (len(stage) - 1)
    for index, (corner, data) in enumerate(stage.items()):
        colour = COLOURS[index % len(COLOURS)]
        line = width - 0.8 * index
        top.step(data["clock"], data["code"], where="post", color=colour, linewidth=line,
                 label=f"{corner}, code {data['code'][-1]}, done after {data['cal_clocks']} clocks")
        bottom.step(data["clock"], data["done"], where="post", color=colour, linewidth=line)
    top.set_ylabel("trim code")
    top.set_ylim(-1, 32)
    top.set_yticks([0, 8, 16, 24, 31])
    top.legend(loc="lower right")
    bottom.set_ylabel("done")
    bottom.set_ylim(-0.2, 1.2)
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("clocks after reset release")
    save(fig, path, source)


def draw_spectrum(model, path, source):
    count = len(model)
    columns = 2 if count > 1 else 1
    rows = (count + columns - 1) // columns
    fig, axes = figure(rows, columns=columns)
    for index, (corner, data) in enumerate(model.items()):
        axis = axes.flat[index]
        axis.plot(data["frequency"] / 1e6, data["dbfs"], color=COLOURS[index % len(COLOURS)], linewidth=0.5)
        axis.set_title(corner, loc="left")
        axis.set_ylim(max(DBFS_FLOOR, data["dbfs"].min() - 5), 5)
        if index % columns == 0:
            axis.set_ylabel("dBFS")
        if index >= count - columns:
            axis.set_xlabel("frequency (MHz)")
    for axis in list(axes.flat)[count:]:
        axis.set_visible(False)
    save(fig, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the model's records.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, e.g. build/signoff/residue/spec")
    parser.add_argument("--model", type=pathlib.Path,
                        help="model records folder with a records.json for each corner, e.g. build/records")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        corners, settling_limit = read_limits()
        where = listed(corners)
        stage_folder, settling_folder = args.run / "stage", args.run / "settling"
        loops_folder, noise_folder = args.run / "loops", args.run / "noise"

        # everything is read before anything is drawn, so a bad input leaves no plot behind
        stage = read_stage(stage_folder, corners)
        settling = read_settling(settling_folder, corners)
        loops = read_loops(loops_folder, corners)
        noise = read_noise(noise_folder, corners)
        sources = {name: netlist_source(folder, corners) for name, folder in
                   (("stage", stage_folder), ("settling", settling_folder), ("loops", loops_folder),
                    ("noise", noise_folder))}
        model = read_model(args.model, corners) if args.model is not None else None
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    plots = [
        ("residue_transfer.png", draw_residue, stage, stage_folder,
         f"Held residue over the input staircase after calibration, with the ideal 2 vin - d vref, and each "
         f"level's error in 10-bit LSB at the input with the mean offset removed, at {where}. Stage bench of "
         f"{args.run}, {sources['stage']}."),
        ("settling.png", functools.partial(draw_settling, limit_pct=settling_limit), settling, settling_folder,
         f"Residue through the {AMPLIFY_NS} ns amplify phase after a full-scale step of either sign, and its "
         f"error against the residue settled in the long amplify phases of the same run, at {where}. Settling "
         f"bench of {args.run}, {sources['settling']}."),
        ("loop_gains.png", draw_loops, loops, loops_folder,
         f"Magnitude and phase of the main and auxiliary differential loop gains in the amplify phase, at "
         f"{where}. Loop bench of {args.run}, {sources['loops']}."),
        ("noise_density.png", draw_noise, noise, noise_folder,
         f"Noise density of the residue across the adder capacitors in the amplify phase, and referred to the "
         f"input by the stage gain of 2, at {where}. This is an estimate from .noise, because ngspice has no "
         f"periodic noise analysis, and the sampled kT/C is not in it. Noise bench of "
         f"{args.run}, {sources['noise']}."),
        ("calibration.png", draw_calibration, stage, stage_folder,
         f"Trim code and done against clocks after reset release, through calibration and the staircase "
         f"that follows, at {where}. Stage bench of {args.run}, {sources['stage']}."),
    ]
    if model is not None:
        records = {(data["cycles"], data["samples"]) for data in model.values()}
        if len(records) == 1:
            cycles, samples = records.pop()
            sine = f"a coherent sine of {cycles} cycles in {samples} samples at {SAMPLE_RATE_HZ / 1e6:g} MS/s"
        else:
            sine = f"coherent sines that differ between corners, at {SAMPLE_RATE_HZ / 1e6:g} MS/s"
        plots.append(
            ("spectrum.png", draw_spectrum, model, args.model,
             f"Output spectrum of the pipeline in dBFS for {sine}, for display only, at {where}. "
             f"From the model, records in {args.model}."))
    else:
        print("datasheet_plots: no --model folder, so spectrum.png is not made", file=sys.stderr)

    args.out.mkdir(parents=True, exist_ok=True)
    for name, draw, data, folder, caption in plots:
        draw(data, args.out / name, folder)
        print(f"{name}: {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

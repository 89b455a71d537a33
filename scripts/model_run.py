#!/usr/bin/env python3
"""Runs the stage model's Icarus benches for one parameter file and reads their figures.

usage: model_run.py gain PARAMS [--codes 0,16,31]
       model_run.py calibrate PARAMS [--seeds 1000] [--no-noise]
       model_run.py sine PARAMS [--code 16] [--samples 4096] [--seed 1] [--no-noise]
       model_run.py ramp PARAMS [--code 16] [--per-code 16] [--overrange 8] [--seed 1] [--no-noise]
each with [--folder DIR] for the images, logs and code files (a new temporary folder by default).
"""

import argparse
import importlib.util
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES = 32

MODEL = ["model/residue_model.sv", "model/stage_parameters.sv"]
BENCHES = {
    "model_gain_tb": ["tb/model_gain_tb.sv"] + MODEL,
    "model_calibration_tb": ["tb/model_calibration_tb.sv", "rtl/cal_ctrl.sv"] + MODEL,
    "pipeline_sine_tb": ["tb/pipeline_sine_tb.sv", "model/pipeline.sv"] + MODEL,
    "pipeline_ramp_tb": ["tb/pipeline_ramp_tb.sv", "model/pipeline.sv"] + MODEL,
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GAIN_LINE = re.compile(rf"code (\d+) gain_error_pct ({NUMBER})")
LOOP_LINE = re.compile(rf"loop_error main ({NUMBER}) aux ({NUMBER})")
SEED_LINE = re.compile(rf"seed (\d+) code (\d+) gain_error_pct ({NUMBER}) clocks (\d+)")
NOISELESS_LINE = re.compile(rf"noiseless code (\d+) gain_error_pct ({NUMBER}) clocks (\d+)")
NEAREST_LINE = re.compile(rf"nearest code (\d+) gain_error_pct ({NUMBER})")


class ModelRunError(Exception):
    pass


def load_script(name):
    spec = importlib.util.spec_from_file_location(f"model_run_{name}", ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spectrum = load_script("spectrum")
linearity = load_script("linearity")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelRunError(f"{name} is not installed")
    return path


def run_bench(top, params_path, plusargs, folder):
    """Compile one bench into folder, run it with +parameters=PARAMS and the plusargs, and return its output."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelRunError(f"no parameter file {params_path}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", top]
    compile_command += [str(ROOT / source) for source in BENCHES[top]]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, cwd=folder)
    if compiled.returncode != 0:
        raise ModelRunError(f"{top} does not compile (iverilog exit {compiled.returncode}):\n{compiled.stderr}")

    run_command = [tool("vvp"), "-n", str(image), f"+parameters={params_path}"]
    run_command += [f"+{name}={value}" for name, value in plusargs.items()]
    ran = subprocess.run(run_command, capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(output)
    if ran.returncode != 0 or re.search(r"^\s*(FATAL|ERROR|VVP ERROR|error)", output, re.M):
        tail = "\n".join(output.splitlines()[-5:])
        raise ModelRunError(f"{top} failed (vvp exit {ran.returncode}), see {folder / (top + '.log')}:\n{tail}")
    return ran.stdout


def matching_lines(output, word):
    """Lines of a bench's output that start with word."""
    return [line.strip() for line in output.splitlines() if line.strip().split(" ", 1)[0] == word]


def number(text, line):
    value = float(text)
    if not math.isfinite(value):
        raise ModelRunError(f"'{line}' holds {text}")
    return value


def parse_gain(output, codes):
    """{code: gain error in %} from the 'code C gain_error_pct G' lines, each wanted code exactly once."""
    errors = {}
    for line in matching_lines(output, "code"):
        match = GAIN_LINE.fullmatch(line)
        if not match:
            raise ModelRunError(f"garbled line '{line}'")
        code = int(match.group(1))
        if code in errors:
            raise ModelRunError(f"code {code} twice")
        errors[code] = number(match.group(2), line)
    if sorted(errors) != sorted(codes):
        raise ModelRunError(f"codes {sorted(errors)} in the output, {sorted(codes)} asked for")
    return errors


def parse_loop_errors(output):
    lines = matching_lines(output, "loop_error")
    if len(lines) != 1:
        raise ModelRunError(f"{len(lines)} loop_error lines, one needed")
    match = LOOP_LINE.fullmatch(lines[0])
    if not match:
        raise ModelRunError(f"garbled line '{lines[0]}'")
    return {"main": number(match.group(1), lines[0]), "aux": number(match.group(2), lines[0])}


def parse_calibration(output, seeds):
    """Runs of seeds 1 to seeds, the noiseless run and the nearest code, from the calibration bench."""
    runs = {}
    for line in matching_lines(output, "seed"):
        match = SEED_LINE.fullmatch(line)
        if not match:
            raise ModelRunError(f"garbled line '{line}'")
        seed, code, clocks = int(match.group(1)), int(match.group(2)), int(match.group(4))
        if seed in runs:
            raise ModelRunError(f"seed {seed} twice")
        if code >= CODES:
            raise ModelRunError(f"'{line}': no such code")
        runs[seed] = (seed, code, number(match.group(3), line), clocks)
    if sorted(runs) != list(range(1, seeds + 1)):
        raise ModelRunError(f"{len(runs)} seed lines, seeds 1 to {seeds} needed")

    references = {}
    for word, pattern in (("noiseless", NOISELESS_LINE), ("nearest", NEAREST_LINE)):
        lines = matching_lines(output, word)
        if len(lines) != 1:
            raise ModelRunError(f"{len(lines)} '{word}' lines, one needed")
        match = pattern.fullmatch(lines[0])
        if not match:
            raise ModelRunError(f"garbled line '{lines[0]}'")
        references[word] = (int(match.group(1)), number(match.group(2), lines[0]))
        if word == "noiseless":
            references[word] += (int(match.group(3)),)
    return {"runs": [runs[seed] for seed in sorted(runs)], **references}


def gain_figures(params_path, codes, folder):
    """Gain error at each code and the two loop errors, from tb/model_gain_tb.sv."""
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] >= CODES:
        raise ModelRunError(f"codes {codes}: 0 to {CODES - 1} needed")
    output = run_bench("model_gain_tb", params_path, {"codes": ",".join(map(str, codes))}, folder)
    return {"gain_error_pct": parse_gain(output, codes), "loop_error": parse_loop_errors(output)}


def gain_errors(params_path, codes, folder):
    """{code: gain error in %} of the model at each code, without calibration or noise."""
    return gain_figures(params_path, codes, folder)["gain_error_pct"]


def calibration(params_path, seeds, folder, noise=True):
    """Calibration by cal_ctrl over seeds 1 to seeds, with the noiseless run and the nearest code."""
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 1:
        raise ModelRunError(f"seeds {seeds!r}: a count of at least 1 needed")
    output = run_bench("model_calibration_tb", params_path, {"seeds": seeds, "noise": int(bool(noise))}, folder)
    return parse_calibration(output, seeds)


def calibrate(params_path, seeds, folder, noise=True):
    """List of (seed, code, gain_error_pct, done_clocks), one for each of seeds 1 to seeds."""
    return calibration(params_path, seeds, folder, noise)["runs"]


def sine(params_path, folder, samples=4096, seed=1, code=16, noise=True):
    """Path of the code file of a coherent sine at -0.5 dBFS near Nyquist through the pipeline."""
    path = pathlib.Path(folder).resolve() / f"sine_code{code}_seed{seed}.txt"
    if path.exists():
        path.unlink()
    output = run_bench("pipeline_sine_tb", params_path,
                       {"samples": samples, "seed": seed, "code": code, "noise": int(bool(noise)), "output": path},
                       folder)
    if len(matching_lines(output, "sine")) != 1:
        raise ModelRunError("the sine bench did not report its record")
    try:
        spectrum.read_codes(path, ("samples", "cycles", "bits"))
    except spectrum.SpectrumError as error:
        raise ModelRunError(str(error)) from error
    return str(path)


def sndr(path):
    """SNDR, SFDR, ENOB and level of a sine code file."""
    try:
        return spectrum.measure(path)
    except spectrum.SpectrumError as error:
        raise ModelRunError(str(error)) from error


def ramp(params_path, folder, code=16, per_code=16, overrange=8, seed=1, noise=True):
    """DNL and INL of the pipeline from a ramp histogram."""
    path = pathlib.Path(folder).resolve() / f"ramp_code{code}_seed{seed}.txt"
    if path.exists():
        path.unlink()
    output = run_bench("pipeline_ramp_tb", params_path,
                       {"per_code": per_code, "overrange": overrange, "seed": seed, "code": code,
                        "noise": int(bool(noise)), "output": path}, folder)
    if len(matching_lines(output, "ramp")) != 1:
        raise ModelRunError("the ramp bench did not report its record")
    try:
        return linearity.measure(path)
    except linearity.LinearityError as error:
        raise ModelRunError(str(error)) from error


def summary(result):
    """Lines that describe a noisy calibration over many seeds."""
    runs = result["runs"]
    errors = [abs(run[2]) for run in runs]
    codes = sorted(set(run[1] for run in runs))
    lines = [
        f"noiseless_code = {result['noiseless'][0]}",
        f"noiseless_gain_error_pct = {result['noiseless'][1]:.6g}",
        f"nearest_code = {result['nearest'][0]}",
        f"nearest_gain_error_pct = {result['nearest'][1]:.6g}",
        f"seeds = {len(runs)}",
    ]
    lines += [f"code_{code}_seeds = {sum(1 for run in runs if run[1] == code)}" for code in codes]
    lines += [
        f"abs_gain_error_mean_pct = {statistics.fmean(errors):.6g}",
        f"abs_gain_error_max_pct = {max(errors):.6g}",
        f"done_clocks_max = {max(run[3] for run in runs)}",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["gain", "calibrate", "sine", "ramp"])
    parser.add_argument("params", help="stage parameter file")
    parser.add_argument("--folder", help="run folder (default: a new temporary folder)")
    parser.add_argument("--codes", default="0,16,31", help="trim codes of the gain bench")
    parser.add_argument("--seeds", type=int, default=1000, help="calibration seeds 1 to N")
    parser.add_argument("--code", type=int, default=16, help="trim code of the sine and ramp benches")
    parser.add_argument("--samples", type=int, default=4096, help="sine record length")
    parser.add_argument("--per-code", type=int, default=16, help="ramp samples per code")
    parser.add_argument("--overrange", type=int, default=8, help="ramp codes beyond each end of full scale")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of the sine and ramp benches")
    parser.add_argument("--no-noise", action="store_true", help="turn stage and comparator noise off")
    arguments = parser.parse_args()
    folder = arguments.folder or tempfile.mkdtemp(prefix="model_run_")
    noise = not arguments.no_noise

    try:
        if arguments.bench == "gain":
            codes = [int(code) for code in arguments.codes.split(",")]
            figures = gain_figures(arguments.params, codes, folder)
            for code, value in figures["gain_error_pct"].items():
                print(f"gain_error_pct_code_{code} = {value:.6g}")
            print(f"loop_error_main = {figures['loop_error']['main']:.6g}")
            print(f"loop_error_aux = {figures['loop_error']['aux']:.6g}")
        elif arguments.bench == "calibrate":
            print("\n".join(summary(calibration(arguments.params, arguments.seeds, folder, noise))))
        elif arguments.bench == "sine":
            path = sine(arguments.params, folder, arguments.samples, arguments.seed, arguments.code, noise)
            print(f"file = {path}")
            for name, value in sndr(path).items():
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        else:
            figures = ramp(arguments.params, folder, arguments.code, arguments.per_code, arguments.overrange,
                           arguments.seed, noise)
            for name, value in figures.items():
                if name == "histogram":
                    continue
                if name == "missing_codes":
                    print(f"missing_codes = {len(value)}")
                else:
                    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except (ModelRunError, ValueError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

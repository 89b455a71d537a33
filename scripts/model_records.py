#!/usr/bin/env python3
"""Records too long for CI, from the model with one corner's parameters: noisy calibration over many
seeds, a long spectrum near Nyquist and a full-scale ramp.

usage: model_records.py run PARAMETERS FOLDER [--seeds N] [--samples N]
       model_records.py table FOLDER...
"""

import argparse
import json
import math
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_run  # noqa: E402

GAIN_ERROR_LIMIT_PCT = 0.15
GAIN_ERROR_STRETCH_PCT = 0.05
SNDR_STRETCH_DB = 58.0
# a histogram's own scatter is about one over the root of the samples a code, 0.06 LSB here
RAMP_PER_CODE = 256


class RecordError(Exception):
    pass


def calibration_summary(result):
    """Distribution of the latched code and of the calibrated gain error over the seeds."""
    runs = result["runs"]
    if not runs:
        raise RecordError("no calibration runs")
    nearest = result["nearest"][0]
    errors = [run[2] for run in runs]
    magnitudes = [abs(error) for error in errors]
    codes = {}
    for run in runs:
        codes[run[1]] = codes.get(run[1], 0) + 1
    return {
        "seeds": len(runs),
        "noiseless_code": result["noiseless"][0],
        "nearest_code": nearest,
        "nearest_gain_error_pct": result["nearest"][1],
        "codes": {str(code): count for code, count in sorted(codes.items())},
        "code_error_max": max(abs(run[1] - nearest) for run in runs),
        "seeds_off_nearest": sum(1 for run in runs if run[1] != nearest),
        "gain_error_mean_pct": statistics.fmean(errors),
        "gain_error_sigma_pct": statistics.pstdev(errors),
        "abs_gain_error_max_pct": max(magnitudes),
        "seeds_over_limit": sum(1 for value in magnitudes if value > GAIN_ERROR_LIMIT_PCT),
        "seeds_over_stretch": sum(1 for value in magnitudes if value > GAIN_ERROR_STRETCH_PCT),
        "done_clocks_max": max(run[3] for run in runs),
    }


def run_records(parameters, folder, seeds, samples):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    calibration = calibration_summary(model_run.calibration(str(parameters), seeds, str(folder), noise=True))

    # the spectrum and the ramp at the code that most seeds latched
    code = max(calibration["codes"].items(), key=lambda item: (item[1], -int(item[0])))[0]
    code = int(code)
    sine_path = model_run.sine(str(parameters), str(folder), samples, 1, code)
    spectrum = {name: value for name, value in model_run.sndr(sine_path).items() if isinstance(value, (int, float))}
    linearity = model_run.ramp(str(parameters), str(folder), code, per_code=RAMP_PER_CODE)
    record = {
        "parameters": str(parameters),
        "calibration": calibration,
        "code": code,
        "sine_file": pathlib.Path(sine_path).name,
        "spectrum": spectrum,
        "linearity": {name: (len(value) if name == "missing_codes" else value)
                      for name, value in linearity.items() if name != "histogram"},
    }
    (folder / "records.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def load(folder):
    path = pathlib.Path(folder) / "records.json"
    try:
        record = json.loads(path.read_text())
        record["calibration"]["seeds"], record["spectrum"]["sndr_db"], record["linearity"]["dnl_max"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: {error}") from error
    return record


def table(folders):
    """Markdown table of the records, one row for each corner folder, named by the folder's name."""
    lines = [
        "| Corner | Seeds | Latched codes (seeds) | Nearest code | Mean gain error (%) | Sigma (%) | Worst (%) "
        "| Seeds over 0.15 % | Seeds over 0.05 % | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for folder in folders:
        record = load(folder)
        calibration, spectrum, linearity = record["calibration"], record["spectrum"], record["linearity"]
        codes = ", ".join(f"{code} ({count})" for code, count in calibration["codes"].items())
        lines.append(
            f"| {pathlib.Path(folder).name} | {calibration['seeds']} | {codes} | {calibration['nearest_code']} "
            f"| {calibration['gain_error_mean_pct']:.4f} | {calibration['gain_error_sigma_pct']:.4f} "
            f"| {calibration['abs_gain_error_max_pct']:.4f} | {calibration['seeds_over_limit']} "
            f"| {calibration['seeds_over_stretch']} | {spectrum['sndr_db']:.2f} | {spectrum['sfdr_db']:.1f} "
            f"| {max(abs(linearity['dnl_min']), abs(linearity['dnl_max'])):.3f} "
            f"| {max(abs(linearity['inl_min']), abs(linearity['inl_max'])):.3f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("parameters")
    run.add_argument("folder")
    run.add_argument("--seeds", type=int, default=1000)
    run.add_argument("--samples", type=int, default=65536)
    summary = commands.add_parser("table")
    summary.add_argument("folders", nargs="+")
    arguments = parser.parse_args()
    try:
        if arguments.command == "run":
            record = run_records(arguments.parameters, arguments.folder, arguments.seeds, arguments.samples)
            print(json.dumps(record, indent=1))
            if not math.isfinite(record["spectrum"]["sndr_db"]):
                raise RecordError("SNDR is not a number")
        else:
            print(table(arguments.folders))
    except (RecordError, model_run.ModelRunError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Input-referred supply rejection from the 1 MHz tone in the sampled residue."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_post  # noqa: E402

RIPPLE = 0.020
TONE = 1e6
PERIOD = 1 / TONE
CLOCK = 100e-9
# The first residue after the onset is left out because it was amplified before the ripple began.
SKIPPED_CLOCKS = 1
# Over exactly one period the tone is orthogonal to the offset, and the drift term takes up what is left
# of the common-mode settling.
FITTED_PERIODS = 1
MIN_SAMPLES = round(FITTED_PERIODS * PERIOD / CLOCK)
# Written by benches/psrr.sp, which sets the onset
ONSET_FILE = "psrr_onset.txt"
ONSET_NAME = "ripple_onset"


def read_onset(path):
    """Ripple onset in seconds, from the line "ripple_onset VALUE" that the deck writes."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise stage_post.MeasurementError(f"cannot read the ripple onset: {error}") from error
    fields = text.split()
    if len(fields) != 2 or fields[0] != ONSET_NAME:
        raise stage_post.MeasurementError(f"{path} does not hold '{ONSET_NAME} VALUE': {text!r}")
    try:
        onset = float(fields[1])
    except ValueError as error:
        raise stage_post.MeasurementError(f"unparsed ripple onset in {path}: {fields[1]!r}") from error
    if not math.isfinite(onset) or onset <= 0:
        raise stage_post.MeasurementError(f"ripple onset {fields[1]} in {path} is not a positive time")
    return onset


def fit_window(onset):
    start = onset + SKIPPED_CLOCKS * CLOCK
    return start, start + FITTED_PERIODS * PERIOD


def tone_fit(times, values, onset):
    """Least-squares sine and cosine parts of the tone in the ripple's own phase, with an offset and a linear
    drift removed. A residue that follows the supply gives a positive sine part.
    """
    if len(times) < MIN_SAMPLES:
        raise stage_post.MeasurementError(f"only {len(times)} samples for the tone fit, {MIN_SAMPLES} needed "
                                          "(the run must reach one ripple period past the first residue)")
    times = np.asarray(times)
    phase = 2 * math.pi * TONE * (times - onset)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), times - times.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values), rcond=None)
    return coefficients[0], coefficients[1]


def psrr_db(converted, onset):
    start, stop = fit_window(onset)
    window = [c for c in converted if start <= c["sample"] < stop]
    sine, cosine = tone_fit([c["sample"] for c in window], [c["residue"] for c in window], onset)
    input_referred = max(math.hypot(sine, cosine) / 2, 1e-12)
    return 20 * math.log10(RIPPLE / input_referred)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        logic_high = float(os.environ.get("SIGNOFF_VDD_LOGIC", os.environ["SIGNOFF_VDD"]))
        onset = read_onset(os.path.join(folder, ONSET_FILE))
        _, converted = stage_post.conversions(stage_post.load(os.path.join(folder, "psrr.txt")), logic_high)
        print(f"psrr_db = {psrr_db(converted, onset):.6g}")
    except (stage_post.MeasurementError, KeyError, ValueError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

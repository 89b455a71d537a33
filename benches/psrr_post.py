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
START = 1.2e-6
STOP = 2.2e-6


def tone_amplitude(times, values):
    """Least-squares amplitude of the ripple tone, with the offset and a linear drift removed.

    The common-mode loops are still settling when the ripple starts, and without the drift term
    their slow tail leaks into the tone.
    """
    if len(times) < 10:
        raise stage_post.MeasurementError(f"only {len(times)} samples for the tone fit")
    times = np.asarray(times)
    phase = 2 * math.pi * TONE * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), times - times.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values), rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def psrr_db(converted):
    window = [c for c in converted if START <= c["sample"] < STOP]
    amplitude = tone_amplitude([c["sample"] for c in window], [c["residue"] for c in window])
    input_referred = max(amplitude / 2, 1e-12)
    return 20 * math.log10(RIPPLE / input_referred)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        logic_high = float(os.environ.get("SIGNOFF_VDD_LOGIC", os.environ["SIGNOFF_VDD"]))
        _, converted = stage_post.conversions(stage_post.load(os.path.join(folder, "psrr.txt")), logic_high)
        print(f"psrr_db = {psrr_db(converted):.6g}")
    except (stage_post.MeasurementError, KeyError, ValueError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

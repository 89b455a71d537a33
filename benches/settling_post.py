#!/usr/bin/env python3
"""Settling error: residues frozen after the 45 ns amplify phase against those of a long one."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_post  # noqa: E402

COMPARED = 6


def settled_residues(data, logic_high):
    _, converted = stage_post.conversions(data, logic_high)
    full_scale = [c for c in converted if abs(abs(c["vin"]) - stage_post.FULL_SCALE / 2) < 1e-3]
    if len(full_scale) < COMPARED:
        raise stage_post.MeasurementError(f"only {len(full_scale)} full-scale conversions, {COMPARED} needed")
    return full_scale[-COMPARED:]


def error_pct(short, long):
    worst = 0.0
    for sign in (1, -1):
        fast = [c["residue"] for c in short if c["vin"] * sign > 0]
        slow = [c["residue"] for c in long if c["vin"] * sign > 0]
        if not fast or not slow:
            raise stage_post.MeasurementError("a full-scale sign is missing")
        reference = slow[-1]
        worst = max(worst, max(abs(value - reference) / abs(reference) for value in fast))
    return worst * 100


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        logic_high = float(os.environ.get("SIGNOFF_VDD_LOGIC", os.environ["SIGNOFF_VDD"]))
        short = settled_residues(stage_post.load(os.path.join(folder, "settle_short.txt")), logic_high)
        long = settled_residues(stage_post.load(os.path.join(folder, "settle_long.txt")), logic_high)
        print(f"error_pct = {error_pct(short, long):.6g}")
    except (stage_post.MeasurementError, KeyError, ValueError) as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Settling error: residues frozen after the 45 ns amplify phase against those of a long one."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_post  # noqa: E402

COMPARED = 6
LONG_PERIOD = 200e-9


def full_scale(converted):
    return [c for c in converted if abs(abs(c["vin"]) - stage_post.FULL_SCALE / 2) < 1e-3]


def split_by_period(clock_edges, converted):
    """Conversions at the normal clock, and those whose clock period is long, which come after them."""
    short, long = [], []
    for conversion in converted:
        earlier = clock_edges[clock_edges < conversion["edge"] - 1e-12]
        if earlier.size == 0:
            continue
        if conversion["edge"] - earlier[-1] > LONG_PERIOD:
            long.append(conversion)
        elif long:
            raise stage_post.MeasurementError("a normal clock follows the long ones")
        else:
            short.append(conversion)
    return short, long


def settled_residues(clock_edges, converted):
    short, long = split_by_period(clock_edges, converted)
    short = full_scale(short)
    if len(short) < COMPARED:
        raise stage_post.MeasurementError(f"only {len(short)} full-scale conversions, {COMPARED} needed")
    long = full_scale(long)
    if not long:
        raise stage_post.MeasurementError("no full-scale conversion with the long clock")
    return short[-COMPARED:], long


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
        data = stage_post.load(os.path.join(folder, "settle.txt"))
        short, long = settled_residues(*stage_post.conversions(data, logic_high))
        print(f"error_pct = {error_pct(short, long):.6g}")
    except (stage_post.MeasurementError, KeyError, ValueError) as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Calibration comparator offset from the comparisons that benches/calcomp.sp runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_post  # noqa: E402
from stage_post import MeasurementError, at, column, crossings  # noqa: E402

SETTLE = 550e-9
LIVE_LEAD = 0.5e-9
DECISION_LEAD = 10e-9
MAX_INVERSION = 20e-6
MIN_COMPARISONS = 5


def clocks(data):
    """Each clock's readings in order: the decision of a strobe (R), then the cycle (A or B).

    A clock is told by the control levels in the middle of its p1. The latch fires at the start of a
    clock with strobe_en high, which is also the next comparison's A, so its decision is read in that p1.
    A and B are read just before p2e falls, where the comparator's input capacitors take the outputs.
    """
    time = column(data, "time")
    p1 = column(data, "v(p1)")
    high = float(np.max(p1))
    if high < 1.0:
        raise MeasurementError(f"p1 reaches only {high:.3g} V")
    half = high / 2
    starts = crossings(time, p1, half, True)
    ends = crossings(time, p1, half, False)
    p2e_falls = crossings(time, column(data, "v(p2e)"), half, False)
    total = (column(data, "v(outmp)") - column(data, "v(outmn)")
             + column(data, "v(outap)") - column(data, "v(outan)"))
    vref = column(data, "v(refp)") - column(data, "v(refn)")
    az_en, plus, strobe_en, cmp = (column(data, name) for name in ("v(az_en)", "v(plus)", "v(strobe_en)", "v(cmp)"))
    result = []
    for start in starts:
        end = ends[ends > start]
        if end.size == 0:
            break
        middle = 0.5 * (start + end[0])
        az = at(time, az_en, middle) > half
        compare = at(time, plus, middle) > half
        strobe = at(time, strobe_en, middle) > half
        if az + compare + strobe == 0 or (compare and (az or strobe)):
            raise MeasurementError(f"controls az_en {az:d}, plus {compare:d}, strobe_en {strobe:d} at {middle * 1e9:.1f} ns")
        if strobe:
            decision = at(time, cmp, end[0] - DECISION_LEAD) > half
            result.append({"start": start, "kind": "R", "decision": bool(decision)})
        if not (az or compare):
            continue
        fall = p2e_falls[p2e_falls > end[0]]
        if fall.size == 0:
            break
        when = fall[0] - LIVE_LEAD
        result.append({"start": start, "kind": "A" if az else "B",
                       "sum": at(time, total, when), "vref": at(time, vref, when)})
    return result


def comparisons(clock_list, settle=SETTLE):
    """Span excess and decision of every A, B, R sequence that starts after the settling time.

    The comparator stores the sum in A against +vref and compares it in B against -vref, so it sees
    the span minus vref at both instants. A decision is high where it finds the span too large.
    """
    result = []
    for index in range(len(clock_list) - 2):
        first, second, third = clock_list[index:index + 3]
        if (first["kind"], second["kind"], third["kind"]) != ("A", "B", "R") or first["start"] < settle:
            continue
        excess = second["sum"] - first["sum"] - first["vref"] - second["vref"]
        result.append({"excess": excess, "decision": third["decision"]})
    return result


def offset(compared):
    """Span excess at which the decision turns, from the tightest pair of opposite decisions.

    The signed figure is the middle of that bracket, and the magnitude is its far end, so a wide
    bracket is never reported as a small offset.
    """
    if len(compared) < MIN_COMPARISONS:
        raise MeasurementError(f"only {len(compared)} comparisons after settling, at least {MIN_COMPARISONS} needed")
    low = [c["excess"] for c in compared if not c["decision"]]
    high = [c["excess"] for c in compared if c["decision"]]
    if not low or not high:
        side = "high" if high else "low"
        raise MeasurementError(f"every decision was {side}, so the offset lies outside the search range")
    below, above = max(low), min(high)
    if below - above > MAX_INVERSION:
        raise MeasurementError(f"decisions contradict each other: low at {below * 1e6:.1f} uV of excess, "
                               f"high at {above * 1e6:.1f} uV")
    return {
        "offset_signed_mv": 0.5 * (below + above) * 1e3,
        "offset_mv": max(abs(below), abs(above)) * 1e3,
        "offset_bracket_uv": (above - below) * 1e6,
        "comparisons": len(compared),
    }


def figures(path):
    return offset(comparisons(clocks(stage_post.load(path))))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(os.path.join(folder, "calcomp.txt"))
    except MeasurementError as error:
        print(f"calcomp_post: {error}", file=sys.stderr)
        return 1
    stage_post.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

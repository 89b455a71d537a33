#!/usr/bin/env python3
"""DNL and INL from the code histogram of a ramp that overdrives both ends of the range.

usage: linearity.py CODES.txt
"""

import argparse
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spectrum import SpectrumError, read_codes  # noqa: E402


class LinearityError(Exception):
    pass


def analyse(codes, bits):
    """DNL of every inner code and INL of every transition, against the endpoint line, in LSB.

    The end codes only collect the overrange, so the mean of the inner codes is one LSB. Transition k is
    the edge into code k, and its INL is the sum of the DNL of codes 1 to k - 1.
    """
    codes = numpy.asarray(codes)
    size = 2 ** bits
    if codes.size == 0:
        raise LinearityError("the record is empty")
    if codes.min() < 0 or codes.max() >= size:
        raise LinearityError(f"codes outside 0 to {size - 1}")
    histogram = numpy.bincount(codes, minlength=size)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise LinearityError(f"the ramp does not overdrive both ends: {histogram[0]} samples at code 0, "
                             f"{histogram[-1]} at code {size - 1}")

    inner = histogram[1:-1].astype(float)
    width = inner.mean()
    dnl = inner / width - 1.0
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    missing = [int(code) for code in numpy.flatnonzero(inner == 0) + 1]
    return {
        "dnl_max": float(dnl.max()),
        "dnl_max_code": int(numpy.argmax(dnl)) + 1,
        "dnl_min": float(dnl.min()),
        "dnl_min_code": int(numpy.argmin(dnl)) + 1,
        "inl_max": float(inl.max()),
        "inl_max_transition": int(numpy.argmax(inl)) + 1,
        "inl_min": float(inl.min()),
        "inl_min_transition": int(numpy.argmin(inl)) + 1,
        "missing_codes": missing,
        "samples_per_code": float(width),
        "histogram": histogram,
    }


def measure(path):
    """Figures of a ramp record written by tb/pipeline_ramp_tb.sv."""
    try:
        header, codes = read_codes(path, ("samples", "bits"))
    except SpectrumError as error:
        raise LinearityError(str(error)) from error
    return analyse(codes.astype(int), header["bits"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", help="code file with a 'samples N bits B' header")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.path)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "histogram":
            continue
        if name == "missing_codes":
            print(f"{name} = {len(value)}" + (f" ({', '.join(map(str, value))})" if value else ""))
        elif isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

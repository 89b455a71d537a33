#!/usr/bin/env python3
"""SNDR, SFDR and ENOB of a coherently sampled sine, from a file of output codes.

usage: spectrum.py CODES.txt
"""

import argparse
import math
import re
import sys

import numpy

# Bins beside the fundamental must lie this far below it. A coherent record leaves only noise there, while
# a tone a hundredth of a bin off its bin already leaks about -40 dBc into them.
LEAKAGE_DB = 40.0


class SpectrumError(Exception):
    pass


def parse_header(line, keys):
    """The 'key value' pairs of a record's first line, as integers, with exactly the keys given."""
    words = line.split()
    if len(words) != 2 * len(keys):
        raise SpectrumError(f"header '{line.strip()}' must hold {', '.join(keys)}")
    header = {}
    for name, value in zip(words[::2], words[1::2]):
        if name not in keys or name in header:
            raise SpectrumError(f"header '{line.strip()}' must hold {', '.join(keys)} once each")
        try:
            header[name] = int(value)
        except ValueError as error:
            raise SpectrumError(f"header '{line.strip()}': {name} is not an integer") from error
    return header


def read_codes(path, keys):
    """Header and codes of a record: a line of 'key value' pairs, then one code a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    if not lines:
        raise SpectrumError(f"{path} is empty")
    header = parse_header(lines[0], keys)
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not re.fullmatch(r"[0-9]+", text):
            raise SpectrumError(f"{path} line {number}: '{text}' is not a code")
        codes.append(int(text))
    if len(codes) != header["samples"]:
        raise SpectrumError(f"{path} holds {len(codes)} codes, its header says {header['samples']}")
    limit = 2 ** header["bits"]
    outside = [code for code in codes if code >= limit]
    if outside:
        raise SpectrumError(f"{path}: code {outside[0]} does not fit in {header['bits']} bits")
    return header, numpy.array(codes, dtype=float)


def analyse(codes, cycles, bits):
    """Figures of a record that holds exactly `cycles` periods of a sine, with a rectangular window."""
    codes = numpy.asarray(codes, dtype=float)
    samples = len(codes)
    if samples < 16 or samples % 2:
        raise SpectrumError(f"{samples} samples, an even count of at least 16 needed")
    if not 0 < cycles < samples // 2 or math.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples: not coprime and below Nyquist")
    if not numpy.all(numpy.isfinite(codes)):
        raise SpectrumError("the record holds a value that is not finite")

    # one-sided power, the Nyquist bin once
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2.0
    signal = power[cycles]
    others = numpy.delete(power[1:], cycles - 1)
    bins = numpy.delete(numpy.arange(1, len(power)), cycles - 1)

    largest = int(numpy.argmax(power[1:])) + 1
    if largest != cycles:
        raise SpectrumError(f"the largest line is at bin {largest}, not at the {cycles} cycles of the record")
    for neighbour in (cycles - 1, cycles + 1):
        if 0 < neighbour < len(power) and power[neighbour] > signal * 10 ** (-LEAKAGE_DB / 10):
            level = 10 * math.log10(power[neighbour] / signal)
            raise SpectrumError(f"bin {neighbour} is at {level:.1f} dBc beside the fundamental: the record is not coherent")

    noise = others.sum()
    if noise <= 0.0:
        raise SpectrumError("the record holds no noise or distortion at all")
    spur = int(numpy.argmax(others))
    sndr_db = 10 * math.log10(signal / noise)
    amplitude = 2.0 * math.sqrt(signal / 2.0) / samples
    return {
        "sndr_db": sndr_db,
        "sfdr_db": 10 * math.log10(signal / others[spur]),
        "spur_bin": int(bins[spur]),
        "enob": (sndr_db - 1.76) / 6.02,
        "signal_dbfs": 20 * math.log10(amplitude / 2 ** (bits - 1)),
        "samples": samples,
        "cycles": cycles,
    }


def measure(path):
    """Figures of a sine record written by tb/pipeline_sine_tb.sv."""
    header, codes = read_codes(path, ("samples", "cycles", "bits"))
    return analyse(codes, header["cycles"], header["bits"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", help="code file with a 'samples N cycles M bits B' header")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.path)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

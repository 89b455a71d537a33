"""Writes the synthetic inputs of tests/test_datasheet_plots.py into this folder."""

import json
import math
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
HIGH = 1.8
VREF = 0.8
LSB = 1.6 / 1024
RAMP = 0.2e-9


class Waveforms:
    """Piecewise-linear signals, each a list of (time, value) breakpoints, written on their common grid."""

    def __init__(self, names, stop):
        self.names = names
        self.stop = stop
        self.points = {name: [] for name in names}

    def hold(self, name, time, value):
        self.points[name].append((time, value))

    def step(self, name, time, old, new):
        self.points[name] += [(time, old), (time + RAMP, new)]

    def write(self, path):
        grid = sorted({round(t, 13) for points in self.points.values() for t, _ in points} | {0.0, self.stop})
        grid = np.array(grid)
        columns = [grid]
        for name in self.names:
            points = sorted(self.points[name], key=lambda point: point[0])
            columns.append(np.interp(grid, [t for t, _ in points], [v for _, v in points]))
        with open(path, "w") as handle:
            handle.write(" time " + " ".join(self.names) + "\n")
            for row in np.column_stack(columns):
                handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def ideal_code(vin):
    return 1 if vin > VREF / 4 else (-1 if vin < -VREF / 4 else 0)


def clocked(waves, edges, amplify_start):
    """Clock, p2 and p2e around the given rising edges; the amplify phase starts amplify_start after each."""
    for name in ("v(xdut.p2e)", "v(xdut.p2)"):
        waves.hold(name, 0.0, HIGH)
    waves.hold("v(clk)", 0.0, 0.0)
    for edge in edges:
        waves.step("v(clk)", edge, 0.0, HIGH)
        waves.step("v(xdut.p2e)", edge + 0.5e-9, HIGH, 0.0)
        waves.step("v(xdut.p2)", edge + 1.5e-9, HIGH, 0.0)
        waves.step("v(clk)", edge + amplify_start, HIGH, 0.0)
        waves.step("v(xdut.p2e)", edge + amplify_start, 0.0, HIGH)
        waves.step("v(xdut.p2)", edge + amplify_start, 0.0, HIGH)


def constants(waves, names_values):
    for name, value in names_values:
        waves.hold(name, 0.0, value)


def differential(waves, positive, negative, time, old, new):
    waves.step(positive, time, 0.9 + old / 2, 0.9 + new / 2)
    waves.step(negative, time, 0.9 - old / 2, 0.9 - new / 2)


def stage_case():
    """Reset released after clock 2, a search that ends at code 21 with done after 6 clocks, then the
    staircase of the stage bench with gain exactly 2 and 1 LSB of error at +0.6 V."""
    names = ["v(clk)", "v(xdut.p2e)", "v(xdut.p2)", "v(resmp)", "v(resmn)", "v(resap)", "v(resan)",
             "v(xdut.outmp)", "v(xdut.outmn)", "v(xdut.outap)", "v(xdut.outan)", "v(refp)", "v(refn)",
             "v(dhi)", "v(dlo)", "v(done)", "v(rst_n)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)",
             "v(trim4)", "v(inp_s)", "v(inn_s)", "i(vdd)"]
    period = 100e-9
    edges = [10e-9 + index * period for index in range(21)]
    waves = Waveforms(names, edges[-1] + 60e-9)
    clocked(waves, edges, 50e-9)
    constants(waves, [("v(resmp)", 0.9), ("v(resmn)", 0.9), ("v(xdut.outmp)", 0.9), ("v(xdut.outmn)", 0.9),
                      ("v(xdut.outap)", 0.9), ("v(xdut.outan)", 0.9), ("v(refp)", 0.9 + VREF / 2),
                      ("v(refn)", 0.9 - VREF / 2), ("i(vdd)", -1e-3), ("v(rst_n)", 0.0), ("v(done)", 0.0),
                      ("v(dhi)", 0.0), ("v(dlo)", HIGH)])
    waves.step("v(rst_n)", edges[2] + 10e-9, 0.0, HIGH)

    # search, one code a clock from clock 4 on, done with the last
    codes = {3: 16, 4: 24, 5: 20, 6: 22, 7: 21, 8: 21}
    previous = 16
    for bit in range(5):
        waves.hold(f"v(trim{bit})", 0.0, HIGH if (previous >> bit) & 1 else 0.0)
    for clock, code in codes.items():
        for bit in range(5):
            old, new = (previous >> bit) & 1, (code >> bit) & 1
            if old != new:
                waves.step(f"v(trim{bit})", edges[clock] + 10e-9, old * HIGH, new * HIGH)
        previous = code
    waves.step("v(done)", edges[8] + 10e-9, 0.0, HIGH)

    # staircase: level applied 10 ns after clock k, decided at its fall, frozen at clock k + 1
    levels = (0.8, -0.8, 0.6, -0.6, 0.21, -0.21, 0.19, -0.19, 0.05, -0.05)
    vin, residue, high, low = 0.0, 0.0, 0, 1
    for number, level in enumerate(levels + (0.0,)):
        clock = 9 + number
        differential(waves, "v(inp_s)", "v(inn_s)", edges[clock] + 10e-9, vin, level)
        code = ideal_code(level)
        value = 2 * level - code * VREF + (2 * LSB if level == 0.6 else 0.0)
        differential(waves, "v(resap)", "v(resan)", edges[clock] + 50e-9, residue, value)
        waves.step("v(dhi)", edges[clock] + 50e-9, high * HIGH, HIGH if code == 1 else 0.0)
        waves.step("v(dlo)", edges[clock] + 50e-9, low * HIGH, HIGH if code >= 0 else 0.0)
        vin, residue, high, low = level, value, int(code == 1), int(code >= 0)
    waves.write(HERE / "stage.txt")


def settling_case():
    """Full-scale steps of alternating sign at a 100 ns clock, then four at 450 ns. The last two short
    amplify phases settle exponentially with 5 ns from the opposite full scale, for exactly 45 ns."""
    names = ["v(clk)", "v(xdut.p2e)", "v(xdut.p2)", "v(resmp)", "v(resmn)", "v(resap)", "v(resan)",
             "v(xdut.outmp)", "v(xdut.outmn)", "v(xdut.outap)", "v(xdut.outan)", "v(refp)", "v(refn)",
             "v(dhi)", "v(dlo)", "v(inp_s)", "v(inn_s)"]
    edges = [10e-9 + index * 100e-9 for index in range(9)]
    edges += [edges[-1] + index * 450e-9 for index in range(1, 5)]
    waves = Waveforms(names, edges[-1] + 60e-9)
    # p2 crosses half-way 55.6 ns after the clock and p2e 0.6 ns after the next one: 45 ns apart
    amplify_start = 55.5e-9
    clocked(waves, edges, amplify_start)
    constants(waves, [("v(resmp)", 0.9), ("v(resmn)", 0.9), ("v(xdut.outmp)", 0.9), ("v(xdut.outmn)", 0.9),
                      ("v(xdut.outap)", 0.9), ("v(xdut.outan)", 0.9), ("v(refp)", 0.9 + VREF / 2),
                      ("v(refn)", 0.9 - VREF / 2), ("v(dhi)", 0.0), ("v(dlo)", HIGH)])
    vin, residue, high, low = 0.0, 0.0, 0, 1
    for clock in range(len(edges) - 1):
        level = 0.8 if clock % 2 == 0 else -0.8
        code = ideal_code(level)
        differential(waves, "v(inp_s)", "v(inn_s)", edges[clock] + 10e-9, vin, level)
        waves.step("v(dhi)", edges[clock] + amplify_start, high * HIGH, HIGH if code == 1 else 0.0)
        waves.step("v(dlo)", edges[clock] + amplify_start, low * HIGH, HIGH if code >= 0 else 0.0)
        target = 2 * level - code * VREF
        if clock in (6, 7):
            start = edges[clock] + amplify_start + 0.1e-9
            initial = residue
            for offset in (0, 1, 2, 4, 6, 10, 15, 20, 25, 30, 35, 40, 45):
                residue = target + (initial - target) * math.exp(-offset / 5)
                waves.hold("v(resap)", start + offset * 1e-9, 0.9 + residue / 2)
                waves.hold("v(resan)", start + offset * 1e-9, 0.9 - residue / 2)
        else:
            differential(waves, "v(resap)", "v(resan)", edges[clock] + amplify_start, residue, target)
            residue = target
        vin, high, low = level, int(code == 1), int(code >= 0)
    waves.write(HERE / "settle.txt")


def write_scaled(path, frequency, columns):
    """Each column after its own copy of the scale, as ngspice's wrdata writes them by default."""
    with open(path, "w") as handle:
        for index, value in enumerate(frequency):
            handle.write("".join(f" {value: .10e} {column[index]: .10e}" for column in columns) + " \n")


def loop_case(path, dc_gain, first_pole, second_pole):
    frequency = 10 ** np.arange(4, 9.75, 0.1)
    loop = dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    write_scaled(path, frequency, [20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))])


def noise_case():
    frequency = 10 ** np.arange(3, 10.025, 0.05)
    density = 20e-9 * np.sqrt(1 + 1e5 / frequency) / np.sqrt(1 + (frequency / 1e8) ** 2)
    write_scaled(HERE / "noise_density.txt", frequency, [density])


def sine_case(samples=4096, cycles=2039, code=21):
    """An ideal 10-bit quantised coherent sine in the code file format of scripts/spectrum.py, and the
    records.json that names it, as scripts/model_records.py writes them."""
    index = np.arange(samples)
    codes = np.round(511.5 + 511.5 * np.sin(2 * np.pi * cycles * index / samples)).astype(int)
    name = f"sine_code{code}_seed1.txt"
    with open(HERE / name, "w") as handle:
        handle.write(f"samples {samples} cycles {cycles} bits 10\n")
        handle.write("".join(f"{value}\n" for value in codes))
    record = {"code": code, "sine_file": name}
    (HERE / "records.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    stage_case()
    settling_case()
    loop_case(HERE / "loop_main.txt", 1000, 1e4, 1e8)
    loop_case(HERE / "loop_aux.txt", 200, 1e5, 3e8)
    noise_case()
    sine_case()

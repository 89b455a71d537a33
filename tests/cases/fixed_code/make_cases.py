#!/usr/bin/env python3
"""Writes the synthetic waveform files that tests/test_fixed_code.py reads."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

HIGH = 1.8
VCM = 0.9
VREF = 0.799
RAMP = 0.2e-9
NAMES = ["time", "v(clk)", "v(xdut.p2e)", "v(xdut.p2)", "v(resmp)", "v(resmn)", "v(resap)", "v(resan)",
         "v(xdut.outmp)", "v(xdut.outmn)", "v(xdut.outap)", "v(xdut.outan)", "v(refp)", "v(refn)",
         "v(dhi)", "v(dlo)", "v(inp_s)", "v(inn_s)",
         "v(xdut.t0)", "v(xdut.t1)", "v(xdut.t2)", "v(xdut.t3)", "v(xdut.t4)"]

# known answers: signed gain error in % at each code, auxiliary output at plus full scale, adder factor, hold step
GAIN_ERROR_PCT = {16: -0.01, 0: 0.95, 31: -0.9}
AUX_PLUS = {16: 0.5e-3, 0: 8e-3, 31: -6e-3}
ADDER_K = 0.03
HOLD_STEP = 0.4e-3
OFFSET = {16: 0.2e-3, 0: -0.3e-3, 31: 0.1e-3}


def edge(clock):
    return 10e-9 + clock * 100e-9


def conversion(code, sign):
    """Residue held on CA, the live sum of the outputs, the auxiliary output and the sub-ADC code."""
    vin = sign * 0.8
    ideal = 2 * vin - sign * VREF
    residue = (1 + GAIN_ERROR_PCT[code] / 100) * ideal + OFFSET[code]
    aux = sign * AUX_PLUS[code]
    live = residue - ADDER_K * aux - HOLD_STEP
    return {"vin": vin, "residue": residue, "live": live, "aux": aux, "code": sign}


def write(filename, plan, first=1, drop=(), garble_row=None):
    """plan: (trim code, sign) per conversion, sampled from clock first on; sign 0 leaves the input at zero."""
    clocks = first + len(plan) + 1
    # every signal is a step with a 0.2 ns ramp, so rows at each ramp's ends make them all piecewise linear
    events = []

    def step(when, signal, value):
        events.append((when, signal, value))

    start = {"v(clk)": 0.0, "v(xdut.p2e)": 0.0, "v(xdut.p2)": 0.0, "v(dhi)": 0.0, "v(dlo)": HIGH,
             "v(inp_s)": VCM, "v(inn_s)": VCM, "residue": 0.0, "main": 0.0, "aux": 0.0}
    first_code = plan[0][0]
    for bit in range(5):
        start[f"v(xdut.t{bit})"] = HIGH if (first_code >> bit) & 1 else 0.0
    for clock in range(clocks):
        when = edge(clock)
        step(when, "v(clk)", HIGH)
        step(when + 50e-9, "v(clk)", 0.0)
        step(when + 0.5e-9, "v(xdut.p2e)", 0.0)
        step(when + 1.5e-9, "v(xdut.p2)", 0.0)
        step(when + 52e-9, "v(xdut.p2e)", HIGH)
        step(when + 52e-9, "v(xdut.p2)", HIGH)
        step(when + 3e-9, "residue", 0.0)
        step(when + 3e-9, "main", 0.0)
        step(when + 3e-9, "aux", 0.0)
    for index, (code, sign) in enumerate(plan):
        clock = first + index
        when = edge(clock)
        step(when - 30e-9, "v(inp_s)", VCM + sign * 0.4)
        step(when - 30e-9, "v(inn_s)", VCM - sign * 0.4)
        step(when + 3e-9, "trim", code)
        step(when + 51e-9, "v(dhi)", HIGH if sign > 0 else 0.0)
        step(when + 51e-9, "v(dlo)", HIGH if sign >= 0 else 0.0)
        if sign == 0:
            continue
        values = conversion(code, sign)
        step(when + 52e-9, "residue", values["residue"])
        step(when + 52e-9, "main", values["live"] - values["aux"])
        step(when + 52e-9, "aux", values["aux"])
    step(edge(first + len(plan)) - 30e-9, "v(inp_s)", VCM)
    step(edge(first + len(plan)) - 30e-9, "v(inn_s)", VCM)

    expanded = []
    for when, signal, value in events:
        if signal == "trim":
            for bit in range(5):
                expanded.append((when, f"v(xdut.t{bit})", HIGH if (value >> bit) & 1 else 0.0))
        else:
            expanded.append((when, signal, value))
    times = sorted({0.0, edge(clocks - 1) + 15e-9} | {t for t, _, _ in expanded} | {t + RAMP for t, _, _ in expanded})

    def value_at(signal, when):
        level = start[signal]
        for moment, changed, target in sorted(expanded, key=lambda item: item[0]):
            if changed != signal or moment >= when:
                continue
            if when >= moment + RAMP:
                level = target
            else:
                level = level + (target - level) * (when - moment) / RAMP
        return level

    rows = []
    for when in times:
        residue, main, aux = (value_at(signal, when) for signal in ("residue", "main", "aux"))
        row = {
            "time": when, "v(clk)": value_at("v(clk)", when), "v(xdut.p2e)": value_at("v(xdut.p2e)", when),
            "v(xdut.p2)": value_at("v(xdut.p2)", when),
            "v(resap)": VCM + residue / 2, "v(resmn)": VCM, "v(resan)": VCM - residue / 4, "v(resmp)": VCM + residue / 4,
            "v(xdut.outmp)": VCM + main / 2, "v(xdut.outmn)": VCM - main / 2,
            "v(xdut.outap)": VCM + aux / 2, "v(xdut.outan)": VCM - aux / 2,
            "v(refp)": VCM + VREF / 2, "v(refn)": VCM - VREF / 2,
            "v(dhi)": value_at("v(dhi)", when), "v(dlo)": value_at("v(dlo)", when),
            "v(inp_s)": value_at("v(inp_s)", when), "v(inn_s)": value_at("v(inn_s)", when),
        }
        for bit in range(5):
            row[f"v(xdut.t{bit})"] = value_at(f"v(xdut.t{bit})", when)
        rows.append(row)

    names = [name for name in NAMES if name not in drop]
    lines = [" ".join(names)]
    for number, row in enumerate(rows):
        fields = [f"{row[name]:.12g}" for name in names]
        if number == garble_row:
            fields[len(fields) // 2] = "1.2.3"
        lines.append(" ".join(fields))
    (HERE / filename).write_text("\n".join(lines) + "\n")


def main():
    plan = [(16, 1), (16, -1), (0, 1), (0, -1), (31, 1), (31, -1)]
    write("known.txt", plan)
    write("reordered.txt", [(31, -1), (31, 1), (0, -1), (0, 1), (16, -1), (16, 1)])
    write("no_minus.txt", plan[:5] + [(31, 0)])
    write("no_trim_bit.txt", plan, drop=("v(xdut.t2)",))
    write("garbled.txt", plan, garble_row=40)


if __name__ == "__main__":
    main()

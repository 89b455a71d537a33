import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fixed_code"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("fixed_code", ROOT / "benches" / "fixed_code.py")
fixed_code = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fixed_code)

HIGH = 1.8

# the answers built into the case files by make_cases.py
GAIN_ERROR_PCT = {16: -0.01, 0: 0.95, 31: -0.9}
ADDER_K = 0.03
HOLD_STEP_MV = 0.4


# known answers
@pytest.mark.parametrize("name", ["known.txt", "reordered.txt"])
def test_gain_error_at_each_code(name):
    # reordered.txt runs 31, 0, 16 with minus full scale first
    result = fixed_code.figures(CASES / name, HIGH, HIGH)
    assert sorted(result["gain_error_pct"]) == [0, 16, 31]
    for code, value in GAIN_ERROR_PCT.items():
        assert result["gain_error_pct"][code] == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("name", ["known.txt", "reordered.txt"])
def test_adder_factor_and_hold_step(name):
    result = fixed_code.figures(CASES / name, HIGH, HIGH)
    assert result["adder_k"] == pytest.approx(ADDER_K, rel=1e-6)
    assert result["hold_step_mv"] == pytest.approx(HOLD_STEP_MV, rel=1e-6)
    # the cases hold no term in the residue
    assert result["adder_residue_uv"] == pytest.approx(0, abs=1e-3)


def test_window_keeps_only_its_conversions():
    # codes 16 and 0 are frozen at 210 to 510 ns
    result = fixed_code.figures(CASES / "known.txt", HIGH, HIGH, 150e-9, 550e-9)
    assert sorted(result["gain_error_pct"]) == [0, 16]
    assert result["gain_error_pct"][0] == pytest.approx(0.95, abs=1e-6)
    with pytest.raises(fixed_code.MeasurementError):
        fixed_code.figures(CASES / "known.txt", HIGH, HIGH, 150e-9, 450e-9)


def test_trim_bits_read_against_the_analog_supply():
    # the latches swing to the analog supply, so their threshold follows it and not the logic level
    data = fixed_code.stage_post.load(CASES / "known.txt")
    assert fixed_code.latched_code(data, 555e-9, HIGH) == 31
    assert fixed_code.latched_code(data, 555e-9, 4.0) == 0


# inputs that must fail
@pytest.mark.parametrize("name", ["no_minus.txt", "no_trim_bit.txt", "garbled.txt", "absent.txt"])
def test_bad_input_fails(name):
    with pytest.raises(fixed_code.MeasurementError):
        fixed_code.figures(CASES / name, HIGH, HIGH)


def test_sub_adc_code_must_match_the_input(tmp_path):
    lines = (CASES / "known.txt").read_text().splitlines()
    names = lines[0].split()
    dhi = names.index("v(dhi)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[dhi] = "0"
    path = tmp_path / "dhi_low.txt"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(fixed_code.MeasurementError, match="sub-ADC"):
        fixed_code.figures(path, HIGH, HIGH)


# deck
def pwl(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\((.*?)\)", text, re.M | re.S)
    tokens = match.group(1).replace("+", " ").replace("{vdd_logic}", str(HIGH)).split()
    times = [float(token.rstrip("n")) * (1e-9 if token.endswith("n") else 1) for token in tokens[0::2]]
    return np.array(times), np.array([float(token) for token in tokens[1::2]])


def level(text, source, when):
    times, values = pwl(text, source)
    return np.interp(when, times, values)


@pytest.mark.parametrize("codes, ran", [((16, 0, 31), (16, 0, 31)), ((0, 16, 31), (16, 0, 31)),
                                        ((31, 5, 16, 0), (16, 31, 5, 0)), ((31, 5), (31, 5))])
def test_deck_applies_each_code_through_its_two_samples(codes, ran):
    # the mid code runs first wherever the caller lists it
    start = fixed_code.start_clock("tt")
    text = fixed_code.deck("HEADER", "NETLIST", "/root", codes, (start,))
    codes = ran
    for index in range(2 * len(codes)):
        edge = fixed_code.edge(start + index)
        # from just after the clock rises that opens the sample until the next one
        for when in (edge + 3e-9, edge + 99e-9):
            code = sum(1 << bit for bit in range(5) if level(text, f"vt{bit}", when) > HIGH / 2)
            assert code == codes[index // 2]
        vin = level(text, "vinp", edge + 20e-9) - level(text, "vinn", edge + 20e-9)
        assert vin == pytest.approx(0.8 if index % 2 == 0 else -0.8)
    first = fixed_code.edge(start)
    assert level(text, "vinp", first - 31e-9) == pytest.approx(0.9)
    assert level(text, "vinp", fixed_code.edge(start + 2 * len(codes)) + 1e-9) == pytest.approx(0.9)


def test_deck_fills_every_field():
    text = fixed_code.deck("/h/header.spice", "/h/cells.spice", "/root", (16, 0, 31))
    assert text.splitlines()[0].startswith("residue stage at fixed trim codes")
    includes = re.findall(r"^\.include (\S+)", text, re.M)
    assert includes == ["/h/header.spice", "/h/cells.spice", "/root/ip/residue_stage.sp", "/root/ip/signal_path.sp",
                        "/root/ip/subadc.sp", "/root/ip/calcomp.sp"]
    assert "@" not in text
    assert "d_cosim" not in text
    assert re.search(r"^\.options method=gear reltol=1e-3 klu$", text, re.M)
    stop = float(re.search(r"^tran 1n (\S+)n$", text, re.M).group(1)) * 1e-9
    assert stop == pytest.approx(fixed_code.edge(fixed_code.start_clock() + 6) + 15e-9)


def test_later_block_repeats_the_codes():
    start = fixed_code.start_clock("ss_cold")
    text = fixed_code.deck("h", "n", "/r", (16, 0, 31), starts=(start, start + 20))
    for index in range(6):
        early, late = fixed_code.edge(start + index) + 40e-9, fixed_code.edge(start + 20 + index) + 40e-9
        for source in ("vt0", "vt4", "vinp"):
            assert level(text, source, early) == pytest.approx(level(text, source, late))


@pytest.mark.parametrize("codes, starts", [
    ((16, 16), (11,)), ((32,), (11,)), ((), (11,)), ((16, 0), (1,)), ((16, 0, 31), (11, 15)),
])
def test_deck_refuses_a_bad_plan(codes, starts):
    with pytest.raises(ValueError):
        fixed_code.deck("h", "n", "/r", codes, starts)


# running ngspice
@pytest.fixture
def fake_ngspice(monkeypatch):
    outcome = {"code": 0, "log": "Warning: redefinition of .subckt switch_tg, ignored\n"
                                 "Total analysis time (seconds) = 12.5\n", "write": True}

    def run(command, capture_output, text, cwd):
        assert command[:2] == ["ngspice", "-b"]
        assert (pathlib.Path(cwd) / command[2]).exists()
        if outcome["write"]:
            (pathlib.Path(cwd) / fixed_code.WAVEFORMS).write_text((CASES / "known.txt").read_text())
        return subprocess.CompletedProcess(command, outcome["code"], outcome["log"], "")

    monkeypatch.setattr(fixed_code.subprocess, "run", run)
    return outcome


def test_run_returns_the_figures(tmp_path, fake_ngspice):
    result = fixed_code.run(tmp_path, "h", "n", [16, 0, 31], HIGH, HIGH)
    assert result["gain_error_pct"][0] == pytest.approx(0.95, abs=1e-6)
    assert fixed_code.analysis_seconds((tmp_path / fixed_code.LOG).read_text()) == 12.5


def test_run_fails_on_codes_that_were_not_measured(tmp_path, fake_ngspice):
    with pytest.raises(fixed_code.MeasurementError):
        fixed_code.run(tmp_path, "h", "n", [16, 0, 30], HIGH, HIGH)


@pytest.mark.parametrize("change", [
    {"code": 1},
    {"log": "Error: no such vector v(xdut.t0)\n"},
    {"log": "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n"},
    {"log": "Error on line 40 :\n"},
    {"write": False},
])
def test_run_fails_on_a_failed_simulation(tmp_path, fake_ngspice, change):
    fake_ngspice.update(change)
    with pytest.raises(fixed_code.MeasurementError):
        fixed_code.run(tmp_path, "h", "n", [16, 0, 31], HIGH, HIGH)


def test_stale_waveforms_are_not_read(tmp_path, fake_ngspice):
    (tmp_path / fixed_code.WAVEFORMS).write_text((CASES / "known.txt").read_text())
    fake_ngspice["write"] = False
    with pytest.raises(fixed_code.MeasurementError):
        fixed_code.run(tmp_path, "h", "n", [16, 0, 31], HIGH, HIGH)


def test_start_clock_follows_the_corner(monkeypatch):
    assert fixed_code.start_clock("tt") < fixed_code.start_clock("ss_cold")
    assert fixed_code.start_clock("crossed_corner") == max(fixed_code.START_CLOCKS.values())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    text = fixed_code.deck("h", "n", "/r", (16, 0, 31))
    stop = float(re.search(r"^tran 1n (\S+)n$", text, re.M).group(1)) * 1e-9
    assert stop == pytest.approx(fixed_code.edge(fixed_code.start_clock("tt") + 6) + 15e-9)


def test_main_needs_the_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert fixed_code.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stage_post", ROOT / "benches" / "stage_post.py")
stage_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_post)

HIGH = 1.8
PERIOD = 100e-9
NAMES = ["time", "v(clk)", "v(xdut.p1)", "v(xdut.p2e)", "v(xdut.p2)", "v(resmp)", "v(resmn)", "v(resap)", "v(resan)",
         "v(xdut.outmp)", "v(xdut.outmn)", "v(xdut.outap)", "v(xdut.outan)", "v(refp)", "v(refn)",
         "v(dhi)", "v(dlo)", "v(done)", "v(rst_n)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)",
         "v(inp_s)", "v(inn_s)", "i(vdd)"]
AUX_SHIFTS = (-2e-3, 0.0, 3e-3)


def ideal_code(vin):
    return 1 if vin > 0.2 else (-1 if vin < -0.2 else 0)


def waveforms(gain=1.0, levels=(0.8, -0.8, 0.6, -0.6, 0.21, -0.21, 0.19, -0.19, 0.05, -0.05), settle_clock=5,
              done_clock=20, current=1e-3, bad_level=None, bad_error=0.0, adder_k=0.0, hold_step=0.0, residue_term=0.0,
              cm_shift=0.0, aux_cm_shift=0.0, memory=0.0, sample_offset=0.0):
    """A stage that freezes gain * ideal residue at each p2e fall, with the bench's clocking."""
    clocks = 22 + len(levels) + 2
    step = 0.5e-9
    time = np.arange(0, clocks * PERIOD, step)
    phase = np.mod(time - 10e-9, PERIOD)
    clk = np.where((phase >= 0) & (phase < 50e-9), HIGH, 0.0)
    p1 = np.where((phase >= 2e-9) & (phase < 49.5e-9), HIGH, 0.0)
    p2e = np.where((phase >= 52e-9) | (phase < 0.5e-9), HIGH, 0.0)
    p2 = np.where((phase >= 52e-9) | (phase < 1.5e-9), HIGH, 0.0)
    edge_index = np.floor((time - 10e-9) / PERIOD).astype(int)
    vin = np.zeros_like(time)
    residue = np.full_like(time, hold_step)
    live_main = np.zeros_like(time)
    live_aux = np.zeros_like(time)
    dhi = np.zeros_like(time)
    dlo = np.zeros_like(time)
    first = 22
    for number, level in enumerate(levels):
        clock = first + number
        applied = (time >= 10e-9 + clock * PERIOD - 30e-9) & (time < 10e-9 + (clock + 1) * PERIOD - 30e-9)
        vin[applied] = level
        code = ideal_code(level)
        held = (edge_index == clock) & (phase >= 50e-9) | (edge_index == clock + 1) & (phase < 2e-9)
        dhi[held] = HIGH if code == 1 else 0.0
        dlo[held] = HIGH if code >= 0 else 0.0
        value = gain * (2 * level - code * 0.8)
        if bad_level is not None and level == bad_level:
            value += bad_error
        # The main output carries 99 % of the residue and the auxiliary output the rest, plus a few
        # millivolts that move from one to the other as a trim code would.
        amplify = (edge_index == clock) & (phase >= 50e-9) | (edge_index == clock + 1) & (phase < 2e-9)
        aux = 0.01 * value + AUX_SHIFTS[number % len(AUX_SHIFTS)]
        live_main[amplify] = value - aux
        live_aux[amplify] = aux
        frozen = (edge_index == clock + 1) & (phase < 2e-9)
        # the next sample phase keeps a part of the main output and the main amplifier's own offset
        sampling = (edge_index == clock + 1) & (phase >= 2e-9) & (phase < 50e-9)
        live_main[sampling] = memory * (value - aux) + sample_offset
        residue[frozen] = value + adder_k * aux + residue_term * value + hold_step
    # settles 10 ns before the clock edge, clear of the sample grid
    cm_main = np.where(time >= 10e-9 + settle_clock * PERIOD - 10e-9, 0.9 + cm_shift, 0.7)
    cm_aux = cm_main + aux_cm_shift
    done = np.where(time > 10e-9 + done_clock * PERIOD + 0.5e-9, HIGH, 0.0)
    rst_n = np.where(time > 1030e-9, HIGH, 0.0)
    columns = {
        "time": time, "v(clk)": clk, "v(xdut.p1)": p1, "v(xdut.p2e)": p2e, "v(xdut.p2)": p2,
        "v(resap)": 0.9 + residue / 4, "v(resmn)": 0.9 - residue / 4,
        "v(resan)": 0.9 - residue / 4, "v(resmp)": 0.9 + residue / 4,
        "v(xdut.outmp)": cm_main + live_main / 2, "v(xdut.outmn)": cm_main - live_main / 2,
        "v(xdut.outap)": cm_aux + live_aux / 2, "v(xdut.outan)": cm_aux - live_aux / 2,
        "v(refp)": np.full_like(time, 1.3), "v(refn)": np.full_like(time, 0.5),
        "v(dhi)": dhi, "v(dlo)": dlo, "v(done)": done, "v(rst_n)": rst_n,
        "v(trim0)": np.full_like(time, HIGH), "v(trim1)": np.zeros_like(time), "v(trim2)": np.zeros_like(time),
        "v(trim3)": np.zeros_like(time), "v(trim4)": np.full_like(time, HIGH),
        "v(inp_s)": 0.9 + vin / 2, "v(inn_s)": 0.9 - vin / 2, "i(vdd)": np.full_like(time, -current),
    }
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in NAMES]))


def test_ideal_stage_has_no_error():
    result = stage_post.figures(waveforms(), 1.8, HIGH)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["residue_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["trim_code"] == 17


def test_gain_error_sign_and_size():
    high = stage_post.figures(waveforms(gain=1.002), 1.8, HIGH)
    low = stage_post.figures(waveforms(gain=0.999), 1.8, HIGH)
    assert high["gain_error_signed_pct"] == pytest.approx(0.2, rel=1e-3)
    assert low["gain_error_signed_pct"] == pytest.approx(-0.1, rel=1e-3)
    assert low["gain_error_pct"] == pytest.approx(0.1, rel=1e-3)


def test_residue_error_in_input_lsb():
    # 3.125 mV of residue error on one level is one LSB at the input, less its share of the mean offset
    levels = (0.8, -0.8, 0.6, -0.6, 0.21, -0.21, 0.19, -0.19, 0.05, -0.05)
    result = stage_post.figures(waveforms(bad_level=0.6, bad_error=2 * stage_post.LSB), 1.8, HIGH)
    assert result["residue_error_lsb"] == pytest.approx(1 - 1 / len(levels), rel=1e-3)


def test_worst_error_picked_in_either_order():
    first = stage_post.figures(waveforms(levels=(0.8, -0.8, 0.6, -0.6, 0.21, -0.21, 0.19, -0.19, 0.05, -0.05),
                                         bad_level=-0.6, bad_error=0.004), 1.8, HIGH)
    second = stage_post.figures(waveforms(levels=(-0.6, 0.6, -0.8, 0.8, -0.21, 0.21, -0.19, 0.19, -0.05, 0.05),
                                          bad_level=-0.6, bad_error=0.004), 1.8, HIGH)
    assert first["residue_error_lsb"] == pytest.approx(second["residue_error_lsb"], rel=1e-6)
    assert first["residue_error_lsb"] > 1


def test_startup_and_calibration_clocks():
    result = stage_post.figures(waveforms(settle_clock=7, done_clock=20), 1.8, HIGH)
    # edges after the 200 ns ramp are clocks 2, 3, ...; the common mode is right from clock 7
    assert result["startup_clocks"] == 6
    # reset is released at 1030 ns; edges 11 to 20 lie before done
    assert result["cal_clocks"] == 10


def test_power_from_supply_current():
    result = stage_post.figures(waveforms(current=2e-3), 1.8, HIGH)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_file_round_trip_and_failures(tmp_path):
    path = tmp_path / "stage.txt"
    write(path, waveforms())
    assert stage_post.figures(stage_post.load(path), 1.8, HIGH)["cal_clocks"] == 10
    with pytest.raises(stage_post.MeasurementError):
        stage_post.load(tmp_path / "missing.txt")
    path.write_text("time v(clk)\n0 1 2\nnot numbers\n")
    with pytest.raises(stage_post.MeasurementError):
        stage_post.load(path)


def test_missing_done_fails():
    columns = waveforms()
    columns["v(done)"] = np.zeros_like(columns["time"])
    with pytest.raises(stage_post.MeasurementError):
        stage_post.figures(columns, 1.8, HIGH)


def test_unsettled_common_mode_counts_past_the_run():
    columns = waveforms(settle_clock=1000)
    result = stage_post.figures(columns, 1.8, HIGH)
    edges = stage_post.crossings(columns["time"], columns["v(clk)"], HIGH / 2, True)
    assert result["startup_clocks"] == int((edges > stage_post.RAMP_END).sum()) + 1
    assert result["startup_clocks"] > 16


def test_adder_factor_and_hold_step():
    result = stage_post.figures(waveforms(adder_k=0.08, hold_step=-0.5e-3), 1.8, HIGH)
    assert result["adder_k"] == pytest.approx(0.08, rel=1e-3)
    assert result["hold_step_mv"] == pytest.approx(-0.5, rel=1e-3)
    flipped = stage_post.figures(waveforms(adder_k=-0.08), 1.8, HIGH)
    assert flipped["adder_k"] == pytest.approx(-0.08, rel=1e-3)


@pytest.mark.parametrize("adder_k, residue_term", [(0.03, -3e-5), (-0.03, 3e-5), (0.0, 6e-5)])
def test_adder_factor_apart_from_a_term_in_the_residue(adder_k, residue_term):
    result = stage_post.figures(waveforms(adder_k=adder_k, hold_step=0.2e-3, residue_term=residue_term), 1.8, HIGH)
    assert result["adder_k"] == pytest.approx(adder_k, abs=1e-6)
    assert result["adder_residue_uv"] == pytest.approx(residue_term * 0.8e6, rel=1e-3)
    assert result["hold_step_mv"] == pytest.approx(0.2, rel=1e-3)


def test_adder_factor_needs_auxiliary_apart_from_the_residue():
    columns = waveforms()
    # an auxiliary output that is exactly a hundredth of the live sum
    main = columns["v(xdut.outmp)"] - columns["v(xdut.outmn)"]
    common = 0.5 * (columns["v(xdut.outmp)"] + columns["v(xdut.outmn)"])
    aux = main / 99
    columns["v(xdut.outap)"] = common + aux / 2
    columns["v(xdut.outan)"] = common - aux / 2
    with pytest.raises(stage_post.MeasurementError, match="told apart"):
        stage_post.figures(columns, 1.8, HIGH)


def test_adder_factor_needs_auxiliary_spread():
    columns = waveforms()
    columns["v(xdut.outap)"] = columns["v(xdut.outan)"].copy()
    with pytest.raises(stage_post.MeasurementError):
        stage_post.figures(columns, 1.8, HIGH)


def test_common_modes_after_23_clocks():
    result = stage_post.figures(waveforms(cm_shift=3e-3, aux_cm_shift=-10e-3), 1.8, HIGH)
    assert result["cm_main_mv"] == pytest.approx(3, abs=1e-6)
    assert result["cm_aux_mv"] == pytest.approx(-7, abs=1e-6)
    assert result["cm_main_abs_mv"] == pytest.approx(3, abs=1e-6)
    assert result["cm_aux_abs_mv"] == pytest.approx(7, abs=1e-6)
    swapped = stage_post.figures(waveforms(cm_shift=-7e-3, aux_cm_shift=10e-3), 1.8, HIGH)
    assert swapped["cm_main_abs_mv"] == pytest.approx(7, abs=1e-6)
    assert swapped["cm_aux_abs_mv"] == pytest.approx(3, abs=1e-6)


@pytest.mark.parametrize("memory", [2e-4, -2e-4])
def test_memory_apart_from_the_sample_phase_offset(memory):
    result = stage_post.figures(waveforms(memory=memory, sample_offset=1.5e-3), 1.8, HIGH)
    assert result["memory_pct"] == pytest.approx(0.02, rel=1e-3)
    assert result["memory_offset_mv"] == pytest.approx(1.5, rel=1e-3)
    doubled = stage_post.figures(waveforms(memory=2 * memory), 1.8, HIGH)
    assert doubled["memory_pct"] == pytest.approx(0.04, rel=1e-3)


def test_memory_needs_full_scale_residues_of_both_signs():
    levels = (0.8, -0.8, 0.8, 0.6, 0.6, 0.19, 0.05, -0.05, 0.19, 0.05)
    with pytest.raises(stage_post.MeasurementError, match="each sign"):
        stage_post.figures(waveforms(levels=levels), 1.8, HIGH)


def test_missing_sample_phase_fails():
    columns = waveforms()
    del columns["v(xdut.p1)"]
    with pytest.raises(stage_post.MeasurementError, match="p1"):
        stage_post.figures(columns, 1.8, HIGH)

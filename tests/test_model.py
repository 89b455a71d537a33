import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

CF2 = 4e-13


def run_output(couplings, feedback=CF2):
    lines = ["Circuit: coupling network at every trim code", "Doing analysis at TEMP = 27.000000"]
    lines += [f"coupling {code} {value:.6E} {feedback:.6E}" for code, value in enumerate(couplings)]
    return "\n".join(lines) + "\n"


def even_couplings(step_fraction):
    # c from 1 - 15.5 steps to 1 + 15.5 steps
    return [CF2 * (1 + (code - 15.5) * step_fraction) for code in range(32)]


def test_even_steps_known_answer():
    figures = model.trim_figures(model.coupling_ratios(run_output(even_couplings(0.0005))))
    assert figures["trim_step_min_pct"] == pytest.approx(0.05, rel=1e-4)
    assert figures["trim_step_max_pct"] == pytest.approx(0.05, rel=1e-4)
    assert figures["trim_range_pct"] == pytest.approx(1.55, rel=1e-4)


def test_ratio_to_cf2_not_absolute():
    # the same couplings against twice the Cf2 give half the steps
    figures = model.trim_figures(model.coupling_ratios(run_output(even_couplings(0.0005), feedback=2 * CF2)))
    assert figures["trim_step_max_pct"] == pytest.approx(0.025, rel=1e-4)


@pytest.mark.parametrize("where", [3, 27])
def test_one_uneven_step_picked_both_ways(where):
    couplings = even_couplings(0.0005)
    # a short step at one code and a long one at another, in either order along the codes
    other = 31 - where
    for code in range(where + 1, 32):
        couplings[code] -= CF2 * 0.0003
    for code in range(other + 1, 32):
        couplings[code] += CF2 * 0.0004
    figures = model.trim_figures(model.coupling_ratios(run_output(couplings)))
    assert figures["trim_step_min_pct"] == pytest.approx(0.02, rel=1e-4)
    assert figures["trim_step_max_pct"] == pytest.approx(0.09, rel=1e-4)


def test_backward_step_is_negative():
    couplings = even_couplings(0.0005)
    for code in range(16, 32):
        couplings[code] -= CF2 * 0.004
    figures = model.trim_figures(model.coupling_ratios(run_output(couplings)))
    assert figures["trim_step_min_pct"] == pytest.approx(-0.35, rel=1e-4)


def test_missing_code_fails():
    text = run_output(even_couplings(0.0005)).replace("coupling 7 ", "other 7 ")
    with pytest.raises(model.MeasurementError, match="codes \\[7\\]"):
        model.coupling_ratios(text)


@pytest.mark.parametrize("line", ["coupling 5 3.9E-13", "coupling 5 nan-ish 4E-13", "coupling five 3.9E-13 4E-13"])
def test_garbled_line_fails(line):
    text = run_output(even_couplings(0.0005)) + line + "\n"
    with pytest.raises(model.MeasurementError):
        model.coupling_ratios(text)


def test_repeated_code_fails():
    text = run_output(even_couplings(0.0005)) + "coupling 4 3.9E-13 4E-13\n"
    with pytest.raises(model.MeasurementError, match="twice"):
        model.coupling_ratios(text)


def test_wrong_sign_cf2_fails():
    with pytest.raises(model.MeasurementError):
        model.coupling_ratios(run_output(even_couplings(0.0005), feedback=-CF2))


def test_empty_run_fails():
    with pytest.raises(model.MeasurementError):
        model.coupling_ratios("")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model.MeasurementError, match="SIGNOFF_HEADER"):
        model.environment()


def test_cf2_units_from_signal_path():
    units = model.cf2_units(model.SIGNAL_PATH.read_text())
    assert units["p"] == ["sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85"] * 2
    assert units["n"] == units["p"]


def test_cf2_units_unequal_sides_fail():
    text = ("xcf2p0 bf2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
            "xcf2n0 bf2n gan sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85\n")
    with pytest.raises(model.MeasurementError):
        model.cf2_units(text)


def test_cf2_units_missing_fail():
    with pytest.raises(model.MeasurementError):
        model.cf2_units("xcs2p0 bs2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n")


def test_calibration_couplings_read_apart():
    conversion = even_couplings(0.0005)
    calibration = [value + CF2 * 0.00025 for value in conversion]
    text = run_output(conversion) + "".join(
        f"coupling_cal {code} {value:.6E} {CF2:.6E}\n" for code, value in enumerate(calibration))
    assert model.coupling_ratios(text)[16] == pytest.approx(1 + 0.5 * 0.0005, rel=1e-6)
    assert model.coupling_ratios(text, "coupling_cal")[16] == pytest.approx(1 + 0.0005, rel=1e-6)


def test_comparator_unit_from_calcomp():
    assert model.comparator_unit(model.CALCOMP.read_text()) == "sky130_fd_pr__cap_mim_m3_1 w=7 l=7"


def test_comparator_units_unlike_fail():
    text = ("xcmap sp bap sky130_fd_pr__cap_mim_m3_1 w=7 l=7\n"
            "xcmbp sp bbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7\n"
            "xcxp sp bxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n")
    with pytest.raises(model.MeasurementError):
        model.comparator_unit(text)


def test_comparator_noise_known_answer():
    # 100 fF units at 300 K: sqrt(2 k T 300 fF) / 100 fF is about 0.50 mV
    noise = model.comparator_noise(100e-15, 300 - 273.15)
    assert noise == pytest.approx(4.985e-4, rel=1e-3)
    # four times the unit gives half the noise
    assert model.comparator_noise(400e-15, 300 - 273.15) == pytest.approx(noise / 2, rel=1e-9)
    with pytest.raises(model.MeasurementError):
        model.comparator_noise(-1e-15, 27)


def one_pole(corner_hz, white, decades=(3, 11), per_decade=2000):
    count = (decades[1] - decades[0]) * per_decade + 1
    frequency = [10 ** (decades[0] + index / per_decade) for index in range(count)]
    density = [white / math.sqrt(1 + (f / corner_hz) ** 2) for f in frequency]
    return frequency, density


@pytest.mark.parametrize("corner_hz, interval", [(20e6, 100e-9), (2e6, 100e-9), (20e6, 10e-9), (1e4, 100e-9)])
def test_sampled_difference_of_one_pole_noise(corner_hz, interval):
    # 2 S0 integral of (1 - cos 2 pi f T) / (1 + (f/fp)^2) is pi S0 fp (1 - exp(-2 pi fp T))
    white = 10e-9
    expected = math.sqrt(math.pi * white ** 2 * corner_hz * (1 - math.exp(-2 * math.pi * corner_hz * interval)))
    found = model.sampled_difference_rms(*one_pole(corner_hz, white), interval)
    assert found == pytest.approx(expected, rel=2e-3)


def test_sampled_difference_cancels_slow_noise():
    # a 10 kHz pole is nearly the same at both instants 100 ns apart, so a tenth of its rms is left
    frequency, density = one_pole(1e4, 1e-6, decades=(0, 9))
    slow = model.sampled_difference_rms(frequency, density, 100e-9)
    assert slow < 0.12 * math.sqrt(math.pi / 2 * 1e4) * 1e-6


def test_preamplifier_noise_known_answer():
    gains = {"span_gain": 100.0, "attenuation": 0.3, "first_gain": 10.0, "store_ff": 100.0}
    # a silent amplifier leaves the stored kT/C divided by the first gain and the attenuation
    silent = ([1e3, 1e9], [0.0, 0.0])
    stored = model.preamplifier_noise(silent, gains, 300 - 273.15)
    assert stored == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 100e-15) / 3, rel=1e-6)
    # a huge storage capacitor leaves the amplifier's share, referred through the span gain
    spectrum = one_pole(20e6, 10e-6)
    amplifier = model.preamplifier_noise(spectrum, dict(gains, store_ff=1e12), 300 - 273.15)
    assert amplifier == pytest.approx(model.sampled_difference_rms(*spectrum, 100e-9) / 100, rel=1e-4)
    both = model.preamplifier_noise(spectrum, gains, 300 - 273.15)
    assert both == pytest.approx(math.hypot(stored, amplifier), rel=1e-4)


@pytest.mark.parametrize("gains", [{"span_gain": 100.0, "attenuation": 0.3, "first_gain": 10.0},
                                   {"span_gain": -100.0, "attenuation": 0.3, "first_gain": 10.0, "store_ff": 100.0}])
def test_preamplifier_noise_needs_every_gain(gains):
    with pytest.raises(model.MeasurementError):
        model.preamplifier_noise(([1e3, 1e9], [1e-9, 1e-9]), gains, 27)


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-9]),                      # one point
    ([1e3, 1e4], [1e-9]),                 # unequal lengths
    ([1e4, 1e3], [1e-9, 1e-9]),           # falling frequencies, as with swapped columns
    ([1e3, 1e4], [1e-9, float("nan")]),
    ([1e3, 1e4], [1e-9, -1e-9]),
])
def test_sampled_difference_bad_spectrum_fails(frequency, density):
    with pytest.raises(model.MeasurementError):
        model.sampled_difference_rms(frequency, density, 100e-9)


def test_spectrum_read_and_bad_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0000000000e+03  5.85e-05 \n 1.1220184543e+03  5.46e-05 \n")
    assert model.read_spectrum(good) == ([1000.0, 1122.0184543], [5.85e-05, 5.46e-05])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e+03  5.85e-05 \n 1.1e+03 \n")
    with pytest.raises(model.MeasurementError):
        model.read_spectrum(garbled)
    with pytest.raises(model.MeasurementError):
        model.read_spectrum(tmp_path / "absent.txt")


def test_figures_of_reads_each_name_once():
    text = "Doing analysis\nloop_gain_main = 1.1e3\nugf_main_hz = 7.1e+07\nother = 3\n"
    assert model.figures_of(text, ["loop_gain_main", "ugf_main_hz"]) == {
        "loop_gain_main": 1100.0, "ugf_main_hz": 7.1e7}


@pytest.mark.parametrize("text", [
    "loop_gain_main = 1.1e3\n",
    "loop_gain_main = 1.1e3\nugf_main_hz = 7.1e7\nugf_main_hz = 7.2e7\n",
    "loop_gain_main = big\nugf_main_hz = 7.1e7\n",
    "loop_gain_main = nan\nugf_main_hz = 7.1e7\n",
])
def test_figures_of_missing_twice_or_garbled_fails(text):
    with pytest.raises(model.MeasurementError):
        model.figures_of(text, ["loop_gain_main", "ugf_main_hz"])


def test_command_deck_swaps_leaf_cells_for_the_netlist():
    source = ("title line\n.include $ROOT/ip/signal_path.sp\n.include $ROOT/ip/ota_main.sp\n"
              "v1 a 0 1\n.control\nop\n.endc\n.end\n")
    text = model.command_deck(source, "/h.spice", "/n.spice", {"ota_main"}, control=".control\nac lin 1 1 1\n.endc")
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert f".include {model.ROOT}/ip/signal_path.sp" in lines
    assert not any("ota_main" in line for line in lines)
    assert "ac lin 1 1 1" in lines and "op" not in lines


def test_command_deck_without_control_block_fails():
    with pytest.raises(model.MeasurementError):
        model.command_deck("title\nv1 a 0 1\n.end\n", "/h", "/n", set(), control=".control\n.endc")


def test_unknown_argument_is_refused(capsys):
    assert model.main(["--trim"]) == 2
    assert "usage" in capsys.readouterr().err


def test_trim_only_run_needs_the_signoff_environment(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main(["--trim-only"]) == 1
    assert "must be set" in capsys.readouterr().err

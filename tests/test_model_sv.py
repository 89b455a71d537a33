import importlib.util
import math
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"


def load(name):
    spec = importlib.util.spec_from_file_location(f"test_{name}", ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spectrum = load("spectrum")
linearity = load("linearity")
model_run = load("model_run")

IDEAL_SNDR_DB = 6.02 * 10 + 1.76 - 0.5   # 10 bits at -0.5 dBFS


# parameter files

def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = words[1:]
    return values


def write_parameters(folder, base="example.txt", drop=(), **changes):
    values = read_parameters(CASES / base)
    for name, value in changes.items():
        values[name] = [str(item) for item in value] if isinstance(value, (list, tuple)) else [str(value)]
    lines = [f"{name} {' '.join(items)}" for name, items in values.items() if name not in drop]
    path = folder / f"parameters_{len(list(folder.glob('parameters_*')))}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_error(loop_gain, ugf_hz, amplify_s):
    return 1 / (1 + loop_gain) + loop_gain / (1 + loop_gain) * math.exp(-2 * math.pi * ugf_hz * amplify_s)


def expected_gain_error_pct(values, code):
    """Span at plus and minus full scale, worked out by hand from the stage equations."""
    number = lambda name: float(values[name][0])
    e1 = loop_error(number("loop_gain_main"), number("ugf_main_hz"), number("amplify_s"))
    e2 = loop_error(number("loop_gain_aux"), number("ugf_aux_hz"), number("amplify_s"))
    k = number("adder_k")
    delta = float(values["coupling"][code]) - 1
    exact = e1 * (k - e2 * (1 + k)) - delta * (1 + k) * (1 - e1) * (1 - e2)
    approximate = -delta * (1 + k) * (1 - e1) * (1 - e2) + e1 * (k - e2)
    assert exact == pytest.approx(approximate, abs=e1 * e2 * abs(k) * 1.01 + 1e-15)
    return 100 * exact


# spectrum.py

def coherent_sine(amplitude, cycles=2039, samples=4096, phase=0.3):
    index = numpy.arange(samples)
    return amplitude * numpy.sin(2 * numpy.pi * cycles * index / samples + phase)


def test_quantized_sine_gives_ideal_sndr():
    amplitude = 512 * 10 ** (-0.5 / 20)
    codes = numpy.clip(numpy.floor(coherent_sine(amplitude) + 512), 0, 1023)
    figures = spectrum.analyse(codes, 2039, 10)
    assert figures["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_second_tone_gives_exact_sndr_and_sfdr():
    # 400 codes against 4 codes of a tone at bin 700: 40 dB either way
    record = 512 + coherent_sine(400) + coherent_sine(4, cycles=700, phase=1.1)
    figures = spectrum.analyse(record, 2039, 10)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == 700
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(400 / 512), abs=1e-6)


def test_tone_at_nyquist_counted_once():
    # a full-amplitude tone at Nyquist carries twice the power of a sine of the same amplitude
    samples = 4096
    record = 512 + coherent_sine(400) + 4 * (-1.0) ** numpy.arange(samples)
    figures = spectrum.analyse(record, 2039, 10)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(400 ** 2 / 2 / 4 ** 2), abs=1e-6)
    assert figures["spur_bin"] == samples // 2


def folded(harmonic, cycles=2039, samples=4096):
    position = harmonic * cycles % samples
    return min(position, samples - position)


@pytest.mark.parametrize("second_dbc, third_dbc", [(-75.0, -70.0), (-70.0, -75.0)])
def test_larger_harmonic_sets_sfdr_in_either_order(second_dbc, third_dbc):
    record = (coherent_sine(1.0) + 10 ** (second_dbc / 20) * coherent_sine(1.0, cycles=folded(2))
              + 10 ** (third_dbc / 20) * coherent_sine(1.0, cycles=folded(3)))
    figures = spectrum.analyse(record, 2039, 10)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=1e-6)
    assert figures["spur_bin"] == folded(2 if second_dbc > third_dbc else 3)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -7.5 + 10 ** -7.0), abs=1e-6)


def test_non_coherent_record_rejected():
    record = 512 + coherent_sine(400, cycles=2039.3)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.analyse(record, 2039, 10)


def test_record_at_other_frequency_rejected():
    with pytest.raises(spectrum.SpectrumError, match="largest line"):
        spectrum.analyse(512 + coherent_sine(400, cycles=1999), 2039, 10)


@pytest.mark.parametrize("cycles", [2040, 2048, 0, 3000])
def test_cycles_not_coprime_or_above_nyquist_rejected(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(512 + coherent_sine(400, cycles=cycles), cycles, 10)


def write_record(folder, header, codes):
    path = folder / "codes.txt"
    path.write_text(header + "\n" + "\n".join(str(code) for code in codes) + "\n")
    return path


def quantized_record():
    return [int(code) for code in numpy.floor(512 + coherent_sine(500))]


def test_record_file_measured(tmp_path):
    path = write_record(tmp_path, "samples 4096 cycles 2039 bits 10", quantized_record())
    assert spectrum.measure(path)["sndr_db"] == pytest.approx(IDEAL_SNDR_DB + 0.5 + 20 * math.log10(500 / 512),
                                                              abs=0.3)


def test_wrong_length_record_rejected(tmp_path):
    path = write_record(tmp_path, "samples 4096 cycles 2039 bits 10", quantized_record()[:-1])
    with pytest.raises(spectrum.SpectrumError, match="4095 codes"):
        spectrum.measure(path)


@pytest.mark.parametrize("header", ["samples 4096 bits 10", "cycles 2039 bits 10 samples", "", "samples 4096 cycles "
                                    "2039.5 bits 10", "samples 4096 cycles 2039 bits 10 bits 10"])
def test_bad_header_rejected(tmp_path, header):
    path = write_record(tmp_path, header, quantized_record())
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(path)


@pytest.mark.parametrize("bad", ["5x", "-3", "1.5", "", "1024"])
def test_garbled_code_rejected(tmp_path, bad):
    codes = quantized_record()
    codes[100] = bad
    path = write_record(tmp_path, "samples 4096 cycles 2039 bits 10", codes)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(path)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(tmp_path / "empty.txt")


# linearity.py

def ramp_from_histogram(histogram):
    return numpy.repeat(numpy.arange(len(histogram)), histogram)


@pytest.mark.parametrize("wide, narrow", [(5, 9), (9, 5)])
def test_wide_and_narrow_code_in_either_order(wide, narrow):
    histogram = [30] + [10] * 14 + [30]
    histogram[wide] = 15
    histogram[narrow] = 5
    figures = linearity.analyse(ramp_from_histogram(histogram), 4)
    assert figures["samples_per_code"] == pytest.approx(10.0)
    assert figures["dnl_max"] == pytest.approx(0.5)
    assert figures["dnl_max_code"] == wide
    assert figures["dnl_min"] == pytest.approx(-0.5)
    assert figures["dnl_min_code"] == narrow
    # the line between the wide and the narrow code is shifted by half an LSB
    if wide < narrow:
        assert (figures["inl_max"], figures["inl_min"]) == pytest.approx((0.5, 0.0))
        assert figures["inl_max_transition"] == wide + 1
    else:
        assert (figures["inl_max"], figures["inl_min"]) == pytest.approx((0.0, -0.5))
        assert figures["inl_min_transition"] == narrow + 1
    assert figures["missing_codes"] == []


def test_missing_codes_listed():
    histogram = [30] + [10] * 14 + [30]
    histogram[3] = 0
    histogram[11] = 0
    histogram[4] = 20
    histogram[12] = 20
    figures = linearity.analyse(ramp_from_histogram(histogram), 4)
    assert figures["missing_codes"] == [3, 11]
    assert figures["dnl_min"] == pytest.approx(-1.0)
    assert figures["dnl_max"] == pytest.approx(1.0)


@pytest.mark.parametrize("end", [0, 15])
def test_ramp_short_of_an_end_fails(end):
    histogram = [30] + [10] * 14 + [30]
    histogram[end] = 0
    with pytest.raises(linearity.LinearityError, match="overdrive"):
        linearity.analyse(ramp_from_histogram(histogram), 4)


def test_linearity_file_checks(tmp_path):
    histogram = [30] + [10] * 14 + [30]
    codes = list(ramp_from_histogram(histogram))
    path = write_record(tmp_path, f"samples {len(codes)} bits 4", codes)
    assert linearity.measure(path)["dnl_max"] == pytest.approx(0.0)
    path = write_record(tmp_path, f"samples {len(codes)} bits 4", codes[:-1])
    with pytest.raises(linearity.LinearityError):
        linearity.measure(path)
    path = write_record(tmp_path, f"samples {len(codes)} bits 4", codes[:-1] + ["x"])
    with pytest.raises(linearity.LinearityError):
        linearity.measure(path)
    with pytest.raises(linearity.LinearityError):
        linearity.measure(tmp_path / "none.txt")


# stage model

GAIN_SETS = [
    {},
    # low main loop gain and a large adder factor, so that e1 k is visible
    {"loop_gain_main": 120, "adder_k": 0.05, "hold_step_v": 2e-3, "ratio_main": 1.02, "ratio_aux": 0.97},
    # negative k, and a main loop that has not settled at the end of the amplify phase
    {"loop_gain_main": 5000, "ugf_main_hz": 1.5e7, "adder_k": -0.03,
     "coupling": [1.004 - 0.0005 * code for code in range(32)]},
]


@pytest.mark.parametrize("changes", GAIN_SETS)
def test_gain_error_matches_hand_formula(tmp_path, changes):
    path = write_parameters(tmp_path, **changes)
    values = read_parameters(path)
    errors = model_run.gain_errors(path, [0, 16, 31], tmp_path)
    assert sorted(errors) == [0, 16, 31]
    for code, error in errors.items():
        assert error == pytest.approx(expected_gain_error_pct(values, code), abs=1e-7)


def test_example_gain_errors(tmp_path):
    errors = model_run.gain_errors(CASES / "example.txt", [0, 16, 31], tmp_path)
    assert errors[0] == pytest.approx(0.800107, abs=1e-6)
    assert errors[16] == pytest.approx(-0.147316, abs=1e-6)
    assert errors[31] == pytest.approx(-1.03553, abs=1e-5)


@pytest.mark.parametrize("fault", [
    {"drop": ("adder_k",)},
    {"drop": ("coupling_cal",)},
    {"coupling": [1.0] * 31},
    {"coupling_cal": [1.0] * 33},
    {"vref": "0.8V"},
    {"input_noise_v": "1e-"},
    {"gain_main": 2700},
    {"loop_gain_aux": [224, 225]},
    {"subadc_low": 0.3},
])
def test_bad_parameter_file_stops_the_run(tmp_path, fault):
    path = write_parameters(tmp_path, **fault)
    with pytest.raises(model_run.ModelRunError, match="stage parameters"):
        model_run.gain_errors(path, [16], tmp_path)


def test_comments_and_blank_lines_allowed(tmp_path):
    path = tmp_path / "commented.txt"
    lines = (CASES / "example.txt").read_text().splitlines()
    path.write_text("# stage at tt\n\n" + "\n".join(f"{line}   # SI units\t" for line in lines) + "\n")
    assert model_run.gain_errors(path, [16], tmp_path)[16] == pytest.approx(-0.147316, abs=1e-6)


def test_repeated_name_stops_the_run(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text((CASES / "example.txt").read_text() + "vref 0.9\n")
    with pytest.raises(model_run.ModelRunError, match="twice"):
        model_run.gain_errors(path, [16], tmp_path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError):
        model_run.gain_errors(tmp_path / "none.txt", [16], tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_run.ModelRunError, match="not installed"):
        model_run.gain_errors(CASES / "example.txt", [16], tmp_path)


# pipeline

def test_ideal_pipeline_ramp_gives_every_code_exactly(tmp_path):
    figures = model_run.ramp(CASES / "ideal.txt", tmp_path, code=16, per_code=16, overrange=8, noise=True)
    histogram = figures["histogram"]
    assert list(histogram[1:-1]) == [16] * 1022
    assert histogram[0] == histogram[-1] == 9 * 16
    assert max(abs(figures["dnl_max"]), abs(figures["dnl_min"])) < 0.01
    assert max(abs(figures["inl_max"]), abs(figures["inl_min"])) < 0.01


def test_redundancy_absorbs_sub_adc_offsets(tmp_path):
    path = write_parameters(tmp_path, base="ideal.txt", subadc_low=-0.35, subadc_high=0.05)
    histogram = model_run.ramp(path, tmp_path, per_code=4)["histogram"]
    assert list(histogram[1:-1]) == [4] * 1022


def test_ideal_pipeline_sine_gives_ideal_sndr(tmp_path):
    path = model_run.sine(CASES / "ideal.txt", tmp_path, samples=4096, seed=1, code=16)
    figures = model_run.sndr(path)
    assert figures["cycles"] == 2039
    assert figures["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.02)


def test_stage_noise_is_input_referred(tmp_path):
    # 2 mV rms at the input beside the quantization noise of a 1.5625 mV LSB
    noise_v, lsb = 2e-3, 1.6 / 1024
    path = write_parameters(tmp_path, base="ideal.txt", input_noise_v=noise_v)
    amplitude = 0.8 * 10 ** (-0.5 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (noise_v ** 2 + lsb ** 2 / 12))
    assert model_run.sndr(model_run.sine(path, tmp_path, seed=3))["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("code", [0, 31])
def test_stage_gain_error_shows_at_sub_adc_thresholds(tmp_path, code):
    # The code jumps by -256 g LSB where d changes (at +-0.2 V, codes 384 and 640): about -2.0 LSB at code 0
    # (two codes twice as wide) and +2.65 LSB at code 31 (two missing codes).
    figures = model_run.ramp(CASES / "example.txt", tmp_path, code=code, per_code=4, noise=False)
    if code == 0:
        assert figures["missing_codes"] == []
        assert figures["dnl_max"] == pytest.approx(1.0, abs=0.1)
        assert figures["dnl_max_code"] in (383, 384, 639, 640)
    else:
        assert figures["missing_codes"] == [383, 384, 639, 640]


# calibration

def predicted_noiseless_code(values):
    """Codes whose comparison, half a step up, finds the weighed span above 2 vref."""
    number = lambda name: float(values[name][0])
    vref = number("vref")
    e1 = loop_error(number("loop_gain_main"), number("ugf_main_hz"), number("amplify_s"))
    e2 = loop_error(number("loop_gain_aux"), number("ugf_aux_hz"), number("amplify_s"))
    larger = 0
    for text in values["coupling_cal"]:
        span = 2 * vref * ((1 - e1) + (1 - float(text) * (1 - e1)) * (1 - e2))
        larger += span - 2 * vref + number("comparator_offset_v") > 0
    return larger


@pytest.mark.parametrize("changes", [
    {},
    {"comparator_offset_v": 1.6e-3},
    {"comparator_offset_v": -1.6e-3},
    # The comparator leaves out the adder factor, which shows with a poor main loop: code 13 against 16
    # with the weight of CA.
    {"loop_gain_main": 60, "adder_k": 0.1},
])
def test_noiseless_calibration_code(tmp_path, changes):
    path = write_parameters(tmp_path, **changes)
    result = model_run.calibration(path, 3, tmp_path, noise=False)
    code = predicted_noiseless_code(read_parameters(path))
    assert result["noiseless"][0] == code
    assert result["noiseless"][2] == 35
    assert [run[1] for run in result["runs"]] == [code] * 3
    if "adder_k" not in changes:
        assert result["nearest"][0] == 14


def test_noisy_calibration_stays_near(tmp_path):
    runs = model_run.calibrate(CASES / "example.txt", 200, tmp_path)
    codes = [run[1] for run in runs]
    assert [run[0] for run in runs] == list(range(1, 201))
    assert set(codes) <= {13, 14, 15} and len(set(codes)) > 1
    assert all(run[3] == 35 for run in runs)


def test_comparator_noise_spreads_codes(tmp_path):
    quiet = write_parameters(tmp_path, input_noise_v=0)
    assert {run[1] for run in model_run.calibrate(quiet, 50, tmp_path)} == {14}
    loud = write_parameters(tmp_path, input_noise_v=0, comparator_noise_v=2e-3)
    assert len({run[1] for run in model_run.calibrate(loud, 50, tmp_path)}) > 2


# output parsing

def test_gain_output_missing_or_garbled_fails():
    good = "code 0 gain_error_pct 8.0e-01\ncode 16 gain_error_pct -1.4e-01\n"
    assert model_run.parse_gain(good, [0, 16]) == {0: 0.8, 16: -0.14}
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_gain(good, [0, 16, 31])
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_gain(good + "code 31 gain_error_pct nan\n", [0, 16, 31])
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_gain(good + "code 31 gain_error_pct 0.1 extra\n", [0, 16, 31])
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_gain(good + "code 16 gain_error_pct 0.1\n", [0, 16])


def test_calibration_output_missing_or_garbled_fails():
    head = "noiseless code 14 gain_error_pct -2.9e-02 clocks 47\nnearest code 14 gain_error_pct -2.9e-02\n"
    seeds = "seed 1 code 14 gain_error_pct -2.9e-02 clocks 47\nseed 2 code 13 gain_error_pct 3.0e-02 clocks 47\n"
    result = model_run.parse_calibration(head + seeds, 2)
    assert result["runs"] == [(1, 14, -0.029, 47), (2, 13, 0.03, 47)]
    assert result["noiseless"] == (14, -0.029, 47)
    for text in [head + seeds.splitlines()[0], seeds, head + seeds + "seed 3 code 1 gain_error_pct x clocks 47\n",
                 head + seeds + seeds.splitlines()[1] + "\n", head + seeds.replace("code 13", "code 40")]:
        with pytest.raises(model_run.ModelRunError):
            model_run.parse_calibration(text, 2)

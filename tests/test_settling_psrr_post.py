import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settling_post = load("settling_post")
psrr_post = load("psrr_post")


def conversions(values):
    return [{"vin": vin, "residue": residue, "sample": index * 1e-7} for index, (vin, residue) in enumerate(values)]


def test_settling_error_relative_to_long_phase():
    long = conversions([(0.8, 0.8), (-0.8, -0.8)] * 3)
    short = conversions([(0.8, 0.8 * (1 - 4e-4)), (-0.8, -0.8)] * 3)
    assert settling_post.error_pct(short, long) == pytest.approx(0.04, rel=1e-6)


def test_settling_worst_sign_in_either_order():
    long = conversions([(0.8, 0.8), (-0.8, -0.8)] * 3)
    first = conversions([(0.8, 0.8 * (1 - 1e-4)), (-0.8, -0.8 * (1 - 6e-4))] * 3)
    second = conversions([(0.8, 0.8 * (1 - 6e-4)), (-0.8, -0.8 * (1 - 1e-4))] * 3)
    assert settling_post.error_pct(first, long) == pytest.approx(0.06, rel=1e-6)
    assert settling_post.error_pct(second, long) == pytest.approx(0.06, rel=1e-6)


def test_settling_missing_sign_fails():
    long = conversions([(0.8, 0.8)] * 6)
    with pytest.raises(settling_post.stage_post.MeasurementError):
        settling_post.error_pct(long, long)


def test_psrr_of_known_tone():
    # 1 mV of residue tone is 0.5 mV at the input: 20 log10(20 / 0.5) = 32.04 dB
    samples = [{"sample": 1.2e-6 + k * 1e-7, "residue": -0.2 + 1e-3 * math.sin(2 * math.pi * 1e6 * k * 1e-7 + 0.3)}
               for k in range(10)]
    assert psrr_post.psrr_db(samples) == pytest.approx(32.04, abs=0.01)


def test_psrr_too_few_samples_fails():
    with pytest.raises(settling_post.stage_post.MeasurementError):
        psrr_post.psrr_db([{"sample": 1.5e-6, "residue": 0.0}])


def test_psrr_drift_does_not_leak_into_the_tone():
    # 1 mV of tone on a 2 mV drift over the window still reads as the tone alone
    samples = [{"sample": 1.2e-6 + k * 1e-7,
                "residue": -0.2 + 2e-3 * k / 10 + 1e-3 * math.sin(2 * math.pi * 1e6 * k * 1e-7 + 0.3)}
               for k in range(10)]
    assert psrr_post.psrr_db(samples) == pytest.approx(32.04, abs=0.01)

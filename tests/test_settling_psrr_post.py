import importlib.util
import math
import pathlib
import sys

import numpy as np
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


def clocked(short_values, long_values):
    """Conversions at a 100 ns clock followed by conversions at a 450 ns clock."""
    edges = [100e-9 * (index + 1) for index in range(len(short_values))]
    for _ in long_values:
        edges.append(edges[-1] + 450e-9)
    converted = [{"edge": edge, "vin": vin, "residue": residue, "sample": edge + 3e-9}
                 for edge, (vin, residue) in zip(edges, short_values + long_values)]
    return np.array([50e-9] + edges), converted


def test_settling_split_at_the_long_clock():
    short_values = [(0.8, 0.7)] * 2 + [(0.8, 0.8 * (1 - 2e-4)), (-0.8, -0.8)] * 3
    long_values = [(0.8, 0.9), (-0.8, -0.9), (0.8, 0.8), (-0.8, -0.8)]
    short, long = settling_post.settled_residues(*clocked(short_values, long_values))
    assert [c["residue"] for c in short] == [value for _, value in short_values[-6:]]
    assert len(long) == 4
    assert settling_post.error_pct(short, long) == pytest.approx(0.02, rel=1e-6)


def test_settling_without_long_clock_fails():
    with pytest.raises(settling_post.stage_post.MeasurementError):
        settling_post.settled_residues(*clocked([(0.8, 0.8), (-0.8, -0.8)] * 4, []))


def test_settling_too_few_short_conversions_fails():
    with pytest.raises(settling_post.stage_post.MeasurementError):
        settling_post.settled_residues(*clocked([(0.8, 0.8), (-0.8, -0.8)] * 2, [(0.8, 0.8), (-0.8, -0.8)]))


@pytest.mark.parametrize("text", [None, "time v(clk) v(xdut.p2e)\n0 0\n"])
def test_settling_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "settle.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert settling_post.main() == 1


def test_psrr_of_known_tone():
    # 1 mV of residue tone is 0.5 mV at the input: 20 log10(20 / 0.5) = 32.04 dB
    samples = [{"sample": psrr_post.START + k * 1e-7, "residue": -0.2 + 1e-3 * math.sin(2 * math.pi * 1e6 * k * 1e-7 + 0.3)}
               for k in range(10)]
    assert psrr_post.psrr_db(samples) == pytest.approx(32.04, abs=0.01)


def test_psrr_too_few_samples_fails():
    with pytest.raises(settling_post.stage_post.MeasurementError):
        psrr_post.psrr_db([{"sample": psrr_post.START + 3e-7, "residue": 0.0}])


def test_psrr_drift_does_not_leak_into_the_tone():
    # 1 mV of tone on a 2 mV drift over the window still reads as the tone alone
    samples = [{"sample": psrr_post.START + k * 1e-7,
                "residue": -0.2 + 2e-3 * k / 10 + 1e-3 * math.sin(2 * math.pi * 1e6 * k * 1e-7 + 0.3)}
               for k in range(10)]
    assert psrr_post.psrr_db(samples) == pytest.approx(32.04, abs=0.01)


def test_psrr_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert psrr_post.main() == 1

"""The model bench's own decks, run in ngspice on stand-in blocks of known behaviour."""

import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_decks"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

KELVIN = 27 + 273.15


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder whose start-up file keeps ngspice on one thread."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def run(folder, bench, block, stand_in, params=""):
    text = (ROOT / "benches" / bench).read_text()
    include = f".include $ROOT/ip/{block}.sp"
    assert include in text
    text = text.replace(include, f".param vdd=1.8 {params}\n.include {CASES / stand_in}")
    return model.ngspice(folder, bench.removesuffix(".sp"), text)


THRESHOLD_NAMES = ["threshold_search_ok", "subadc_low_mv", "subadc_high_mv"]


@pytest.mark.parametrize("high, low", [(0.2083, -0.2031), (0.1938, -0.1956)])
def test_thresholds_found_either_way(folder, high, low):
    output = run(folder, "subadc_threshold.sp", "subadc", "ideal_subadc.sp",
                 f"high_threshold={high} low_threshold={low}")
    figures = model.figures_of(output, THRESHOLD_NAMES)
    assert figures["threshold_search_ok"] == 1
    # eight halvings of +-50 mV
    assert figures["subadc_high_mv"] == pytest.approx(high * 1e3, abs=0.4)
    assert figures["subadc_low_mv"] == pytest.approx(low * 1e3, abs=0.4)


def test_threshold_outside_the_search_is_flagged(folder):
    output = run(folder, "subadc_threshold.sp", "subadc", "ideal_subadc.sp",
                 "high_threshold=0.26 low_threshold=-0.2")
    assert model.figures_of(output, THRESHOLD_NAMES)["threshold_search_ok"] == 0


def test_comparator_noise_of_known_parts(folder):
    output = run(folder, "calcomp_noise.sp", "calcomp", "ideal_calcomp.sp")
    gains = model.figures_of(output, ["span_gain", "attenuation", "first_gain", "store_ff"])
    pole = 1 / (2 * math.pi * 10e3 * 1e-12)
    assert gains["span_gain"] == pytest.approx(60 / math.hypot(1, 1e6 / pole), rel=1e-4)
    assert gains["attenuation"] == pytest.approx(0.3, rel=1e-6)
    assert gains["first_gain"] == pytest.approx(10, rel=1e-6)
    assert gains["store_ff"] == pytest.approx(100, rel=1e-6)

    # two 10 kohm resistors into 1 pF, stored and compared 100 ns apart
    white = 2 * 4 * model.BOLTZMANN * KELVIN * 10e3
    amplifier = math.sqrt(math.pi * white * pole * (1 - math.exp(-2 * math.pi * pole * 100e-9)))
    stored = math.sqrt(2 * model.BOLTZMANN * KELVIN / 100e-15) / 3
    spectrum = model.read_spectrum(folder / "comparator_noise.txt")
    found = model.preamplifier_noise(spectrum, gains, 27)
    assert found == pytest.approx(math.hypot(amplifier / gains["span_gain"], stored), rel=0.01)

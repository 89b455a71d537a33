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


ONSET = 1.2e-6


def ripple_residue(time, tone=1e-3, phase=0.3, drift=0.0, first=0.0):
    """Residue of a stage whose ripple starts at ONSET: an offset, a tone, a drift in volts per
    microsecond, and an error in the first residue after the onset, which was amplified before it."""
    value = -0.2 + drift * (time - ONSET) / 1e-6
    if time > ONSET:
        value += tone * math.sin(2 * math.pi * 1e6 * (time - ONSET) + phase)
        if time < ONSET + 100e-9:
            value += first
    return value


def ripple_samples(count=11, **residue):
    """Residues frozen 13 ns after each clock edge, from three clocks before the onset to count after it."""
    times = [ONSET + 13e-9 + k * 1e-7 for k in range(-3, count)]
    return [{"sample": time, "residue": ripple_residue(time, **residue)} for time in times]


def test_psrr_of_known_tone():
    # 1 mV of residue tone is 0.5 mV at the input: 20 log10(20 / 0.5) = 32.04 dB
    assert psrr_post.psrr_db(ripple_samples(), ONSET) == pytest.approx(32.04, abs=0.01)
    # 2 mV of residue tone is 6.02 dB less
    assert psrr_post.psrr_db(ripple_samples(tone=2e-3), ONSET) == pytest.approx(26.02, abs=0.01)


def test_psrr_tone_phase_follows_the_supply():
    # the residue follows the ripple 0.3 rad ahead: sine part 1 mV cos 0.3, cosine part 1 mV sin 0.3
    window = [c for c in ripple_samples(count=30) if c["sample"] >= ONSET + 1e-6]
    times = [c["sample"] for c in window]
    sine, cosine = psrr_post.tone_fit(times, [c["residue"] for c in window], ONSET)
    assert sine == pytest.approx(1e-3 * math.cos(0.3), abs=1e-7)
    assert cosine == pytest.approx(1e-3 * math.sin(0.3), abs=1e-7)
    sine, cosine = psrr_post.tone_fit(times, [-0.4 - c["residue"] for c in window], ONSET)
    assert sine == pytest.approx(-1e-3 * math.cos(0.3), abs=1e-7)
    assert cosine == pytest.approx(-1e-3 * math.sin(0.3), abs=1e-7)


def test_psrr_first_residue_and_drift_rejected():
    # 10 mV off in the first residue and 2 mV/us of drift still read as the tone alone
    samples = ripple_samples(drift=2e-3, first=10e-3)
    assert psrr_post.psrr_db(samples, ONSET) == pytest.approx(32.04, abs=0.01)
    # the same error spoils a fit of one period that starts at the onset
    first = [c for c in samples if ONSET <= c["sample"] < ONSET + 1e-6]
    sine, cosine = psrr_post.tone_fit([c["sample"] for c in first], [c["residue"] for c in first], ONSET)
    assert abs(20 * math.log10(math.hypot(sine, cosine) / 1e-3)) > 1


def test_psrr_fits_exactly_one_period():
    # the residue one period past the window is never fitted
    late = ripple_samples(count=12)
    late[-1]["residue"] += 10e-3
    assert psrr_post.psrr_db(late, ONSET) == pytest.approx(32.04, abs=0.01)


def test_psrr_too_few_samples_fails():
    # a run that stops one clock short of the fit window's end
    with pytest.raises(psrr_post.stage_post.MeasurementError):
        psrr_post.psrr_db(ripple_samples(count=10), ONSET)
    with pytest.raises(psrr_post.stage_post.MeasurementError):
        psrr_post.psrr_db([], ONSET)


def test_psrr_onset_read_from_the_deck(tmp_path):
    path = tmp_path / "psrr_onset.txt"
    path.write_text("ripple_onset 1.2E-06\n")
    assert psrr_post.read_onset(path) == pytest.approx(1.2e-6, rel=1e-12)


@pytest.mark.parametrize("text", [None, "", "ripple_onset\n", "ripple_onset abc\n", "onset 1.2E-06\n",
                                  "ripple_onset 1.2E-06 1.5E-06\n", "ripple_onset -1.2E-06\n",
                                  "ripple_onset nan\n"])
def test_psrr_missing_or_garbled_onset_fails(tmp_path, text):
    path = tmp_path / "psrr_onset.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(psrr_post.stage_post.MeasurementError):
        psrr_post.read_onset(path)


PSRR_COLUMNS = ["time", "v(clk)", "v(xdut.p2e)", "v(xdut.p2)", "v(resmp)", "v(resmn)", "v(resap)", "v(resan)",
                "v(xdut.outmp)", "v(xdut.outmn)", "v(xdut.outap)", "v(xdut.outan)", "v(refp)", "v(refn)",
                "v(dhi)", "v(dlo)", "v(inp_s)", "v(inn_s)"]


def write_psrr_run(folder, onset_text="ripple_onset 1.2E-06\n"):
    """Waveforms as benches/psrr.sp writes them, on a 1 ns grid to its stop time: the clock rises at
    10 ns + k 100 ns, p2e and p2 fall 1.5 ns and 4.5 ns later, so each residue is read 3 ns after the edge."""
    time_ns = np.arange(0, 2231)
    phase = (time_ns - 10) % 100
    columns = {name: np.zeros(time_ns.size) for name in PSRR_COLUMNS}
    columns["time"] = time_ns * 1e-9
    columns["v(clk)"] = np.where((time_ns >= 10) & (phase < 50), 1.8, 0.0)
    columns["v(xdut.p2e)"] = np.where((phase >= 50) | (phase < 2), 1.8, 0.0)
    columns["v(xdut.p2)"] = np.where((phase >= 50) | (phase < 5), 1.8, 0.0)
    columns["v(resap)"] = np.array([ripple_residue(t, drift=2e-3, first=10e-3) for t in columns["time"]])
    rows = np.column_stack([columns[name] for name in PSRR_COLUMNS])
    np.savetxt(folder / "psrr.txt", rows, header=" ".join(PSRR_COLUMNS), comments="")
    if onset_text is not None:
        (folder / "psrr_onset.txt").write_text(onset_text)


def run_psrr_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VDD_LOGIC", raising=False)
    return psrr_post.main()


def test_psrr_post_prints_the_known_tone(tmp_path, monkeypatch, capsys):
    write_psrr_run(tmp_path)
    assert run_psrr_post(tmp_path, monkeypatch) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "psrr_db"
    assert float(value) == pytest.approx(32.04, abs=0.01)


@pytest.mark.parametrize("onset_text", [None, "ripple_onset\n"])
def test_psrr_post_without_the_onset_fails(tmp_path, monkeypatch, capsys, onset_text):
    write_psrr_run(tmp_path, onset_text)
    assert run_psrr_post(tmp_path, monkeypatch) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "psrr_post:" in captured.err and "onset" in captured.err


@pytest.mark.parametrize("text", [None, "time v(clk) v(xdut.p2e)\n0 0\n", "time v(clk)\n0 0\n1e-9 x\n"])
def test_psrr_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "psrr_onset.txt").write_text("ripple_onset 1.2E-06\n")
    if text is not None:
        (tmp_path / "psrr.txt").write_text(text)
    assert run_psrr_post(tmp_path, monkeypatch) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "psrr_post:" in captured.err

import importlib.util
import json
import math
import pathlib
import re
import shutil
import struct
import zlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS = plots.read_limits()[0]
BENCH_FILES = {
    "stage": ["stage.txt"],
    "settling": ["settle.txt"],
    "loops": ["loop_main.txt", "loop_aux.txt"],
    "noise": ["noise_density.txt"],
}
SINE_FILE = json.loads((CASES / "records.json").read_text())["sine_file"]
ALL_PLOTS = ["residue_transfer.png", "settling.png", "loop_gains.png", "noise_density.png", "calibration.png",
             "spectrum.png"]


@pytest.fixture
def run(tmp_path):
    """A sign-off run and a model folder holding the synthetic cases at every corner."""
    for bench, names in BENCH_FILES.items():
        for corner in CORNERS:
            folder = tmp_path / "run" / bench / corner
            folder.mkdir(parents=True)
            for name in names + ["run.sp", "cells.spice"]:
                shutil.copy(CASES / name, folder / name)
    for corner in CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        for name in ("records.json", SINE_FILE):
            shutil.copy(CASES / name, folder / name)
    return tmp_path


def png_chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        crc = struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])[0]
        assert crc == zlib.crc32(kind + body)
        chunks.setdefault(kind.decode(), []).append(body)
        offset += 12 + length
    return chunks


def test_every_plot_written_and_tagged(run, capsys):
    out = run / "plots"
    assert plots.main([str(run / "run"), "--model", str(run / "model"), "--out", str(out)]) == 0
    captions = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in captions] == ALL_PLOTS
    for name in ALL_PLOTS:
        path = out / name
        assert path.stat().st_size < 80 * 1024
        chunks = png_chunks(path)
        width, height = struct.unpack(">II", chunks["IHDR"][0][:8])
        assert (width, height) == (640, 400)
        texts = [body.decode("latin-1") for body in chunks.get("tEXt", [])]
        source = "model" if name == "spectrum.png" else "run"
        assert any(text.startswith("Software\0scripts/datasheet_plots.py from ") and str(run / source) in text
                   for text in texts), texts
    for line in captions[:-1]:
        assert str(run / "run") in line
        assert "with ota_main and ota_aux extracted from the layout and the other blocks as schematics" in line
    assert "estimate" in captions[3]
    assert "From the model" in captions[-1] and str(run / "model") in captions[-1]
    assert "2039 cycles in 4096 samples at 10 MS/s" in captions[-1]


def test_without_model_no_spectrum(run, capsys):
    out = run / "plots"
    assert plots.main([str(run / "run"), "--out", str(out)]) == 0
    printed = capsys.readouterr()
    assert "spectrum.png is not made" in printed.err
    assert not (out / "spectrum.png").exists()
    assert sorted(path.name for path in out.iterdir()) == sorted(ALL_PLOTS[:-1])


def test_stage_known_answers(run):
    stage = plots.read_stage(run / "run" / "stage", CORNERS[:1])[CORNERS[0]]
    # gain of exactly 2 and 2 LSB at the residue on +0.6 V: 0.9 LSB there and -0.1 LSB elsewhere
    # once the mean offset of 0.1 LSB is removed
    assert len(stage["vin"]) == 10
    at_level = dict(zip(np.round(stage["vin"], 3), stage["error_lsb"]))
    assert at_level[0.6] == pytest.approx(0.9, abs=1e-6)
    for level in (0.8, -0.8, -0.6, 0.21, -0.21, 0.19, -0.19, 0.05, -0.05):
        assert at_level[level] == pytest.approx(-0.1, abs=1e-6)
    assert stage["worst_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert dict(zip(np.round(stage["vin"], 3), stage["residue"]))[-0.21] == pytest.approx(0.38, abs=1e-6)


def test_calibration_known_answers(run):
    stage = plots.read_stage(run / "run" / "stage", CORNERS[:1])[CORNERS[0]]
    assert stage["cal_clocks"] == 6
    assert list(stage["code"][:6]) == [16, 24, 20, 22, 21, 21]
    assert list(stage["done"][:7]) == [0, 0, 0, 0, 0, 1, 1]
    assert list(stage["clock"][:3]) == [1, 2, 3]


def test_settling_known_answers(run):
    traces = plots.read_settling(run / "run" / "settling", CORNERS[:1])[CORNERS[0]]
    # 5 ns settling from the opposite full scale for 45 ns: 2 exp(-9) of the residue
    expected = 200 * math.exp(-9)
    for sign, final in (("plus", 0.8), ("minus", -0.8)):
        trace = traces[sign]
        assert trace["held_error_pct"] == pytest.approx(expected, rel=1e-3)
        assert trace["residue"][0] == pytest.approx(-final, abs=1e-3)
        assert trace["residue"][-1] == pytest.approx(final, abs=1e-3)
        assert trace["time_ns"][-1] == pytest.approx(45.5, abs=0.2)
        settled = np.interp(45.0, trace["time_ns"], trace["error_pct"])
        assert settled == pytest.approx(expected, rel=1e-3)


def test_loops_and_noise_known_answers(run):
    loops = plots.read_loops(run / "run" / "loops", CORNERS[:1])[CORNERS[0]]
    main = loops["main"]
    assert main["frequency"][0] == pytest.approx(1e4)
    assert main["magnitude_db"][0] == pytest.approx(60 - 10 * math.log10(2), abs=1e-3)
    assert main["phase_deg"][0] == pytest.approx(-45 - math.degrees(math.atan(1e-4)), abs=1e-3)
    aux = loops["aux"]
    assert aux["magnitude_db"][0] == pytest.approx(20 * math.log10(200) - 10 * math.log10(1.01), abs=1e-3)
    noise = plots.read_noise(run / "run" / "noise", CORNERS[:1])[CORNERS[0]]
    assert noise["frequency"][0] == pytest.approx(1e3)
    assert noise["density"][0] == pytest.approx(20e-9 * math.sqrt(101), rel=1e-6)


def test_single_scale_table_with_names(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency tdb tph\n 1e4 60 -10\n 1e5 40 -80\n")
    frequency, values = plots.read_table(path, 2)
    assert list(frequency) == [1e4, 1e5]
    assert list(values[:, 1]) == [-10, -80]


def test_spectrum_of_the_ideal_sine():
    # the sine bench's clock
    bench = (ROOT / "tb" / "pipeline_sine_tb.sv").read_text()
    period_ns = float(re.search(r"localparam\s+real\s+PERIOD\s*=\s*([0-9.]+)\s*;", bench).group(1))
    assert plots.SAMPLE_RATE_HZ == pytest.approx(1e9 / period_ns)
    codes, cycles = plots.read_sine(CASES)
    assert (codes.size, cycles) == (4096, 2039)
    frequency, level = plots.spectrum_dbfs(codes, plots.SAMPLE_RATE_HZ)
    peak = int(np.argmax(level))
    assert frequency[peak] == pytest.approx(2039 * 10e6 / 4096)
    assert level[peak] == pytest.approx(20 * math.log10(511.5 / 512), abs=0.01)
    # an ideal 10-bit quantiser spreads about -62 dBFS over 2047 bins
    assert np.max(np.delete(level, peak)) < -70


def test_full_scale_halves_in_dbfs():
    samples, cycles = 1024, 31
    index = np.arange(samples)
    codes = 512 + 256 * np.sin(2 * np.pi * cycles * index / samples)
    frequency, level = plots.spectrum_dbfs(codes, 1e6)
    assert level[cycles - 1] == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("bench,name", [(bench, name) for bench, names in BENCH_FILES.items() for name in names]
                         + [("stage", "run.sp"), ("loops", "cells.spice")])
def test_missing_input_fails_and_writes_nothing(run, capsys, bench, name):
    (run / "run" / bench / CORNERS[-1] / name).unlink()
    out = run / "plots"
    assert plots.main([str(run / "run"), "--model", str(run / "model"), "--out", str(out)]) == 1
    assert name in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name", ["records.json", SINE_FILE])
def test_missing_model_record_fails(run, capsys, name):
    (run / "model" / CORNERS[1] / name).unlink()
    assert plots.main([str(run / "run"), "--model", str(run / "model"), "--out", str(run / "plots")]) == 1
    assert str(run / "model" / CORNERS[1] / name) in capsys.readouterr().err
    assert not (run / "plots").exists()


def test_missing_model_folder_fails(run):
    assert plots.main([str(run / "run"), "--model", str(run / "nowhere"), "--out", str(run / "plots")]) == 1


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


GARBLED = [
    ("stage", "stage.txt", "v(trim4)", "v(trim9)"),
    ("stage", "stage.txt", "\n1e-08 ", "\n1e-08 x "),
    ("settling", "settle.txt", " 0.9 0.9 ", " 0.9 "),
    ("loops", "loop_main.txt", "5.6989700000e+01", "nan"),
    ("loops", "loop_main.txt", "1.2589254118e+04", "9.0e+03"),
    ("loops", "loop_aux.txt", "\n", "\n 1.0 2.0\n"),
    ("noise", "noise_density.txt", " 2.0099751", " -2.0099751"),
    ("stage", "run.sp", "vdd_logic", "vdd_core"),
    ("settling", "cells.spice", "* The cells", "* Cells"),
]


@pytest.mark.parametrize("bench,name,old,new", GARBLED)
def test_garbled_input_fails(run, bench, name, old, new):
    garble(run / "run" / bench / CORNERS[0] / name, old, new)
    assert plots.main([str(run / "run"), "--out", str(run / "plots")]) == 1
    assert not (run / "plots").exists()


@pytest.mark.parametrize("old,new", [
    ("samples 4096 ", "samples 4000 "),
    ("cycles 2039", "periods 2039"),
    ("cycles 2039", "cycles 2039.0"),
    ("bits 10", "bits 10 cycles 2041"),
    ("bits 10", "bits 12"),
    ("cycles 2039", "cycles 2048"),
    ("\n512\n", "\n1024\n"),
    ("\n512\n", "\n51.2\n"),
    ("\n512\n", "\n512\nsamples 4096\n"),
])
def test_garbled_model_record_fails(run, capsys, old, new):
    garble(run / "model" / CORNERS[0] / SINE_FILE, old, new)
    assert plots.main([str(run / "run"), "--model", str(run / "model"), "--out", str(run / "plots")]) == 1
    assert str(run / "model" / CORNERS[0] / SINE_FILE) in capsys.readouterr().err
    assert not (run / "plots").exists()


@pytest.mark.parametrize("text", [
    '{"code": 21}\n',
    '{"code": 21, "sine_file": ',
    '{"sine_file": 21}\n',
    '{"sine_file": "../tt/records.json"}\n',
    '{"sine_file": "sine_code16_seed1.txt"}\n',
])
def test_garbled_records_json_fails(run, capsys, text):
    (run / "model" / CORNERS[0] / "records.json").write_text(text)
    assert plots.main([str(run / "run"), "--model", str(run / "model"), "--out", str(run / "plots")]) == 1
    assert str(run / "model" / CORNERS[0]) in capsys.readouterr().err
    assert not (run / "plots").exists()


def test_corners_must_agree_on_extraction(run):
    path = run / "run" / "noise" / CORNERS[2] / "cells.spice"
    garble(path, ", extracted by Magic", "")
    assert plots.main([str(run / "run"), "--out", str(run / "plots")]) == 1


def test_limits_without_settling_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "gain_error"\nfigure = "stage.gain_error_pct"\n'
                    'max = 0.15\n')
    with pytest.raises(plots.PlotError):
        plots.read_limits(path)
    assert plots.read_limits()[1] == pytest.approx(0.05)


def test_sine_file_named_by_records_json(tmp_path):
    # the folder holds two code files; records.json picks the second
    for code, cycles in ((16, 5), (17, 3)):
        values = [str(round(511.5 + 511.5 * math.sin(2 * math.pi * cycles * index / 64))) for index in range(64)]
        (tmp_path / f"sine_code{code}_seed1.txt").write_text(f"samples 64 cycles {cycles} bits 10\n"
                                                             + "\n".join(values) + "\n")
    (tmp_path / "records.json").write_text(json.dumps({"code": 17, "sine_file": "sine_code17_seed1.txt"}))
    codes, cycles = plots.read_sine(tmp_path)
    assert (codes.size, cycles) == (64, 3)
    frequency, level = plots.spectrum_dbfs(codes, plots.SAMPLE_RATE_HZ)
    assert frequency[int(np.argmax(level))] == pytest.approx(3 * 10e6 / 64)


def test_table_frequency_must_rise(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1e5 60 -10\n 1e4 40 -80\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path, 2)

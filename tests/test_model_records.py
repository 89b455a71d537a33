import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


def result(runs, nearest=16):
    return {"runs": runs, "noiseless": (16, -0.01, 47), "nearest": (nearest, -0.01)}


def test_calibration_summary_known_answer():
    runs = [(1, 16, -0.01, 47), (2, 17, -0.07, 47), (3, 15, 0.05, 48), (4, 16, -0.01, 47)]
    summary = records.calibration_summary(result(runs))
    assert summary["seeds"] == 4
    assert summary["codes"] == {"15": 1, "16": 2, "17": 1}
    assert summary["seeds_off_nearest"] == 2
    assert summary["code_error_max"] == 1
    assert summary["gain_error_mean_pct"] == pytest.approx(-0.01)
    assert summary["abs_gain_error_max_pct"] == pytest.approx(0.07)
    assert summary["seeds_over_stretch"] == 1
    assert summary["seeds_over_limit"] == 0
    assert summary["done_clocks_max"] == 48


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_found_in_either_order(order):
    runs = [(1, 16, 0.16, 47), (2, 18, -0.02, 47), (3, 16, -0.2, 47)][::order]
    summary = records.calibration_summary(result(runs))
    assert summary["abs_gain_error_max_pct"] == pytest.approx(0.2)
    assert summary["seeds_over_limit"] == 2
    assert summary["code_error_max"] == 2


def test_no_runs_fail():
    with pytest.raises(records.RecordError):
        records.calibration_summary(result([]))


def test_table_from_records(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    record = {
        "calibration": records.calibration_summary(result([(1, 16, -0.01, 47), (2, 17, 0.06, 47)])),
        "spectrum": {"sndr_db": 60.5, "sfdr_db": 80.0},
        "linearity": {"dnl_min": -0.2, "dnl_max": 0.1, "inl_min": -0.05, "inl_max": 0.3},
    }
    (folder / "records.json").write_text(json.dumps(record))
    row = records.table([folder]).splitlines()[-1]
    assert row.startswith("| tt | 2 | 16 (1), 17 (1) | 16 |")
    assert "| 60.50 | 80.0 | 0.200 | 0.300 |" in row


@pytest.mark.parametrize("text", [None, "{", '{"calibration": {}}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "records.json").write_text(text)
    with pytest.raises(records.RecordError):
        records.table([tmp_path])

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_cpu", ROOT / "scripts" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def write_run(folder, bench, run, text):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_seconds_add_up_per_bench(tmp_path):
    write_run(tmp_path, "stage", "tt", "row\nTotal analysis time (seconds) = 600.5\n")
    write_run(tmp_path, "stage", "ss_cold", "Total analysis time (seconds) = 120\n")
    write_run(tmp_path, "loops", "tt", "Total analysis time (seconds) = 12.25 \n")
    result = bench_cpu.bench_seconds(tmp_path)
    assert result["stage"] == (2, pytest.approx(720.5), False)
    assert result["loops"] == (1, pytest.approx(12.25), False)


def test_largest_bench_first_in_either_order(tmp_path):
    first = bench_cpu.table({"a": (1, 60.0, False), "b": (1, 600.0, False)}).splitlines()
    second = bench_cpu.table({"b": (1, 600.0, False), "a": (1, 60.0, False)}).splitlines()
    assert first == second
    assert first[2].startswith("| b | 1 | 10.0")
    assert first[-1] == "| all decks | 2 | 11.0 |"


def test_reports_between_resets_add_up(tmp_path):
    write_run(tmp_path, "calcomp", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 30\n")
    assert bench_cpu.bench_seconds(tmp_path)["calcomp"] == (1, pytest.approx(31.0), False)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.bench_seconds(tmp_path)
    write_run(tmp_path, "noise", "tt", "Total analysis time (seconds) = \n")
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.bench_seconds(tmp_path)


def test_command_bench_listed_untimed(tmp_path):
    write_run(tmp_path, "stage", "tt", "Total analysis time (seconds) = 60\n")
    path = tmp_path / "flow" / "tt"
    path.mkdir(parents=True)
    (path / "command.log").write_text("route_violations = 0\n")
    result = bench_cpu.bench_seconds(tmp_path)
    assert result["flow"] == (1, None, True)
    lines = bench_cpu.table(result).splitlines()
    assert lines[-2] == "| all decks | 1 | 1.0 |"
    assert lines[-1] == "| flow | 1 | not timed (command bench) |"


def write_command(folder, bench, run, logs):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "command.log").write_text("figure = 1\n")
    for name, text in logs.items():
        (path / name).write_text(text)


def test_command_bench_timed_by_its_ngspice_runs(tmp_path):
    write_run(tmp_path, "stage", "tt", "Total analysis time (seconds) = 60\n")
    write_command(tmp_path, "model", "tt", {"calcomp.log": "Total analysis time (seconds) = 240\n",
                                           "fixed_code.log": "Total analysis time (seconds) = 120\n",
                                           "model_gain_tb.log": "failures = 0\n"})
    write_command(tmp_path, "model", "ss_cold", {"calcomp.log": "Total analysis time (seconds) = 300\n"})
    result = bench_cpu.bench_seconds(tmp_path)
    assert result["model"] == (2, pytest.approx(660.0), True)
    lines = bench_cpu.table(result).splitlines()
    assert lines[-3] == "| all decks | 1 | 1.0 |"
    assert lines[-2] == "| model | 2 | 11.0 (the ngspice runs that the command started) |"
    assert lines[-1] == "| all ngspice runs | 3 | 12.0 |"


def test_command_bench_with_a_garbled_time_fails(tmp_path):
    write_command(tmp_path, "model", "tt", {"calcomp.log": "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = x\n"})
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.bench_seconds(tmp_path)

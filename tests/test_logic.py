import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_figure_among_other_lines():
    output = "FAIL best code 3.30: latched code 4, nearest 3\nfailures = 12\ncal_ctrl_tb.sv:237: $finish called\n"
    assert logic.figure(output, "failures") == 12


def test_figure_zero_and_name_kept_apart():
    output = "unknown_outputs = 0\nfailures = 7\n"
    assert logic.figure(output, "unknown_outputs") == 0
    assert logic.figure(output, "failures") == 7


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures =", "failures = many", "failures = 1.5", "failures = -2", "failures = 3 4"])
def test_garbled_figure_fails(line):
    with pytest.raises(logic.BenchError):
        logic.figure(f"{line}\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 0\nfailures = 0\n", "failures")


def write(folder, text):
    path = folder / "bench.sv"
    path.write_text(text)
    return [str(path)]


def test_bench_figure_through_icarus(tmp_path):
    sources = write(tmp_path, 'module bench; initial begin $display("failures = %0d", 3); $finish; end endmodule\n')
    assert logic.run_bench("bench", sources, "failures", tmp_path) == 3


def test_bench_without_figure_fails(tmp_path):
    sources = write(tmp_path, 'module bench; initial $display("done"); endmodule\n')
    with pytest.raises(logic.BenchError):
        logic.run_bench("bench", sources, "failures", tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path):
    sources = write(tmp_path, "module bench; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.run_bench("bench", sources, "failures", tmp_path)


def test_decision_after_the_sample_phase_is_reported(tmp_path):
    """The logic bench on a copy whose model latch answers after the sample phase finds stale cycles."""
    for folder in ("rtl", "model", "tb"):
        (tmp_path / folder).mkdir()
    for source in ("rtl/cal_ctrl.sv", "model/calibration_path.sv", "tb/cal_ctrl_tb.sv"):
        (tmp_path / source).write_text((ROOT / source).read_text())
    patch = ROOT / "tests" / "cases" / "logic" / "late_decision.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sources = ["tb/cal_ctrl_tb.sv", "model/calibration_path.sv", "rtl/cal_ctrl.sv"]
    run = tmp_path / "run"
    run.mkdir()
    assert logic.run_bench("cal_ctrl_tb", sources, "failures", run, root=tmp_path) > 0
    assert "ran cycles A and B on different codes" in (run / "cal_ctrl_tb.log").read_text()

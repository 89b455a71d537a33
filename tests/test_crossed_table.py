import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossed_table", ROOT / "scripts" / "crossed_table.py")
crossed_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed_table)

CONFIG = """
kind = "models"
[[corner]]
name = "ss_cold_lowrc"
[[corner]]
name = "ff_cold_highv"
[[spec]]
name = "pm_main"
figure = "loops.pm_main_deg"
min = 55
unit = "deg"
[[spec]]
name = "settling"
figure = "settling.error_pct"
max = 0.05
unit = "%"
"""

HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, values, *extra):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    table = tmp_path / "values.csv"
    table.write_text(values)
    return crossed_table.main([str(table), str(config), *extra])


def test_known_table(tmp_path, capsys):
    run(tmp_path, HEADER + "pm_main,ss_cold_lowrc,81.2,deg,schematic\n"
                           "pm_main,ff_cold_highv,52.04,deg,schematic\n"
                           "settling,ss_cold_lowrc,0.0061,%,schematic\n",
        "--commit", "abc1234", "--cpu-seconds", "600")
    text = capsys.readouterr().out
    assert text.startswith("From ``signoff run corners/crossed.toml -j 2`` on commit abc1234, 10 CPU minutes with at "
                           "most 2 simulations at a time.")
    assert "Every figure comes from the schematic netlist." in text
    table = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line) for line in text.splitlines())}
    assert table["Row"] == ["Unit", "Limit", "ss_cold_lowrc", "ff_cold_highv", "Worst"]
    assert table["pm_main"] == ["deg", "at least 55", "81.2", "**52.04**", "**52.04** (ff_cold_highv)"]
    assert table["settling"] == ["%", "at most 0.05", "0.0061", "no value", "0.0061 (ss_cold_lowrc)"]
    assert "Misses (2)" in text
    assert "- ``pm_main`` at ``ff_cold_highv``: 52.04 deg, against at least 55." in text
    assert "- ``settling`` at ``ff_cold_highv``: no value, so the run failed." in text


def test_all_met(tmp_path, capsys):
    run(tmp_path, HEADER + "pm_main,ss_cold_lowrc,81.2,deg,schematic\npm_main,ff_cold_highv,60,deg,schematic\n"
                           "settling,ss_cold_lowrc,0.01,%,schematic\nsettling,ff_cold_highv,0.05,%,schematic\n")
    assert "Every row is met at every crossed corner." in capsys.readouterr().out


@pytest.mark.parametrize("values", [
    "row,where,value\npm_main,ss_cold_lowrc,81.2\n",
    HEADER + "pm_main,ss_cold_lowrc,eighty,deg,schematic\n",
    HEADER + "pm_main,ss_cold_lowrc,nan,deg,schematic\n",
    HEADER + "pm_main,tt,81.2,deg,schematic\n",
    HEADER + "pm_mian,ss_cold_lowrc,81.2,deg,schematic\n",
    HEADER + "pm_main,ss_cold_lowrc,81.2,deg\n",
    HEADER + "pm_main,ss_cold_lowrc,81.2,deg,schematic\npm_main,ss_cold_lowrc,70,deg,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(SystemExit, match="crossed_table"):
        run(tmp_path, values)


def test_missing_values_fail(tmp_path):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    with pytest.raises(SystemExit, match="crossed_table"):
        crossed_table.main([str(tmp_path / "absent.csv"), str(config)])


@pytest.mark.parametrize("order", [("ss_cold_lowrc", "ff_cold_highv"), ("ff_cold_highv", "ss_cold_lowrc")])
def test_worst_in_either_order(order):
    first, second = order
    least = crossed_table.Row("pm_main", "deg", least=55)
    most = crossed_table.Row("settling", "%", most=0.05)
    values = {("pm_main", first): 70.0, ("pm_main", second): 58.0,
              ("settling", first): 0.002, ("settling", second): 0.03}
    corners = ["ss_cold_lowrc", "ff_cold_highv"]
    assert crossed_table.worst(least, corners, values) == (58.0, second)
    assert crossed_table.worst(most, corners, values) == (0.03, second)
    assert crossed_table.worst(least, list(reversed(corners)), values) == (58.0, second)


def test_record_markers(tmp_path):
    record = tmp_path / "record.rst"
    record.write_text(f"Title\n=====\n\n{crossed_table.START}\nprevious table\n{crossed_table.END}\n\nCauses\n------\n")
    run(tmp_path, HEADER + "pm_main,ss_cold_lowrc,81.2,deg,schematic\n", "--record", str(record))
    text = record.read_text()
    assert "previous table" not in text and "81.2" in text and text.endswith("Causes\n------\n")
    record.write_text("Title\n")
    with pytest.raises(SystemExit, match="no results markers"):
        run(tmp_path, HEADER + "pm_main,ss_cold_lowrc,81.2,deg,schematic\n", "--record", str(record))


def test_jobs_in_the_description(tmp_path, capsys):
    run(tmp_path, HEADER + "pm_main,ss_cold_lowrc,81.2,deg,schematic\n", "--commit", "abc1234",
        "--cpu-seconds", "120", "--jobs", "5")
    assert capsys.readouterr().out.startswith("From ``signoff run corners/crossed.toml -j 5`` on commit abc1234, "
                                              "2 CPU minutes with at most 5 simulations at a time.")

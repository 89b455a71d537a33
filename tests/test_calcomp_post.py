import importlib.util
import pathlib
import random

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("calcomp_post", ROOT / "benches" / "calcomp_post.py")
calcomp_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calcomp_post)

VDD = 1.8
NAMES = ["time", "v(p1)", "v(p2e)", "v(plus)", "v(az_en)", "v(strobe_en)", "v(outmp)", "v(outmn)",
         "v(outap)", "v(outan)", "v(refp)", "v(refn)", "v(cmp)", "v(x)"]


def window(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def write_run(path, excesses, threshold, vref=0.8, aux=0.3e-3, swap_main=False):
    """Comparisons A, B from clock 0, with the strobe in the next A; each B's span exceeds 2 vref by the excess.

    The decision is high where the excess lies above the threshold. Clocks 0 to 5 fall in the settling
    time and carry a wrong decision, which must not count.
    """
    comparisons = len(excesses) + 3
    clocks = 2 * comparisons + 1
    time = np.arange(0, clocks * 100e-9, 0.1e-9)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns["time"] = time
    columns["v(refp)"] += 0.9 + vref / 2
    columns["v(refn)"] += 0.9 - vref / 2
    main = np.zeros_like(time)
    aux_out = np.zeros_like(time)
    for clock in range(clocks):
        base = clock * 100e-9
        comparison, kind = divmod(clock, 2)
        columns["v(p1)"] += VDD * window(time, base + 2.5e-9, base + 51.6e-9)
        columns["v(p2e)"] += VDD * window(time, base + 52.5e-9, base + 100.5e-9)
        controls = window(time, base + 3.3e-9, base + 103.3e-9)
        excess = 5e-3 if comparison < 3 or comparison >= len(excesses) + 3 else excesses[comparison - 3]
        amplify = window(time, base + 52.5e-9, base + 101.6e-9)
        if kind == 0:
            columns["v(az_en)"] += VDD * controls
            main += amplify * (-vref + 0.2e-3)
            aux_out += amplify * (-aux)
            if comparison > 0:
                previous = 5e-3 if comparison < 4 else excesses[comparison - 4]
                decision = comparison > 3 and previous > threshold
                columns["v(strobe_en)"] += VDD * controls
                columns["v(cmp)"] += VDD * decision * window(time, base + 4e-9, base + 103.3e-9)
        else:
            columns["v(plus)"] += VDD * controls
            main += amplify * (vref + 0.2e-3 + excess - 2 * aux)
            aux_out += amplify * aux
    sign = -1 if swap_main else 1
    columns["v(outmp)"] = 0.9 + sign * main / 2
    columns["v(outmn)"] = 0.9 - sign * main / 2
    columns["v(outap)"] = 0.9 + aux_out / 2
    columns["v(outan)"] = 0.9 - aux_out / 2
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in NAMES]), fmt="%.9e")
    return path


SEARCH = [0.0, -0.6e-3, -0.3e-3, -0.45e-3, -0.375e-3, -0.3375e-3, -0.31875e-3]


def test_offset_of_a_known_threshold(tmp_path):
    result = calcomp_post.figures(write_run(tmp_path / "run.txt", SEARCH, threshold=-0.33e-3))
    assert result["comparisons"] == 7
    assert result["offset_signed_mv"] == pytest.approx(-0.328125, abs=1e-4)
    assert result["offset_bracket_uv"] == pytest.approx(18.75, abs=0.1)
    assert result["offset_mv"] == pytest.approx(0.3375, abs=1e-4)


def test_positive_threshold_keeps_its_sign(tmp_path):
    search = [0.0, 0.6e-3, 0.3e-3, 0.15e-3, 0.225e-3, 0.1875e-3]
    result = calcomp_post.figures(write_run(tmp_path / "run.txt", search, threshold=0.2e-3))
    assert result["offset_signed_mv"] == pytest.approx(0.20625, abs=1e-4)
    assert result["offset_mv"] == pytest.approx(0.225, abs=1e-4)


def test_bracket_does_not_depend_on_order(tmp_path):
    shuffled = SEARCH[:]
    random.Random(3).shuffle(shuffled)
    assert shuffled != SEARCH
    forward = calcomp_post.figures(write_run(tmp_path / "forward.txt", SEARCH, threshold=-0.33e-3))
    backward = calcomp_post.figures(write_run(tmp_path / "backward.txt", shuffled, threshold=-0.33e-3))
    assert backward["offset_signed_mv"] == pytest.approx(forward["offset_signed_mv"], abs=1e-6)
    reverse = calcomp_post.figures(write_run(tmp_path / "reverse.txt", SEARCH[::-1], threshold=-0.33e-3))
    assert reverse["offset_mv"] == pytest.approx(forward["offset_mv"], abs=1e-6)


def test_swapped_main_outputs_move_the_figure(tmp_path):
    right = calcomp_post.figures(write_run(tmp_path / "right.txt", SEARCH, threshold=-0.33e-3))
    with pytest.raises(calcomp_post.MeasurementError):
        calcomp_post.figures(write_run(tmp_path / "swapped.txt", SEARCH, threshold=-0.33e-3, swap_main=True))
    assert right["offset_signed_mv"] < 0


def test_offset_outside_the_search_fails(tmp_path):
    with pytest.raises(calcomp_post.MeasurementError, match="outside the search range"):
        calcomp_post.figures(write_run(tmp_path / "run.txt", SEARCH, threshold=-2e-3))


def test_contradicting_decisions_fail(tmp_path):
    data = calcomp_post.stage_post.load(write_run(tmp_path / "run.txt", SEARCH, threshold=-0.33e-3))
    compared = calcomp_post.comparisons(calcomp_post.clocks(data))
    assert compared[1]["excess"] == pytest.approx(-0.6e-3, abs=1e-6) and not compared[1]["decision"]
    compared[1]["decision"] = True
    with pytest.raises(calcomp_post.MeasurementError, match="contradict"):
        calcomp_post.offset(compared)


def test_too_few_comparisons_fail(tmp_path):
    with pytest.raises(calcomp_post.MeasurementError, match="comparisons"):
        calcomp_post.figures(write_run(tmp_path / "run.txt", SEARCH[:3], threshold=-0.33e-3))


def test_missing_waveform_and_garbled_file_fail(tmp_path):
    path = write_run(tmp_path / "run.txt", SEARCH, threshold=-0.33e-3)
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join([lines[0].replace("v(cmp)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(calcomp_post.MeasurementError, match="v\\(cmp\\)"):
        calcomp_post.figures(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text(lines[0] + "\n1e-9 0.5 oops\n")
    with pytest.raises(calcomp_post.MeasurementError):
        calcomp_post.figures(tmp_path / "garbled.txt")
    with pytest.raises(calcomp_post.MeasurementError):
        calcomp_post.figures(tmp_path / "absent.txt")

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "small_switches.sp"

# bench instance, the cell file and the instance in it whose size the bench copies
COPIES = [
    ("xshort", "ip/calcomp.sp", "xazd"),
    ("xselect", "ip/calcomp.sp", "xsma1"),
    ("xtrim", "ip/trim_coupling.sp", "xsap4"),
    ("xadder", "ip/signal_path.sp", "xsaa1"),
]


def size(path, instance):
    for line in path.read_text().splitlines():
        if line.split()[:1] == [instance]:
            found = dict(re.findall(r"\b(wn|wp)=([0-9.]+)", line))
            if not found:
                return {"wn": "12", "wp": "24"}
            return found
    raise AssertionError(f"{instance} not found in {path}")


@pytest.mark.parametrize("bench_instance, cell, instance", COPIES)
def test_bench_switch_matches_the_cell(bench_instance, cell, instance):
    assert size(BENCH, bench_instance) == size(ROOT / cell, instance)


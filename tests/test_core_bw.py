# ============================================================================
# test_core_bw.py        Known answers for core_bw's measure lines
# ============================================================================
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "core_bw.sp")
CHECK = os.path.join(ROOT, "tests", "cases", "core_bw_check.sp")


def control(path):
    text = open(path).read()
    return text[text.index(".control"):text.index(".endc")]


def run(tmp_path, **params):
    """Runs the check deck with some .params changed; returns the figure or None."""
    text = open(CHECK).read()
    for key, value in params.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
        assert count == 1, key
    deck = tmp_path / "check.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^bw_core_mhz = (\S+)", result.stdout, re.M)
    return float(found[0]) if found else None


def corner(capacitance):
    return 1 / (2 * math.pi * 100 * capacitance) / 1e6


def test_bench_runs_the_checked_lines():
    assert control(BENCH) == control(CHECK)


def test_equal_routes(tmp_path):
    assert run(tmp_path) == pytest.approx(corner(1e-12), rel=0.01)


@pytest.mark.parametrize("slow", [0, 2, 4])
def test_worst_route_wherever_it_is(tmp_path, slow):
    values = {f"c{k}": "1.2p" for k in range(5)}
    values[f"c{slow}"] = "2p"
    assert run(tmp_path, **values) == pytest.approx(corner(2e-12), rel=0.01)


def test_slow_route_first_then_faster_ones(tmp_path):
    values = {"c0": "2p", "c1": "1.5p", "c2": "1.2p", "c3": "1p", "c4": "0.5p"}
    assert run(tmp_path, **values) == pytest.approx(corner(2e-12), rel=0.01)


def test_open_route_prints_nothing(tmp_path):
    # a 6 dB divider stands for a route that passes only a leak
    assert run(tmp_path, leak3="100") is None


def test_route_without_corner_prints_nothing(tmp_path):
    assert run(tmp_path, c1="1e-20") is None

# ============================================================================
# test_reduce.py         Reduced extraction of the drawn core
# ============================================================================
import os
import sys

import pytest

from ngspice_figures import ROOT

sys.path.insert(0, os.path.join(ROOT, "layout"))
import reduce  # noqa: E402

SCHEMATIC = "xq1 c b e vss npn13G2 Nx=1 selft=0 $ unit\n"


def parse(text):
    devices, caps = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            devices[words[0]] = words
        elif words and words[0].startswith("Cw"):
            caps[tuple(sorted(words[1:3]))] = float(words[3])
    return devices, caps


def values(words):
    return {k: reduce.number(v) for k, v in (w.split("=") for w in words if "=" in w) if k != "pre_layout"}


def test_series_capacitors_through_floating_metal():
    text = ".subckt top a b vss\nC1 a n 2f\nC2 n b 3f\nC3 a vss 1f\nRfloat0 n 0 1e15\n.ends top\n"
    out, summary = reduce.reduce(text, [SCHEMATIC])
    _, caps = parse(out)
    assert caps[("a", "b")] == pytest.approx(1.2e-15, rel=1e-6)
    assert caps[("a", "vss")] == pytest.approx(1e-15, rel=1e-6)
    assert "Rfloat" not in out and summary[4] == 1


def test_floating_cluster_to_three_nets():
    # n1-n2 floating pair: a-(1f)-n1-(1f)-n2, n2 to b and c with 1f and 3f
    text = (".subckt top a b c\nC1 a n1 1f\nC2 n1 n2 1f\nC3 n2 b 1f\nC4 n2 c 3f\n.ends top\n")
    _, caps = parse(reduce.reduce(text, [SCHEMATIC])[0])
    # a sees 0.5f in series to n2; n2 splits 5f in all: a-b 0.5*1/4.5, a-c 0.5*3/4.5, b-c 1*3/4.5
    assert caps[("a", "b")] == pytest.approx(0.5e-15 / 4.5, rel=1e-6)
    assert caps[("a", "c")] == pytest.approx(1.5e-15 / 4.5, rel=1e-6)
    assert caps[("b", "c")] == pytest.approx(3e-15 / 4.5, rel=1e-6)


def test_fingers_merge_with_their_orientation():
    text = (".subckt top d g s vss\n"
            "X1 d g s vss sg13_hv_nmos w=2u l=0.45u as=1p ad=2p ps=3u pd=4u pre_layout=0\n"
            "X2 s g d vss sg13_hv_nmos w=2u l=0.45u as=3p ad=7p ps=5u pd=9u pre_layout=0\n"
            "X3 d g s vss sg13_hv_nmos w=4u l=0.45u as=1p ad=1p ps=1u pd=1u pre_layout=0\n"
            ".ends top\n")
    devices, _ = parse(reduce.reduce(text, [SCHEMATIC])[0])
    merged = values(devices["X1"])
    assert merged["w"] == pytest.approx(4e-6) and merged["ng"] == 2
    assert merged["ad"] == pytest.approx(5e-12) and merged["as"] == pytest.approx(8e-12)
    assert merged["pd"] == pytest.approx(9e-6) and merged["ps"] == pytest.approx(12e-6)
    assert "X2" not in devices and "X3" in devices      # another finger width stays apart


def test_dummies_go_and_npn_gets_selft():
    text = (".subckt top c b e vss\nX1 vss vss vss vss npn13g2 nx=1\nX2 c b e vss npn13g2 nx=1\n"
            "X3 vss vss vss vss sg13_hv_nmos w=2u l=1u\n.ends top\n")
    devices, _ = parse(reduce.reduce(text, [SCHEMATIC])[0])
    assert set(devices) == {"X2"} and "selft=0" in devices["X2"]


def test_schematic_with_self_heating_is_refused():
    text = ".subckt top c b e vss\nX2 c b e vss npn13g2 nx=1\n.ends top\n"
    with pytest.raises(ValueError):
        reduce.reduce(text, ["xq1 c b e vss npn13G2 Nx=1\n"])


@pytest.mark.parametrize("text", [
    "C1 a b 1f\n",                                        # no .subckt
    ".subckt top a b\nC1 a b one\n.ends top\n",          # garbled value
    ".subckt top a b\nQ1 a b\n.ends top\n",              # unknown element
    "+ w=1u\n.subckt top a b\n.ends top\n",              # continuation first
])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        reduce.reduce(text, [SCHEMATIC])

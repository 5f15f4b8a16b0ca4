# ============================================================================
# test_noise_measure.py  The noise bench's arithmetic on a known circuit
# ============================================================================
import os
import re
import subprocess

from ngspice_figures import ROOT, figures


def test_noise_reads_gain_and_total_of_a_known_amplifier():
    found = figures("benches/blocks/noise_check.sp")
    assert abs(found["gain"] - 100.0) < 0.1
    assert abs(found["noise_uv"] - 116.9) < 0.6


def test_noise_lines_match_the_bench():
    # the check deck runs the bench's own lines: same gain and total formulas
    bench = open(os.path.join(ROOT, "benches/noise.sp")).read()
    check = open(os.path.join(ROOT, "benches/blocks/noise_check.sp")).read()
    assert "let gain = noise1.onoise_spectrum[60]/noise1.inoise_spectrum[60]" in bench
    assert "let gain = noise1.onoise_spectrum[60]/noise1.inoise_spectrum[60]" in check
    assert "let in0 = 1e6*tot/gain" in bench and "let in0 = 1e6*tot/gain" in check
    assert "noise v(xa.xana.xd0.g2p, xa.xana.xd0.g2n) vemf dec 20 1k 1g" in bench
    assert "noise v(op, on) vemf dec 20 1k 1g" in check


def test_noise_check_fails_without_its_circuit(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("empty\n.control\nnoise v(op, on) vemf dec 20 1k 1g\n"
                    "let gain = noise1.onoise_spectrum[60]/noise1.inoise_spectrum[60]\n"
                    "echo \"gain = $&gain\"\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert not re.search(r"(?m)^gain = \S+\s*$", done.stdout)

# ============================================================================
# test_bias_measures.py  Startup and loop measures on known circuits
# ============================================================================
import pytest

from ngspice_figures import figures


def test_tian_reads_a_known_loop():
    found = figures("benches/blocks/bias_tian_check.sp")
    assert abs(found["pm_deg"] - 57.77) < 0.5 and abs(found["ugf_mhz"] - 4.512) < 0.05


@pytest.mark.parametrize("deck", ["bias_tian_check_low.sp", "bias_tian_check_sign.sp"])
def test_tian_gives_no_margin_without_a_crossing(deck):
    assert "pm_deg" not in figures(f"benches/blocks/{deck}")


@pytest.mark.parametrize("deck", ["bias_settle_check.sp", "bias_settle_check_order.sp"])
def test_settle_takes_the_worst_event_in_both_orders(deck):
    assert abs(figures(f"benches/blocks/{deck}")["settle_ns"] - 182) < 5


def test_settle_gives_nothing_on_a_dead_line():
    assert "settle_ns" not in figures("benches/blocks/bias_settle_check_dead.sp")

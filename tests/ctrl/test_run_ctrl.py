# ============================================================================
# test_run_ctrl.py       Tests of the sequencer testbench's log reader
# ============================================================================

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_ctrl  # noqa: E402

GOOD = """\
COVER ready_five 43 ready_one 43 power_downs 75 resets 31
RESULT failures 0 unknown_outputs 0 checks 9235 cases 16
DONE
tests/ctrl/tb_dfo_ctrl.sv:538: $finish called at 176850000 (1ps)
"""

FAILED = """\
FAIL wake_one_to_one cycle 70: outputs 1000000000011110000000, model 1000000000111110000000
MISS wake_one_to_one with 2 failures
MISS random_async_inputs with 5 failures
RESULT failures 7 unknown_outputs 3 checks 9235 cases 16
DONE
"""


def figures(text):
    """Run main on a log file holding text; return (exit code, printed lines)."""
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "sim.log"
        log.write_text(text)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            code = run_ctrl.main(["--log", str(log)])
    return code, printed.getvalue().splitlines()


class Parse(unittest.TestCase):

    def test_clean_run(self):
        self.assertEqual(run_ctrl.parse(GOOD), (0, 0, []))

    def test_failures_and_unknowns_kept_apart(self):
        failures, unknown, misses = run_ctrl.parse(FAILED)
        self.assertEqual((failures, unknown), (7, 3))
        self.assertEqual(misses, [("wake_one_to_one", 2), ("random_async_inputs", 5)])

    def test_refused(self):
        broken = {
            "empty": "",
            "no end": GOOD.replace("DONE\n", ""),
            "end before result": "DONE\nRESULT failures 0 unknown_outputs 0 checks 9 cases 16\n",
            "two results": GOOD + GOOD,
            "garbled number": GOOD.replace("failures 0", "failures O"),
            "cut line": GOOD.replace(" checks 9235 cases 16", ""),
            "time-out": "TIMEOUT after 30000 cycles\n" + GOOD,
            "simulator error": "ERROR: tests/ctrl/tb_dfo_ctrl.sv:12: bad\n" + GOOD,
            "nothing checked": GOOD.replace("checks 9235", "checks 0"),
            "misses disagree": FAILED.replace("with 5 failures", "with 4 failures"),
            "failure without a miss": GOOD.replace("failures 0", "failures 2"),
            "garbled miss": FAILED.replace("MISS wake_one_to_one with 2", "MISS wake one with 2"),
            "too many unknowns": GOOD.replace("unknown_outputs 0", "unknown_outputs 23"),
        }
        for name, text in broken.items():
            with self.subTest(name):
                with self.assertRaises(run_ctrl.LogError):
                    run_ctrl.parse(text)


class Main(unittest.TestCase):

    def test_two_figures_in_order(self):
        code, lines = figures(FAILED)
        self.assertEqual(code, 0)
        self.assertEqual([line for line in lines if " = " in line], ["failures = 7", "unknown_outputs = 3"])
        self.assertIn("miss: wake_one_to_one, 2 failures", lines)

    def test_clean_figures(self):
        self.assertEqual(figures(GOOD), (0, ["failures = 0", "unknown_outputs = 0"]))

    def test_unreadable_log_prints_no_figure(self):
        self.assertEqual(figures("RESULT failures\n"), (2, []))

    def test_missing_log(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            code = run_ctrl.main(["--log", "/nonexistent/sim.log"])
        self.assertEqual((code, printed.getvalue()), (2, ""))

    def test_compile_error_is_no_result(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "broken.sv"
            source.write_text("module tb_dfo_ctrl; initial begin $display(\"DONE\") end\n")
            kept = run_ctrl.SOURCES
            run_ctrl.SOURCES = [source]
            try:
                with self.assertRaises(run_ctrl.LogError):
                    run_ctrl.run(Path(folder) / "work")
            finally:
                run_ctrl.SOURCES = kept


if __name__ == "__main__":
    unittest.main()

# -----------------------------------------------------------------------------
# test_logic_runner.py  --  tests of the sequencer bench runner
# -----------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

from tb.run_logic import RunError, run, simulate, summary

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


class SummaryLine(unittest.TestCase):

    def test_passing_log_reads_zero(self):
        self.assertEqual(summary(case("logic_bench_pass.log"), "failures"), 0)

    def test_failing_log_reads_its_count(self):
        self.assertEqual(summary(case("logic_bench_fail.log"), "failures"), 3)

    def test_log_cut_before_the_summary_is_an_error(self):
        with self.assertRaisesRegex(RunError, "no 'failures = N' line"):
            summary(case("logic_bench_cut.log"), "failures")

    def test_garbled_summary_is_an_error(self):
        with self.assertRaisesRegex(RunError, "unreadable"):
            summary(case("logic_bench_garbled.log"), "failures")

    def test_repeated_summary_is_an_error(self):
        with self.assertRaisesRegex(RunError, "2 'failures = N' lines"):
            summary(case("logic_bench_repeated.log"), "failures")

    def test_other_figure_is_not_taken(self):
        with self.assertRaises(RunError):
            summary(case("logic_bench_pass.log"), "unknown_outputs")


class ToolFailures(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def bench(self, name):
        return simulate([CASES / f"{name}.sv"], name, "failures", self.out)

    def test_clean_bench_gives_its_figure(self):
        self.assertEqual(self.bench("logic_clean_tb"), 0)

    def test_compile_error_fails(self):
        with self.assertRaisesRegex(RunError, "iverilog"):
            self.bench("logic_syntax_tb")

    def test_simulator_error_fails_after_a_summary(self):
        with self.assertRaisesRegex(RunError, "exited with"):
            self.bench("logic_fatal_tb")

    def test_bench_without_summary_fails(self):
        with self.assertRaisesRegex(RunError, "no 'failures = N' line"):
            self.bench("logic_silent_tb")

    def test_missing_tool_fails(self):
        with self.assertRaisesRegex(RunError, "did not start"):
            run(["no-such-simulator", "-v"], self.out / "missing.log")


if __name__ == "__main__":
    unittest.main()

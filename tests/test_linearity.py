# -----------------------------------------------------------------------------
# test_linearity.py  --  tests of the code-error measurement
# -----------------------------------------------------------------------------

import re
import subprocess
import sys
import unittest
from pathlib import Path

from colsar.linearity import BenchError, code_error, evaluate, read_log

CASES = Path(__file__).parent / "cases"


def log_of(vins, codes, valids=None, forced=()):
    valids = valids or [1.0] * len(vins)
    lines = []
    for index, (vin, code, valid) in enumerate(zip(vins, codes, valids)):
        lines += [f"code_{index}              =  {code:.6e}",
                  f"valid_{index}             =  {valid:.6e}",
                  f"vin_{index}               =  {vin:.6e}"]
        if index in forced:
            lines.append(f"forced_{index}            =  1.000000e+00")
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):

    inputs = [100.0 * n + 30.0 for n in range(8)]

    def test_straight_line_has_no_error(self):
        codes = [5.0 + 0.98 * x for x in self.inputs]
        error, offset, gain = code_error(self.inputs, codes)
        self.assertAlmostEqual(error, 0.0, places=9)
        self.assertAlmostEqual(offset, 5.0, places=9)
        self.assertAlmostEqual(gain, 0.98, places=12)

    def test_one_bump_leaves_its_leverage_share(self):
        # A bump b at point i leaves b (1 - h_ii) there, h_ii = 1/n + (x_i - mean)^2 / Sxx.
        codes = [5.0 + 0.98 * x for x in self.inputs]
        codes[3] += 2.0
        mean = sum(self.inputs) / 8
        spread = sum((x - mean) ** 2 for x in self.inputs)
        leverage = 1 / 8 + (self.inputs[3] - mean) ** 2 / spread
        error, _, _ = code_error(self.inputs, codes)
        self.assertAlmostEqual(error, 2.0 * (1 - leverage), places=9)

    def test_sign_of_offset_and_gain(self):
        codes = [-7.0 + 1.02 * x for x in self.inputs]
        _, offset, gain = code_error(self.inputs, codes)
        self.assertAlmostEqual(offset, -7.0, places=9)
        self.assertAlmostEqual(gain, 1.02, places=12)

    def test_worst_is_picked_in_either_order(self):
        # Residuals are (I - H) b for a bump vector b, with H the hat matrix of the line fit.
        mean = sum(self.inputs) / 8
        spread = sum((x - mean) ** 2 for x in self.inputs)
        hat = [[1 / 8 + (xi - mean) * (xj - mean) / spread for xj in self.inputs] for xi in self.inputs]
        for first, second in ((3.0, 1.0), (1.0, 3.0)):
            bumps = [0.0] * 8
            bumps[2], bumps[5] = first, -second
            residuals = [bumps[i] - sum(hat[i][j] * bumps[j] for j in range(8)) for i in range(8)]
            codes = [x + b for x, b in zip(self.inputs, bumps)]
            error, _, _ = code_error(self.inputs, codes)
            self.assertAlmostEqual(error, max(abs(r) for r in residuals), places=9)
            self.assertGreater(error, 0.5 * max(first, second))

    def test_volts_become_codes_of_the_full_scale(self):
        vins = [0.03 + 0.13 * n for n in range(8)]
        codes = [round(v * 1024 - 0.5) for v in vins]
        figures = evaluate("conv8", log_of(vins, codes))
        self.assertLess(figures["err_lsb"], 0.5)
        self.assertAlmostEqual(figures["gain"], 1.0, delta=0.002)
        self.assertEqual(figures["lost_codes"], 0)


class ForcedFrames(unittest.TestCase):

    # Four free frames on the line 5 + 0.98 x, four forced frames at the same
    # inputs. The log prints volts to seven digits, hence four places.
    inputs = [98.5, 125.5, 834.5, 861.5]

    def codes_with(self, bumps):
        line = [5.0 + 0.98 * x for x in self.inputs]
        return line + [y + b for y, b in zip(line, bumps)]

    def figures(self, bumps):
        vins = [x / 1024 for x in self.inputs] * 2
        return evaluate("redund", log_of(vins, self.codes_with(bumps), forced=(4, 5, 6, 7)))

    def test_forced_frames_take_no_part_in_the_fit(self):
        figures = self.figures([2.0, 2.0, 2.0, 2.0])
        self.assertAlmostEqual(figures["offset_lsb"], 5.0, places=4)
        self.assertAlmostEqual(figures["gain"], 0.98, places=6)
        self.assertAlmostEqual(figures["err_lsb"], 2.0, places=4)
        self.assertAlmostEqual(figures["forced_err_lsb"], 2.0, places=4)

    def test_worst_forced_frame_is_picked_in_either_order(self):
        for bumps in ([1.0, -3.0, 0.0, 0.5], [0.5, 0.0, -1.0, 3.0]):
            figures = self.figures(bumps)
            self.assertAlmostEqual(figures["forced_err_lsb"], 3.0, places=4)
            self.assertAlmostEqual(figures["err_lsb"], 3.0, places=4)

    def test_unforced_bench_has_no_forced_figure(self):
        vins = [0.03 + 0.13 * n for n in range(8)]
        figures = evaluate("conv8", log_of(vins, [round(v * 1024 - 0.5) for v in vins]))
        self.assertNotIn("forced_err_lsb", figures)

    def test_too_few_free_frames_fail(self):
        vins = [x / 1024 for x in self.inputs] * 2
        text = log_of(vins, self.codes_with([0.0] * 4), forced=(2, 3, 4, 5, 6, 7))
        with self.assertRaisesRegex(BenchError, "at least three conversions"):
            evaluate("redund", text)

    def test_garbled_flag_fails(self):
        vins = [x / 1024 for x in self.inputs] * 2
        text = log_of(vins, self.codes_with([0.0] * 4), forced=(4, 5, 6, 7))
        text = text.replace("forced_6            =  1.000000e+00", "forced_6            =  failed")
        with self.assertRaisesRegex(BenchError, "forced_6 reads 'failed'"):
            read_log(text)


class BadInput(unittest.TestCase):

    vins = [0.05 + 0.12 * n for n in range(8)]
    codes = [round(v * 1024) for v in vins]

    def test_missing_code_fails(self):
        text = log_of(self.vins, self.codes).replace("code_3 ", "cod_3 ")
        with self.assertRaisesRegex(BenchError, "conversion 3 has no code"):
            read_log(text)

    def test_failed_measure_fails(self):
        text = re.sub(r"(?m)^code_5 .*$", "code_5              =   failed", log_of(self.vins, self.codes))
        with self.assertRaisesRegex(BenchError, "code_5 reads 'failed'"):
            read_log(text)

    def test_gap_in_numbering_fails(self):
        text = log_of(self.vins, self.codes)
        text = "\n".join(line for line in text.split("\n") if not line.startswith(("vin_6", "code_6", "valid_6")))
        with self.assertRaisesRegex(BenchError, "not numbered"):
            read_log(text)

    def test_empty_log_fails(self):
        with self.assertRaisesRegex(BenchError, "no vin_N"):
            read_log("ngspice printed nothing useful\n")

    def test_code_without_dvalid_fails_except_on_wake(self):
        valids = [1.0] * 8
        valids[4] = 0.0
        text = log_of(self.vins, self.codes, valids)
        with self.assertRaisesRegex(BenchError, r"conversions \[4\] came without dvalid"):
            evaluate("conv8", text)
        self.assertEqual(evaluate("wake", text)["lost_codes"], 1)

    def test_command_exits_nonzero_on_a_garbled_log(self):
        done = subprocess.run([sys.executable, "-m", "colsar.linearity", "conv8", str(CASES / "garbled_run.log")],
                              capture_output=True, text=True, cwd=Path(__file__).parent.parent)
        self.assertEqual(done.returncode, 1)
        self.assertIn("error: conv8:", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_command_reads_a_bench_log(self):
        done = subprocess.run([sys.executable, "-m", "colsar.linearity", "conv8", str(CASES / "conv8_run.log")],
                              capture_output=True, text=True, cwd=Path(__file__).parent.parent)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertLess(float(figures["err_lsb"]), 1.0)


if __name__ == "__main__":
    unittest.main()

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


def log_of(vins, codes, valids=None, forced=(), wake=None):
    valids = valids or [1.0] * len(vins)
    lines = []
    for index, (vin, code, valid) in enumerate(zip(vins, codes, valids)):
        lines += [f"code_{index}              =  {code:.6e}",
                  f"valid_{index}             =  {valid:.6e}",
                  f"vin_{index}               =  {vin:.6e}"]
        if index in forced:
            lines.append(f"forced_{index}            =  1.000000e+00")
        if wake is not None:
            lines.append(f"wake_{index}              =  {wake[index]:.6e}")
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
            read_log(text, "forced")

    def test_forced_flag_on_another_bench_fails(self):
        vins = [x / 1024 for x in self.inputs] * 2
        text = log_of(vins, self.codes_with([0.0] * 4), forced=(4, 5, 6, 7))
        with self.assertRaisesRegex(BenchError, "forced_4 is not a flag of this bench"):
            evaluate("conv8", text)


class WakeFrames(unittest.TestCase):

    # Eight settled frames on the line 5 + 0.98 x and nine wake frames at
    # other inputs between them, in the order the bench runs them.
    settled = [60.0 + 120.0 * n for n in range(8)]
    waking = [53.0, 175.0, 296.0, 418.0, 539.0, 660.0, 781.0, 903.0, 981.0]

    def log(self, bumps, drop=None, flag_text=None):
        inputs = self.waking + self.settled
        codes = [5.0 + 0.98 * x for x in inputs]
        codes = [y + b for y, b in zip(codes, bumps + [0.0] * 8)]
        text = log_of([x / 1024 for x in inputs], codes, wake=[1] * 9 + [0] * 8)
        if drop is not None:
            text = "\n".join(line for line in text.split("\n") if not line.startswith(f"wake_{drop} "))
        if flag_text is not None:
            text = re.sub(r"(?m)^wake_3 .*$", f"wake_3              =  {flag_text}", text)
        return text

    def test_settled_frames_set_the_line(self):
        bumps = [0.0, 1.0, 0.0, -0.5, 0.0, 0.0, 0.25, 0.0, 0.0]
        figures = evaluate("wake", self.log(bumps))
        self.assertAlmostEqual(figures["offset_lsb"], 5.0, places=4)
        self.assertAlmostEqual(figures["gain"], 0.98, places=6)
        self.assertAlmostEqual(figures["wake_err_lsb"], 1.0, places=4)
        self.assertAlmostEqual(figures["err_lsb"], 1.0, places=4)
        self.assertEqual(figures["lost_codes"], 0)
        self.assertEqual(evaluate("wake_short", self.log(bumps)), figures)

    def test_shift_common_to_the_wake_frames_shows(self):
        # Fitted to the wake frames alone, as the bench once was, a common
        # shift goes into the offset and leaves no error.
        bumps = [1.25] * 9
        codes = [5.0 + 0.98 * x + b for x, b in zip(self.waking, bumps)]
        self.assertAlmostEqual(code_error(self.waking, codes)[0], 0.0, places=9)
        figures = evaluate("wake", self.log(bumps))
        self.assertAlmostEqual(figures["wake_err_lsb"], 1.25, places=4)
        self.assertAlmostEqual(figures["err_lsb"], 1.25, places=4)
        self.assertAlmostEqual(figures["offset_lsb"], 5.0, places=4)

    def test_worst_wake_frame_is_picked_in_either_order(self):
        for bumps in ([0.5, -2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0],
                      [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -2.0, 0.5]):
            figures = evaluate("wake", self.log(bumps))
            self.assertAlmostEqual(figures["wake_err_lsb"], 2.0, places=4)

    def test_missing_wake_flag_fails(self):
        with self.assertRaisesRegex(BenchError, "conversion 12 has no wake"):
            evaluate("wake", self.log([0.0] * 9, drop=12))

    def test_garbled_wake_flag_fails(self):
        for word, message in (("failed", "wake_3 reads 'failed', not a number"),
                              ("5.000000e-01", "wake_3 reads '5.000000e-01', not 0 or 1")):
            with self.assertRaisesRegex(BenchError, message):
                evaluate("wake", self.log([0.0] * 9, flag_text=word))

    def test_wake_frames_all_without_dvalid_fail(self):
        inputs = self.waking + self.settled
        text = log_of([x / 1024 for x in inputs], [5.0 + 0.98 * x for x in inputs],
                      [0.0] * 9 + [1.0] * 8, wake=[1] * 9 + [0] * 8)
        with self.assertRaisesRegex(BenchError, "every conversion with wake_N = 1 came without dvalid"):
            evaluate("wake", text)

    def test_wake_bench_without_wake_frames_fails(self):
        inputs = self.settled
        text = log_of([x / 1024 for x in inputs], [5.0 + 0.98 * x for x in inputs], wake=[0] * 8)
        with self.assertRaisesRegex(BenchError, "no conversion has wake_N = 1"):
            evaluate("wake", text)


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
        text = log_of(self.vins, self.codes, valids, wake=[1, 0, 0, 1, 1, 0, 0, 1])
        self.assertEqual(evaluate("wake", text)["lost_codes"], 1)

    def test_command_exits_nonzero_on_a_garbled_log(self):
        done = subprocess.run([sys.executable, "-m", "colsar.linearity", "conv8", str(CASES / "garbled_run.log")],
                              capture_output=True, text=True, cwd=Path(__file__).parent.parent)
        self.assertEqual(done.returncode, 1)
        self.assertIn("error: conv8:", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_command_reads_a_wake_log(self):
        # wake at ss_cold: four wake frames against the line of six settled frames
        done = subprocess.run([sys.executable, "-m", "colsar.linearity", "wake", str(CASES / "wake_run.log")],
                              capture_output=True, text=True, cwd=Path(__file__).parent.parent)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = {name: float(value) for name, value in
                   (line.split(" = ") for line in done.stdout.strip().split("\n"))}
        self.assertAlmostEqual(figures["wake_err_lsb"], 0.633, places=3)
        self.assertAlmostEqual(figures["err_lsb"], 0.633, places=3)
        self.assertAlmostEqual(figures["offset_lsb"], 0.313, places=3)
        self.assertEqual(figures["lost_codes"], 0)

    def test_command_reads_a_bench_log(self):
        done = subprocess.run([sys.executable, "-m", "colsar.linearity", "conv8", str(CASES / "conv8_run.log")],
                              capture_output=True, text=True, cwd=Path(__file__).parent.parent)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertLess(float(figures["err_lsb"]), 1.0)


if __name__ == "__main__":
    unittest.main()

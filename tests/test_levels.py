# -----------------------------------------------------------------------------
# test_levels.py  --  tests of the stage-2 path gap measurement
# -----------------------------------------------------------------------------

import re
import subprocess
import sys
import unittest

from colsar.levels import BenchError, gap, read_log

LSB_V = 1.0 / 1024
STEPS = [47.5 + j / 8 for j in range(9)]


def sweep(lower_step, upper_step, lower_code=48, upper_code=48):
    """Frames of an ideal sweep: each path steps to its code at its own input."""
    frames = []
    for x in STEPS:
        frames.append((x, lower_code if x >= lower_step else lower_code - 1, False))
        frames.append((x, upper_code if x >= upper_step else upper_code - 1, True))
    return frames


def log_of(frames, settle=(48.0, 47, False)):
    lines = []
    for index, (x, code, upper) in enumerate([settle] + frames):
        lines += [f"vin_{index}   =  {x * LSB_V:.9e}",
                  f"path_{index}  =  {1.0 if upper else 0.0:.6e}",
                  f"code_{index}  =  {code:.6e}",
                  f"valid_{index} =  1.000000e+00"]
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):

    def test_equal_paths_have_no_gap(self):
        self.assertAlmostEqual(gap(sweep(48.0, 48.0)), 0.0, places=9)

    def test_lower_path_reading_high_is_positive(self):
        # The lower path reaches 48 half an LSB early, the upper one on time.
        self.assertAlmostEqual(gap(sweep(47.5 + 0.125, 48.125)), 0.5, places=9)

    def test_either_order_gives_opposite_signs(self):
        first = gap(sweep(47.75, 48.25))
        second = gap(sweep(48.25, 47.75))
        self.assertAlmostEqual(first, 0.5, places=9)
        self.assertAlmostEqual(second, -0.5, places=9)

    def test_paths_stepping_to_different_codes(self):
        # The upper path reads one code high: it steps to 49 where the lower steps to 48.
        frames = sweep(48.0, 48.0, lower_code=48, upper_code=49)
        self.assertAlmostEqual(gap(frames), -1.0, places=9)

    def test_resolution_is_the_sweep_step(self):
        # Each step is seen at the first swept input at or above it.
        self.assertAlmostEqual(gap(sweep(47.85, 48.0)), 0.125, places=9)
        self.assertAlmostEqual(gap(sweep(47.9, 48.0)), 0.0, places=9)

    def test_log_round_trip(self):
        frames = read_log(log_of(sweep(47.75, 48.25)))
        self.assertEqual(len(frames), 18)
        self.assertAlmostEqual(gap(frames), 0.5, places=6)


class BadInput(unittest.TestCase):

    def test_path_without_a_step_fails(self):
        frames = [(x, 47, upper) for x, _, upper in sweep(48.0, 48.0)]
        with self.assertRaises(BenchError):
            gap(frames)

    def test_falling_path_fails(self):
        frames = sweep(48.0, 48.0)
        frames[-1] = (frames[-1][0], 40, True)
        with self.assertRaises(BenchError):
            gap(frames)

    def test_missing_path_flag_fails(self):
        text = log_of(sweep(48.0, 48.0)).replace("path_5  =", "pathx_5 =")
        with self.assertRaises(BenchError):
            read_log(text)

    def test_garbled_value_fails(self):
        text = re.sub(r"code_7  =  \S+", "code_7  =  nan", log_of(sweep(48.0, 48.0)))
        self.assertIn("code_7  =  nan", text)
        with self.assertRaises(BenchError):
            read_log(text)

    def test_code_without_dvalid_fails(self):
        text = log_of(sweep(48.0, 48.0)).replace("valid_3 =  1.000000e+00", "valid_3 =  0.000000e+00")
        with self.assertRaises(BenchError):
            read_log(text)

    def test_empty_log_fails_from_the_command_line(self):
        done = subprocess.run([sys.executable, "-m", "colsar.levels", "levels48", "/dev/null"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gap_lsb", done.stdout)


if __name__ == "__main__":
    unittest.main()

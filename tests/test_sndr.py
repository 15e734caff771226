# -----------------------------------------------------------------------------
# test_sndr.py  --  reading the sine record of make sndr
# -----------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

from colsar import measure, sndr

CASES = Path(__file__).parent / "cases"
INPUTS = measure.sine_input(sndr.POINTS, sndr.CYCLES, sndr.AMPLITUDE_DBFS, 1.0)


class Record(unittest.TestCase):

    def test_first_run_read(self):
        codes = sndr.read_run(CASES / "sndr8_run.log", 0, INPUTS)
        self.assertEqual(codes, [653, 923, 166, 264, 973, 531, 36, 719])

    def test_run_of_another_place_refused(self):
        with self.assertRaises(sndr.RecordError):
            sndr.read_run(CASES / "sndr8_run.log", 1, INPUTS)

    def test_missing_run_refused(self):
        with self.assertRaises(sndr.RecordError):
            sndr.read_run(CASES / "no_such_run.log", 0, INPUTS)

    def test_conversion_without_dvalid_refused(self):
        text = (CASES / "sndr8_run.log").read_text().replace("valid_3             =  1.000000e+00",
                                                              "valid_3             =  0.000000e+00")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(text)
            with self.assertRaises(sndr.RecordError):
                sndr.read_run(path, 0, INPUTS)

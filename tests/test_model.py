# -----------------------------------------------------------------------------
# test_model.py  --  model equations and its measurement code
# -----------------------------------------------------------------------------

import math
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

from colsar import blocks, linearity, measure, model, modelbench

CASES = Path(__file__).parent / "cases"
LSB = 1.0 / 1024


def ideal(share=0.9):
    """Parameters of an ideal converter whose top plates keep share of their charge."""
    units = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "a": 0.5, "b": 0.5}
    return model.Parameters(
        vref=1.0, temp_c=27.0,
        weight1={g: share * n / 32 for g, n in units.items()}, c_top=2e-12,
        units1={"4": (16, 1), "3": (8, 1), "2": (4, 1), "1": (2, 1), "0": (1, 1),
                "a": (1, 2), "b": (1, 2)},
        sigma_unit1=0.0, offset1=0.0, sigma_offset1=0.0, noise1=0.0,
        gain_low=8 / share, gain_high=8 / share, residue_mid=0.0, out_mid=0.75, units_f=4, sigma_unit_f=0.0,
        sigma_offset_amp=0.0, noise_amp=0.0,
        weight2={g: 0.9 * n / 128 for g, n in modelbench.UNITS2.items()}, units2=modelbench.UNITS2,
        sigma_unit2=0.0, offset2=0.0, offset2_slope=0.0, sigma_offset2=0.0, noise2=0.0)


class Sndr(unittest.TestCase):

    def test_ideal_quantiser(self):
        x = measure.sine_input(4096, 1031, -0.5, 1.0)
        codes = np.clip(np.floor(x * 1024), 0, 1023)
        self.assertAlmostEqual(measure.sndr_db(codes, 1031), 61.5, delta=0.2)

    def test_one_known_harmonic(self):
        n = np.arange(4096)
        tone = np.sin(2 * np.pi * 67 * n / 4096)
        record = 500 + 400 * tone + 4 * np.sin(2 * np.pi * 3 * 67 * n / 4096)
        self.assertAlmostEqual(measure.sndr_db(record, 67), 40.0, delta=0.01)

    def test_signal_bin_out_of_range(self):
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db(np.ones(64), 40)

    def test_incoherent_record_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.sine_input(4096, 1024, -0.5, 1.0)


class Dnl(unittest.TestCase):

    def test_one_wide_code(self):
        # code 500 is 1.5 LSB wide and code 501 only 0.5 LSB
        edges = np.arange(1, 1024, dtype=float)
        edges[500] += 0.5
        ramp = measure.ramp_input(2 ** 20, 1024.0, 1024)
        codes = np.searchsorted(edges, ramp, side="right")
        dnl, inl = measure.dnl_inl(codes, 1024)
        self.assertAlmostEqual(dnl[499], 0.5, delta=0.01)
        self.assertAlmostEqual(dnl[500], -0.5, delta=0.01)
        self.assertAlmostEqual(float(np.max(np.abs(dnl))), 0.5, delta=0.01)
        self.assertAlmostEqual(float(np.max(np.abs(inl))), 0.5, delta=0.02)

    def test_offset_converter_needs_overrange(self):
        # an ideal converter 4 LSB low: a ramp 2 LSB past full scale leaves
        # code 1022 short, one 16 LSB past it shows no DNL
        edges = np.arange(1, 1024, dtype=float) + 4.0
        for overrange, expected in ((2.0, 1.0), (16.0, 0.0)):
            ramp = measure.ramp_input(2 ** 20, 1024.0, 1024, overrange)
            codes = np.searchsorted(edges, ramp, side="right")
            dnl, _ = measure.dnl_inl(codes, 1024)
            self.assertAlmostEqual(float(np.max(np.abs(dnl))), expected, delta=0.02)

    def test_short_record_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.dnl_inl(np.arange(1024), 1024)


class Agreement(unittest.TestCase):

    def test_worst_in_both_orders(self):
        first, second = [10, 0, 7], [0, 2, 7]
        self.assertEqual(measure.worst_difference(first, second), (10.0, 0))
        self.assertEqual(measure.worst_difference(second, first), (10.0, 0))
        self.assertEqual(measure.worst_difference([1, 5, 3], [1, 2, 4]), (3.0, 1))
        self.assertEqual(measure.worst_difference([1, 2, 4], [1, 5, 3]), (3.0, 1))

    def test_unequal_lengths_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_difference([1, 2], [1])

    def test_missing_transistor_log(self):
        with self.assertRaisesRegex(linearity.BenchError, "no vin_N"):
            modelbench.agreement(ideal(), "")

    def test_garbled_transistor_log(self):
        with self.assertRaises(linearity.BenchError):
            modelbench.agreement(ideal(), (CASES / "garbled_run.log").read_text())

    def test_agreement_on_conv8_log(self):
        worst, inputs, modelled, transistor = modelbench.agreement(
            ideal(), (CASES / "conv8_run.log").read_text())
        self.assertEqual(len(inputs), 8)
        self.assertEqual(list(modelled), [int(x * 1024) for x in inputs])
        self.assertLessEqual(worst, 2)


class Equations(unittest.TestCase):

    def test_ideal_converter_is_a_quantiser(self):
        x = np.random.default_rng(3).uniform(0, 1, 5000)
        codes = model.convert(x, ideal(), model.nominal(ideal()))
        self.assertTrue(np.array_equal(codes, np.floor(x * 1024).astype(int)))

    def test_redundancy_absorbs_stage1_offset(self):
        x = np.random.default_rng(4).uniform(0.02, 0.98, 5000)
        for lsb in (-13, 13):
            params = replace(ideal(), offset1=lsb * LSB * 0.9)
            codes = model.convert(x, params, model.nominal(params))
            self.assertTrue(np.array_equal(codes, np.floor(x * 1024).astype(int)), lsb)

    def test_stage2_offset_shifts_codes(self):
        params = replace(ideal(), offset2=-2 * 8 * LSB)
        x = np.array([0.3001, 0.6001])
        codes = model.convert(x, params, model.nominal(params))
        self.assertEqual(list(codes), [int(v * 1024) + 2 for v in x])

    def test_stage2_offset_that_moves_with_the_trial_code(self):
        # An offset of -1.2 codes at trial 000001 rising to +1.2 codes at 111111
        # is about -0.6 codes at trials 16 and 17 and +0.6 at trials 47 and 48,
        # so a half code near each end moves that end's code by one, in
        # opposite directions; the reversed line moves them the other way.
        code = 8 * LSB
        x = np.array([336.5, 367.5]) * LSB
        self.assertEqual(list(model.convert(x, ideal(), model.nominal(ideal()))), [336, 367])
        params = replace(ideal(), offset2=-1.2 * code, offset2_slope=2.4 * code / 62)
        self.assertEqual(list(model.convert(x, params, model.nominal(params))), [337, 366])
        params = replace(ideal(), offset2=1.2 * code, offset2_slope=-2.4 * code / 62)
        self.assertEqual(list(model.convert(x, params, model.nominal(params))), [335, 368])

    def test_gain_error_at_one_end_moves_that_end_only(self):
        # 2 % less gain on one side of the middle point moves a residue of
        # 15.9 codes on that side by 0.32 codes and leaves the other side alone.
        x = np.array([367.1, 336.8]) * LSB
        self.assertEqual(list(model.convert(x, ideal(), model.nominal(ideal()))), [367, 336])
        params = replace(ideal(), gain_high=ideal().gain_high * 0.98)
        self.assertEqual(list(model.convert(x, params, model.nominal(params))), [366, 336])
        params = replace(ideal(), gain_low=ideal().gain_low * 0.98)
        self.assertEqual(list(model.convert(x, params, model.nominal(params))), [367, 337])

    def test_stage2_weight_moves_its_half_of_the_window(self):
        # Two units more on CDAC2's bit 5 raise the level of trial 32 by half a
        # code, so a residue 0.3 codes above it reads one code low. Through
        # the larger total they lower the level of trial 16 by 1.2 codes, so
        # a residue 0.3 codes above that one reads one code high.
        x = np.array([336.3, 352.3]) * LSB
        self.assertEqual(list(model.convert(x, ideal(), model.nominal(ideal()))), [336, 352])
        params = ideal()
        heavy = replace(params, weight2=dict(params.weight2, **{"5": params.weight2["5"] * 34 / 32}))
        self.assertEqual(list(model.convert(x, heavy, model.nominal(heavy))), [337, 351])

    def test_short_msb_group_lowers_sndr(self):
        params = ideal()
        short = replace(params, weight1=dict(params.weight1, **{"4": params.weight1["4"] * 15 / 16}))
        x = measure.sine_input(4096, 1031, -0.5, 1.0)
        good = measure.sndr_db(model.convert(x, params, model.nominal(params)), 1031)
        bad = measure.sndr_db(model.convert(x, short, model.nominal(short)), 1031)
        self.assertGreater(good, 61)
        self.assertLess(bad, 50)


class Spreads(unittest.TestCase):

    def test_bound_over_a_known_sample(self):
        # 16 values of +-1 about two group means: sample sigma sqrt(16/14), and
        # the 5 % chi-square point of 14 degrees of freedom is 6.571.
        groups = [[5 + (-1) ** i for i in range(8)], [-3 + (-1) ** i for i in range(8)]]
        expected = math.sqrt(16 / 14) * math.sqrt(14 / 6.571)
        self.assertAlmostEqual(modelbench.spread(groups), expected, delta=0.002 * expected)

    def test_group_means_are_removed(self):
        values = [0.3, -0.2, 0.1, -0.4, 0.25, 0.05, -0.1, 0.0]
        one = modelbench.spread([values])
        shifted = modelbench.spread([values, [v + 7 for v in values]])
        self.assertGreater(one, 0)
        self.assertGreater(one, shifted)
        self.assertAlmostEqual(modelbench.spread([[v * 3 for v in values]]), 3 * one, places=12)

    def test_too_few_samples_refused(self):
        with self.assertRaises(blocks.BlockError):
            modelbench.spread([[1.0, 2.0], [3.0, 4.0]])

    def test_mismatch_header(self):
        header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 rshunt=1e12\n.temp 27\n"
        text = blocks.mismatch_header(header, 7)
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".option seed=7 rshunt=1e12\n", text)
        self.assertIn(".param MC_PR_SWITCH=0\n", text)
        with self.assertRaises(blocks.BlockError):
            blocks.mismatch_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)
        with self.assertRaises(blocks.BlockError):
            blocks.mismatch_header(header.replace(".option seed=1 ", ".option "), 7)


class BlockLogs(unittest.TestCase):

    def test_missing_figure(self):
        with self.assertRaisesRegex(blocks.BlockError, "no line 'offset_mv"):
            blocks.figures("vdiff = 1\n", ["offset_mv"], "c1off")

    def test_garbled_figure(self):
        with self.assertRaisesRegex(blocks.BlockError, "not a number"):
            blocks.figures("offset_mv = 1.2.3x\n", ["offset_mv"], "c1off")

    def test_figures_read(self):
        self.assertEqual(blocks.figures("a = 1\nweight_4 = 0.45\n", ["weight_4"], "x"),
                         {"weight_4": 0.45})


if __name__ == "__main__":
    unittest.main()

import math
import unittest
from pathlib import Path

from model.mismatch_table import correlation, corner_runs, summary, table

CASES = Path(__file__).with_name("cases") / "mismatch_table"


class Correlation(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(correlation([1, 2, 3], [2, 4, 6]), 1.0)
        self.assertAlmostEqual(correlation([1, 2, 3], [6, 4, 2]), -1.0)
        self.assertAlmostEqual(correlation([-0.3, 0.1, 0.2], [-0.2, 0.1, 0.3]), 0.13 / math.sqrt(0.14 * 0.38 / 3), 6)

    def test_too_few_or_flat_is_not_a_number(self):
        self.assertTrue(math.isnan(correlation([1, 2], [1, 2])))
        self.assertTrue(math.isnan(correlation([1, 1, 1], [1, 2, 3])))


class SampleTable(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        for case, worst in (("first_worse", 1), ("second_worse", 2)):
            with self.subTest(case=case):
                result = summary(corner_runs(CASES / case, "tt"))
                self.assertEqual(result["transistor_trim_error_c"], (2.4, worst))
                self.assertEqual(result["phase_err_deg"], (0.25, worst))
                self.assertEqual(result["above_limit"], 1)
                self.assertAlmostEqual(result["rms_m40"], math.sqrt(0.02 / 3), 6)
                self.assertAlmostEqual(result["rms_p85"], 0.1, 6)
                self.assertAlmostEqual(result["correlation_m40"], 0.9762, 3)
                self.assertAlmostEqual(result["correlation_p85"], 0.9820, 3)

    def test_columns_keep_their_source_and_sign(self):
        lines = table("tt", corner_runs(CASES / "first_worse", "tt"))
        row = lines.index("   * - 1")
        self.assertEqual(lines[row + 1:row + 8], ["     - -0.30 C", "     - -0.20 C", "     - +0.40 C",
                                                 "     - +0.30 C", "     - 2.40 C", "     - 0.250 deg",
                                                 "     - 0.20 C"])
        text = [line for line in lines if line.startswith("Worst of")][0]
        self.assertIn("2.40 C after trim on the transistors (sample 1), 1 above 2 C", text)
        self.assertIn("lag difference 0.250 deg (sample 1, above 0.2 deg)", text)

    def test_a_stopped_run_is_listed_without_figures(self):
        lines = table("tt", corner_runs(CASES / "failed_run", "tt"))
        text = [line for line in lines if line.startswith("Worst of")][0]
        self.assertIn("Worst of 1 sample that ran", text)
        self.assertIn("No figure for sample 1.", text)
        self.assertTrue(any(line.startswith("     - run stopped: model: trim") for line in lines))

    def test_other_corners_are_left_out(self):
        with self.assertRaises(ValueError):
            corner_runs(CASES / "first_worse", "slow_cold")
        self.assertEqual(sorted(corner_runs(CASES / "first_worse", "tt")), [1, 2, 3])

    def test_missing_or_garbled_run_fails(self):
        for case in ("garbled", "missing_field", "no_such_corner"):
            with self.subTest(case=case), self.assertRaises((ValueError, OSError)):
                table("tt", corner_runs(CASES / case, "tt"))


if __name__ == "__main__":
    unittest.main()

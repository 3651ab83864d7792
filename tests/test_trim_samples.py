import unittest
from pathlib import Path

from model.trim_samples import corner_runs, table

CASES = Path(__file__).with_name("cases") / "trim_samples"


class SampleTable(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        for case, worst in (("first_worse", 1), ("second_worse", 2)):
            with self.subTest(case=case):
                lines = table("tt", corner_runs(CASES / case))
                summary = [line for line in lines if line.startswith("Worst of")][0]
                self.assertIn(f"2.10 C (sample {worst})", summary)
                self.assertIn("1 sample above 2 C", summary)
                self.assertIn("     - no", lines)
                self.assertIn("     - -2.10 C" if case == "first_worse" else "     - +0.40 C", lines)

    def test_sample_numbers_past_nine(self):
        lines = table("tt", corner_runs(CASES / "tenth_worse"))
        summary = [line for line in lines if line.startswith("Worst of")][0]
        self.assertIn("Worst of 10 samples that ran: 0.90 C (sample 10)", summary)
        rows = [line for line in lines if line.startswith("   * - ")][1:]
        self.assertEqual(rows, ["   * - nominal"] + [f"   * - {sample}" for sample in range(1, 11)])

    def test_signs_and_state_column(self):
        lines = table("tt", corner_runs(CASES / "first_worse"))
        row = lines.index("   * - 1")
        self.assertEqual(lines[row + 1:row + 6], ["     - -2.10 C", "     - +0.40 C", "     - 2.10 C",
                                                 "     - 2.50 C", "     - no"])

    def test_a_stopped_run_is_listed_without_figures(self):
        lines = table("tt", corner_runs(CASES / "failed_run"))
        summary = [line for line in lines if line.startswith("Worst of")][0]
        self.assertIn("Worst of 1 sample that ran: 0.30 C (sample 2)", summary)
        self.assertIn("No figure for sample 1.", summary)
        self.assertIn("     - run stopped: Error: Transient op failed, timestep too small", lines)

    def test_missing_or_garbled_run_fails(self):
        for case in ("no_post", "garbled", "no_such_corner"):
            with self.subTest(case=case), self.assertRaises((ValueError, OSError)):
                table("tt", corner_runs(CASES / case))


if __name__ == "__main__":
    unittest.main()

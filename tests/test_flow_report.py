import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from flow.report import group_slacks, read_figures, route_violations

CASES = Path(__file__).with_name("cases") / "flow"
ROOT = Path(__file__).resolve().parent.parent


def figures_of(case):
    return read_figures(CASES / case, CASES / case)


class KnownAnswers(unittest.TestCase):
    def test_routed_run(self):
        # setup is worst on the slow corner's reset recovery, hold on the fast corner's clk group
        figures, errors = figures_of("routed")
        self.assertEqual(errors, {})
        self.assertEqual(figures["route_violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 10.471, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.117, places=6)

    def test_worst_corner_swapped(self):
        # here setup is worst on the fast corner and hold on the slow one, both negative
        figures, errors = figures_of("corners_swapped")
        self.assertEqual(errors, {})
        self.assertEqual(figures["route_violations"], 7)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.412, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.085, places=6)

    def test_group_rows(self):
        text = (CASES / "routed" / "slack_min_slow.rpt").read_text()
        self.assertEqual(group_slacks(text), {"asynchronous": 3.233, "clk": 0.277})


class BadInputs(unittest.TestCase):
    def test_garbled_reports_raise(self):
        figures, errors = figures_of("garbled")
        self.assertEqual(set(errors), {"route_violations", "hold_slack_ns"})
        self.assertNotIn("hold_slack_ns", figures)
        with self.assertRaises(ValueError):
            route_violations((CASES / "garbled" / "5_2_route.log").read_text())
        with self.assertRaises(ValueError):
            group_slacks((CASES / "garbled" / "slack_min_fast.rpt").read_text())
        with self.assertRaises(ValueError):
            group_slacks("No paths found.\n")

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for report in (CASES / "routed").iterdir():
                if report.name != "slack_max_fast.rpt":
                    shutil.copy(report, folder)
            figures, errors = read_figures(folder, folder)
        self.assertEqual(set(errors), {"setup_slack_ns"})
        self.assertEqual(set(figures), {"route_violations", "hold_slack_ns"})

    def test_command_exits_nonzero_without_figure(self):
        folder = str(CASES / "garbled")
        result = subprocess.run([sys.executable, "-m", "flow.report", folder, folder],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.splitlines(), ["setup_slack_ns = 10.471"])


if __name__ == "__main__":
    unittest.main()

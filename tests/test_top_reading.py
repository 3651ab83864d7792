import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from model.reading_law import ReadingLaw, ideal_lag_deg, load_correction
from model.top_reading import evaluate, fitted_trim_lag
from model.trim import read_figures

CASES = Path(__file__).with_name("cases")
ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = CASES / "top_law_constants.json"


def run_post(log_text=None, case=None):
    with tempfile.TemporaryDirectory() as folder:
        if case is not None:
            shutil.copy(CASES / case, Path(folder) / "run.log")
        elif log_text is not None:
            (Path(folder) / "run.log").write_text(log_text)
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, "-m", "model.top_reading"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_trim_lag_from_the_fit(self):
        self.assertEqual(fitted_trim_lag(CONSTANTS), 90.0)

    def test_trim_lag_reads_27c(self):
        results = evaluate({"phase_deg": 90.0}, 90.0, load_correction(CONSTANTS))
        self.assertAlmostEqual(results["reading_c"], 27.0, places=9)
        self.assertEqual(results["trim_lag_deg"], 90.0)

    def test_lag_typed_from_the_law(self):
        # 2 atan(nf(T) T / (nf(27 C) 300.15 K)) at 85 C worked by hand, then the case's
        # correction of 1 % and 1e-4 per K^2 on 58 K
        results = evaluate({"phase_deg": 100.5584649}, 90.0, (0.0, 0.0))
        self.assertAlmostEqual(results["reading_c"], 85.0, delta=1e-4)
        results = evaluate({"phase_deg": 100.5584649}, 90.0, load_correction(CONSTANTS))
        self.assertAlmostEqual(results["reading_c"], 27.0 + 58.0 * 1.01 + 1e-4 * 58.0 ** 2, delta=1e-4)

    def test_forward_law_round_trip(self):
        trim_lag = ideal_lag_deg(300.15, 1.07)
        for t_c in (-40.0, 0.0, 85.0):
            lag = ideal_lag_deg(t_c + 273.15, 1.07)
            results = evaluate({"phase_deg": lag}, trim_lag, (0.0, 0.0))
            self.assertAlmostEqual(results["reading_c"], t_c, places=6)

    def test_reading_runs_with_the_lag(self):
        cold = evaluate({"phase_deg": 80.0}, 90.0, (0.0, 0.0))["reading_c"]
        hot = evaluate({"phase_deg": 100.0}, 90.0, (0.0, 0.0))["reading_c"]
        self.assertLess(cold, 0.0)
        self.assertGreater(hot, 75.0)

    def test_command_reads_the_fitted_trim_at_27c(self):
        trim_lag = fitted_trim_lag()
        done = run_post(f"phase_deg = {trim_lag}\nidd_ua = 12.9\n")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = read_figures(done.stdout)
        self.assertAlmostEqual(figures["reading_c"], 27.0, places=3)
        self.assertAlmostEqual(figures["trim_lag_deg"], trim_lag, places=3)
        expected = ReadingLaw(trim_lag, load_correction()).reading_c(trim_lag + 2.0)
        done = run_post(f"phase_deg = {trim_lag + 2.0}\n")
        self.assertAlmostEqual(read_figures(done.stdout)["reading_c"], expected, places=3)


class BadInput(unittest.TestCase):
    def test_constants_refused(self):
        with self.assertRaises(ValueError):
            fitted_trim_lag(CASES / "top_law_constants_no_trim.json")
        with self.assertRaises(ValueError):
            fitted_trim_lag(CASES / "law_constants_garbled.json")
        with self.assertRaises(OSError):
            fitted_trim_lag(CASES / "no_such_constants.json")

    def test_figures_refused(self):
        for figures in ({}, {"idd_ua": 12.9}, {"phase_deg": 0.0}, {"phase_deg": 181.0}):
            with self.subTest(figures=figures), self.assertRaises(ValueError):
                evaluate(figures, 90.0, (0.0, 0.0))

    def test_command_fails_on_bad_logs(self):
        for case in ("top_garbled.log", "top_no_result.log"):
            with self.subTest(case=case):
                self.assertNotEqual(run_post(case=case).returncode, 0)
        self.assertNotEqual(run_post().returncode, 0)
        self.assertNotEqual(run_post("").returncode, 0)

    def test_command_fails_without_its_folder(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        done = subprocess.run([sys.executable, "-m", "model.top_reading"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()

import math
import tempfile
import unittest
from pathlib import Path

from model.harmonics import amplitudes, collect, include_text, read_run, worse_end


def sweep_runs(amplitude, beta, offset=0.05):
    runs = []
    for k in range(2, 10):
        for phase in (0.0, 90.0, 180.0, 270.0):
            figures = {"sweep_k": float(k), "sweep_phase_deg": phase, "harmonic_level_db": -50.0}
            for end in ("m40", "p85"):
                a, b = amplitude(k, end), beta(k, end)
                figures[f"error_c_{end}"] = offset + a * math.sin(math.radians(phase + b))
            runs.append(figures)
    return runs


class KnownAnswers(unittest.TestCase):
    def test_amplitude_and_worst_phase(self):
        runs = sweep_runs(lambda k, end: 0.01 * k if end == "m40" else 0.02 * k,
                          lambda k, end: 10.0 * k if end == "m40" else -30.0)
        table = amplitudes(collect(runs))
        for k in range(2, 10):
            self.assertAlmostEqual(table[k]["m40"][0], 0.01 * k, places=9)
            self.assertAlmostEqual(table[k]["p85"][0], 0.02 * k, places=9)
            # a sin(psi + beta) is largest at psi = 90 - beta
            self.assertAlmostEqual(table[k]["m40"][1], (90.0 - 10.0 * k) % 360, places=6)
            self.assertAlmostEqual(table[k]["p85"][1], 120.0, places=6)

    def test_worse_end_in_both_orders(self):
        hot = amplitudes(collect(sweep_runs(lambda k, end: 0.1 if end == "p85" else 0.05, lambda k, end: 0.0)))
        cold = amplitudes(collect(sweep_runs(lambda k, end: 0.1 if end == "m40" else 0.05, lambda k, end: 0.0)))
        self.assertEqual(worse_end(hot)[0], "p85")
        self.assertEqual(worse_end(cold)[0], "m40")
        self.assertAlmostEqual(worse_end(hot)[1]["p85"], 0.8, places=9)

    def test_include_names_every_harmonic(self):
        table = amplitudes(collect(sweep_runs(lambda k, end: 0.1, lambda k, end: 45.0)))
        text = include_text(table, "p85", "test")
        for k in range(2, 10):
            self.assertIn(f"phase{k} = 45.0", text)


class BadInput(unittest.TestCase):
    def test_missing_phase(self):
        runs = [r for r in sweep_runs(lambda k, end: 0.1, lambda k, end: 0.0)
                if not (r["sweep_k"] == 5 and r["sweep_phase_deg"] == 180.0)]
        with self.assertRaises(ValueError):
            amplitudes(collect(runs))

    def test_duplicate_run(self):
        runs = sweep_runs(lambda k, end: 0.1, lambda k, end: 0.0)
        with self.assertRaises(ValueError):
            collect(runs + runs[:1])

    def test_run_folders(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                read_run(folder)
            Path(folder, "run.log").write_text("sweep_k = 3\nsweep_phase_deg = 90\nharmonic_level_db = -50\n")
            Path(folder, "post.log").write_text("error_c_m40 = 0.1\n")
            with self.assertRaises(ValueError):
                read_run(folder)
            Path(folder, "post.log").write_text("error_c_m40 = 0.1\nerror_c_p85 = zero\n")
            with self.assertRaises(ValueError):
                read_run(folder)
            Path(folder, "post.log").write_text("error_c_m40 = 0.1\nerror_c_p85 = -0.2\n")
            self.assertEqual(read_run(folder)["sweep_k"], 3.0)


if __name__ == "__main__":
    unittest.main()

import json
import math
import tempfile
import unittest
from pathlib import Path

from model.reading_law import ReadingLaw, fit_correction, ideal_lag_deg, load_correction, nf

CASES = Path(__file__).with_name("cases")


class KnownAnswers(unittest.TestCase):
    def test_nf_at_the_ends(self):
        self.assertAlmostEqual(nf(300.15), 1.018, places=12)
        self.assertAlmostEqual(nf(358.15), 1.018 * (1 + 1.5e-4 * 58), places=12)

    def test_lags_typed_from_the_law(self):
        # 2 atan(nf(T) T / (nf(27 C) 300.15 K)) worked by hand at -40 C and 85 C
        law = ReadingLaw(90.0)
        self.assertAlmostEqual(law.reading_c(75.1185275), -40.0, places=4)
        self.assertAlmostEqual(law.reading_c(100.5584649), 85.0, places=4)

    def test_round_trip_with_a_scale_error(self):
        for ratio in (0.7, 1.0, 1.4):
            law = ReadingLaw(ideal_lag_deg(300.15, ratio))
            for t_c in (-40.0, -3.5, 27.0, 61.0, 85.0):
                self.assertAlmostEqual(law.reading_c(ideal_lag_deg(t_c + 273.15, ratio)), t_c, places=6)

    def test_sign_and_scale(self):
        law = ReadingLaw(90.0)
        cold, hot = law.reading_c(75.1185275), law.reading_c(100.5584649)
        self.assertLess(cold, hot)
        # a law that doubled the temperature scale would put 85 C near 143 C
        self.assertLess(abs(hot - 85.0), 0.01)
        # the plain arctangent law without nf(T) reads about 2 C off at the ends
        plain = 300.15 * math.tan(math.radians(100.5584649) / 2) - 273.15
        self.assertGreater(abs(plain - 85.0), 1.5)

    def test_correction_terms(self):
        law = ReadingLaw(90.0, (0.01, 0.0))
        self.assertAlmostEqual(law.reading_c(100.5584649), 27.0 + 58.0 * 1.01, places=4)
        law = ReadingLaw(90.0, (0.0, 1e-4))
        self.assertAlmostEqual(law.reading_c(75.1185275), -40.0 + 1e-4 * 67.0 ** 2, places=4)

    def test_fit_recovers_known_terms(self):
        linear, quadratic = 0.012, -3e-5
        points = []
        for offset in (-67.0, -47.0, -27.0, 0.0, 23.0, 43.0, 58.0):
            true_c = 27.0 + offset + linear * offset + quadratic * offset ** 2
            points.append((true_c, ideal_lag_deg(300.15 + offset)))
        fitted = fit_correction(points, 90.0)
        self.assertAlmostEqual(fitted[0], linear, places=9)
        self.assertAlmostEqual(fitted[1], quadratic, places=11)


class BadInput(unittest.TestCase):
    def test_lags_refused(self):
        law = ReadingLaw(90.0)
        for lag in (float("nan"), float("inf"), -5.0, 0.0, 180.0, 200.0, "91.2", None):
            with self.assertRaises(ValueError):
                law.reading_c(lag)
        with self.assertRaises(ValueError):
            ReadingLaw(float("nan"))
        with self.assertRaises(ValueError):
            ReadingLaw(90.0, (0.01,))

    def test_fit_needs_two_temperatures(self):
        with self.assertRaises(ValueError):
            fit_correction([(27.0, 90.0), (27.2, 90.04)], 90.0)

    def test_constants_files(self):
        self.assertEqual(len(load_correction()), 2)
        with self.assertRaises(OSError):
            load_correction(CASES / "no_such_constants.json")
        with self.assertRaises(ValueError):
            load_correction(CASES / "law_constants_garbled.json")
        with self.assertRaises(ValueError):
            load_correction(CASES / "law_constants_no_quadratic.json")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nan.json"
            path.write_text(json.dumps({"linear": "nan", "quadratic": 0}))
            with self.assertRaises(ValueError):
                load_correction(path)


if __name__ == "__main__":
    unittest.main()

import math
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

from model import error_model as em
from model.bench import worst_point
from model.blocks import BlockRunError, checked_log, parse_chain, parse_currents, parse_transient, read_columns
from model.reading_law import ideal_lag_deg

CASES = Path(__file__).with_name("cases") / "model"
ROOT = Path(__file__).resolve().parent.parent
NO_CORRECTION = (0.0, 0.0)
TEMPS = (-40.0, 27.0, 85.0)


def ideal_point(t_c, drive_gain=1e-3, ratio_at_trim=1.0):
    """A core that follows 2 atan(w / w0(T)) exactly behind a flat input stage."""
    lag = math.radians(ideal_lag_deg(t_c + 273.15, ratio_at_trim))
    ratio = math.tan(lag / 2)
    core = []
    for k in range(1, 10):
        core.append((1.0, -2 * math.atan(k * ratio)))
    drive = [(drive_gain, 0.0)] * 9
    return {"drive": drive, "core": core, "couplers": (0.08, 0.08), "comparator_drive": (drive_gain, drive_gain)}


def ideal_model(shares=None, drive_gain=1e-3, supplies=(3.3,), couplers=None):
    points = {(t_c, vdd): ideal_point(t_c, drive_gain) for t_c in TEMPS for vdd in supplies}
    if couplers:
        for point in points.values():
            point["couplers"] = couplers
    shares = shares or {(t_c, 3.3): 0.0 for t_c in TEMPS}
    transient = {}
    for t_c in TEMPS:
        key = (t_c, 3.3)
        x = em.swing_x(drive_gain, t_c)
        ratio = math.tan(-points[key]["core"][0][1] / 2)
        transient[key] = {"share": shares[key], "drive_peak": em.diode_scale_v(t_c) * math.atanh(x),
                          "core_lag": -math.degrees(points[key]["core"][0][1]) + em.drive_lag_deg(ratio, x)}
    return em.ChainModel(points, transient, harmonic_level_db=-200)


class DriveLag(unittest.TestCase):
    def test_small_swing_adds_nothing(self):
        self.assertLess(abs(em.drive_lag_deg(1.0, 0.01)), 0.005)

    def test_lag_grows_as_x_squared(self):
        # 21 x^2 deg at w = w0 for the voltage-domain output
        self.assertAlmostEqual(em.drive_lag_deg(1.0, 0.3), 21 * 0.09, delta=0.1)
        ratio = em.drive_lag_deg(1.0, 0.2) / em.drive_lag_deg(1.0, 0.1)
        self.assertAlmostEqual(ratio, 4.0, delta=0.1)

    def test_swing_outside_range_fails(self):
        with self.assertRaises(ValueError):
            em.drive_lag_deg(1.0, 1.2)

    def test_swing_from_peak_inverts_the_diodes(self):
        peak = em.diode_scale_v(27.0) * math.atanh(0.3)
        self.assertAlmostEqual(em.swing_from_peak(peak, 27.0), 0.3, places=9)
        with self.assertRaises(ValueError):
            em.swing_from_peak(0.0, 27.0)


class ChainLag(unittest.TestCase):
    def test_ideal_core_reads_true(self):
        errors = ideal_model().errors(NO_CORRECTION)
        for key, error in errors.items():
            self.assertLess(abs(error), 0.01, key)

    def test_comparator_share_adds_to_the_lag(self):
        base = ideal_model()
        shared = ideal_model({(t_c, 3.3): 0.65 for t_c in TEMPS})
        shift = shared.lag_deg((85.0, 3.3)) - base.lag_deg((85.0, 3.3))
        self.assertAlmostEqual(shift, 0.65, places=9)
        self.assertEqual(shared.terms((85.0, 3.3))["comparator"], 0.65)

    def test_share_that_grows_with_temperature_reads_hot(self):
        drift = ideal_model({(-40.0, 3.3): 0.0, (27.0, 3.3): 0.0, (85.0, 3.3): 0.65})
        self.assertGreater(drift.errors(NO_CORRECTION)[(85.0, 3.3)], 2.0)

    def test_a_leading_signal_coupler_shortens_the_lag(self):
        # the signal coupler 5 deg further ahead than the reference coupler takes 5 deg off
        base = ideal_model()
        leading = ideal_model(couplers=(0.08, 0.08 + math.radians(5.0)))
        self.assertAlmostEqual(base.terms((27.0, 3.3))["couplers"], 0.0, places=12)
        self.assertAlmostEqual(leading.terms((27.0, 3.3))["couplers"], -5.0, places=9)
        self.assertAlmostEqual(leading.lag_deg((27.0, 3.3)) - base.lag_deg((27.0, 3.3)), -5.0, places=9)

    def test_terms_are_named(self):
        self.assertEqual(list(ideal_model().terms((27.0, 3.3))),
                         ["core", "couplers", "drive", "comparator", "harmonics"])

    def test_amplitude_moves_the_reading_through_the_drive_lag(self):
        # x = 0.3 at 27 C: a larger amplitude adds lag, and 1 % adds about 2 x 0.01 x 21 x^2 deg
        model = ideal_model(drive_gain=0.3 * em.diode_scale_v(27.0) / em.SOURCE_PEAK_V)
        cost = model.amplitude_cost_c(NO_CORRECTION)
        self.assertGreater(cost, 0.1)
        self.assertLess(cost, 0.4)
        self.assertEqual(model.amplitude_scale, 1.0)

    def test_even_harmonics_leave_the_mean_edge(self):
        point = ideal_point(27.0)
        self.assertEqual(em.harmonic_vector(point["drive"], point["core"], 2), 0j)

    def test_odd_harmonic_through_a_pure_delay_cancels(self):
        # a core whose phase is k times the fundamental's moves both channels alike
        drive = [(1.0, 0.0)] * 9
        core = [(1.0, -0.5 * k) for k in range(1, 10)]
        self.assertLess(abs(em.harmonic_vector(drive, core, 3)), 1e-12)

    def test_odd_harmonic_shift_size(self):
        # reference channel alone: the crossing moves by r sin(psi) of a radian
        drive = [(1.0, 0.0)] * 9
        core = [(1.0, 0.0)] + [(0.0, 0.0)] * 8
        shift = em.harmonic_vector(drive, core, 3)
        self.assertAlmostEqual((shift * np.exp(1j * math.pi / 2)).imag, 1.0, places=12)
        self.assertAlmostEqual((shift * np.exp(-1j * math.pi / 2)).imag, -1.0, places=12)


class Counting(unittest.TestCase):
    def test_quiet_edges_read_the_lag(self):
        lags = em.count_lag_deg(90.0, 0.0, 0.0, windows=50)
        self.assertAlmostEqual(float(np.mean(lags)), 90.0, delta=0.01)
        self.assertLess(float(np.std(lags)), 0.005)

    def test_jitter_adds_its_own_and_the_quantisation(self):
        # with jitter well above the half-clock step, each interval adds 2 sigma^2 + Tq^2 / 6
        sigma = 10e-9
        intervals = 2 * em.COUNTED_PERIODS
        for both, tick in ((True, 0.5 / em.CLOCK_HZ), (False, 1.0 / em.CLOCK_HZ)):
            lags = em.count_lag_deg(90.0, sigma, sigma, windows=3000, both_edges=both)
            expected = 360 * em.F_REF * math.sqrt((2 * sigma ** 2 + tick ** 2 / 6) / intervals)
            self.assertAlmostEqual(float(np.std(lags)) / expected, 1.0, delta=0.06)

    def test_a_window_counts_its_unblanked_periods(self):
        self.assertEqual(em.COUNTED_PERIODS, 164)
        self.assertLessEqual(em.WINDOW_PERIODS / em.F_REF, 1e-3)

    def test_both_edges_halve_the_step(self):
        one = float(np.std(em.count_lag_deg(90.0, 0.0, 4e-9, windows=3000, both_edges=False)))
        both = float(np.std(em.count_lag_deg(90.0, 0.0, 4e-9, windows=3000, both_edges=True)))
        self.assertLess(both, one)


class Noise(unittest.TestCase):
    def test_white_comparator_noise(self):
        # two comparators, each 100 nV/rtHz to 10 MHz: 2 sin^2 averages to 1
        freq = np.logspace(3, 7, 81)
        white = np.full_like(freq, 100e-9)
        flat = np.ones_like(freq)
        quiet = np.zeros_like(freq)
        jitter = em.lag_jitter_s(freq, quiet, quiet, white, white, flat, flat, 90.0, 0.016)
        expected = 100e-9 * math.sqrt(2 * (1e7 - 1e3)) / (2 * math.pi * em.F_REF * 0.016)
        self.assertAlmostEqual(jitter / expected, 1.0, delta=0.02)

    def test_input_noise_common_to_both_channels_cancels_at_fref(self):
        freq = np.linspace(0.9 * em.F_REF, 1.1 * em.F_REF, 40)
        noise = np.full_like(freq, 1e-6)
        flat = np.ones_like(freq)
        quiet = np.zeros_like(freq)
        common = em.lag_jitter_s(freq, noise, noise, quiet, quiet, flat, flat, 90.0, 0.016)
        apart = em.lag_jitter_s(freq, quiet, quiet, noise, noise, flat, flat, 90.0, 0.016)
        self.assertGreater(apart, 0)
        self.assertLess(common, 0.1 * apart)

    def test_window_mean_of_white_noise(self):
        freq = np.linspace(1.0, 1e6, 200001)
        density = np.full_like(freq, 1e-12)
        window = 1e-3
        # a white density N gives N / sqrt(2 window) for the mean over the window
        self.assertAlmostEqual(em.window_noise_deg(freq, density, window), 1e-12 / math.sqrt(2 * window),
                               delta=0.02e-12 / math.sqrt(2 * window))


class WorstPoint(unittest.TestCase):
    def test_picks_the_largest_in_either_order(self):
        first = {(-40.0, 3.0): 0.5, (85.0, 3.6): -0.7}
        second = {(85.0, 3.6): -0.7, (-40.0, 3.0): 0.5}
        noise = {(-40.0, 3.0): 0.0, (85.0, 3.6): 0.0}
        self.assertEqual(worst_point(first, noise), (85.0, 3.6))
        self.assertEqual(worst_point(second, noise), (85.0, 3.6))

    def test_noise_can_move_the_worst(self):
        errors = {(-40.0, 3.0): 0.5, (85.0, 3.6): -0.6}
        noise = {(-40.0, 3.0): 0.1, (85.0, 3.6): 0.0}
        self.assertEqual(worst_point(errors, noise), (-40.0, 3.0))

    def test_mismatched_points_fail(self):
        with self.assertRaises(ValueError):
            worst_point({(27.0, 3.3): 0.1}, {})


def blocks(text, marker):
    """The text's blocks, each from a line that starts with marker to the next."""
    parts = re.split(rf"(?m)^(?={re.escape(marker)})", text)
    return parts[0], parts[1:]


class Inputs(unittest.TestCase):
    def test_chain_log_reads(self):
        points = parse_chain((CASES / "chain_one_point.log").read_text())
        self.assertEqual(list(points), [(27.0, 3.3)])
        point = points[(27.0, 3.3)]
        self.assertEqual(len(point["drive"]), 9)
        self.assertEqual(point["drive"][0], (0.156081, -1.56805))
        self.assertEqual(point["core"][0], (0.991019, -1.56868))
        self.assertEqual(point["core"][8], (0.993876, -2.98241))
        self.assertEqual(point["couplers"], (0.0762787, 0.0762785))
        self.assertEqual(point["comparator_drive"], (0.14496, 0.143658))

    def test_chain_points_read_in_either_order(self):
        text = (CASES / "chain_two_points.log").read_text()
        head, points = blocks(text, "point = ")
        self.assertEqual(len(points), 2)
        forward = parse_chain(text)
        backward = parse_chain(head + points[1] + points[0])
        self.assertEqual(forward, backward)
        self.assertEqual(sorted(forward), [(27.0, 3.3), (85.0, 3.3)])
        self.assertEqual(forward[(85.0, 3.3)]["couplers"], (0.0870143, 0.0870143))

    def test_a_run_that_needed_the_transient_op_fails(self):
        self.assertIn("point = 3.3 27", checked_log("chain", (CASES / "chain_one_point.log").read_text(), 0))
        with self.assertRaises(BlockRunError):
            checked_log("chain", (CASES / "chain_transient_op.log").read_text(), 0)
        with self.assertRaises(BlockRunError):
            checked_log("chain", (CASES / "chain_one_point.log").read_text(), 1)
        with self.assertRaises(BlockRunError):
            checked_log("chain", "Error: measure t_ref failed\n", 0)

    def test_garbled_chain_log_fails(self):
        with self.assertRaises(BlockRunError):
            parse_chain((CASES / "chain_garbled.log").read_text())

    def test_short_chain_log_fails(self):
        with self.assertRaises(BlockRunError):
            parse_chain((CASES / "chain_short.log").read_text())

    def test_a_point_printed_twice_fails(self):
        text = (CASES / "chain_one_point.log").read_text()
        with self.assertRaises(BlockRunError):
            parse_chain(text + text)

    def test_currents_read(self):
        currents = parse_currents((CASES / "chain_two_points.log").read_text(), TEMPS)
        self.assertEqual(currents, {-40.0: 1.00125e-6, 27.0: 1.00225e-6, 85.0: 1.00391e-6})

    def test_currents_read_in_either_order(self):
        text = (CASES / "chain_two_points.log").read_text()
        lines = text.splitlines()
        currents = [line for line in lines if line.startswith("if_ua = ")]
        others = [line for line in lines if not line.startswith("if_ua = ")]
        backward = "\n".join(others + currents[::-1]) + "\n"
        self.assertEqual(parse_currents(backward, TEMPS), parse_currents(text, TEMPS))

    def test_garbled_or_missing_currents_fail(self):
        for case in ("chain_garbled.log", "chain_short.log", "chain_one_point.log"):
            with self.subTest(case=case), self.assertRaises(BlockRunError):
                parse_currents((CASES / case).read_text(), TEMPS)

    def test_transient_log_reads(self):
        runs = parse_transient((CASES / "transient_tt.log").read_text(), TEMPS)
        self.assertEqual(sorted(runs), list(TEMPS))
        run = runs[27.0]
        self.assertEqual(run["states"], [0.0574996, 0.0441805, 0.0506776, 0.0591239])
        self.assertEqual(run["share"], 0.0528704)
        self.assertEqual(run["drive_peak"], 0.0158489)
        self.assertEqual(run["core_lag"], 91.5953)
        self.assertEqual(runs[-40.0]["share"], 0.0916908)
        self.assertEqual(runs[85.0]["core_lag"], 101.868)

    def test_transient_reads_in_either_order(self):
        text = (CASES / "transient_tt.log").read_text()
        head, runs = blocks(text, "transient = ")
        self.assertEqual(len(runs), 3)
        last = runs[-1].split("transient done")[0]
        shuffled = head + last + runs[1] + runs[0] + "transient done\n"
        self.assertEqual(parse_transient(shuffled, TEMPS), parse_transient(text, TEMPS))

    def test_garbled_or_short_transient_fails(self):
        for case in ("transient_garbled.log", "transient_missing_state.log", "transient_not_the_mean.log",
                     "chain_one_point.log"):
            with self.subTest(case=case), self.assertRaises(BlockRunError):
                parse_transient((CASES / case).read_text(), TEMPS)

    def test_transient_without_a_temperature_fails(self):
        with self.assertRaises(BlockRunError):
            parse_transient((CASES / "transient_tt.log").read_text(), TEMPS + (50.0,))

    def test_missing_and_short_spectra_fail(self):
        with self.assertRaises(BlockRunError):
            read_columns(CASES / "no_such_spectrum", 1)
        with self.assertRaises(BlockRunError):
            read_columns(CASES / "noise_two_rows.txt", 1)

    def test_bench_without_its_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        for module in ("model.bench", "model.agree"):
            done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0, module)
            self.assertNotIn(" = ", done.stdout)


class ComparatorTerm(unittest.TestCase):
    def test_other_supplies_take_the_corner_supply_fit(self):
        share = {(-40.0, 3.0): 0.05, (27.0, 3.0): 0.1, (85.0, 3.0): 0.2}
        self.assertEqual(em.share_at(share, (27.0, 3.0)), 0.1)
        self.assertAlmostEqual(em.share_at(share, (27.0, 3.6)), 0.1, delta=1e-12)
        self.assertAlmostEqual(em.share_at(share, (85.0, 3.3)), 0.2, delta=1e-12)
        between = em.share_at(share, (50.0, 3.6))
        self.assertTrue(0.1 < between < 0.2)

    def test_two_temperatures_are_not_enough(self):
        with self.assertRaises(ValueError):
            em.share_at({(-40.0, 3.0): 0.05, (85.0, 3.0): 0.2}, (27.0, 3.0))


if __name__ == "__main__":
    unittest.main()

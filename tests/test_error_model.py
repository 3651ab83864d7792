import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import error_model as em
from model.bench import noise_temps, worst_point
from model.blocks import NOISE_SOLVER_PATHS, BlockRunError, BlockRuns, parse_chain, parse_delays, read_columns, settled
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
    return {"drive": drive, "core": core, "comparator_drive": (drive_gain, drive_gain)}


def ideal_model(delays=None, drive_gain=1e-3, supplies=(3.3,)):
    points = {(t_c, vdd): ideal_point(t_c, drive_gain) for t_c in TEMPS for vdd in supplies}
    delay = delays or {(t_c, 3.3): 0.0 for t_c in TEMPS}
    drive = {}
    for t_c in TEMPS:
        key = (t_c, 3.3)
        x = em.swing_x(drive_gain, t_c)
        ratio = math.tan(-points[key]["core"][0][1] / 2)
        drive[key] = {"drive_peak": em.diode_scale_v(t_c) * math.atanh(x),
                      "core_lag": -math.degrees(points[key]["core"][0][1]) + em.drive_lag_deg(ratio, x)}
    return em.ChainModel(points, delay, drive, harmonic_level_db=-200)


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

    def test_pure_delay_moves_the_lag(self):
        # the signal channel 10 ns later than the reference adds 360 fref 10 ns
        base = ideal_model()
        delayed = ideal_model({(t_c, 3.3): 10e-9 for t_c in TEMPS})
        shift = delayed.lag_deg((85.0, 3.3)) - base.lag_deg((85.0, 3.3))
        self.assertAlmostEqual(shift, 360 * em.F_REF * 10e-9, places=6)
        self.assertAlmostEqual(shift, 0.6497, places=3)

    def test_delay_that_grows_with_temperature_reads_hot(self):
        drift = ideal_model({(-40.0, 3.3): 0.0, (27.0, 3.3): 0.0, (85.0, 3.3): 10e-9})
        self.assertGreater(drift.errors(NO_CORRECTION)[(85.0, 3.3)], 2.0)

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


def ideal_transfer(freq, core_lag_deg, sig_gain=1.0, ref_gain=1.0):
    """Reference channel flat, signal channel an all-pass whose lag at fref is core_lag_deg."""
    f0 = em.F_REF / math.tan(math.radians(core_lag_deg) / 2)
    flat = np.ones_like(freq)
    return (ref_gain * flat, 0 * freq, sig_gain * flat, -2 * np.arctan(freq / f0))


class Noise(unittest.TestCase):
    def setUp(self):
        self.freq = np.logspace(3, 7, 81)
        self.flat = np.ones_like(self.freq)
        self.quiet = np.zeros_like(self.freq)

    def jitter(self, common=None, chain_ref=None, chain_sig=None, own_ref=None, own_sig=None, transfer=None,
               gain_ref=None, gain_sig=None, peak=0.016):
        quiet, flat = self.quiet, self.flat
        return em.lag_jitter_s(self.freq, quiet if common is None else common,
                               transfer or ideal_transfer(self.freq, 90.0),
                               quiet if chain_ref is None else chain_ref, quiet if chain_sig is None else chain_sig,
                               quiet if own_ref is None else own_ref, quiet if own_sig is None else own_sig,
                               flat if gain_ref is None else gain_ref, flat if gain_sig is None else gain_sig, peak)

    def test_white_comparator_noise(self):
        # two comparators, each 100 nV/rtHz to 10 MHz: 2 sin^2 averages to 1
        white = np.full_like(self.freq, 100e-9)
        expected = 100e-9 * math.sqrt(2 * (1e7 - 1e3)) / (2 * math.pi * em.F_REF * 0.016)
        self.assertAlmostEqual(self.jitter(own_ref=white, own_sig=white) / expected, 1.0, delta=0.02)

    def test_twice_the_drive_halves_the_jitter(self):
        white = np.full_like(self.freq, 100e-9)
        ratio = self.jitter(own_ref=white, own_sig=white, peak=0.032) / self.jitter(own_ref=white, own_sig=white)
        self.assertAlmostEqual(ratio, 0.5, delta=0.005)

    def test_channel_gain_scales_its_own_noise(self):
        # the signal comparator sees half the swing, so its own noise counts four times
        white = np.full_like(self.freq, 100e-9)
        half = ideal_transfer(self.freq, 90.0, sig_gain=0.5)
        alone = self.jitter(own_sig=white)
        self.assertAlmostEqual(self.jitter(own_sig=white, transfer=half) / alone, 2.0, delta=0.01)
        self.assertAlmostEqual(self.jitter(own_ref=white, transfer=half) / alone, 1.0, delta=0.01)

    def test_comparator_response_is_taken_over_its_gain_at_fref(self):
        # a first stage whose gain halves above 2 fref passes a quarter of the noise power there
        white = np.full_like(self.freq, 100e-9)
        falling = np.where(self.freq > 2 * em.F_REF, 100.0, 200.0)
        scaled = np.where(self.freq > 2 * em.F_REF, 50.0, 100.0)
        first = self.jitter(own_ref=white, own_sig=white, gain_ref=falling, gain_sig=falling)
        second = self.jitter(own_ref=white, own_sig=white, gain_ref=scaled, gain_sig=scaled)
        self.assertAlmostEqual(first / second, 1.0, delta=1e-6)
        self.assertLess(first, 0.6 * self.jitter(own_ref=white, own_sig=white))

    def test_input_noise_common_to_both_channels_cancels_at_fref(self):
        self.freq = np.linspace(0.9 * em.F_REF, 1.1 * em.F_REF, 40)
        self.flat, self.quiet = np.ones_like(self.freq), np.zeros_like(self.freq)
        noise = np.full_like(self.freq, 1e-6)
        common = self.jitter(common=noise, chain_ref=noise, chain_sig=noise)
        apart = self.jitter(own_ref=noise, own_sig=noise)
        self.assertGreater(apart, 0)
        self.assertLess(common, 0.1 * apart)

    def test_a_channel_own_chain_noise_does_not_cancel(self):
        # noise on the reference comparator's input alone, such as its coupler's, is not common
        self.freq = np.linspace(0.9 * em.F_REF, 1.1 * em.F_REF, 40)
        self.flat, self.quiet = np.ones_like(self.freq), np.zeros_like(self.freq)
        noise = np.full_like(self.freq, 1e-6)
        for chain_ref, chain_sig, own_ref, own_sig in ((noise, None, noise, None), (None, noise, None, noise)):
            with self.subTest(reference=chain_ref is not None):
                self.assertAlmostEqual(self.jitter(chain_ref=chain_ref, chain_sig=chain_sig) /
                                       self.jitter(own_ref=own_ref, own_sig=own_sig), 1.0, delta=1e-6)
        beside = self.jitter(common=noise, chain_ref=np.sqrt(2) * noise, chain_sig=noise)
        self.assertAlmostEqual(beside / self.jitter(own_ref=noise), 1.0, delta=0.02)

    def test_missing_drive_or_transfer_fails(self):
        white = np.full_like(self.freq, 100e-9)
        with self.assertRaises(ValueError):
            self.jitter(own_ref=white, peak=0.0)
        broken = ideal_transfer(self.freq, 90.0)
        broken = (broken[0], broken[1], self.quiet, broken[3])
        with self.assertRaises(ValueError):
            self.jitter(own_ref=white, transfer=broken)

    def test_window_mean_of_white_noise(self):
        freq = np.linspace(1.0, 1e6, 200001)
        density = np.full_like(freq, 1e-12)
        window = 1e-3
        # a white density N gives N / sqrt(2 window) for the mean over the window
        self.assertAlmostEqual(em.window_noise_deg(freq, density, window), 1e-12 / math.sqrt(2 * window),
                               delta=0.02e-12 / math.sqrt(2 * window))


class NoiseTemperatures(unittest.TestCase):
    def test_a_sample_takes_the_trim_point_alone(self):
        self.assertEqual(noise_temps(True), (em.TRIM_POINT[0],))
        self.assertEqual(noise_temps(False), TEMPS)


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


class Inputs(unittest.TestCase):
    def test_chain_log_reads(self):
        points = parse_chain((CASES / "chain_one_point.log").read_text())
        point = points[(27.0, 3.3)]
        self.assertEqual(len(point["drive"]), 9)
        self.assertAlmostEqual(point["core"][0][1], -1.57)
        self.assertEqual(point["comparator_drive"], (0.129207, 0.128))

    def test_garbled_chain_log_fails(self):
        with self.assertRaises(BlockRunError):
            parse_chain((CASES / "chain_garbled.log").read_text())

    def test_short_chain_log_fails(self):
        with self.assertRaises(BlockRunError):
            parse_chain((CASES / "chain_short.log").read_text())

    def test_comparator_term_is_the_mean_of_the_states(self):
        self.assertAlmostEqual(parse_delays((CASES / "comparators_two_states.log").read_text()), 1e-9, delta=1e-15)

    def test_missing_state_or_wrong_mean_fails(self):
        for case in ("comparators_one_state.log", "comparators_not_the_mean.log"):
            with self.subTest(case=case), self.assertRaises(BlockRunError):
                parse_delays((CASES / case).read_text())

    def test_an_operating_point_from_the_transient_fallback_fails(self):
        log = "point = 3 27\nNote: Starting source stepping\nNote: Transient op started\nNote: Transient op finished successfully\n"
        with self.assertRaises(BlockRunError):
            settled("chain", log)
        clean = "point = 3 27\nNote: Dynamic gmin stepping completed\n"
        self.assertEqual(settled("chain", clean), clean)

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


class NoiseSolverPaths(unittest.TestCase):
    """The chain noise run takes the first solver path whose operating points hold."""

    class Runs(BlockRuns):
        def __init__(self, folder, good):
            (Path(folder) / "header.spice").write_text("* header\n")
            (Path(folder) / "cells.spice").write_text("* cells\n")
            super().__init__(folder, Path(folder) / "header.spice", Path(folder) / "cells.spice")
            self.good = good
            self.paths = []

        def run(self, name, template, values):
            self.paths.append((values["START"], values["OP_PATH"]))
            if len(self.paths) not in self.good:
                raise BlockRunError(f"{name}: an operating point fell back on a transient")
            freq = np.logspace(3, 8, 101)
            for channel in ("ab", "ref", "sig"):
                np.savetxt(self.folder / f"noise_{channel}_27", np.column_stack([freq, np.full_like(freq, 1e-8)]))
            ones = np.ones_like(freq)
            np.savetxt(self.folder / "transfer_27", np.column_stack([freq, ones, freq, 0 * freq, freq, ones, freq, 0 * freq]))
            return ""

    def test_a_failed_path_is_run_again_on_the_next(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.Runs(folder, good={2})
            noise = runs.chain_noise(3.3, temps=(27.0,))
            self.assertEqual(runs.paths, list(NOISE_SOLVER_PATHS[:2]))
            self.assertEqual(len(noise[27.0]["transfer"]), 5)

    def test_no_path_that_holds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.Runs(folder, good=set())
            with self.assertRaises(BlockRunError):
                runs.chain_noise(3.3, temps=(27.0,))
            self.assertEqual(len(runs.paths), len(NOISE_SOLVER_PATHS))


class ComparatorTerm(unittest.TestCase):
    def test_other_supplies_take_the_corner_supply_fit(self):
        delay = {(-40.0, 3.0): 1e-9, (27.0, 3.0): 2e-9, (85.0, 3.0): 4e-9}
        self.assertEqual(em.delay_at(delay, (27.0, 3.0)), 2e-9)
        self.assertAlmostEqual(em.delay_at(delay, (27.0, 3.6)), 2e-9, delta=1e-15)
        self.assertAlmostEqual(em.delay_at(delay, (85.0, 3.3)), 4e-9, delta=1e-15)
        between = em.delay_at(delay, (50.0, 3.6))
        self.assertTrue(2e-9 < between < 4e-9)

    def test_two_temperatures_are_not_enough(self):
        with self.assertRaises(ValueError):
            em.delay_at({(-40.0, 3.0): 1e-9, (85.0, 3.0): 4e-9}, (27.0, 3.0))


if __name__ == "__main__":
    unittest.main()

import os
import subprocess
import sys
import unittest
from pathlib import Path

from model.reading_law import ideal_lag_deg
from model.trim import evaluate, read_figures

CASES = Path(__file__).with_name("cases")
ROOT = Path(__file__).resolve().parent.parent
NO_CORRECTION = (0.0, 0.0)


def run(name, t_c, vdd, lag, coupler_lag=None):
    coupler_lag = lag if coupler_lag is None else coupler_lag
    return {f"lag_deg_{name}": lag, f"coupler_lag_deg_{name}": coupler_lag,
            f"temp_c_{name}": t_c, f"vdd_v_{name}": vdd}


def chopped(figures, spread):
    """The same runs with four states about each lag, state k offset by spread[k] (their mean 0)."""
    for name in [key[len("lag_deg_"):] for key in figures if key.startswith("lag_deg_")]:
        for state, offset in enumerate(spread):
            figures[f"state{state}_lag_deg_{name}"] = figures[f"lag_deg_{name}"] + offset
    return figures


def corner(vdd, offsets=None, trim_lag=90.0):
    offsets = offsets or {}
    figures = {}
    for name, t_c in (("p27", 27.0), ("m40", -40.0), ("p85", 85.0)):
        figures.update(run(name, t_c, vdd, ideal_lag_deg(t_c + 273.15) + offsets.get(name, 0.0)))
    if abs(vdd - 3.3) > 1e-9:
        figures.update(run("trim", 27.0, 3.3, trim_lag))
    return figures


class KnownAnswers(unittest.TestCase):
    def test_ideal_run_reads_true(self):
        results = evaluate(read_figures((CASES / "trim_ideal_tt.log").read_text()), NO_CORRECTION)
        self.assertLess(results["trim_error_c"], 1e-3)
        self.assertLess(results["supply_error_c"], 1e-3)
        self.assertAlmostEqual(results["reading_c_m40"], -40.0, places=3)
        self.assertAlmostEqual(results["reading_c_p85"], 85.0, places=3)

    def test_a_lag_step_at_one_end(self):
        # 0.1 deg more lag at 85 C, where the law's slope is 0.1656 deg/K
        results = evaluate(corner(3.3, {"p85": 0.1}), NO_CORRECTION)
        self.assertAlmostEqual(results["trim_error_c"], 0.1 / 0.1656, delta=0.005)
        self.assertGreater(results["error_c_p85"], 0)
        results = evaluate(corner(3.3, {"p85": -0.1}), NO_CORRECTION)
        self.assertLess(results["error_c_p85"], 0)

    def test_supply_point_at_the_corner_supply_is_p27(self):
        # at 3.0 V the deck runs s36 alone; p27 at 3.0 V, 0.1 deg above the law, stands for s30
        for vdd, printed, repeated in ((3.0, "s36", "s30"), (3.6, "s30", "s36")):
            with self.subTest(vdd=vdd):
                figures = corner(vdd, {"p27": 0.1})
                figures.update(run(printed, 27.0, 3.6 if printed == "s36" else 3.0, 90.0))
                figures["supply_points"] = 1
                results = evaluate(figures, NO_CORRECTION)
                expected = evaluate(dict(figures, **run(repeated, 27.0, vdd, 90.1)), NO_CORRECTION)
                self.assertAlmostEqual(results["supply_error_c"], expected["supply_error_c"], places=9)
                self.assertGreater(results["supply_error_c"], 0.3)

    def test_a_missing_supply_point_still_fails(self):
        figures = corner(3.3)
        figures.update(run("s36", 27.0, 3.6, 90.0))
        figures["supply_points"] = 1
        with self.assertRaises(ValueError):
            evaluate(figures, NO_CORRECTION)

    def test_trim_point_at_another_supply(self):
        # the corner runs at 3.0 V; a trim 0.5 deg high reads every temperature low
        results = evaluate(corner(3.0, trim_lag=90.5), NO_CORRECTION)
        self.assertLess(results["error_c_p27"], -2.0)
        self.assertAlmostEqual(results["reading_c_trim"], 27.0, places=6)

    def test_worst_in_both_orders(self):
        cold_worse = evaluate(corner(3.3, {"m40": -0.3, "p85": 0.1}), NO_CORRECTION)
        hot_worse = evaluate(corner(3.3, {"m40": -0.1, "p85": 0.3}), NO_CORRECTION)
        self.assertAlmostEqual(cold_worse["trim_error_c"], abs(cold_worse["error_c_m40"]), places=9)
        self.assertAlmostEqual(hot_worse["trim_error_c"], abs(hot_worse["error_c_p85"]), places=9)
        self.assertGreater(abs(cold_worse["error_c_m40"]), abs(cold_worse["error_c_p85"]))
        self.assertGreater(abs(hot_worse["error_c_p85"]), abs(hot_worse["error_c_m40"]))

    def test_comparator_effect(self):
        figures = corner(3.3)
        figures["coupler_lag_deg_p85"] = figures["lag_deg_p85"] - 0.1656
        results = evaluate(figures, NO_CORRECTION)
        self.assertAlmostEqual(results["comparator_effect_c"], 1.0, delta=0.01)
        self.assertLess(results["trim_error_c"], 1e-6)

    def test_states_average_out(self):
        # state 1 reads 0.1 deg high at 85 C only, state 3 as far low: the mean stays true
        figures = chopped(corner(3.3), (0.0, 0.0, 0.0, 0.0))
        figures["state1_lag_deg_p85"] += 0.1
        figures["state3_lag_deg_p85"] -= 0.1
        results = evaluate(figures, NO_CORRECTION)
        self.assertLess(results["trim_error_c"], 1e-6)
        self.assertAlmostEqual(results["trim_error_state1_c"], 0.1 / 0.1656, delta=0.005)
        self.assertAlmostEqual(results["trim_error_state3_c"], 0.1 / 0.1656, delta=0.005)
        self.assertLess(results["trim_error_state0_c"], 1e-6)

    def test_state_offsets_that_do_not_move_are_trimmed(self):
        # a constant lag offset is trimmed to within about 4 % of itself, 0.3 deg to 0.04 C
        results = evaluate(chopped(corner(3.3), (0.3, -0.1, -0.3, 0.1)), NO_CORRECTION)
        for state in range(4):
            self.assertLess(results[f"trim_error_state{state}_c"], 0.05)

    def test_core_offset_ratio_is_the_largest(self):
        for first, second in ((0.3, 1.2), (1.2, 0.3)):
            figures = corner(3.3)
            figures["core_offset_ratio_m40"] = first
            figures["core_offset_ratio_p85"] = second
            self.assertEqual(evaluate(figures, NO_CORRECTION)["core_offset_ratio"], 1.2)

    def test_supply_points(self):
        figures = corner(3.3)
        figures.update(run("s30", 27.0, 3.0, 90.2))
        figures.update(run("s36", 27.0, 3.6, 89.9))
        results = evaluate(figures, NO_CORRECTION)
        self.assertAlmostEqual(results["supply_error_c"], abs(results["error_c_s30"]), places=9)
        self.assertGreater(results["error_c_s30"], 0)
        self.assertLess(results["error_c_s36"], 0)
        self.assertEqual(results["trim_error_all_c"], max(results["trim_error_c"], results["supply_error_c"]))


class BadInput(unittest.TestCase):
    def test_cases_refused(self):
        for name in ("trim_no_trim_point.log", "trim_missing_coupler_lag.log", "trim_garbled.log"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                evaluate(read_figures((CASES / name).read_text()), NO_CORRECTION)

    def test_empty_and_partial(self):
        with self.assertRaises(ValueError):
            evaluate({}, NO_CORRECTION)
        partial = corner(3.3)
        for key in [k for k in partial if k.endswith("_p85")]:
            del partial[key]
        with self.assertRaises(ValueError):
            evaluate(partial, NO_CORRECTION)
        lonely = corner(3.3)
        lonely.update(run("s30", 27.0, 3.0, 90.0))
        with self.assertRaises(ValueError):
            evaluate(lonely, NO_CORRECTION)

    def test_states_missing_or_not_the_mean(self):
        figures = chopped(corner(3.3), (0.1, -0.1, 0.1, -0.1))
        del figures["state2_lag_deg_m40"]
        with self.assertRaises(ValueError):
            evaluate(figures, NO_CORRECTION)
        figures = chopped(corner(3.3), (0.1, -0.1, 0.1, -0.1))
        figures["state2_lag_deg_m40"] += 0.05
        with self.assertRaises(ValueError):
            evaluate(figures, NO_CORRECTION)

    def test_command_fails_without_its_log(self):
        environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "no_such_run"))
        done = subprocess.run([sys.executable, "-m", "model.trim"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        environment.pop("SIGNOFF_DIR")
        done = subprocess.run([sys.executable, "-m", "model.trim"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()

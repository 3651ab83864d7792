import re
import unittest
from pathlib import Path

from model import error_model as em
from model.agree import sequence, transient_deck, trim_agreement
from model.blocks import DECKS, BlockRunError, spice_options

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
COMPARATOR_NETS = {"cmp_ref", "cmp_sig"}
CHOPPER_NETS = {"chop_pol", "chop_chan", "rp", "rn", "sp", "sn"}
# the comparators' bias pins are held by sources in the chain runs
HELD = {"cwibr", "cwibs"}


def elements(text, ground):
    lines = set()
    for line in text.splitlines():
        line = line.split(" * ")[0].strip()
        if not re.match(r"^[xc]", line, re.IGNORECASE):
            continue
        fields = [ground.get(field, field) for field in line.split()]
        lines.add(tuple(fields))
    return lines


def top_elements(leave_out):
    top = (ROOT / "spice/padphasetemp.spice").read_text()
    body = top[top.index(".subckt padphasetemp"):top.index(".ends")]
    return {line for line in elements(body, {"vss": "0"})
            if not leave_out & set(line[1:]) and line[0] not in HELD}


def deck_elements(name):
    deck = (DECKS / name).read_text()
    return elements(deck[:deck.index(".control")], {})


class ChainDecks(unittest.TestCase):
    """The model's chain run repeats the analog top's wiring without the chopper and comparators, and
    its noise run the same wiring with the chopper."""

    def test_chain_wiring_follows_the_top(self):
        wanted = top_elements(COMPARATOR_NETS | CHOPPER_NETS)
        self.assertGreater(len(wanted), 15)
        self.assertEqual(wanted - deck_elements("chain.sp"), set())

    def test_noise_wiring_holds_the_chopper(self):
        wanted = top_elements(COMPARATOR_NETS)
        self.assertIn("chopper", {line[-1] for line in wanted})
        self.assertGreater(len(wanted), 25)
        self.assertEqual(wanted - deck_elements("chain_noise.sp"), set())

    def test_noise_run_draws_as_the_chain(self):
        # a seed gives the same devices the same draws only where the circuit before them is the same
        chain = [line for line in (DECKS / "chain.sp").read_text().splitlines() if re.match(r"^x", line)]
        noise = [line for line in (DECKS / "chain_noise.sp").read_text().splitlines() if re.match(r"^x", line)]
        self.assertEqual(noise[:len(chain)], chain)
        self.assertTrue(noise[len(chain)].startswith("xchop "))


class Options(unittest.TestCase):
    """The block decks and the agree transient run with the sign-off configuration's options."""

    def test_options_come_from_the_configuration(self):
        case = CASES / "config_options.toml"
        self.assertEqual(spice_options(case), "method=gear reltol=1e-3 rshunt=1e9")
        self.assertIn("reltol", spice_options())
        deck = transient_deck("header.spice", "cells.spice", "method=gear reltol=1e-3")
        self.assertIn(".option method=gear reltol=1e-3\n", deck)
        self.assertNotIn("rshunt=1e12", deck)

    def test_every_block_deck_takes_them(self):
        for deck in sorted(DECKS.glob("*.sp")):
            with self.subTest(deck=deck.name):
                text = deck.read_text()
                self.assertEqual(re.findall(r"^\.option.*$", text, re.MULTILINE), [".option @OPTIONS@"])

    def test_missing_or_garbled_configuration_fails(self):
        for case in ("config_no_options.toml", "config_garbled.toml", "no_such_config.toml"):
            with self.subTest(case=case), self.assertRaises(BlockRunError):
                spice_options(CASES / case)



class ChopBlanking(unittest.TestCase):
    """The benches that step through the chopping states blank as many periods as phase_acc."""

    @staticmethod
    def blank(path, pattern):
        found = re.findall(pattern, (ROOT / path).read_text(), re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} blanking settings")
        return int(found[0])

    def test_benches_follow_the_logic(self):
        logic = self.blank("rtl/phase_acc.sv", r"^\s*localparam int BLANK = (\d+);")
        self.assertGreater(logic, 0)
        sequence = "benches/chop_sequence.inc"
        self.assertEqual(self.blank(sequence, r"^\.param chop_blank = (\d+)$"), logic)
        self.assertEqual(em.BLANK_PERIODS, logic)
        for deck in ("benches/trim.sp", "benches/psr.sp"):
            with self.subTest(deck=deck):
                self.assertIn("\n.include chop_sequence.inc\n", (ROOT / deck).read_text())

    def test_window_lies_in_the_counted_periods(self):
        sequence = "benches/chop_sequence.inc"
        blank = self.blank(sequence, r"^\.param chop_blank = (\d+)$")
        counted = self.blank(sequence, r"^\.param chop_counted = (\d+)$")
        first = self.blank(sequence, r"^\.param window_first = (\d+)$")
        periods = self.blank(sequence, r"^\.param window_periods = (\d+)$")
        self.assertGreaterEqual(first, blank)
        self.assertLessEqual(first + periods, blank + counted)
        self.assertEqual(counted, em.WINDOW_PERIODS // em.CHOP_STATES - blank)

    def test_a_missing_setting_fails(self):
        with self.assertRaises(ValueError):
            self.blank("benches/dc.sp", r"^\.param chop_blank = (\d+)$")


class AgreementSequence(unittest.TestCase):
    """The agree transient runs the trim deck with its own chopping sequence and, when asked, the trim point."""

    def test_settings_replace_the_sequence(self):
        deck = transient_deck("header.spice", "cells.spice", "method=gear", trim_point=True)
        self.assertIn(".param window_first = 4\n", deck)
        self.assertIn(".param settle_periods = 1\n", deck)
        self.assertIn(".param trim_point = 1\n", deck)
        self.assertNotIn(".include chop_sequence.inc", deck)
        deck = transient_deck("header.spice", "cells.spice", "method=gear")
        self.assertIn(".param trim_point = 0\n", deck)

    def test_a_missing_setting_fails(self):
        with self.assertRaises(BlockRunError):
            sequence(".param window_first = 8\n", {"window_periods": 1})


class TrimAgreement(unittest.TestCase):
    """Errors after trim of model and transistors from one set of lags, with a known difference."""

    class Model:
        def __init__(self, lags):
            self.lags = lags

        def lag_deg(self, key):
            return self.lags[key]

    def test_known_difference_in_both_orders(self):
        from model.reading_law import ideal_lag_deg
        ideal = {t: ideal_lag_deg(t + 273.15) for t in (-40.0, 27.0, 85.0)}
        figures = {}
        for name, t_c in (("p27", 27.0), ("m40", -40.0), ("p85", 85.0)):
            figures.update({f"lag_deg_{name}": ideal[t_c], f"coupler_lag_deg_{name}": ideal[t_c],
                            f"temp_c_{name}": t_c, f"vdd_v_{name}": 3.3})
        for shift, end in ((0.1, 85.0), (-0.1, -40.0)):
            with self.subTest(end=end):
                lags = {(t, 3.3): ideal[t] for t in ideal}
                lags[(end, 3.3)] += shift
                result = trim_agreement(self.Model(lags), figures, (0.0, 0.0))
                self.assertLess(result["transistor_trim_error_c"], 1e-3)
                name = "p85" if end > 0 else "m40"
                self.assertAlmostEqual(result[f"model_error_c_{name}"], shift / (0.1656 if end > 0 else 0.2384), delta=0.02)
                self.assertAlmostEqual(result["trim_difference_c"], abs(result[f"model_error_c_{name}"]), places=9)
                self.assertEqual(result[f"transistor_error_c_{name}"] == 0.0 or abs(result[f"transistor_error_c_{name}"]) < 1e-6, True)


if __name__ == "__main__":
    unittest.main()

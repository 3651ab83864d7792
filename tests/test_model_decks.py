import re
import unittest
from pathlib import Path

from model import error_model as em
from model.agree import transient_deck
from model.blocks import DECKS, BlockRunError, spice_options

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
COMPARATOR_NETS = {"vddd", "cmp_ref", "cmp_sig", "ibr", "ibs", "chop_pol", "chop_chan", "rp", "rn", "sp", "sn"}


def elements(text, ground):
    lines = set()
    for line in text.splitlines():
        line = line.split(" * ")[0].strip()
        if not re.match(r"^[xc]", line, re.IGNORECASE):
            continue
        fields = [ground.get(field, field) for field in line.split()]
        lines.add(tuple(fields))
    return lines


class ChainDeck(unittest.TestCase):
    """The model's chain run repeats the analog top's wiring without the chopper and comparators."""

    def test_chain_wiring_follows_the_top(self):
        top = (ROOT / "spice/padphasetemp.spice").read_text()
        body = top[top.index(".subckt padphasetemp"):top.index(".ends")]
        chain = (ROOT / "model/decks/chain.sp").read_text()
        chain = chain[:chain.index(".control")]
        wanted = {line for line in elements(body, {"vss": "0"}) if not COMPARATOR_NETS & set(line[1:])}
        found = elements(chain, {})
        self.assertGreater(len(wanted), 15)
        self.assertEqual(wanted - found, set())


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
        for deck in ("benches/trim.sp", "benches/psr.sp"):
            with self.subTest(deck=deck):
                self.assertEqual(self.blank(deck, r"^\.param chop_blank = (\d+)$"), logic)
        self.assertEqual(em.BLANK_PERIODS, logic)

    def test_a_missing_setting_fails(self):
        with self.assertRaises(ValueError):
            self.blank("benches/dc.sp", r"^\.param chop_blank = (\d+)$")


if __name__ == "__main__":
    unittest.main()

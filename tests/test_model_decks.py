import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR_NETS = {"vddd", "cmp_ref", "cmp_sig", "ibr", "ibs"}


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
    """The model's chain run repeats the analog top's wiring without the comparators."""

    def test_chain_wiring_follows_the_top(self):
        top = (ROOT / "spice/padphasetemp.spice").read_text()
        body = top[top.index(".subckt padphasetemp"):top.index(".ends")]
        chain = (ROOT / "model/decks/chain.sp").read_text()
        chain = chain[:chain.index(".control")]
        wanted = {line for line in elements(body, {"vss": "0"}) if not COMPARATOR_NETS & set(line[1:])}
        found = elements(chain, {})
        self.assertGreater(len(wanted), 15)
        self.assertEqual(wanted - found, set())


if __name__ == "__main__":
    unittest.main()

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from model import error_model as em
from model.agree import TRIM_DECK, sequence, transient_deck, trim_agreement
from model.blocks import DECKS, TOP, BlockRunError, BlockRuns, probed_top, spice_options

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ("build/pex/allpass_core.spice", "build/pex/bias_mirrors.spice", "build/netlist/input_stage.spice",
         "build/netlist/comparator.spice", "build/netlist/coupler.spice", "build/netlist/chopper.spice")
TOP_LINE = "x1 vdd vddd 0 iref refp refn chop_pol chop_chan cmp_ref cmp_sig padphasetemp"
SEEDS = (1, 2)
DRAWS = (
    ("n.x1.xcmpref.xmpa.nsg13_hv_pmos", "delvto"),
    ("n.x1.xcmpref.xmpb.nsg13_hv_pmos", "delvto"),
    ("n.x1.xcmpsig.xmpa.nsg13_hv_pmos", "delvto"),
    ("n.x1.xcmpsig.xmpb.nsg13_hv_pmos", "delvto"),
    ("q.x1.xcore.x4.qnpn13g2", "area"),
    ("q.x1.xcore.x28.qnpn13g2", "area"),
    ("n.x1.xbias.x19.nsg13_hv_nmos", "delvto"),
)


def instances(text):
    """Subcircuit instances outside any .subckt, each as its fields."""
    found = []
    depth = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            break
        elif depth == 0 and keyword.startswith("x"):
            found.append(fields)
    return found


def subcircuit_lines(text, kinds="xc"):
    return [line.split() for line in text.splitlines() if line[:1].lower() in kinds]


def show_deck(text):
    """The deck with its analyses replaced by a show of each compared draw."""
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    shows = ["", ".control", "set num_threads=1"]
    for device, parameter in DRAWS:
        shows += [f"echo \"draw {device}\"", f"show {device} : {parameter}"]
    return text[:start] + "\n".join(shows) + text[end:]


def read_draws(log):
    """Each compared device's printed value, None where ngspice printed none."""
    values = {}
    for device, parameter in DRAWS:
        marker = log.find(f"draw {device}\n")
        if marker < 0:
            values[device] = None
            continue
        following = log[marker:].splitlines()[1:]
        value = None
        for line in following:
            if line.startswith("draw "):
                break
            match = re.match(rf"^\s*{parameter}\s+(\S+)\s*$", line)
            if match:
                value = float(match.group(1))
                break
        values[device] = value
    return values


def differences(reference, draws):
    return [(device, reference.get(device), draws.get(device)) for device, _ in DRAWS
            if reference.get(device) is None or draws.get(device) != reference.get(device)]


class Wiring(unittest.TestCase):
    """Every block deck instantiates the whole analog top as the trim bench does."""

    def test_each_deck_instantiates_the_top_once(self):
        trim = [" ".join(fields) for fields in instances(TRIM_DECK.read_text())]
        self.assertEqual(trim, [TOP_LINE])
        for deck in sorted(DECKS.glob("*.sp")):
            with self.subTest(deck=deck.name):
                found = [" ".join(fields) for fields in instances(deck.read_text())]
                self.assertEqual(found, [TOP_LINE])

    def test_a_subset_top_is_seen(self):
        found = [" ".join(fields) for fields in instances((CASES / "subset.sp").read_text())]
        self.assertNotEqual(found, [TOP_LINE])

    def test_probed_top_keeps_every_instance_in_order(self):
        top = TOP.read_text()
        probed = probed_top(top)
        before = subcircuit_lines(top)
        after = subcircuit_lines(probed)
        self.assertEqual(len(after), len(before))
        changed = [(old, new) for old, new in zip(before, after) if old != new]
        self.assertEqual(len(changed), 1)
        old, new = changed[0]
        self.assertEqual((old[0], old[3], new[3]), ("xbias", "tailf", "tailf_sink"))
        self.assertEqual(old[:3] + old[4:], new[:3] + new[4:])
        self.assertIn("\nvifsense tailf tailf_sink 0\nhifsense if_sense vss vifsense 1\n", probed)

    def test_a_top_without_its_if_pin_fails(self):
        top = TOP.read_text()
        for garbled in (top.replace("\nxbias ", "\n* xbias "),
                        top.replace("xbias vss iref tailf tail1", "xbias vss iref tail1 tailf")):
            with self.subTest(), self.assertRaises(BlockRunError):
                probed_top(garbled)


class MismatchDraws(unittest.TestCase):
    """A mismatch sample gives every compared device the same draw in every block deck as in the trim
    bench's transient, and a deck that instantiates a subset of the top is caught."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="model_draws_"))
        netlist = cls.folder / "cells.spice"
        netlist.write_text("".join((ROOT / cell).read_text() for cell in CELLS))
        template = (CASES / "header_tt_mismatch.spice").read_text()
        cls.runs = {}
        for seed in SEEDS:
            header = cls.folder / f"header_{seed}.spice"
            header.write_text(template.replace("@PDK_ROOT@", str(PDK_ROOT)).replace("@SEED@", str(seed)))
            block_runs = BlockRuns(cls.folder, header, netlist)
            decks = dict(block_runs.all_decks(3.3))
            decks["trim"] = transient_deck(header, netlist, block_runs.options)
            subset = (CASES / "subset.sp").read_text()
            for key, value in (("HEADER", header), ("NETLIST", netlist), ("ROOT", ROOT),
                               ("OPTIONS", block_runs.options)):
                subset = subset.replace(f"@{key}@", str(value))
            decks["subset"] = subset
            for name, text in decks.items():
                cls.runs[(seed, name)] = cls.draws(f"{name.removesuffix('.sp')}_{seed}", text,
                                                   block_runs.environment)
        cls.decks = sorted(name for name in decks if name not in ("trim", "subset"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def draws(cls, name, text, environment):
        deck = cls.folder / f"{name}.sp"
        deck.write_text(show_deck(text))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=cls.folder, env=environment,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        values = read_draws(log)
        print(f"\n{name}: " + " ".join(f"{device.split('.', 2)[2]}={value}" for device, value in values.items()))
        return values

    def test_every_block_deck_is_compared(self):
        self.assertEqual(self.decks, sorted(path.name for path in DECKS.glob("*.sp")))

    def test_the_trim_bench_draws_mismatch(self):
        first, second = (self.runs[(seed, "trim")] for seed in SEEDS)
        for device, _ in DRAWS:
            with self.subTest(device=device):
                self.assertIsNotNone(first[device])
                self.assertIsNotNone(second[device])
                self.assertNotEqual(first[device], second[device])
        for device in ("n.x1.xcmpref.xmpa.nsg13_hv_pmos", "n.x1.xbias.x19.nsg13_hv_nmos"):
            self.assertNotEqual(first[device], 0.0)
        self.assertNotEqual(first["q.x1.xcore.x4.qnpn13g2"], 1.0)

    def test_every_block_deck_draws_as_the_trim_bench(self):
        for seed in SEEDS:
            for name in self.decks:
                with self.subTest(seed=seed, deck=name):
                    self.assertEqual(differences(self.runs[(seed, "trim")], self.runs[(seed, name)]), [])

    def test_a_subset_deck_draws_otherwise(self):
        for seed in SEEDS:
            with self.subTest(seed=seed):
                found = differences(self.runs[(seed, "trim")], self.runs[(seed, "subset")])
                self.assertTrue(found)
                self.assertTrue(any(device.startswith("n.x1.xcmp") for device, _, _ in found))

    def test_a_missing_device_is_a_difference(self):
        reference = self.runs[(SEEDS[0], "trim")]
        self.assertTrue(differences(reference, dict(reference, **{DRAWS[0][0]: None})))
        self.assertTrue(differences(dict(reference, **{DRAWS[0][0]: None}), reference))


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

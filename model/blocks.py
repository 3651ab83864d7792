"""Block runs that give the error model its parameters, at the corner and sample that signoff sets.

The kit draws mismatch inside each device instance in the order ngspice expands them, so every deck
instantiates the whole analog top as the trim bench does, and a sample gives each device the same
draw in every run.
"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).with_name("decks")
CONFIG = ROOT / "signoff/padphasetemp.toml"
TOP = ROOT / "spice/padphasetemp.spice"
TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 70.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
END_TEMPS = (-40.0, 27.0, 85.0)
HARMONICS = 9
CHOP_STATES = 4
# the transient: periods before the first toggle, then in each state the reference wave's crossings
# passed over and the periods measured; a part whose comparator offset is a third of its swing
# (tt sample 2) reads its share within 0.013 deg of the trim bench this way, and within 0.01 deg
# with a period passed over, which costs a third more time
SETTLE_PERIODS = 2
SKIPPED_CROSSINGS = 0
MEASURED_PERIODS = 1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
# ngspice's last resort for an operating point runs 10 us, about one time constant of the couplers,
# and ends far from it without an error, so a run that needed it is refused
TRANSIENT_OP = "Transient op started"


class BlockRunError(RuntimeError):
    pass


def numbers(text, count, what):
    values = text.split()
    if len(values) != count or not all(re.fullmatch(NUMBER, value) for value in values):
        raise BlockRunError(f"{what}: expected {count} numbers, read {text!r}")
    return [float(value) for value in values]


def figure_lines(text):
    for line in text.splitlines():
        name, separator, value = line.strip().partition(" = ")
        if separator:
            yield name.strip(), value


def probed_top(text):
    """The analog top with If led through a zero-volt source at the mirror's tailf pin and copied onto
    node if_sense at 1 V per A, for .noise; every instance keeps its place and its order."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xbias"]]
    if len(found) != 1:
        raise BlockRunError(f"the analog top has {len(found)} bias_mirrors instances, expected 1")
    fields = lines[found[0]].split()
    if len(fields) != 11 or fields[3] != "tailf" or fields[-1] != "bias_mirrors":
        raise BlockRunError(f"the bias_mirrors instance no longer has If on its third pin: {lines[found[0]]!r}")
    header = [line for line in lines if line.startswith(".subckt padphasetemp ")]
    if len(header) != 1 or "vss" not in header[0].split():
        raise BlockRunError("the analog top's subcircuit line is missing or has no vss")
    fields[3] = "tailf_sink"
    lines[found[0]:found[0] + 1] = [" ".join(fields), "vifsense tailf tailf_sink 0",
                                    "hifsense if_sense vss vifsense 1"]
    return "\n".join(lines) + "\n"


def parse_chain(text):
    """Points of the chain run: (temperature C, supply V) to the gains at k fref, the couplers' phases
    at fref and the comparators' drive."""
    points = {}
    current = None
    for name, value in figure_lines(text):
        if name == "point":
            vdd, t_c = numbers(value, 2, "point")
            if (t_c, vdd) in points:
                raise BlockRunError(f"point {t_c:g} C {vdd:g} V printed twice")
            current = {"drive": [], "core": []}
            points[(t_c, vdd)] = current
        elif current is None:
            continue
        elif name == "harmonic":
            k, drive_gain, drive_phase, core_gain, core_phase = numbers(value, 5, "harmonic")
            if int(k) != len(current["drive"]):
                raise BlockRunError(f"harmonic {int(k)} out of order")
            current["drive"].append((drive_gain, drive_phase))
            current["core"].append((core_gain, core_phase))
        elif name in ("couplers", "comparator_drive"):
            current[name] = tuple(numbers(value, 2, name))
    if not points:
        raise BlockRunError("the chain run printed no point")
    for key, point in points.items():
        missing = [field for field in ("couplers", "comparator_drive") if field not in point]
        if missing or len(point["drive"]) != HARMONICS:
            raise BlockRunError(f"point {key} is incomplete: {missing or 'harmonics'}")
        if point["drive"][0][0] <= 0 or point["core"][0][0] <= 0 or min(point["comparator_drive"]) <= 0:
            raise BlockRunError(f"point {key} has no gain at fref")
    return points


def parse_currents(text, temps):
    """If in A at each noise temperature of the chain run."""
    currents = {}
    for name, value in figure_lines(text):
        if name == "if_ua":
            t_c, current = numbers(value, 2, "If")
            if t_c in currents:
                raise BlockRunError(f"If at {t_c:g} C printed twice")
            currents[t_c] = current * 1e-6
    if set(currents) != set(temps):
        raise BlockRunError(f"the chain run printed If at {sorted(currents)}, expected {sorted(temps)}")
    if any(not current > 0 for current in currents.values()):
        raise BlockRunError("If is not positive")
    return currents


def parse_transient(text, temps):
    """Each temperature of the transient: the comparators' share in each chopping state and their
    mean, in degrees, the drive's peak in V and the core's crossing lag in degrees."""
    runs = {}
    current = None
    for name, value in figure_lines(text):
        if name == "transient":
            t_c = numbers(value, 1, "transient")[0]
            if t_c in runs:
                raise BlockRunError(f"transient at {t_c:g} C printed twice")
            current = {"states": {}}
            runs[t_c] = current
        elif current is None:
            continue
        elif name == "state_share":
            state, share = numbers(value, 2, "state share")
            if state != int(state) or int(state) in current["states"]:
                raise BlockRunError(f"state {state:g} is not a new state")
            current["states"][int(state)] = share
        elif name in ("comparator_share", "drive_peak", "core_lag"):
            current[name] = numbers(value, 1, name)[0]
    if set(runs) != set(temps):
        raise BlockRunError(f"the transient printed {sorted(runs)}, expected {sorted(temps)}")
    table = {}
    for t_c, run in runs.items():
        missing = [field for field in ("comparator_share", "drive_peak", "core_lag") if field not in run]
        if missing or sorted(run["states"]) != list(range(CHOP_STATES)):
            raise BlockRunError(f"the transient at {t_c:g} C is incomplete: {missing or 'states'}")
        states = [run["states"][state] for state in range(CHOP_STATES)]
        # six significant digits in the log
        if abs(sum(states) / CHOP_STATES - run["comparator_share"]) > 1e-4 + 1e-5 * abs(run["comparator_share"]):
            raise BlockRunError(f"the comparator share at {t_c:g} C is not the mean of its states")
        if not run["drive_peak"] > 0 or not 0 < run["core_lag"] < 180:
            raise BlockRunError(f"the transient at {t_c:g} C has no drive or core lag")
        table[t_c] = {"states": states, "share": run["comparator_share"], "drive_peak": run["drive_peak"],
                      "core_lag": run["core_lag"]}
    return table


def read_columns(path, columns):
    """Columns of an ngspice wrdata file, which repeats the frequency before every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as fault:
        raise BlockRunError(f"{path}: {fault}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise BlockRunError(f"{path}: expected {2 * columns} columns and a spectrum, read {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise BlockRunError(f"{path}: spectrum is not finite")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def spice_options(config=CONFIG):
    """The sign-off configuration's simulator options, which signoff puts in its own decks' header but
    not in the header that a command bench gets."""
    try:
        options = tomllib.loads(Path(config).read_text())["spice"]["options"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as fault:
        raise BlockRunError(f"{config}: no [spice] options ({fault})") from None
    if not isinstance(options, str) or not options.strip():
        raise BlockRunError(f"{config}: [spice] options are empty")
    return options.strip()


def checked_log(name, log, returncode):
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if returncode != 0 or errors:
        raise BlockRunError(f"{name}: ngspice failed ({returncode}): {errors[:3]}")
    if TRANSIENT_OP in log:
        raise BlockRunError(f"{name}: an operating point was found only by ngspice's transient op")
    return log


def temperature_list(temps):
    return " ".join(f"{t_c:g}" for t_c in temps)


class BlockRuns:
    """Writes each block deck into the run folder, runs ngspice on it and reads its results."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist, TOP):
            if not path.is_file():
                raise BlockRunError(f"missing {path}")
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise BlockRunError(f"missing {init}")
        shutil.copy(init, self.folder / ".spiceinit")
        self.top = self.folder / "padphasetemp_probed.spice"
        self.top.write_text(probed_top(TOP.read_text()))
        self.options = spice_options()
        self.environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")

    def deck(self, template, values):
        text = (DECKS / template).read_text()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT, TOP=self.top,
                      OPTIONS=self.options)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        if re.search(r"@[A-Z_]+@", text):
            raise BlockRunError(f"a setting of {template} was left open")
        return text

    def run(self, name, template, values):
        return self.run_text(name, self.deck(template, values))

    def run_text(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        return checked_log(name, log, done.returncode)

    @staticmethod
    def chain_values(noise_vdd, temps=TEMPS, supplies=SUPPLIES, noise_temps=END_TEMPS):
        return {"SUPPLIES": " ".join(f"{vdd:g}" for vdd in supplies), "TEMPS": temperature_list(temps),
                "NOISE_TEMPS": temperature_list(noise_temps), "NOISE_VDD": f"{noise_vdd:g}"}

    @staticmethod
    def transient_values(vdd, temps=END_TEMPS):
        return {"VDD": f"{vdd:g}", "TEMPS": temperature_list(temps), "SETTLE": SETTLE_PERIODS,
                "SKIPPED": SKIPPED_CROSSINGS, "MEASURED": MEASURED_PERIODS}

    def all_decks(self, vdd):
        """Every block deck as the model bench writes it at this supply."""
        return {"chain.sp": self.deck("chain.sp", self.chain_values(vdd)),
                "transient.sp": self.deck("transient.sp", self.transient_values(vdd))}

    def chain(self, noise_vdd, temps=TEMPS, supplies=SUPPLIES, noise_temps=END_TEMPS):
        """Small-signal points, and at the noise temperatures the chain's noise at both comparator
        inputs, If and its noise, and each comparator's own noise with its first stage's response."""
        log = self.run("chain", "chain.sp", self.chain_values(noise_vdd, temps, supplies, noise_temps))
        points = parse_chain(log)
        wanted = {(t, vdd) for t in temps for vdd in supplies}
        if set(points) != wanted:
            raise BlockRunError(f"the chain run lacks points {sorted(wanted - set(points))}")
        currents = parse_currents(log, noise_temps)
        noise = {}
        for t_c in noise_temps:
            noise[t_c] = {
                "chain": {channel: read_columns(self.folder / f"noise_{channel}_{t_c:g}", 1)
                          for channel in ("ref", "sig")},
                "own": {channel: read_columns(self.folder / f"cmp_noise_{channel}_{t_c:g}", 2)
                        for channel in ("ref", "sig")},
                "mirror": (currents[t_c], *read_columns(self.folder / f"if_noise_{t_c:g}", 1)),
            }
        return points, noise

    def transient(self, vdd, temps=END_TEMPS):
        """The comparators' share, the drive's peak and the core's crossing lag at each temperature."""
        log = self.run("transient", "transient.sp", self.transient_values(vdd, temps))
        return {(t_c, vdd): run for t_c, run in parse_transient(log, temps).items()}


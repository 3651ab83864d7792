"""Block runs that give the error model its parameters, at the corner and sample that signoff sets."""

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
TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 70.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
END_TEMPS = (-40.0, 27.0, 85.0)
HARMONICS = 9
# the comparator run's channel states; its polarity states repeat them for pure sines
CHOP_STATES = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"Transient op started")


# the chain noise run's solver paths, tried in turn: the chopper makes gmin and source stepping fail
# in some mismatch samples, and a .nodeset of the level shifters' landed state or going straight to
# gmin stepping mends some of them and not others
LANDED_START = ".nodeset v(xchop.pol_hv)=0 v(xchop.chan_hv)=0 v(xchop.pol_hv_n)=3.3 v(xchop.chan_hv_n)=3.3"
NOISE_SOLVER_PATHS = (
    (LANDED_START, ""),
    ("", ""),
    (LANDED_START, "option noopiter"),
    ("", "option noopiter"),
)


class BlockRunError(RuntimeError):
    pass


def numbers(text, count, what):
    values = text.split()
    if len(values) != count or not all(re.fullmatch(NUMBER, value) for value in values):
        raise BlockRunError(f"{what}: expected {count} numbers, read {text!r}")
    return [float(value) for value in values]


def parse_chain(text):
    """Points of the chain run: (temperature C, supply V) to levels, swings and the gains at k fref."""
    points = {}
    current = None
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name == "point":
            vdd, t_c = numbers(value, 2, "point")
            current = {"drive": [], "core": []}
            points[(t_c, vdd)] = current
        elif current is None:
            continue
        elif name in ("cm_ab", "cm_fg", "tailf_v"):
            current[name] = numbers(value, 1, name)[0]
        elif name == "harmonic":
            k, drive_gain, drive_phase, core_gain, core_phase = numbers(value, 5, "harmonic")
            if int(k) != len(current["drive"]):
                raise BlockRunError(f"harmonic {int(k)} out of order")
            current["drive"].append((drive_gain, drive_phase))
            current["core"].append((core_gain, core_phase))
        elif name == "comparator_drive":
            current["comparator_drive"] = tuple(numbers(value, 2, name))
    if not points:
        raise BlockRunError("the chain run printed no point")
    for key, point in points.items():
        missing = [field for field in ("cm_ab", "cm_fg", "tailf_v", "comparator_drive") if field not in point]
        if missing or len(point["drive"]) != HARMONICS:
            raise BlockRunError(f"point {key} is incomplete: {missing or 'harmonics'}")
        if point["drive"][0][0] <= 0 or point["core"][0][0] <= 0:
            raise BlockRunError(f"point {key} has no gain at fref")
    return points


def parse_drive(text, vdd, temps):
    """Peak swing at the core's input and the lag of the core's zero crossings, at each temperature."""
    drive = {}
    for field in ("drive_peak", "core_lag"):
        for match in re.finditer(rf"^{field} = (.*)$", text, re.MULTILINE):
            t_c, value = numbers(match.group(1), 2, field)
            drive.setdefault((t_c, vdd), {})[field] = value
    if set(drive) != {(t_c, vdd) for t_c in temps} or any(len(values) != 2 for values in drive.values()):
        raise BlockRunError("the drive transient lacks a temperature")
    return drive


def parse_delays(text):
    """The comparators' share of the lag, in seconds: the mean over the channel states of the delay
    at the signal channel's swing less the delay at the reference channel's."""
    states = {}
    chopped = None
    for line in text.splitlines():
        name, _, value = line.strip().partition(" = ")
        if name == "state_term_ns":
            state, term = numbers(value, 2, "state term")
            states[int(state)] = term * 1e-9
        elif name == "comparator_term_ns":
            chopped = numbers(value, 1, "comparator term")[0] * 1e-9
    if sorted(states) != list(range(CHOP_STATES)) or chopped is None:
        raise BlockRunError("the comparator run printed no term for every channel state")
    if abs(sum(states.values()) / CHOP_STATES - chopped) > 1e-12:
        raise BlockRunError("the comparator run's term is not the mean of its states")
    return chopped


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


def settled(name, log):
    """A block deck's log, refused where an operating point fell back on ngspice's transient, which
    ends before the couplers' 10 us time constants settle and leaves a wrong point without an error."""
    if TRANSIENT_OP.search(log):
        raise BlockRunError(f"{name}: an operating point fell back on a transient")
    return log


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


class BlockRuns:
    """Writes each block deck into the run folder, runs ngspice on it and reads its results."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockRunError(f"missing {path}")
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise BlockRunError(f"missing {init}")
        shutil.copy(init, self.folder / ".spiceinit")
        self.options = spice_options()
        self.environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")

    def run(self, name, template, values):
        text = (DECKS / template).read_text()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT, OPTIONS=self.options)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        if re.search(r"@[A-Z_]+@", text):
            raise BlockRunError(f"{name}: a setting of {template} was left open")
        return settled(name, self.run_text(name, text))

    def run_text(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
        if done.returncode != 0 or errors:
            raise BlockRunError(f"{name}: ngspice failed ({done.returncode}): {errors[:3]}")
        return log

    def chain(self, drive_vdd, temps=TEMPS, supplies=SUPPLIES, drive_temps=END_TEMPS):
        """Small-signal points and the drive transient, both on one circuit, so that a mismatch
        sample's devices are the same in every analysis."""
        log = self.run("chain", "chain.sp", {
            "SUPPLIES": " ".join(f"{vdd:g}" for vdd in supplies),
            "TEMPS": " ".join(f"{t:g}" for t in temps),
            "DRIVE_TEMPS": " ".join(f"{t:g}" for t in drive_temps),
            "DRIVE_VDD": f"{drive_vdd:g}",
        })
        points = parse_chain(log)
        wanted = {(t, vdd) for t in temps for vdd in supplies}
        if set(points) != wanted:
            raise BlockRunError(f"the chain run lacks points {sorted(wanted - set(points))}")
        return points, parse_drive(log, drive_vdd, drive_temps)

    def chain_noise(self, vdd, temps=END_TEMPS):
        """Noise at the core's input and at both comparator inputs behind the chopper, and the
        transfers between them, on the chain's circuit in the top's order, so that a mismatch
        sample's devices draw as in the chain run."""
        faults = []
        for attempt, (start, path) in enumerate(NOISE_SOLVER_PATHS, 1):
            try:
                self.run(f"chain_noise_{attempt}", "chain_noise.sp", {
                    "NOISE_TEMPS": " ".join(f"{t:g}" for t in temps), "NOISE_VDD": f"{vdd:g}",
                    "START": start, "OP_PATH": path,
                })
                break
            except BlockRunError as fault:
                faults.append(str(fault))
        else:
            raise BlockRunError(f"the chain noise run found no operating point on any path: {faults}")
        noise = {}
        for t_c in temps:
            noise[t_c] = {channel: read_columns(self.folder / f"noise_{channel}_{t_c:g}", 1)
                          for channel in ("ab", "ref", "sig")}
            noise[t_c]["transfer"] = read_columns(self.folder / f"transfer_{t_c:g}", 4)
        return noise

    def comparators(self, points, keys):
        """Comparators' share of the lag over the four chopping states, in seconds, at each point."""
        delay = {}
        for index, key in enumerate(keys):
            point = points[key]
            ref_drive, sig_drive = point["comparator_drive"]
            log = self.run(f"comparators_{index}", "comparators.sp", {
                "TEMP": f"{key[0]:g}", "VDD": f"{key[1]:g}",
                "CM_REF": f"{point['cm_ab']:.5f}", "CM_SIG": f"{point['cm_fg']:.5f}",
                # each side carries half of the differential peak, which is 0.1 V times the gain
                "HALF_REF": f"{0.05 * ref_drive:.6g}", "HALF_SIG": f"{0.05 * sig_drive:.6g}",
            })
            delay[key] = parse_delays(log)
        return delay

    def comparator_noise(self, points, vdd, temps=END_TEMPS):
        levels = []
        for t_c in temps:
            # both comparators sit at the couplers' shared common mode, the one of a and b
            levels += [points[(t_c, vdd)]["cm_ab"]] * 2
        self.run("comparator_noise", "comparator_noise.sp", {
            "VDD": f"{vdd:g}", "TEMPS": " ".join(f"{t:g}" for t in temps),
            "LEVELS": " ".join(f"{level:.5f}" for level in levels),
        })
        noise = {}
        index = 0
        for t_c in temps:
            noise[t_c] = {}
            for channel in ("ref", "sig"):
                index += 1
                noise[t_c][channel] = read_columns(self.folder / f"cmp_noise_{index}", 2)
        return noise

    def mirror_noise(self, points, vdd, temps=END_TEMPS):
        noise = {}
        for t_c in temps:
            log = self.run(f"mirror_noise_{t_c:g}", "mirror_noise.sp", {
                "VDD": f"{vdd:g}", "TEMP": f"{t_c:g}", "TAILF": f"{points[(t_c, vdd)]['tailf_v']:.5f}",
            })
            match = re.search(r"^if_ua = (\S+)$", log, re.MULTILINE)
            if not match:
                raise BlockRunError(f"the mirror run at {t_c:g} C printed no If")
            current = numbers(match.group(1), 1, "If")[0] * 1e-6
            freq, density = read_columns(self.folder / "if_noise", 1)
            noise[t_c] = (current, freq, density)
        return noise

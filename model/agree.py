"""Model lag against a transient of the whole analog chain at the same corner."""

import os
import re
import sys

from model import error_model as em
from model.blocks import ROOT, BlockRunError, BlockRuns
from model.trim import read_figures, runs as trim_runs

TEMPS = (-40.0, 27.0, 85.0)
TRIM_DECK = ROOT / "benches/trim.sp"


def transient_deck(header, netlist, options):
    """The trim bench's deck without harmonics, supply points or a separate trim point, on this run's
    models, cells and options."""
    lines = TRIM_DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".option {options}"]
    for line in lines[1:]:
        if line.startswith(".include ../build/netlist/"):
            continue
        line = line.replace(".include ../", f".include {ROOT}/")
        line = re.sub(r"^\.include (\w+\.inc)$", rf".include {ROOT}/benches/\1", line)
        line = re.sub(r"^\.param supply_points = \S+$", ".param supply_points = 0", line)
        line = re.sub(r"^\.param trim_point = \S+$", ".param trim_point = 0", line)
        deck.append(line)
    text = "\n".join(deck) + "\n"
    if (".param supply_points = 0" not in text or ".param harmonic_level = -200" not in text
            or ".param trim_point = 0" not in text):
        raise BlockRunError("the trim deck no longer has its supply and harmonic settings")
    return text


def compare(model, transient, corner_vdd):
    """Lag difference, model less transistors, at every point that both have."""
    differences = {}
    for name, run in transient.items():
        key = (run["temp_c"], run["vdd_v"])
        if key not in model.point:
            raise BlockRunError(f"the model has no point at {key[0]:g} C and {key[1]:g} V")
        differences[key] = model.lag_deg(key) - run["lag_deg"]
    wanted = {(t_c, corner_vdd) for t_c in TEMPS}
    if not wanted <= set(differences):
        raise BlockRunError(f"the transient lacks points {sorted(wanted - set(differences))}")
    return differences


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as fault:
        sys.exit(f"agree: environment: {fault}")
    try:
        runs = BlockRuns(folder, header, netlist)
        supplies = sorted({corner_vdd, em.TRIM_POINT[1]})
        points, _, drive = runs.chain(corner_vdd, temps=TEMPS, supplies=supplies, noise_temps=())
        keys = [(t_c, corner_vdd) for t_c in TEMPS]
        delay = runs.comparators(points, keys)
        model = em.ChainModel(points, delay, drive, harmonic_level_db=-200)

        log = runs.run_text("transient", transient_deck(header, netlist, runs.options))
        transient = trim_runs(read_figures(log))
        differences = compare(model, transient, corner_vdd)
    except (BlockRunError, ValueError, OSError) as fault:
        sys.exit(f"agree: {fault}")

    for (t_c, vdd), difference in sorted(differences.items()):
        name = f"{'m' if t_c < 0 else 'p'}{abs(t_c):g}_{vdd:.1f}".replace(".", "v")
        print(f"model_lag_deg_{name} = {model.lag_deg((t_c, vdd)):.4f}")
        print(f"difference_deg_{name} = {difference:.4f}")
    worst = max(differences, key=lambda key: abs(differences[key]))
    print(f"phase_err_deg = {abs(differences[worst]):.4f}")
    print(f"worst_temp_c = {worst[0]:g}")
    print(f"worst_vdd_v = {worst[1]:g}")


if __name__ == "__main__":
    main()

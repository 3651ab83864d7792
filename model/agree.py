"""Model lag against a transient of the whole analog chain at the same corner."""

import os
import re
import sys

from model import error_model as em
from model.blocks import ROOT, BlockRunError, BlockRuns
from model.reading_law import ReadingLaw, load_correction
from model.trim import evaluate as trim_evaluate, read_figures, runs as trim_runs

TEMPS = (-40.0, 27.0, 85.0)
ENDS = ("m40", "p85")
TRIM_DECK = ROOT / "benches/trim.sp"


# the agreement's shortcut: one period a state after phase_acc's 4 blanked ones, from a toggle
# one period after the start; it reads within about 0.02 deg of a reading's four-state mean, a tenth of
# the agreement's limits, in under half the trim bench's time
AGREEMENT_SEQUENCE = {"settle_periods": 1, "window_first": 4, "window_periods": 1, "state_periods": 5}


def sequence(text, settings):
    """The chopping sequence's include with the given settings in place of its own."""
    for name, value in settings.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BlockRunError(f"the chopping sequence has no single setting {name}")
    return text


def transient_deck(header, netlist, options, trim_point=False, settings=None):
    """The trim bench's deck without harmonics or supply points, with the trim point at 27 C and 3.3 V
    only when asked, on this run's models, cells and options and the agreement's chopping sequence."""
    settings = AGREEMENT_SEQUENCE if settings is None else settings
    lines = TRIM_DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".option {options}"]
    for line in lines[1:]:
        if line.startswith(".include ../build/netlist/"):
            continue
        if line == ".include chop_sequence.inc":
            deck.append(sequence((ROOT / "benches/chop_sequence.inc").read_text(), settings).rstrip("\n"))
            continue
        line = line.replace(".include ../", f".include {ROOT}/")
        line = re.sub(r"^\.include (\w+\.inc)$", rf".include {ROOT}/benches/\1", line)
        line = re.sub(r"^\.param supply_points = \S+$", ".param supply_points = 0", line)
        line = re.sub(r"^\.param trim_point = \S+$", f".param trim_point = {int(trim_point)}", line)
        deck.append(line)
    text = "\n".join(deck) + "\n"
    if (".param supply_points = 0" not in text or ".param harmonic_level = -200" not in text
            or f".param trim_point = {int(trim_point)}" not in text or ".param window_first" not in text):
        raise BlockRunError("the trim deck no longer has its supply, harmonic and chopping settings")
    return text


def run_transient(runs, deck):
    """The transistor transient, run again at 5 ns steps where it stops at 10 ns, as the input stage's
    npns can with a timestep too small (fast_hot with the signal coupler bypassed)."""
    try:
        return runs.run_text("trim", deck)
    except BlockRunError:
        finer = deck.replace("tran 10n $t_long", "tran 5n $t_long")
        if finer == deck:
            raise
        return runs.run_text("trim_5ns", finer)


def trim_agreement(model, figures, correction):
    """Errors after the trim at 27 C and 3.3 V at both ends, model and transistors, from the transient's
    figures, which must hold the trim point."""
    transistors = trim_evaluate(figures, correction)
    law = ReadingLaw(model.lag_deg(em.TRIM_POINT), correction)
    result = {"transistor_trim_error_c": transistors["trim_error_c"]}
    differences = []
    for name in ENDS:
        if f"error_c_{name}" not in transistors:
            raise BlockRunError(f"the transient has no run {name}")
        key = (float(figures[f"temp_c_{name}"]), float(figures[f"vdd_v_{name}"]))
        model_error = law.reading_c(model.lag_deg(key)) - key[0]
        result[f"model_error_c_{name}"] = model_error
        result[f"transistor_error_c_{name}"] = transistors[f"error_c_{name}"]
        differences.append(abs(model_error - transistors[f"error_c_{name}"]))
    result["trim_difference_c"] = max(differences)
    return result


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
        asked = float(os.environ.get("SIGNOFF_TRIM_POINT") or 0) > 0.5
    except (KeyError, ValueError) as fault:
        sys.exit(f"agree: environment: {fault}")
    # at 3.3 V the run at 27 C is the trim point; elsewhere it is a fourth run, made when asked
    trimmed = asked or abs(corner_vdd - em.TRIM_POINT[1]) < 1e-6
    try:
        runs = BlockRuns(folder, header, netlist)
        supplies = sorted({corner_vdd, em.TRIM_POINT[1]})
        points, drive = runs.chain(corner_vdd, temps=TEMPS, supplies=supplies)
        keys = [(t_c, corner_vdd) for t_c in TEMPS]
        delay = runs.comparators(points, keys)
        model = em.ChainModel(points, delay, drive, harmonic_level_db=-200)

        log = run_transient(runs, transient_deck(header, netlist, runs.options, trim_point=asked))
        figures = read_figures(log)
        transient = {name: run for name, run in trim_runs(figures).items() if name != "trim"}
        differences = compare(model, transient, corner_vdd)
        agreement = trim_agreement(model, figures, load_correction()) if trimmed else {}
    except (BlockRunError, ValueError, OSError) as fault:
        sys.exit(f"agree: {fault}")

    for (t_c, vdd), difference in sorted(differences.items()):
        name = f"{'m' if t_c < 0 else 'p'}{abs(t_c):g}_{vdd:.1f}".replace(".", "v")
        print(f"model_lag_deg_{name} = {model.lag_deg((t_c, vdd)):.4f}")
        print(f"transistor_lag_deg_{name} = {model.lag_deg((t_c, vdd)) - difference:.4f}")
        print(f"difference_deg_{name} = {difference:.4f}")
    worst = max(differences, key=lambda key: abs(differences[key]))
    print(f"phase_err_deg = {abs(differences[worst]):.4f}")
    print(f"worst_temp_c = {worst[0]:g}")
    print(f"worst_vdd_v = {worst[1]:g}")
    for name, value in agreement.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

"""Error after a one-point trim, from the lags that the trim bench printed."""

import math
import os
import re
import sys
from pathlib import Path

from model.reading_law import ReadingLaw, load_correction

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
TRIM_VDD = 3.3
SUPPLY_RUNS = {"s30": 3.0, "s36": 3.6}
STATES = 4


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    return figures


def runs(figures):
    names = sorted(key[len("lag_deg_"):] for key in figures if key.startswith("lag_deg_"))
    table = {}
    for name in names:
        try:
            table[name] = {field: figures[f"{field}_{name}"]
                           for field in ("lag_deg", "coupler_lag_deg", "temp_c", "vdd_v")}
        except KeyError as missing:
            raise ValueError(f"run {name} lacks {missing.args[0]}") from None
        # the core's own crossing is a diagnostic that a large output offset can leave out
        if f"core_lag_deg_{name}" in figures:
            table[name]["core_lag_deg"] = figures[f"core_lag_deg_{name}"]
        states = [figures.get(f"state{state}_lag_deg_{name}") for state in range(STATES)]
        if any(lag is not None for lag in states):
            if any(lag is None for lag in states):
                raise ValueError(f"run {name} lacks a chopping state")
            if abs(sum(states) / STATES - table[name]["lag_deg"]) > 1e-3:
                raise ValueError(f"run {name}: the lag is not the mean of its states")
            table[name]["state_lags"] = states
    return table


def trim_run(table):
    if "trim" in table:
        return table["trim"]
    typical = table.get("p27")
    if typical and abs(typical["vdd_v"] - TRIM_VDD) < 1e-6 and abs(typical["temp_c"] - 27) < 1e-6:
        return typical
    raise ValueError("no run at the trim point, 27 C and 3.3 V")


def worst(errors):
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def evaluate(figures, correction):
    table = runs(figures)
    if not table:
        raise ValueError("no lag was printed")
    trim = trim_run(table)
    law = ReadingLaw(trim["lag_deg"], correction)
    coupler_law = ReadingLaw(trim["coupler_lag_deg"], correction)
    chopped = all("state_lags" in run for run in table.values())
    state_laws = [ReadingLaw(lag, correction) for lag in trim["state_lags"]] if chopped else []

    results = {}
    temperature_errors = {}
    supply_errors = {}
    comparator_effects = {}
    state_errors = [{} for _ in state_laws]
    for name, run in table.items():
        error = law.reading_c(run["lag_deg"]) - run["temp_c"]
        results[f"reading_c_{name}"] = law.reading_c(run["lag_deg"])
        results[f"error_c_{name}"] = error
        if name == "trim":
            continue
        if name in SUPPLY_RUNS:
            supply_errors[name] = error
            continue
        temperature_errors[name] = error
        # what the comparators add to the error, against the coupler outputs' own crossings
        comparator_effects[name] = error - (coupler_law.reading_c(run["coupler_lag_deg"]) - run["temp_c"])
        for state, state_law in enumerate(state_laws):
            state_errors[state][name] = state_law.reading_c(run["state_lags"][state]) - run["temp_c"]

    if len(temperature_errors) < 3:
        raise ValueError("the trim bench needs -40 C, 27 C and 85 C")
    results["trim_error_c"] = worst(temperature_errors)[1]
    results["comparator_effect_c"] = worst(comparator_effects)[1]
    for state, errors in enumerate(state_errors):
        results[f"trim_error_state{state}_c"] = worst(errors)[1]
    ratios = [value for key, value in figures.items() if key.startswith("core_offset_ratio_")]
    if ratios:
        results["core_offset_ratio"] = max(ratios)
    if figures.get("supply_points", 0) > 0.5:
        # a supply point at the corner's own supply is the run at 27 C there
        for name, vdd in SUPPLY_RUNS.items():
            if name not in supply_errors:
                same = [run for run in table.values()
                        if abs(run["temp_c"] - 27) < 1e-6 and abs(run["vdd_v"] - vdd) < 1e-6]
                if same:
                    supply_errors[name] = law.reading_c(same[0]["lag_deg"]) - 27
    if supply_errors:
        if len(supply_errors) != len(SUPPLY_RUNS):
            raise ValueError("only one supply point was printed")
        results["supply_error_c"] = worst(supply_errors)[1]
        results["trim_error_all_c"] = max(results["trim_error_c"], results["supply_error_c"])
    return results


def run_post(name, evaluate_figures):
    """Evaluate the figures of the deck's run.log in $SIGNOFF_DIR and print the results as figures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{name}: SIGNOFF_DIR is not set")
    try:
        results = evaluate_figures(read_figures((Path(folder) / "run.log").read_text()))
    except (OSError, ValueError) as fault:
        sys.exit(f"{name}: {fault}")
    for figure, value in results.items():
        print(f"{figure} = {value:.4f}")


def main():
    run_post("trim", lambda figures: evaluate(figures, load_correction()))


if __name__ == "__main__":
    main()

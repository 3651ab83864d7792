"""Fits the reading law's systematic terms to a typical run of the trim bench's fit sweep."""

import json
import sys
from pathlib import Path

from model.reading_law import fit_correction
from model.trim import read_figures, runs, trim_run

COMMAND = "make law-fit"
SWEEP = {"m40", "m20", "p0", "p27", "p50", "p70", "p85"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.fit_law RUN_LOG OUTPUT_JSON")
    log, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        table = runs(read_figures(log.read_text()))
        trim = trim_run(table)
        if not SWEEP <= set(table):
            raise ValueError(f"{log} holds no fit sweep (runs {', '.join(sorted(table))})")
        points = [(run["temp_c"], run["lag_deg"]) for name, run in sorted(table.items())
                  if name not in ("trim", "s30", "s36")]
        linear, quadratic = fit_correction(points, trim["lag_deg"])
    except (OSError, ValueError) as fault:
        sys.exit(f"fit_law: {fault}")
    output.write_text(json.dumps({
        "generated_by": f"{COMMAND} (model/fit_law.py on the trim bench's fit sweep, tt, extracted core)",
        "temperatures_c": [t for t, _ in points],
        "lags_deg": [round(lag, 4) for _, lag in points],
        "linear": linear,
        "quadratic": quadratic,
    }, indent=2) + "\n")
    print(f"linear = {linear:.6g}, quadratic = {quadratic:.6g} from {len(points)} temperatures")


if __name__ == "__main__":
    main()

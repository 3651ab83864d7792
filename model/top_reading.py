"""Temperature read from the top bench's lag through the reading law."""

import json
from pathlib import Path

from model.reading_law import CONSTANTS, ReadingLaw, load_correction
from model.trim import run_post

TRIM_C = 27.0


def fitted_trim_lag(path=CONSTANTS):
    # the typical design's own trim reading, from the law fit's run at 27 C and 3.3 V
    data = json.loads(Path(path).read_text())
    try:
        pairs = dict(zip((float(t) for t in data["temperatures_c"]), data["lags_deg"]))
        return float(pairs[TRIM_C])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no lag at {TRIM_C:g} C in the law fit") from None


def evaluate(figures, trim_lag_deg, correction):
    if "phase_deg" not in figures:
        raise ValueError("no phase_deg in the run")
    law = ReadingLaw(trim_lag_deg, correction)
    return {
        "reading_c": law.reading_c(figures["phase_deg"]),
        "trim_lag_deg": trim_lag_deg,
    }


def main():
    run_post("top_reading", lambda figures: evaluate(figures, fitted_trim_lag(), load_correction()))


if __name__ == "__main__":
    main()

"""Datasheet curves from the run folders of a whole `signoff run`: the lag over temperature at each
corner, model beside transistors, and the model's error after trim across corners and mismatch."""

import re
import sys
from pathlib import Path

from model.trim import read_figures

MODEL_POINT = re.compile(r"^(lag_deg|error_c)_([mp])(\d+)_(\d)v(\d)$")
TRANSISTOR_LAG = re.compile(r"^lag_deg_([mp])(\d+)$")
CORNERS = {"tt": ("tt", 3.3, "tab:blue"), "slow_cold": ("ss, 3.0 V", 3.0, "tab:green"),
           "fast_hot": ("ff, 3.6 V", 3.6, "tab:red")}


def figures(path):
    return read_figures(Path(path).read_text())


def model_curve(values, field, vdd):
    curve = {}
    for name, value in values.items():
        match = MODEL_POINT.match(name)
        if match and match.group(1) == field and abs(float(f"{match.group(4)}.{match.group(5)}") - vdd) < 1e-6:
            curve[(-1 if match.group(2) == "m" else 1) * float(match.group(3))] = value
    if len(curve) < 3:
        raise ValueError(f"no {field} curve at {vdd} V")
    return dict(sorted(curve.items()))


def transistor_lags(values):
    lags = {}
    for name, value in values.items():
        match = TRANSISTOR_LAG.match(name)
        if match:
            lags[(-1 if match.group(1) == "m" else 1) * float(match.group(2))] = value
    if len(lags) < 3:
        raise ValueError("the trim run printed fewer than three lags")
    return dict(sorted(lags.items()))


def finish(figure, axes, ylabel, path):
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.plots SIGNOFF_SPEC_FOLDER DOC_FOLDER")
    spec, doc = Path(sys.argv[1]), Path(sys.argv[2])
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        lag_figure, lag_axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
        error_figure, error_axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
        for corner, (label, vdd, colour) in CORNERS.items():
            model = figures(spec / "model" / corner / "command.log")
            lags = model_curve(model, "lag_deg", vdd)
            lag_axes.plot(list(lags), list(lags.values()), color=colour, label=f"{label}, model")
            measured = transistor_lags(figures(spec / "trim" / corner / "run.log"))
            lag_axes.plot(list(measured), list(measured.values()), "o", color=colour, label=f"{label}, transistors")

            errors = model_curve(model, "error_c", vdd)
            error_axes.plot(list(errors), list(errors.values()), color=colour, linewidth=2, label=label)
            samples = sorted((spec / "model").glob(f"{corner}_sample_*/command.log"))
            if not samples:
                raise ValueError(f"no mismatch samples at {corner}")
            for sample in samples:
                errors = model_curve(figures(sample), "error_c", vdd)
                error_axes.plot(list(errors), list(errors.values()), color=colour, linewidth=0.5, alpha=0.5)
    except (OSError, ValueError) as fault:
        sys.exit(f"plots: {fault}")

    finish(lag_figure, lag_axes, "lag (deg)", doc / "lag_temperature.png")
    error_axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    error_axes.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    finish(error_figure, error_axes, "error after trim (C)", doc / "trim_error.png")


if __name__ == "__main__":
    main()

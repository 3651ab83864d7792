"""Error after trim of every mismatch sample, on the transistors and in the model, from the model
bench's run folders, as tables for the docs."""

import math
import re
import sys
from pathlib import Path

from model.trim import read_figures

SAMPLE = re.compile(r"_sample_(\d+)$")
ENDS = (("m40", "-40 C"), ("p85", "85 C"))
LIMIT_C = 2.0
AGREEMENT_DEG = 0.2
TRIM_AGREEMENT_C = 0.25
FIELDS = ("phase_err_deg", "trim_difference_c", "transistor_trim_error_c") + tuple(
    f"{source}_error_c_{end}" for source in ("model", "transistor") for end, _ in ENDS)


def corner_runs(folder, corner):
    """Figures of each sample's run at one corner in a model bench folder, which holds every corner's
    runs; a run that stopped keeps its last line as the reason."""
    runs = {}
    for run in sorted(Path(folder).glob(f"{corner}_*/")):
        match = SAMPLE.search(run.name)
        if not match:
            continue
        sample = int(match.group(1))
        if sample in runs:
            raise ValueError(f"{folder}: sample {sample} appears twice")
        log = run / "command.log"
        text = log.read_text(errors="replace")
        figures = read_figures(text)
        missing = [field for field in FIELDS if field not in figures]
        if missing:
            stopped = [line.strip() for line in text.splitlines() if line.startswith("model:")]
            if not stopped:
                raise ValueError(f"{run}: {missing[0]} was not printed")
            runs[sample] = {"failed": stopped[-1]}
            continue
        runs[sample] = figures
    if not runs:
        raise ValueError(f"{folder}: no mismatch sample at {corner}")
    return runs


def correlation(first, second):
    count = len(first)
    if count < 3:
        return math.nan
    mean_first = sum(first) / count
    mean_second = sum(second) / count
    covariance = sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second))
    spread = math.sqrt(sum((a - mean_first) ** 2 for a in first) * sum((b - mean_second) ** 2 for b in second))
    return covariance / spread if spread > 0 else math.nan


def summary(runs):
    """Worst figures, and per end the correlation and rms difference of the two errors."""
    ran = {sample: figures for sample, figures in runs.items() if "failed" not in figures}
    if not ran:
        raise ValueError("no sample ran")
    result = {"samples": len(ran), "failed": sorted(set(runs) - set(ran))}
    for field in ("transistor_trim_error_c", "phase_err_deg", "trim_difference_c"):
        worst = max(ran, key=lambda sample: ran[sample][field])
        result[field] = (ran[worst][field], worst)
    result["above_limit"] = sum(figures["transistor_trim_error_c"] > LIMIT_C for figures in ran.values())
    for end, _ in ENDS:
        transistors = [ran[sample][f"transistor_error_c_{end}"] for sample in sorted(ran)]
        model = [ran[sample][f"model_error_c_{end}"] for sample in sorted(ran)]
        result[f"correlation_{end}"] = correlation(transistors, model)
        result[f"rms_{end}"] = math.sqrt(sum((a - b) ** 2 for a, b in zip(transistors, model)) / len(model))
    return result


def table(corner, runs):
    lines = [corner, "~" * len(corner), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - sample"]
    for _, label in ENDS:
        lines += [f"     - transistors at {label}", f"     - model at {label}"]
    lines += ["     - error after trim", "     - lag difference", "     - trim difference"]
    for sample in sorted(runs):
        figures = runs[sample]
        if "failed" in figures:
            lines += [f"   * - {sample}"] + ["     - no figure"] * 6 + [f"     - run stopped: {figures['failed']}"]
            continue
        lines.append(f"   * - {sample}")
        for end, _ in ENDS:
            lines += [f"     - {figures[f'transistor_error_c_{end}']:+.2f} C",
                      f"     - {figures[f'model_error_c_{end}']:+.2f} C"]
        lines += [f"     - {figures['transistor_trim_error_c']:.2f} C",
                  f"     - {figures['phase_err_deg']:.3f} deg",
                  f"     - {figures['trim_difference_c']:.2f} C"]
    result = summary(runs)
    error, worst = result["transistor_trim_error_c"]
    lag, lag_sample = result["phase_err_deg"]
    trim, trim_sample = result["trim_difference_c"]
    text = (f"Worst of {result['samples']} sample{'s' if result['samples'] != 1 else ''} that ran: "
            f"{error:.2f} C after trim on the transistors (sample {worst}), "
            f"{result['above_limit']} above {LIMIT_C:g} C; lag difference {lag:.3f} deg (sample {lag_sample}, "
            f"{'within' if lag <= AGREEMENT_DEG else 'above'} {AGREEMENT_DEG:g} deg); "
            f"trim difference {trim:.2f} C (sample {trim_sample}, "
            f"{'within' if trim <= TRIM_AGREEMENT_C else 'above'} {TRIM_AGREEMENT_C:g} C).")
    for end, label in ENDS:
        text += (f" At {label} the two errors correlate at {result[f'correlation_{end}']:+.2f} "
                 f"and differ by {result[f'rms_{end}']:.2f} C rms.")
    if result["failed"]:
        text += f" No figure for sample{'s' if len(result['failed']) > 1 else ''} " \
                f"{', '.join(map(str, result['failed']))}."
    lines += ["", text, ""]
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m model.mismatch_table OUTPUT.rst CORNER=FOLDER ...")
    output = Path(sys.argv[1])
    lines = []
    try:
        for argument in sys.argv[2:]:
            corner, _, folder = argument.partition("=")
            if not folder:
                raise ValueError(f"{argument}: give CORNER=FOLDER")
            lines += table(corner, corner_runs(folder, corner))
        header = output.read_text().split(".. samples\n")[0] if output.exists() else ""
    except (OSError, ValueError) as fault:
        sys.exit(f"mismatch_table: {fault}")
    if not header:
        sys.exit(f"mismatch_table: {output} lacks its '.. samples' marker")
    output.write_text(header + ".. samples\n\n" + "\n".join(lines))


if __name__ == "__main__":
    main()

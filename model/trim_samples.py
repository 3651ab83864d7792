"""Error after trim of every mismatch sample of the trim bench, as a table for the docs."""

import re
import sys
from pathlib import Path

from model.harmonics import read_run

SAMPLE = re.compile(r"_sample_(\d+)$")
ENDS = (("m40", "-40 C"), ("p85", "85 C"))
LIMIT_C = 2.0


def corner_runs(folder):
    """Figures of the nominal run and of each sample in one corner's trim bench folder. A sample whose
    ngspice run stopped with an error has no figures, only that error."""
    runs = {}
    for run in sorted(Path(folder).glob("*/")):
        match = SAMPLE.search(run.name)
        sample = int(match.group(1)) if match else 0
        if sample in runs:
            raise ValueError(f"{folder}: sample {sample} appears twice")
        log = run / "run.log"
        if sample and not (run / "post.log").exists() and log.exists():
            errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                      if line.startswith("Error")]
            if errors:
                runs[sample] = {"failed": errors[0]}
                continue
        figures = read_run(run)
        if "trim_error_c" not in figures:
            raise ValueError(f"{run}: no trim_error_c")
        runs[sample] = figures
    if 0 not in runs or len(runs) < 2:
        raise ValueError(f"{folder}: needs the nominal run and at least one sample")
    return runs


def table(corner, runs):
    lines = [f"{corner}", "~" * len(corner), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - sample", *[f"     - error at {label}" for _, label in ENDS],
             "     - error after trim", "     - states alone, worst", "     - within 2 C"]
    for sample in sorted(runs):
        figures = runs[sample]
        if "failed" in figures:
            lines += [f"   * - {sample}", "     - no figure", "     - no figure",
                      f"     - run stopped: {figures['failed']}", "     - ", "     - no"]
            continue
        states = [figures[key] for key in figures if re.fullmatch(r"trim_error_state\d_c", key)]
        cells = [f"{figures[f'error_c_{end}']:+.2f} C" for end, _ in ENDS]
        lines += [f"   * - {'nominal' if sample == 0 else sample}", *[f"     - {cell}" for cell in cells],
                  f"     - {figures['trim_error_c']:.2f} C",
                  f"     - {max(states):.2f} C" if states else "     - ",
                  f"     - {'yes' if figures['trim_error_c'] <= LIMIT_C else 'no'}"]
    samples = {sample: runs[sample]["trim_error_c"] for sample in runs if sample and "failed" not in runs[sample]}
    failed = [sample for sample in runs if "failed" in runs[sample]]
    worst = max(samples, key=samples.get)
    misses = sum(error > LIMIT_C for error in samples.values())
    summary = (f"Worst of {len(samples)} sample{'s' if len(samples) != 1 else ''} that ran: "
               f"{samples[worst]:.2f} C (sample {worst}); "
               f"{misses} sample{'s' if misses != 1 else ''} above 2 C.")
    if failed:
        summary += f" No figure for sample{'s' if len(failed) > 1 else ''} {', '.join(map(str, failed))}."
    lines += ["", summary, ""]
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m model.trim_samples OUTPUT.rst CORNER=FOLDER ...")
    output = Path(sys.argv[1])
    lines = []
    try:
        for argument in sys.argv[2:]:
            corner, _, folder = argument.partition("=")
            if not folder:
                raise ValueError(f"{argument}: give CORNER=FOLDER")
            lines += table(corner, corner_runs(folder))
    except (OSError, ValueError) as fault:
        sys.exit(f"trim_samples: {fault}")
    header = output.read_text().split(".. samples\n")[0] if output.exists() else ""
    if not header:
        sys.exit(f"trim_samples: {output} lacks its '.. samples' marker")
    output.write_text(header + ".. samples\n\n" + "\n".join(lines))


if __name__ == "__main__":
    main()

"""Route violations and worst slack of the routed phase_acc, from the OpenROAD flow's logs and reports."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_LOG = "5_2_route.log"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
SLACK_HEADER = re.compile(r"^Group\s+Slack\s*$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


def route_violations(text):
    # every detailed route iteration prints a count, and the last one stands
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError("no DRT-0199 count of violations in the detailed route log")
    return int(counts[-1])


def group_slacks(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not SLACK_HEADER.match(lines[0]) or set(lines[1]) != {"-"}:
        raise ValueError("not a slack_only report of report_checks")
    slacks = {}
    for line in lines[2:]:
        match = SLACK_ROW.match(line)
        if not match:
            raise ValueError(f"unreadable slack row: {line!r}")
        group, value = match.groups()
        slacks[group] = float(value)
    return slacks


def worst_slack(reports):
    # recovery and removal on rst_n (group asynchronous) count with the register paths
    worst = math.inf
    for corner, text in reports.items():
        try:
            worst = min(worst, *group_slacks(text).values())
        except ValueError as error:
            raise ValueError(f"{corner} corner: {error}") from None
    if not math.isfinite(worst):
        raise ValueError("no corner reported a slack")
    return worst


def read_slack(reports_dir, delay):
    return worst_slack({corner: (Path(reports_dir) / f"slack_{delay}_{corner}.rpt").read_text()
                        for corner in CORNERS})


def read_figures(log_dir, reports_dir):
    readers = {
        "route_violations": lambda: route_violations((Path(log_dir) / ROUTE_LOG).read_text()),
        "setup_slack_ns": lambda: read_slack(reports_dir, "max"),
        "hold_slack_ns": lambda: read_slack(reports_dir, "min"),
    }
    figures, errors = {}, {}
    for name, reader in readers.items():
        try:
            figures[name] = reader()
        except (OSError, ValueError) as error:
            errors[name] = error
    return figures, errors


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m flow.report LOG_DIR REPORTS_DIR")
    figures, errors = read_figures(sys.argv[1], sys.argv[2])
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for name, error in errors.items():
        print(f"flow: no {name}: {error}", file=sys.stderr)
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()

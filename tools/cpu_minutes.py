#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_minutes.py   CPU minutes of each bench run from its log
# ---------------------------------------------------------------------------
"""Prints the CPU minutes of every ngspice run under a signoff output folder,
with the accepted timepoints and transient Newton iterations of the runs
whose deck sets .option acct.

ngspice reports its cumulative analysis time from getrusage, which is CPU
time, so the last such line of a log is taken. A run whose log has no such
line is printed as unknown, never as zero; a count a log does not hold is
printed as a dash."""

import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COUNT_LINES = {"accepted": re.compile(r"^Accepted timepoints = ([0-9]+)", re.M),
               "iterations": re.compile(r"^Transient iterations = ([0-9]+)", re.M)}


def main(folder):
    root = Path(folder) / "spec"
    logs = sorted(root.glob("*/*/run.log"))
    if not logs:
        print(f"cpu_minutes: no run logs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'run':<28} {'CPU minutes':>11} {'timepoints':>11} {'iterations':>11}")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        seconds = [float(value) for value in TIME_LINE.findall(text)]
        shown = f"{seconds[-1] / 60:11.2f}" if seconds else f"{'unknown':>11}"
        counts = [pattern.findall(text) for pattern in COUNT_LINES.values()]
        counts = [f"{found[-1]:>11}" if found else f"{'-':>11}" for found in counts]
        print(f"{bench:<14} {run:<28} {shown} {' '.join(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/semvoicemod"))

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_minutes.py   CPU minutes of each bench run from its log
# ---------------------------------------------------------------------------
"""Prints the CPU minutes of every ngspice run under a signoff output folder.

ngspice reports its cumulative analysis time from getrusage, which is CPU
time, so the last such line of a log is taken. A run
whose log has no such line is printed as unknown, never as zero."""

import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def main(folder):
    root = Path(folder) / "spec"
    logs = sorted(root.glob("*/*/run.log"))
    if not logs:
        print(f"cpu_minutes: no run logs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'run':<28} {'CPU minutes':>11}")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        seconds = [float(value) for value in TIME_LINE.findall(log.read_text(errors="replace"))]
        shown = f"{seconds[-1] / 60:11.2f}" if seconds else f"{'unknown':>11}"
        print(f"{bench:<14} {run:<28} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/semvoicemod"))

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transistors.py   MOS transistor count of each block
# ---------------------------------------------------------------------------
"""Counts the MOS transistors under each instance of a top-level subcircuit,
kit cells included, by flattening the SPICE netlist.

A transistor is an instance of one of the kit's MOS models, and the kit's
capacitors and resistors count as none. An instance of a subcircuit that
no file defines fails the count rather than counting as zero."""

import argparse
import os
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE_MODELS = {"cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def logical_lines(path, seen=None):
    """Lines of a SPICE file and of the files it includes, continuations joined."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    for line in joined:
        match = re.match(r"^\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            yield from logical_lines(path.parent / match.group(1), seen)
        else:
            yield line


def subcircuits(paths):
    """Each subcircuit's instance lines, by lower-case name."""
    found, current = {}, None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                found[current].append(words)
    return found


def target(words):
    """The model or subcircuit an X line instantiates: its last word before parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"cannot read the instance {' '.join(words)}")
    return names[-1].lower()


def devices(model, library, memo):
    if model in MOS_MODELS:
        return 1
    if model in PASSIVE_MODELS:
        return 0
    return count(model, library, memo)


def count(name, library, memo=None):
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in library:
        raise NetlistError(f"no subcircuit {name} is defined")
    total = 0
    for words in library[name]:
        model = target(words)
        total += devices(model, library, memo)
    memo[name] = total
    return total


def breakdown(top, library):
    """Rows of (instance, subcircuit, transistors) for the top's subcircuit
    instances, one row for its own transistors, and the total."""
    if top not in library:
        raise NetlistError(f"no subcircuit {top} is defined")
    rows, own = [], 0
    for words in library[top]:
        model = target(words)
        if model in MOS_MODELS:
            own += 1
        elif model not in PASSIVE_MODELS:
            rows.append((words[0], model, count(model, library)))
    if own:
        rows.append(("-", "own devices", own))
    return rows, sum(row[2] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="SPICE file that defines the top subcircuit")
    parser.add_argument("--top", default="semvoicemod")
    parser.add_argument("--cells", help="kit cell netlist (default: the kit's under PDK_ROOT)")
    options = parser.parse_args(argv)
    cells = options.cells or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
    library = subcircuits([cells, options.netlist])
    rows, total = breakdown(options.top.lower(), library)
    print(f"{'instance':<10} {'block':<16} {'transistors':>11}")
    for instance, model, number in rows:
        print(f"{instance:<10} {model:<16} {number:>11}")
    print(f"{'total':<27} {total:>11}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"transistors: {error}", file=sys.stderr)
        sys.exit(1)

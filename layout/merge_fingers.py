#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py   Parallel MOS fingers of an extraction as one device
# ---------------------------------------------------------------------------
"""Fingers merge when they share model, gate, bulk, the unordered drain and
source pair, l and every other parameter. Every line that is no MOS finger
is written exactly as read."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")
# the drain and source sizes of a finger drawn the other way round
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)", re.I)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALES[match[2].lower()]


def spice_number(value):
    if value == 0:
        return "0"
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9999999:
            return f"{value / scale:.9g}{suffix}"
    return f"{value:.9g}"


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def statements(lines):
    """(first line number, physical lines, text) of each statement, '+' lines joined."""
    found = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+") and found and not found[-1][2].lstrip().startswith("*"):
            first, physical, text = found[-1]
            found[-1] = (first, physical + [line], text + " " + line[1:])
        else:
            found.append((index, [line], line))
    return found


class Device:
    def __init__(self, place, words, text):
        self.place = place
        self.text = text
        self.name = words[0]
        params = [index for index, word in enumerate(words) if "=" in word]
        first = params[0] if params else len(words)
        if first < 3 or any("=" not in word for word in words[first:]):
            raise NetlistError(f"{place}: cannot parse device line")
        self.model = words[first - 1]
        self.nodes = words[1:first - 1]
        self.params = {}
        for word in words[first:]:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{place}: cannot read parameter '{word}'")
            self.params[key.lower()] = value

    def is_mos(self):
        return self.model.lower() in MOS_MODELS


class Finger:
    def __init__(self, device):
        if len(device.nodes) != 4:
            raise NetlistError(f"{device.place}: {device.name} has {len(device.nodes)} terminals, a MOS needs 4")
        if "m" in device.params:
            raise NetlistError(f"{device.place}: {device.name} carries m=, which is not merged")
        self.device = device
        self.drain, self.gate, self.source, self.bulk = device.nodes
        self.values = {"ng": 1.0}
        for key in NEEDED + ("ng",) * ("ng" in device.params):
            if key not in device.params:
                raise NetlistError(f"{device.place}: {device.name} has no {key}")
            value = number(device.params[key])
            if value is None:
                raise NetlistError(f"{device.place}: cannot read {key}={device.params[key]} of {device.name}")
            self.values[key] = value
        if self.values["ng"] != int(self.values["ng"]) or self.values["ng"] < 1:
            raise NetlistError(f"{device.place}: ng={device.params['ng']} of {device.name} is no finger count")

    def key(self):
        others = tuple(sorted((key, value.lower()) for key, value in self.device.params.items()
                              if key not in NEEDED and key != "ng"))
        return (self.device.model.lower(), self.gate.lower(), self.bulk.lower(),
                frozenset((self.drain.lower(), self.source.lower())), f"{self.values['l']:.6e}", others)

    def is_dummy(self):
        return self.drain.lower() == self.source.lower()


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------
def merged_line(fingers):
    # The kit's MOS models are subcircuits, on which ngspice can lose m, so
    # the merged device carries ng and the summed sizes instead. Note that
    # the kit divides the outer fringe capacitance (cfrw) by ng, so for each
    # finger past the first a merged device loses about 0.1 fF per um of
    # finger width from its gate to drain and as much to source.
    first = fingers[0]
    totals = {key: 0.0 for key in SUMMED}
    for finger in fingers:
        flipped = finger.drain.lower() != first.drain.lower()
        for key in SUMMED:
            totals[key] += finger.values[SWAPPED.get(key, key) if flipped else key]
    count = sum(int(finger.values["ng"]) for finger in fingers)

    params = []
    for key, value in first.device.params.items():
        if key in SUMMED:
            value = spice_number(totals[key])
        elif key == "ng":
            value = str(count)
        params.append(f"{key}={value}")
        if key == "l" and "ng" not in first.device.params:
            params.append(f"ng={count}")
    words = [first.device.name, *first.device.nodes, first.device.model, *params]
    return " ".join(words)


def merge(lines):
    found = statements(lines)
    if not any(text.split() and text.split()[0].lower() == ".subckt" for _, _, text in found):
        raise NetlistError("no .subckt")

    inside, groups, kept = False, {}, []
    total = merged = dummies = 0
    for first, physical, text in found:
        words = text.split(";")[0].split()
        head = words[0].lower() if words else ""
        place = f"line {first}"
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{place}: .subckt inside another")
            inside, groups = True, {}
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{place}: .ends without .subckt")
            inside = False
        elif inside and head[:1] in ("x", "m"):
            device = Device(place, words, "\n".join(physical))
            if device.is_mos():
                finger = Finger(device)
                total += 1
                if finger.is_dummy():
                    dummies += 1
                    continue
                group = groups.setdefault(finger.key(), [])
                if not group:
                    merged += 1
                    kept.append(group)
                group.append(finger)
                continue
        elif inside and head[:1] in ("c", "r") and len(words) < 4:
            raise NetlistError(f"{place}: cannot parse element line")
        kept.extend(physical)
    if inside:
        raise NetlistError(".subckt without .ends")

    text = []
    for item in kept:
        if not isinstance(item, list):
            text.append(item)
        elif len(item) == 1:
            text.append(item[0].device.text)
        else:
            text.append(merged_line(item))
    return text, total, merged, dummies


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)

    try:
        try:
            lines = Path(args.netlist).read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read: {error.strerror if isinstance(error, OSError) else error}")
        text, total, merged, dummies = merge(lines)
    except NetlistError as error:
        print(f"merge_fingers.py: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # Written beside the target and renamed, so that make never sees half a file.
    output = Path(args.output)
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=output.name, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(text) + "\n")
    os.replace(temporary, output)
    print(f"{output}: {total} MOS instances as {merged}, {dummies} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())

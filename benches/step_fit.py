#!/usr/bin/env python3
# ------------------------------------------------------------------------
# step_fit.py   Integrator coefficients from a clocked step record
# ------------------------------------------------------------------------
"""Reads the waveform record of the int1 or int2 step bench and prints the
loop coefficients that a least-squares fit of one clock's change gives.

Normalisation: differential voltages over 0.6 V, bits as +1/-1."""

import argparse
import os
import re
import sys

import numpy as np

FULL_SCALE = 0.6


class RecordError(Exception):
    pass


def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise RecordError(f"{path} holds no table with a header line")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise RecordError(f"{path} has values that are not finite or times that go back")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): rows[:, column] for column, name in enumerate(names)}


def column(record, name):
    if name not in record:
        raise RecordError(f"the record has no column {name}")
    return record[name]


def sample(record, name, times):
    time = column(record, "time")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise RecordError(f"sample times {times[0]:.3e} to {times[-1]:.3e} lie outside the record")
    return np.interp(times, time, column(record, name))


def differential(record, plus, minus, times):
    return (sample(record, plus, times) - sample(record, minus, times)) / FULL_SCALE


def bit(record, name, times, vdd):
    return np.where(sample(record, name, times) > vdd / 2, 1.0, -1.0)


def fit(change, regressors):
    """Least squares of change against the named regressors and a constant."""
    names = list(regressors)
    matrix = np.column_stack([regressors[name] for name in names] + [np.ones_like(change)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise RecordError("the record does not excite every coefficient")
    solution, *_ = np.linalg.lstsq(matrix, change, rcond=None)
    residual = change - matrix @ solution
    return dict(zip(names + ["offset"], solution)), residual


# ------------------------------------------------------------------------
# Clock times
# ------------------------------------------------------------------------
def late_p1(t0, period, clocks):
    """Late in P1 of each clock, once the output has settled."""
    return t0 + (clocks - 1) * period + 0.42 * period


def end_p1(t0, period, clocks):
    """Where the P1 samples are taken, just before P1E falls."""
    return t0 + (clocks - 1) * period + 0.48 * period


def late_p2(t0, period, clocks):
    return t0 + (clocks - 1) * period + 0.92 * period


# ------------------------------------------------------------------------
# int1: v1[k+1] - v1[k] = A0 x - B0 y
# ------------------------------------------------------------------------
def int1_figures(record, t0, period, first, last, vdd):
    clocks = np.arange(first, last + 1)
    v1 = differential(record, "v1p", "v1n", late_p1(t0, period, np.append(clocks, last + 1)))
    x = differential(record, "xp", "xn", late_p1(t0, period, clocks))
    y = bit(record, "y", late_p2(t0, period, clocks), vdd)
    found, residual = fit(np.diff(v1), {"x": x, "y": y})
    return {"a0": found["x"], "b0": -found["y"], "offset_fs": found["offset"],
            "fit_rms_fs": float(np.sqrt(np.mean(residual ** 2)))}


# ------------------------------------------------------------------------
# int2: w[k] - w[k-1] = B1 w[k-1] - B2 w[k-2] + A1 v1 + C0 x - B4 y - B3 (y - y_prev)
# ------------------------------------------------------------------------
def int2_figures(record, t0, period, first, last, vdd):
    clocks = np.arange(first, last + 1)
    # w[k] is held in P1 of clock k+1
    w = differential(record, "wp", "wn", late_p1(t0, period, np.arange(first - 1, last + 2)))
    v1 = differential(record, "v1p", "v1n", end_p1(t0, period, clocks))
    x = differential(record, "xp", "xn", end_p1(t0, period, clocks))
    y_now = bit(record, "y", late_p2(t0, period, clocks), vdd)
    y_before = bit(record, "y", late_p1(t0, period, clocks), vdd)
    found, residual = fit(w[2:] - w[1:-1], {"w1": w[1:-1], "w2": w[:-2], "v1": v1, "x": x,
                                             "y_now": y_now, "y_before": y_before})
    b3 = found["y_before"]
    figures = {"b1": found["w1"], "b2": -found["w2"], "a1": found["v1"], "c0": found["x"],
               "b3": b3, "b4": -found["y_now"] - b3, "offset_fs": found["offset"],
               "fit_rms_fs": float(np.sqrt(np.mean(residual ** 2)))}
    figures["settle_residual_pct"] = settling(record, t0, period, clocks)
    return figures


def settling(record, t0, period, clocks):
    """Share of each P2 step still moving in the last eighth of the phase, median over clocks."""
    start = late_p1(t0, period, clocks)
    end = late_p2(t0, period, clocks) + 0.06 * period
    tail = end - period / 16
    at_end = differential(record, "wp", "wn", end)
    step = np.abs(at_end - differential(record, "wp", "wn", start))
    moving = np.abs(at_end - differential(record, "wp", "wn", tail))
    large = step > 0.02
    if np.count_nonzero(large) < 5:
        raise RecordError("fewer than five clocks move w by more than 2% of full scale")
    return float(100 * np.median(moving[large] / step[large]))


SI_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RecordError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SI_SUFFIX.get(match.group(2), 1.0)


def deck_timing(path):
    """per and t0 as the bench deck's .param lines define them, so that the
    deck stays the one place where its clock timing is written."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    for line in lines:
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if text.startswith("{") and text.endswith("}"):
            expression = text[1:-1].lower()
            if not re.fullmatch(r"[a-z0-9_+*/(). -]+", expression):
                raise RecordError(f"cannot evaluate .param {name} in {path}")
            try:
                values[name] = float(eval(expression, {"__builtins__": {}}, dict(values)))
            except (NameError, SyntaxError, ZeroDivisionError):
                values.pop(name, None)  # a redefinition that can't be read leaves no stale value
        else:
            try:
                values[name] = spice_number(text)
            except RecordError:
                values.pop(name, None)
    if "per" not in values or "t0" not in values:
        raise RecordError(f"{path} defines no .param per and t0")
    return values["t0"], values["per"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["int1", "int2"])
    parser.add_argument("record")
    timing = parser.add_mutually_exclusive_group(required=True)
    timing.add_argument("--deck", help="bench deck whose .param per and t0 give the timing")
    timing.add_argument("--t0", type=float, help="first CLK rising edge after reset, s")
    parser.add_argument("--period", type=float, default=354.31e-9, help="clock period, s, with --t0")
    parser.add_argument("--first", type=int, required=True, help="first clock fitted")
    parser.add_argument("--last", type=int, required=True, help="last clock fitted")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(argv)
    if not np.isfinite(options.vdd) or options.last - options.first < 10:
        print("step_fit: needs --vdd (or SIGNOFF_VDD) and at least ten clocks", file=sys.stderr)
        return 2
    t0, period = deck_timing(options.deck) if options.deck else (options.t0, options.period)
    figures = (int1_figures if options.stage == "int1" else int2_figures)(
        read_record(options.record), t0, period, options.first, options.last, options.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"step_fit: {error}", file=sys.stderr)
        sys.exit(1)

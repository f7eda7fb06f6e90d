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
    """Just before P1E falls, where the banks and the input capacitors take their samples."""
    return t0 + (clocks - 1) * period + 0.5 * period - 2e-9


def late_p2(t0, period, clocks):
    return t0 + (clocks - 1) * period + 0.92 * period


# ------------------------------------------------------------------------
# int1: v1[k+1] - v1[k] = A0 x + A3 x^3 - B0 y
# ------------------------------------------------------------------------
HD3_AMPLITUDE = 0.5  # -6 dBFS


def int1_figures(record, t0, period, first, last, vdd):
    clocks = np.arange(first, last + 1)
    v1 = differential(record, "v1p", "v1n", late_p1(t0, period, np.append(clocks, last + 1)))
    x = differential(record, "xp", "xn", late_p1(t0, period, clocks))
    y = bit(record, "y", late_p2(t0, period, clocks), vdd)
    levels = np.unique(np.round(x / 0.02))
    if levels.size < 7 or x.min() > -0.4 or x.max() < 0.4:
        raise RecordError("x does not visit seven levels between -1/2 and +1/2 of full scale")
    found, residual = fit(np.diff(v1), {"x": x, "x3": x ** 3, "y": y})
    return {"a0": found["x"], "b0": -found["y"], "a3": found["x3"], "hd3_db": hd3_db(found["x"], found["x3"]),
            "offset_fs": found["offset"], "fit_rms_fs": float(np.sqrt(np.mean(residual ** 2)))}


def hd3_db(linear, cubic, amplitude=HD3_AMPLITUDE):
    """Third harmonic against the fundamental for x = amplitude sin(wt)
    through linear x + cubic x^3."""
    third = abs(cubic) * amplitude ** 3 / 4
    fundamental = abs(linear * amplitude + 3 * cubic * amplitude ** 3 / 4)
    if fundamental == 0:
        raise RecordError("the fit gives no fundamental")
    return float(20 * np.log10(max(third, 1e-15) / fundamental))


# ------------------------------------------------------------------------
# int2: w[k] - w[k-1] = B1 w[k-1] - B2 w[k-2] + A1 v1 + C0 x - B4 y - B3 (y - y_prev)
# ------------------------------------------------------------------------
def int2_samples(record, t0, period, first, last, vdd):
    """w as the banks take it at the end of each P1 (w[k] in clock k+1) from
    clock first-2 to last, and the drive of each clock from first to last."""
    clocks = np.arange(first, last + 1)
    w = differential(record, "wp", "wn", end_p1(t0, period, np.arange(first - 1, last + 2)))
    drive = {"v1": differential(record, "v1p", "v1n", end_p1(t0, period, clocks)),
             "x": differential(record, "xp", "xn", end_p1(t0, period, clocks)),
             "y_now": bit(record, "y", late_p2(t0, period, clocks), vdd),
             "y_before": bit(record, "y", late_p1(t0, period, clocks), vdd),
             "y_earlier": bit(record, "y", late_p1(t0, period, clocks - 1), vdd)}
    return w, drive


def int2_figures(record, t0, period, first, last, vdd):
    w, drive = int2_samples(record, t0, period, first, last, vdd)
    found, residual = fit(w[2:] - w[1:-1], {"w1": w[1:-1], "w2": w[:-2], **drive})
    b3 = found["y_before"]
    figures = {"b1": found["w1"], "b2": -found["w2"], "a1": found["v1"], "c0": found["x"],
               "b3": b3, "b4": -found["y_now"] - b3, "offset_fs": found["offset"],
               "fit_rms_fs": float(np.sqrt(np.mean(residual ** 2)))}
    figures.update(zero_figures(w, drive))
    figures["settle_p2_pct"] = settling(record, "wp", "wn", p2_window(t0, period, np.arange(first, last + 1)))
    figures["settle_p1_pct"] = settling(record, "xdut.lb1p", "xdut.lb1n", p1_window(t0, period, np.arange(first, last + 1)))
    return figures


# ------------------------------------------------------------------------
# int2 zero pair, d = B2 - B1, from the whole trajectory
# ------------------------------------------------------------------------
# q is the charge of Ci2, as the output voltage it gives, and s the output
# that the banks take at the end of P1. Each P1 joins the emptied banks to
# the output, which dips by nearly the whole swing and slews back, so s
# falls short of q by a share that grows with the swing:
#   s = q + cubic q^3
#   q[k] = q[k-1] + B1 s[k-1] - B2 s[k-2] + A1 v1 + C0 x - B4 y - B3 (y - y_prev)
#          + B5 y_earlier + offset
# The run starts from two fitted states and takes only the recorded drive,
# so every sample of s weighs on d. y_earlier, the bit two clocks back,
# carries 2e-4 to 4e-4 of full scale at tt and ff, whose path through the
# circuit was not isolated, and the fit would bend d to absorb it.
ZERO_DRIVES = ("v1", "x", "y_now", "y_before", "y_earlier")


def zero_run(parameters, drive):
    """s of the equation and its derivative against each parameter. The
    parameters are b1, d, cubic, a weight for each column of drive, then the
    two starting states."""
    b1, d, cubic = parameters[:3]
    clocks, columns = drive.shape
    weights = parameters[3:3 + columns]
    q = np.zeros(clocks + 2)
    dq = np.zeros((clocks + 2, len(parameters)))
    q[:2] = parameters[-2:]
    dq[0, -2] = dq[1, -1] = 1.0
    s = q + cubic * q ** 3
    ds = np.zeros_like(dq)
    for n in range(clocks + 2):
        if n >= 2:
            q[n] = q[n - 1] + b1 * s[n - 1] - (b1 + d) * s[n - 2] + drive[n - 2] @ weights
            dq[n] = dq[n - 1] + b1 * ds[n - 1] - (b1 + d) * ds[n - 2]
            dq[n, 0] += s[n - 1] - s[n - 2]
            dq[n, 1] -= s[n - 2]
            dq[n, 3:3 + columns] += drive[n - 2]
            s[n] = q[n] + cubic * q[n] ** 3
        ds[n] = (1 + 3 * cubic * q[n] ** 2) * dq[n]
        ds[n, 2] += q[n] ** 3
    return s, ds


def zero_fit(w, drive):
    """Gauss-Newton fit of the trajectory to every sample of w. Returns d,
    its standard error, the cubic and the rms residual."""
    columns = np.column_stack([drive[name] for name in ZERO_DRIVES] + [np.ones(len(w) - 2)])
    if len(w) < 2 * (len(ZERO_DRIVES) + 6) or not np.all(np.isfinite(w)):
        raise RecordError("too few finite samples of w for the trajectory fit")
    found, _ = fit(w[2:] - w[1:-1], {"w1": w[1:-1], "w2": w[:-2], **drive})
    parameters = np.array([found["w1"], -found["w2"] - found["w1"], 0.0] + [found[name] for name in ZERO_DRIVES]
                          + [found["offset"], w[0], w[1]])
    damping = 1e-3
    s, ds = zero_run(parameters, columns)
    cost = np.sum((w - s) ** 2)
    for _ in range(200):
        normal = ds.T @ ds
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), ds.T @ (w - s))
        trial = parameters + step
        s_trial, ds_trial = zero_run(trial, columns)
        cost_trial = np.sum((w - s_trial) ** 2)
        if np.isfinite(cost_trial) and cost_trial <= cost:
            converged = cost - cost_trial <= 1e-12 * cost + 1e-30
            parameters, s, ds, cost = trial, s_trial, ds_trial, cost_trial
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e6:
                # No step lowers the cost. That is a minimum only if the
                # undamped Gauss-Newton step promises no more than rounding
                # (a noiseless record ends with a cost near 1e-28).
                full = np.linalg.lstsq(ds, w - s, rcond=None)[0]
                if full @ (ds.T @ (w - s)) > 1e-9 * cost + 1e-20 * np.sum(w ** 2):
                    raise RecordError("the trajectory fit stalled away from a minimum")
                break
    else:
        raise RecordError("the trajectory fit did not converge")
    freedom = len(w) - len(parameters)
    covariance = cost / freedom * np.linalg.inv(ds.T @ ds)
    return {"d": float(parameters[1]), "d_se": float(np.sqrt(covariance[1, 1])), "cubic": float(parameters[2]),
            "rms": float(np.sqrt(cost / len(w)))}


def zero_figures(w, drive):
    """d from the whole record, and from its two halves, which must agree
    before the equation is taken to describe the record."""
    whole = zero_fit(w, drive)
    middle = (len(w) - 2) // 2
    first = zero_fit(w[:middle + 2], {name: values[:middle] for name, values in drive.items()})
    second = zero_fit(w[middle:], {name: values[middle:] for name, values in drive.items()})
    return {"zero_d": whole["d"], "zero_d_se": whole["d_se"], "zero_d_first": first["d"],
            "zero_d_second": second["d"], "zero_d_halves": abs(first["d"] - second["d"]),
            "zero_cubic": whole["cubic"], "zero_rms_fs": whole["rms"],
            "zero_rms_ratio": whole["rms"] / min(first["rms"], second["rms"])}


def p2_window(t0, period, clocks):
    """Start of each P2 and its end, just before P2E falls at the next CLK rise."""
    start = t0 + (clocks - 1) * period + 0.45 * period
    return start, t0 + clocks * period - 2e-9, 0.5 * period


def p1_window(t0, period, clocks):
    """Start of each P1, while the bank is still shorted, and its end, just before P1E falls."""
    start = t0 + (clocks - 1) * period
    return start, start + 0.5 * period - 2e-9, 0.5 * period


def settling(record, plus, minus, window):
    """Residual left at the end of a phase, as a share of the phase's step,
    median over the clocks that step by more than 2% of full scale.

    Three samples a quarter and an eighth of the phase before its end give
    the ratio of the last two intervals of a single-pole tail, and the rest
    of the tail is extrapolated from it."""
    start, end, length = window
    at_start = differential(record, plus, minus, start)
    early = differential(record, plus, minus, end - length / 4)
    middle = differential(record, plus, minus, end - length / 8)
    at_end = differential(record, plus, minus, end)
    step = np.abs(at_end - at_start)
    first, second = middle - early, at_end - middle
    large = step > 0.02
    if np.count_nonzero(large) < 5:
        raise RecordError(f"fewer than five phases move {plus} by more than 2% of full scale")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = second / first
    decaying = (ratio > 0) & (ratio < 1)
    rest = np.where(decaying, np.abs(second) * ratio / (1 - np.where(decaying, ratio, 0)), np.abs(second))
    return float(100 * np.median(rest[large] / step[large]))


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


def deck_fit_range(path):
    """fit_first and fit_last as the deck defines them, or None for each."""
    found = {}
    for line in open(path).read().splitlines():
        match = re.match(r"^\.param\s+(fit_first|fit_last)\s*=\s*(\d+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = int(match.group(2))
    return found.get("fit_first"), found.get("fit_last")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["int1", "int2"])
    parser.add_argument("record")
    timing = parser.add_mutually_exclusive_group(required=True)
    timing.add_argument("--deck", help="bench deck whose .param per and t0 give the timing")
    timing.add_argument("--t0", type=float, help="first CLK rising edge after reset, s")
    parser.add_argument("--period", type=float, default=354.31e-9, help="clock period, s, with --t0")
    parser.add_argument("--first", type=int, help="first clock fitted (default: the deck's fit_first)")
    parser.add_argument("--last", type=int, help="last clock fitted (default: the deck's fit_last)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(argv)
    t0, period = deck_timing(options.deck) if options.deck else (options.t0, options.period)
    if options.deck and (options.first is None or options.last is None):
        first, last = deck_fit_range(options.deck)
        options.first = first if options.first is None else options.first
        options.last = last if options.last is None else options.last
    if options.first is None or options.last is None:
        print("step_fit: needs --first and --last, or fit_first and fit_last in the deck", file=sys.stderr)
        return 2
    if not np.isfinite(options.vdd) or options.last - options.first < 10:
        print("step_fit: needs --vdd (or SIGNOFF_VDD) and at least ten clocks", file=sys.stderr)
        return 2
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

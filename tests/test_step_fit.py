# ------------------------------------------------------------------------
# test_step_fit.py   Known-answer tests of the step-record fit
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import step_fit  # noqa: E402

PERIOD = 354.31e-9
T0 = 2.35431e-6
VDD = 1.2


def write_record(path, signals, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        np.savetxt(handle, np.column_stack([signals["time"]] + [signals[name] for name in names]))


def grid(clocks):
    return np.linspace(0, T0 + (clocks + 1) * PERIOD, (clocks + 3) * 400)


def clock_of(time):
    return np.floor((time - T0) / PERIOD).astype(int) + 1


# ------------------------------------------------------------------------
# int1
# ------------------------------------------------------------------------
LEVELS = np.array([-0.5, -1 / 3, -1 / 6, 0.0, 1 / 6, 1 / 3, 0.5])
SEQUENCE = [3, 6, 1, 4, 0, 5, 2, 6, 3, 0, 4, 1, 5, 2]


def int1_signals(a0, b0, clocks=64, offset=0.0, a3=0.0, levels=LEVELS):
    x = np.array([levels[SEQUENCE[k % len(SEQUENCE)] % len(levels)] for k in range(clocks + 3)])
    v1, y = np.zeros(clocks + 3), np.zeros(clocks + 3)
    for k in range(1, clocks + 2):
        y[k] = 1.0 if v1[k] > 0 else -1.0
        v1[k + 1] = v1[k] + a0 * x[k] + a3 * x[k] ** 3 - b0 * y[k] + offset
    time = grid(clocks)
    k = np.clip(clock_of(time), 0, clocks + 1)
    phase = (time - T0) / PERIOD - (k - 1)
    in_p2 = phase >= 0.55
    held_v1 = np.where(in_p2, v1[np.minimum(k + 1, clocks + 2)], v1[k])
    # the register changes just after CLK falls
    held_y = np.where(phase >= 0.51, y[k], y[np.maximum(k - 1, 0)])
    return {"time": time, "v1p": 0.6 + 0.3 * held_v1, "v1n": 0.6 - 0.3 * held_v1,
            "xp": 0.6 + 0.3 * x[k], "xn": 0.6 - 0.3 * x[k], "y": np.where(held_y > 0, VDD, 0.0)}


INT1_NAMES = ["v1p", "v1n", "xp", "xn", "y"]


def int1_fit(tmp_path, signals, first=3, last=60):
    path = tmp_path / "int1.dat"
    write_record(path, signals, INT1_NAMES)
    return step_fit.int1_figures(step_fit.read_record(path), T0, PERIOD, first, last, VDD)


def test_int1_known_answer(tmp_path):
    found = int1_fit(tmp_path, int1_signals(0.1, 0.1))
    assert found["a0"] == pytest.approx(0.1, rel=1e-3)
    assert found["b0"] == pytest.approx(0.1, rel=1e-3)
    assert abs(found["a3"]) < 1e-5


def test_int1_unequal_and_doubled(tmp_path):
    found = int1_fit(tmp_path, int1_signals(0.2, 0.05, offset=0.003))
    assert found["a0"] == pytest.approx(0.2, rel=1e-3)
    assert found["b0"] == pytest.approx(0.05, rel=1e-3)
    assert found["offset_fs"] == pytest.approx(0.003, abs=1e-4)


def test_int1_swapped_dac_sign(tmp_path):
    signals = int1_signals(0.1, 0.1)
    signals["y"] = VDD - signals["y"]
    assert int1_fit(tmp_path, signals)["b0"] == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("cubic", [-0.004, 0.008])
def test_int1_known_cubic(tmp_path, cubic):
    found = int1_fit(tmp_path, int1_signals(0.1, 0.1, a3=cubic))
    assert found["a3"] == pytest.approx(cubic, rel=1e-2)
    assert found["a0"] == pytest.approx(0.1, rel=1e-3)
    # x = 0.5 sin: third harmonic a3 / 32, fundamental 0.05 + 3 a3 / 32
    expected = 20 * np.log10(abs(cubic) / 32 / abs(0.05 + 3 * cubic / 32))
    assert found["hd3_db"] == pytest.approx(expected, abs=0.05)


def test_hd3_grows_with_the_cubic():
    assert step_fit.hd3_db(0.1, 0.002) == pytest.approx(step_fit.hd3_db(0.1, 0.001) + 6.02, abs=0.05)
    assert step_fit.hd3_db(0.1, 0.001) < step_fit.hd3_db(0.05, 0.001)


def test_int1_three_levels_fail(tmp_path):
    signals = int1_signals(0.1, 0.1, levels=np.array([-0.25, 0.0, 0.25]))
    with pytest.raises(step_fit.RecordError):
        int1_fit(tmp_path, signals)


# ------------------------------------------------------------------------
# int2
# ------------------------------------------------------------------------
COEFFICIENTS = {"a1": 0.15, "c0": 0.1, "b1": 1.0, "b2": 1.0, "b3": 0.15, "b4": 0.1}


def int2_signals(values, clocks=84, tau=None, tau_bank=None):
    index = np.arange(clocks + 3)
    v1 = 0.05 * np.sin(2 * np.pi * index / 37)
    x = 0.1 * np.sin(2 * np.pi * index / 61)
    w, y = np.zeros(clocks + 3), np.zeros(clocks + 3)
    for k in range(2, clocks + 2):
        y[k] = 1.0 if w[k - 1] > 0 else -1.0
        w[k] = (w[k - 1] + values["b1"] * w[k - 1] - values["b2"] * w[k - 2] + values["a1"] * v1[k]
                + values["c0"] * x[k] - values["b4"] * y[k] - values["b3"] * (y[k] - y[k - 1]))
    time = grid(clocks)
    k = np.clip(clock_of(time), 1, clocks + 1)
    phase = (time - T0) / PERIOD - (k - 1)
    settled = np.where(phase >= 0.5, 1.0, 0.0)
    if tau is not None:
        since = np.maximum((phase - 0.5) * PERIOD, 0)
        settled = np.where(phase >= 0.5, 1 - np.exp(-since / tau), 0.0)
    held_w = w[k - 1] + (w[k] - w[k - 1]) * settled
    held_y = np.where(phase >= 0.51, y[k], y[k - 1])
    # B1 bank: samples w in P1, shorted in P2
    charged = np.where(phase < 0.5, 1.0, 0.0)
    if tau_bank is not None:
        charged = np.where(phase < 0.5, 1 - np.exp(-np.maximum(phase, 0) * PERIOD / tau_bank), 0.0)
    bank = w[k - 1] * charged
    return {"time": time, "wp": 0.6 + 0.3 * held_w, "wn": 0.6 - 0.3 * held_w,
            "xdut.lb1p": 0.6 + 0.3 * bank, "xdut.lb1n": 0.6 - 0.3 * bank,
            "v1p": 0.6 + 0.3 * v1[k], "v1n": 0.6 - 0.3 * v1[k],
            "xp": 0.6 + 0.3 * x[k], "xn": 0.6 - 0.3 * x[k], "y": np.where(held_y > 0, VDD, 0.0)}


INT2_NAMES = ["wp", "wn", "v1p", "v1n", "xp", "xn", "y", "xdut.lb1p", "xdut.lb1n"]


@pytest.mark.parametrize("values", [COEFFICIENTS, {"a1": 0.3, "c0": 0.05, "b1": 0.9, "b2": 1.1, "b3": 0.1, "b4": 0.15}])
def test_int2_known_answer(tmp_path, values):
    path = tmp_path / "int2.dat"
    write_record(path, int2_signals(values), INT2_NAMES)
    found = step_fit.int2_figures(step_fit.read_record(path), T0, PERIOD, 4, 80, VDD)
    for name, value in values.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-4), name
    assert found["settle_p2_pct"] < 0.01
    assert found["settle_p1_pct"] < 0.01


def test_int2_settling_residuals(tmp_path):
    path = tmp_path / "int2.dat"
    write_record(path, int2_signals(COEFFICIENTS, tau=PERIOD / 2 / 4.6, tau_bank=PERIOD / 2 / 4), INT2_NAMES)
    found = step_fit.int2_figures(step_fit.read_record(path), T0, PERIOD, 4, 80, VDD)
    # P2 ends 175 ns after it starts: exp(-4.55) leaves 1.06 %, and the
    # bank's exp(-3.96) in P1 leaves 1.9 %
    assert found["settle_p2_pct"] == pytest.approx(1.06, rel=0.1)
    assert found["settle_p1_pct"] == pytest.approx(1.9, rel=0.1)


def test_int2_missing_bank_plates_fail(tmp_path):
    path = tmp_path / "int2.dat"
    write_record(path, int2_signals(COEFFICIENTS), INT2_NAMES[:-2])
    with pytest.raises(step_fit.RecordError):
        step_fit.int2_figures(step_fit.read_record(path), T0, PERIOD, 4, 80, VDD)


# ------------------------------------------------------------------------
# int2 zero pair from the trajectory
# ------------------------------------------------------------------------
BENCH_RESIDUAL = 5e-5  # of full scale, about the bench's trajectory residual


def zero_record(d, clocks=200, noise=0.0, cubic=0.0, leak=0.0, seed=1):
    """w at the end of each P1 and the drive, from the int2 equation with the
    bench's stimulus and a weight on the bit two clocks back: s = q + cubic q^3
    is what the banks take, and leak adds -leak q^3 to each step, a term that
    the fit lacks."""
    values = dict(COEFFICIENTS, b1=1.0 - d, b2=1.0)
    index = np.arange(clocks)
    v1 = 0.15 * np.sin(2 * np.pi * index / 13.7)
    x = 0.5 * np.sin(2 * np.pi * index / 97)
    q, s = np.zeros(clocks + 2), np.zeros(clocks + 2)
    y = -np.ones(clocks + 2)
    for k in range(clocks):
        n = k + 2
        y[n] = 1.0 if s[n - 1] > 0 else -1.0
        q[n] = (q[n - 1] + values["b1"] * s[n - 1] - values["b2"] * s[n - 2] + values["a1"] * v1[k]
                + values["c0"] * x[k] - values["b4"] * y[n] - values["b3"] * (y[n] - y[n - 1])
                - 3e-4 * y[n - 2] - leak * q[n - 1] ** 3)
        s[n] = q[n] + cubic * q[n] ** 3
    w = s + noise * np.random.default_rng(seed).standard_normal(clocks + 2)
    return w, {"v1": v1, "x": x, "y_now": y[2:], "y_before": y[1:-1], "y_earlier": y[:-2]}


@pytest.mark.parametrize("d", [0.0017, -0.0017])
def test_zero_d_both_signs(d):
    found = step_fit.zero_figures(*zero_record(d, noise=BENCH_RESIDUAL))
    assert found["zero_d_se"] < 1e-4
    assert found["zero_d"] == pytest.approx(d, abs=3 * found["zero_d_se"])
    assert found["zero_d_halves"] < 4e-4
    assert found["zero_rms_ratio"] < 1.5
    assert found["zero_rms_fs"] == pytest.approx(BENCH_RESIDUAL, rel=0.2)


def test_zero_d_exact_without_noise():
    found = step_fit.zero_figures(*zero_record(0.0017))
    assert found["zero_d"] == pytest.approx(0.0017, abs=1e-7)
    assert found["zero_rms_fs"] < 1e-9


def test_zero_reads_the_recharge_cubic():
    found = step_fit.zero_figures(*zero_record(0.0017, noise=BENCH_RESIDUAL, cubic=-0.04))
    assert found["zero_cubic"] == pytest.approx(-0.04, abs=0.01)
    assert found["zero_d"] == pytest.approx(0.0017, abs=3 * found["zero_d_se"])
    assert found["zero_d_halves"] < 4e-4


def test_zero_term_the_fit_lacks_shows():
    found = step_fit.zero_figures(*zero_record(0.0017, noise=BENCH_RESIDUAL, leak=0.01))
    assert found["zero_d_halves"] > 4e-4 or found["zero_rms_ratio"] > 1.5


def test_zero_through_the_record(tmp_path):
    path = tmp_path / "int2.dat"
    values = dict(COEFFICIENTS, b1=1.0 - 0.0017)
    write_record(path, int2_signals(values, clocks=120), INT2_NAMES)
    found = step_fit.int2_figures(step_fit.read_record(path), T0, PERIOD, 4, 118, VDD)
    assert found["zero_d"] == pytest.approx(0.0017, abs=1e-6)
    assert found["b1"] == pytest.approx(1.0 - 0.0017, abs=1e-6)


def test_zero_short_record_fails():
    w, drive = zero_record(0.0017, clocks=30)
    with pytest.raises(step_fit.RecordError):
        step_fit.zero_figures(w, drive)


def test_zero_non_finite_record_fails():
    w, drive = zero_record(0.0017)
    w[50] = np.nan
    with pytest.raises(step_fit.RecordError):
        step_fit.zero_figures(w, drive)


# ------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------
def test_missing_column_fails(tmp_path):
    path = tmp_path / "int1.dat"
    write_record(path, int1_signals(0.1, 0.1), ["v1p", "v1n", "xp", "y"])
    with pytest.raises(step_fit.RecordError):
        step_fit.int1_figures(step_fit.read_record(path), T0, PERIOD, 3, 42, VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "int1.dat"
    path.write_text("time v(v1p)\n1e-9 0.6\n2e-9 nonsense\n")
    result = subprocess.run([sys.executable, str(Path(step_fit.__file__)), "int1", str(path), "--t0", "2e-6",
                             "--first", "3", "--last", "42", "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_short_record_fails(tmp_path):
    path = tmp_path / "int1.dat"
    write_record(path, int1_signals(0.1, 0.1, clocks=20), INT1_NAMES)
    with pytest.raises(step_fit.RecordError):
        step_fit.int1_figures(step_fit.read_record(path), T0, PERIOD, 3, 42, VDD)


# ------------------------------------------------------------------------
# timing read from the bench deck
# ------------------------------------------------------------------------
def test_deck_timing_reads_the_decks_params(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param per=354.31n\n.param tc=1.2u\n.param t0={tc+16*per}\n.tran 4n 20u\n")
    t0, period = step_fit.deck_timing(deck)
    assert period == pytest.approx(354.31e-9)
    assert t0 == pytest.approx(1.2e-6 + 16 * 354.31e-9)


def test_deck_timing_fails_without_t0(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param per=354.31n\n")
    with pytest.raises(step_fit.RecordError):
        step_fit.deck_timing(deck)


def test_bench_decks_give_the_timing_their_fits_use():
    root = Path(__file__).resolve().parents[1]
    for name in ("int1_step", "int2_step"):
        t0, period = step_fit.deck_timing(root / "benches" / f"{name}.sp")
        assert period == pytest.approx(354.31e-9)
        assert t0 > 1e-6
        first, last = step_fit.deck_fit_range(root / "benches" / f"{name}.sp")
        assert first >= 10 and last - first >= 40


def test_deck_fit_range(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param per=354.31n\n.param t0=6u\n.param fit_first=10\n.param fit_last=70\n")
    assert step_fit.deck_fit_range(deck) == (10, 70)
    deck.write_text("title\n.param per=354.31n\n.param t0=6u\n")
    assert step_fit.deck_fit_range(deck) == (None, None)


def test_deck_timing_keeps_no_stale_value(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param per=354.31n\n.param t0=6u\n.param t0={unknown*2}\n")
    with pytest.raises(step_fit.RecordError):
        step_fit.deck_timing(deck)


def test_zero_fit_that_stalls_fails(monkeypatch):
    # every trial step gives a non-finite record, so no step lowers the cost
    # from the one-clock start, which is not the trajectory's minimum
    w, drive = zero_record(0.0017, noise=BENCH_RESIDUAL)
    original = step_fit.zero_run
    calls = []

    def stalled(parameters, columns):
        s, ds = original(parameters, columns)
        calls.append(1)
        return (s, ds) if len(calls) == 1 else (s * np.nan, ds)

    monkeypatch.setattr(step_fit, "zero_run", stalled)
    with pytest.raises(step_fit.RecordError, match="stalled"):
        step_fit.zero_fit(w, drive)

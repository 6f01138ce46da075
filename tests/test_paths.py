"""Tests of the worst-of-paths choices, the sampling instants and the moving-window checks
in baksif/measure.py (design review R18, R19, R22).

Each worst-of choice is given unequal paths in both orders, so that max turned into min,
or one path read twice, fails.  The sampling instants are read on a stepped record that
changes at every clock edge, so that a sample taken after the edge instead of before
fails.
"""

import math

import numpy as np
import pytest

from baksif import measure
from baksif.measure import RecordError

FS = 13e6
TS = 1 / FS
F = 1e6
N = 26 * 2
K = np.arange(N)
W = 2 * math.pi * F


def with_h2(level_dbc, a=1.0):
    """A 1 MHz real tone with its second harmonic at level_dbc."""
    h = a * 10 ** (level_dbc / 20)
    return a * np.cos(W * K * TS) + h * np.cos(2 * W * K * TS)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_offset_takes_the_larger_path_in_both_orders(order):
    small = np.full(N, 0.1e-6)        # 0.5 % of FS
    large = np.full(N, -0.6e-6)       # 3 % of FS, negative: the magnitude counts
    pair = (small, large) if order == 0 else (large, small)
    assert measure.worst_offset_pct(*pair) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_thd_takes_the_higher_path_in_both_orders(order):
    clean, dirty = with_h2(-70.0), with_h2(-45.0)
    pair = (clean, dirty) if order == 0 else (dirty, clean)
    assert measure.worst_thd_dbc(*pair, FS, F) == pytest.approx(-45.0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_spur_takes_the_higher_path_in_both_orders(order):
    base = np.cos(W * K * TS)
    spur = 10 ** (-30 / 20) * np.cos(2 * math.pi * 5.5e6 * K * TS)
    a, b = base + 0.1 * spur, base + spur
    pair = (a, b) if order == 0 else (b, a)
    assert measure.worst_spur_dbc(*pair, FS, F, 5.5e6) == pytest.approx(-30.0, abs=1e-6)


# ---- sampling instants on a stepped record ------------------------------------------

def stepped_record(t_end=6e-6, dt=0.25e-9):
    """x = k in the k-th phase after the first edge, stepping 1 ns after each clock edge
    (the clock generator's delay), 0 before the first edge."""
    t = np.arange(0, t_end, dt)
    phase = np.floor((t - measure.T_EDGE0 - 1e-9) / TS) + 1
    return {"time": t, "x": np.clip(phase, 0, None)}


def test_phase_end_window_reads_each_phase_before_its_edge():
    rec = stepped_record()
    t_stop = 5e-6
    n = 26
    s = measure.phase_end_window(rec, ["x"], t_stop, n)["x"]
    k_last = int((t_stop - measure.T_EDGE0) // TS)      # the last edge before t_stop
    # the sample read 3 ns before edge k still holds the phase that edge k ends (value k):
    # the window reads k_last - n + 1 .. k_last
    expect = np.arange(k_last - n + 1, k_last + 1, dtype=float)
    assert np.array_equal(s, expect)


def test_a_sample_after_the_edge_would_read_the_next_phase():
    rec = stepped_record()
    t0 = measure.window_start(5e-6, 26)
    before = measure.phase_end_samples(rec["time"], rec["x"], t0, TS, 26)
    after = measure.phase_end_samples(rec["time"], rec["x"], t0 + 6e-9, TS, 26)
    assert np.array_equal(after, before + 1)            # what a late sample would read


def test_window_start_is_three_ns_before_an_edge():
    t0 = measure.window_start(8e-6, 26)
    k = (t0 + measure.T_BEFORE_EDGE - measure.T_EDGE0) / TS
    assert k == pytest.approx(round(k), abs=1e-9)
    assert measure.T_BEFORE_EDGE == pytest.approx(3e-9)
    assert t0 + 25 * TS < 8e-6 <= t0 + 26 * TS + measure.T_BEFORE_EDGE


# ---- windows that still move (R22, R19) ---------------------------------------------

def iq(a, h2_dbc=-80.0):
    i = a * np.cos(W * K * TS) + a * 10 ** (h2_dbc / 20) * np.cos(2 * W * K * TS)
    return i, a * np.sin(W * K * TS)


def test_steady_tone_passes_and_reports_its_moves():
    m = measure.tone_still_moving(iq(1.0, -50.0), iq(1.0 * 10 ** (0.02 / 20), -50.5), FS, F)
    assert m["amp_move_db"] == pytest.approx(0.02, abs=1e-6)
    assert m["thd_move_db"] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_a_growing_or_shrinking_tone_is_refused(order):
    a, b = iq(1.0), iq(1.0 * 10 ** (0.2 / 20))
    with pytest.raises(RecordError):
        measure.tone_still_moving(*((a, b) if order == 0 else (b, a)), FS, F)


@pytest.mark.parametrize("order", [0, 1])
def test_thd_that_moves_above_the_floor_is_refused(order):
    a, b = iq(1.0, -52.0), iq(1.0, -45.0)
    with pytest.raises(RecordError):
        measure.tone_still_moving(*((a, b) if order == 0 else (b, a)), FS, F)


def test_thd_moving_under_the_floor_is_accepted():
    m = measure.tone_still_moving(iq(1.0, -70.0), iq(1.0, -80.0), FS, F)
    assert m["thd_move_db"] == pytest.approx(-10.0, abs=1e-3)


def test_minus_tone_is_judged_at_minus_f():
    z_prev = 0.02 * np.exp(-1j * W * K * TS)
    z_last = 0.03 * np.exp(-1j * W * K * TS)
    with pytest.raises(RecordError):           # residue grew 3.5 dB
        measure.tone_still_moving((z_prev.real, z_prev.imag), (z_last.real, z_last.imag),
                                  FS, -F, amp_tol_db=0.3, thd_tol_db=None)


@pytest.mark.parametrize("order", [0, 1])
def test_offset_still_moving_in_both_orders(order):
    a, b = np.full(2, 0.30e-6), np.full(2, 0.36e-6)     # 0.3 % of FS apart
    pair = (a, b) if order == 0 else (b, a)
    with pytest.raises(RecordError):
        measure.offset_still_moving(*pair, tol_pct=0.1)
    move = measure.offset_still_moving(*pair, tol_pct=0.5)
    assert move == pytest.approx(0.3 if order == 0 else -0.3, abs=1e-9)


# ---- multi-tone gains ---------------------------------------------------------------

def test_tone_gains_at_signed_frequencies():
    n = 130
    k = np.arange(n)
    freqs = (0.4e6, 1.0e6, -0.4e6, -1.6e6)
    gains = (0.5, 1.0, 0.03, 0.01)
    z = sum(2e-6 * g * np.exp(1j * (2 * math.pi * f * k * TS + 0.3 * j))
            for j, (f, g) in enumerate(zip(freqs, gains)))
    out = measure.tone_gains_db(z.real, z.imag, FS, freqs, 2e-6)
    for f, g in zip(freqs, gains):
        assert out[f] == pytest.approx(20 * math.log10(g), abs=1e-6)

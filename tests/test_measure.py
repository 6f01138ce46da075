"""Tests of baksif/measure.py: known answers, unequal I/Q pairs in both orders, broken records.

Windows are the benches' own: fs = 13 MHz (double sampling of 6.5 MHz), f = 1 MHz,
n = 26*4 = 104 samples (design review R10).  Tolerances are tight enough that a factor of
2 (6 dB), a swapped sign, I and Q swapped, or a one-sample shift fails.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from baksif.measure import (RecordError, common_mode, complex_amplitudes, image_rejection,
                            offset_pct, phase_end_samples, read_record, settle_time,
                            spur_dbc, thd_dbc, tone_bin)

FS = 13e6
TS = 1 / FS
F = 1e6
N = 26 * 4
T = np.arange(N) * TS
W = 2 * math.pi * F
CASES = Path(__file__).resolve().parent / "cases"


def tone(a=1.0, sign=+1, phase=0.0, gi=1.0, gq=1.0):
    """(I, Q) of a complex tone a*exp(j(sign*w t + phase)) through I and Q gains gi, gq."""
    z = a * np.exp(1j * (sign * W * T + phase))
    return gi * z.real, gq * z.imag


# ---- tones with known answers -------------------------------------------------------

def test_amplitude_and_phase_of_plus_tone():
    a_plus, a_minus = complex_amplitudes(*tone(3.7e-6, +1, 0.6), FS, F)
    assert abs(a_plus - 3.7e-6 * np.exp(0.6j)) < 1e-15
    assert abs(a_minus) < 1e-15


def test_minus_tone_is_read_at_minus_f():
    a_plus, a_minus = complex_amplitudes(*tone(2.0, -1, -1.1), FS, F)
    assert abs(a_minus - 2.0 * np.exp(-1.1j)) < 1e-12
    assert abs(a_plus) < 1e-12


def test_cos_and_sin_make_the_plus_tone():
    """I = a cos, Q = a sin is the +f tone: |A_plus| = a, not a/2 or 2a."""
    i, q = 5e-6 * np.cos(W * T), 5e-6 * np.sin(W * T)
    a_plus, a_minus = complex_amplitudes(i, q, FS, F)
    assert abs(abs(a_plus) - 5e-6) < 1e-15 and abs(a_minus) < 1e-15


def test_real_tone_splits_in_halves():
    a_plus, a_minus = complex_amplitudes(np.cos(W * T), np.zeros(N), FS, F)
    assert abs(abs(a_plus) - 0.5) < 1e-12 and abs(abs(a_minus) - 0.5) < 1e-12


def test_swapped_i_and_q_reads_as_minus_f():
    i, q = tone(1.0, +1)
    a_plus, a_minus = complex_amplitudes(q, i, FS, F)
    assert abs(a_plus) < 1e-12 and abs(abs(a_minus) - 1.0) < 1e-12


def test_ideal_pair_gain_and_large_ibr():
    g = 10 ** (-0.7 / 20) * np.exp(-0.9j)           # -0.7 dB and a phase turn
    pos = tone(5e-6, +1, np.angle(g), abs(g), abs(g))
    neg = tone(5e-6 * 1e-12, -1)                    # an ideal filter rejects -f whole
    r = image_rejection(pos, neg, FS, F, 5e-6)
    assert r["gain_db"] == pytest.approx(-0.7, abs=1e-9)
    assert r["ibr_db"] > 200
    assert r["mirror_db"] < -200 and r["residue_db"] < -200


def test_ibr_of_known_residue():
    """An ideal filter of 0 dB at +f and -32.7 dB at -f reads 32.7 dB."""
    res = 10 ** (-32.7 / 20)
    r = image_rejection(tone(1.0, +1), tone(res, -1, 0.3), FS, F, 1.0)
    assert r["ibr_db"] == pytest.approx(32.7, abs=1e-9)
    assert r["residue_db"] == pytest.approx(-32.7, abs=1e-9)
    assert r["gain_db"] == pytest.approx(0.0, abs=1e-9)


def test_gain_is_relative_to_input_amplitude():
    r = image_rejection(tone(10e-6, +1), tone(1e-9, -1), FS, F, 5e-6)
    assert r["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)


# ---- unequal I/Q pairs, both orders -------------------------------------------------

def ideal_filter(i, q):
    """An ideal complex band-pass: keeps the +f bin of i + jq, rejects everything else."""
    spec = np.fft.fft(i + 1j * q)
    keep = np.zeros_like(spec)
    keep[tone_bin(N, FS, F)] = spec[tone_bin(N, FS, F)]
    z = np.fft.ifft(keep)
    return z.real, z.imag


@pytest.mark.parametrize("gi,gq", [(1.06, 1.00), (1.00, 1.06)], ids=["I_only", "Q_only"])
def test_six_percent_gain_error_mirror(gi, gq):
    """A 6 % gain error on one path ahead of an ideal filter: mirror 20 log10(0.03)."""
    pos = ideal_filter(*tone(1.0, +1, 0.0, gi, gq))
    neg = ideal_filter(*tone(1.0, -1, 0.0, gi, gq))
    r = image_rejection(pos, neg, FS, F, 1.0)
    assert r["mirror_db"] == pytest.approx(-30.5, abs=0.2)
    assert r["mirror_db"] == pytest.approx(20 * math.log10(0.03), abs=1e-6)
    assert r["residue_db"] < -200
    # ibr counts the mirror: P_plus = ((gi+gq)/2)^2 = 1.03^2, mirror 0.03^2
    assert r["gain_db"] == pytest.approx(20 * math.log10(1.03), abs=1e-9)
    assert r["ibr_db"] == pytest.approx(20 * math.log10(1.03 / 0.03), abs=1e-6)


def test_mirror_sign_follows_the_path_in_error():
    neg_i = tone(1.0, -1, 0.0, 1.06, 1.0)
    neg_q = tone(1.0, -1, 0.0, 1.0, 1.06)
    m_i, _ = complex_amplitudes(*neg_i, FS, F)
    m_q, _ = complex_amplitudes(*neg_q, FS, F)
    assert m_i == pytest.approx(0.03, abs=1e-12)
    assert m_q == pytest.approx(-0.03, abs=1e-12)


def test_mirror_and_residue_add_in_power():
    """Filter residue -32.7 dB plus a 6 % I error: ibr falls to about 28.5 dB, not 32.7."""
    res = 10 ** (-32.7 / 20)
    z_neg = res * np.exp(-1j * W * T) + 0.03 * np.exp(1j * W * T)
    r = image_rejection(tone(1.0, +1), (z_neg.real, z_neg.imag), FS, F, 1.0)
    assert r["ibr_db"] == pytest.approx(-10 * math.log10(res ** 2 + 0.03 ** 2), abs=1e-9)
    assert r["ibr_db"] < 29


# ---- THD and the double-sampling spur -----------------------------------------------

def test_spur_at_fs_half_minus_f_stays_out_of_thd():
    x = np.cos(W * T) + 0.1 * np.cos(2 * math.pi * 5.5e6 * T + 0.4)
    assert thd_dbc(x, FS, F) < -200
    assert spur_dbc(x, FS, F, 5.5e6) == pytest.approx(-20.0, abs=1e-9)


def test_second_harmonic_seen_at_its_level_beside_the_spur():
    h2 = 10 ** (-46 / 20)
    x = (0.5 * np.cos(W * T) + 0.5 * h2 * np.cos(2 * W * T + 1.0)
         + 0.05 * np.cos(2 * math.pi * 5.5e6 * T))
    assert thd_dbc(x, FS, F) == pytest.approx(-46.0, abs=1e-6)


def test_harmonics_two_to_six_add_in_power():
    x = np.cos(W * T) + 0.01 * np.cos(3 * W * T) + 0.01 * np.cos(6 * W * T)
    assert thd_dbc(x, FS, F) == pytest.approx(10 * math.log10(2e-4), abs=1e-9)


def test_dc_offset_does_not_enter_thd():
    x = 0.3 + np.cos(W * T)
    assert thd_dbc(x, FS, F) < -200


# ---- windows and bins ---------------------------------------------------------------

def test_tone_bin_of_the_bench_window():
    assert tone_bin(104, FS, 1e6) == 8
    assert tone_bin(104, FS, -1e6) == 96
    assert tone_bin(104, FS, 5.5e6) == 44


@pytest.mark.parametrize("n", [13, 103, 26 * 4 + 1])
def test_odd_windows_rejected(n):
    t = np.arange(n) * TS
    with pytest.raises(RecordError):
        tone_bin(n, FS, F)
    with pytest.raises(RecordError):
        complex_amplitudes(np.cos(W * t), np.sin(W * t), FS, F)
    with pytest.raises(RecordError):
        thd_dbc(np.cos(W * t), FS, F)


@pytest.mark.parametrize("f", [1.01e6, 1e6 + 1.0, 0.95e6])
def test_non_coherent_frequency_rejected(f):
    with pytest.raises(RecordError):
        tone_bin(N, FS, f)
    with pytest.raises(RecordError):
        complex_amplitudes(*tone(), FS, f)


def test_unequal_i_and_q_lengths_rejected():
    i, q = tone()
    with pytest.raises(RecordError):
        complex_amplitudes(i, q[:-2], FS, F)


# ---- phase-end sampling -------------------------------------------------------------

def test_phase_end_samples_hit_the_right_instants():
    t = np.linspace(0, 20e-6, 20001)           # 1 ns steps
    x = 3.0 * t + 1.0                           # linear: interpolation is exact
    t0 = 4e-6 + 0.37e-9
    s = phase_end_samples(t, x, t0, TS, 52)
    assert s == pytest.approx(3.0 * (t0 + TS * np.arange(52)) + 1.0, rel=1e-12)


def test_phase_end_samples_keep_tone_phase():
    t = np.linspace(0, 12e-6, 120001)           # 0.1 ns steps
    x = np.cos(W * t)
    t0 = 2e-6 + TS / 4
    s = phase_end_samples(t, x, t0, TS, N)
    a_plus, _ = complex_amplitudes(s, np.zeros(N), FS, F)
    assert np.angle(a_plus) == pytest.approx((W * t0 + math.pi) % (2 * math.pi) - math.pi,
                                             abs=1e-4)


def test_window_past_the_end_fails():
    t = np.linspace(0, 5e-6, 501)
    with pytest.raises(RecordError):
        phase_end_samples(t, np.sin(t), 1e-6, TS, N)        # needs 1e-6 + 103 Ts = 8.9 us
    with pytest.raises(RecordError):
        phase_end_samples(t, np.sin(t), -1e-9, TS, 4)        # starts before the record


# ---- offset, common mode, settling --------------------------------------------------

def test_offset_of_known_dc():
    k = np.arange(104)
    d = 0.3e-6 + 0.2e-6 * (-1.0) ** k + 2e-6 * np.cos(W * k * TS)
    assert offset_pct(d) == pytest.approx(1.5, abs=1e-9)
    assert offset_pct(-d) == pytest.approx(1.5, abs=1e-9)      # magnitude


def test_offset_refuses_part_periods():
    with pytest.raises(RecordError):
        offset_pct(np.full(13, 1e-7))


def test_common_mode_of_balanced_pair():
    s = 4e-6 * np.sin(W * T)
    assert common_mode(5e-6 + s, 5e-6 - s) == pytest.approx(5e-6, rel=1e-12)


def test_settle_time_of_known_exponential():
    tau, dt = 1e-6, 10e-9
    t = np.arange(0, 20e-6, dt)
    v = 0.9 * (1 - np.exp(-t / tau))
    ts = settle_time(t, v, tol=0.01)
    # the first sample inside the band for good: the crossing rounded up to the grid,
    # held to a tenth of a sample (a one-sample shift fails; review R18)
    expect = math.ceil(tau * math.log(100) / dt) * dt
    assert ts == pytest.approx(expect, abs=dt / 10)


def test_settle_time_of_falling_exponential_to_negative_value():
    tau, dt = 0.5e-6, 5e-9
    t = np.arange(0, 10e-6, dt)
    v = -0.4 + 0.8 * np.exp(-t / tau)
    expect = math.ceil(tau * math.log(0.8 / 0.004) / dt) * dt
    assert settle_time(t, v, tol=0.01) == pytest.approx(expect, abs=dt / 10)


def test_settle_time_never_settles_or_too_short():
    t = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(RecordError):
        settle_time(t, 1 + t / 1e-6)                 # a ramp
    with pytest.raises(RecordError):
        settle_time(t, 1 + 0.05 * np.sin(2 * math.pi * 1e6 * t))   # ripple beyond 1 %
    with pytest.raises(RecordError):
        settle_time(t[:10], np.ones(10))


# ---- records ------------------------------------------------------------------------

def test_whole_record_reads():
    r = read_record(CASES / "tone_whole.txt", ["V(OI)", "v(oq)"])  # names as the deck spells
    assert set(r) == {"time", "V(OI)", "v(oq)"}
    assert len(r["time"]) == 51 and r["time"][-1] == pytest.approx(1e-6)
    assert r["V(OI)"][0] == pytest.approx(5e-6) and r["v(oq)"][0] == 0
    s_i = phase_end_samples(r["time"], r["V(OI)"], 0.0, 20e-9, 50)
    s_q = phase_end_samples(r["time"], r["v(oq)"], 0.0, 20e-9, 50)
    a_plus, a_minus = complex_amplitudes(s_i, s_q, 50e6, F)
    assert abs(a_plus) == pytest.approx(5e-6, rel=1e-7) and abs(a_minus) < 1e-13


BROKEN = ["empty.txt", "header_only.txt", "tone_cut_mid_row.txt", "tone_cut_mid_number.txt",
          "tone_garbled_number.txt", "tone_text_line.txt", "tone_missing_column.txt",
          "tone_nan.txt", "tone_inf.txt", "tone_time_repeats.txt", "tone_time_backwards.txt",
          "tone_two_scales.txt", "tone_no_header.txt", "no_such_record.txt"]


@pytest.mark.parametrize("name", BROKEN)
def test_broken_record_fails(name):
    with pytest.raises(RecordError):
        read_record(CASES / name, ["v(oi)", "v(oq)"])


def test_record_that_ends_early_fails_at_the_window():
    r = read_record(CASES / "tone_ends_early.txt", ["v(oi)", "v(oq)"])
    with pytest.raises(RecordError):
        phase_end_samples(r["time"], r["v(oi)"], 0.0, 20e-9, 50)


def test_cases_are_what_the_generator_writes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for name, text in mod.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs: rerun make_cases.py"


# ---- known limits, kept as listed misses --------------------------------------------

@pytest.mark.xfail(strict=True, reason="a number with a three-digit exponent cut after two "
                   "exponent digits is still a well-formed ngspice number (1.2e-10 for "
                   "1.2e-105): a cut at that point of the last row is not seen")
def test_cut_in_a_three_digit_exponent_fails():
    with pytest.raises(RecordError):
        read_record(CASES / "tone_cut_three_digit_exponent.txt", ["v(oi)", "v(oq)"])


@pytest.mark.xfail(strict=True, reason="at f0 = fs/(2(h+1)) the double-sampling spur "
                   "fs/2 - f0 falls on harmonic h (here 1.625 MHz: spur 4.875 MHz = 3 f0); "
                   "no window can tell them apart, so THD is read at 1 MHz only")
def test_spur_on_a_harmonic_bin_stays_out_of_thd():
    f0 = 1.625e6
    x = np.cos(2 * math.pi * f0 * T) + 0.1 * np.cos(2 * math.pi * (FS / 2 - f0) * T)
    assert thd_dbc(x, FS, f0) < -100

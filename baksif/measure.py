"""Measurements on the benches' records: reading, phase-end sampling, tones, offset, settling.

Records come from ngspice 45 `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one
header line of column names (the scale first: `time` for a transient), then one row of
numbers a time point, each written as ` %.8e` (e.g. ` 1.00000000e-10`).  Anything else
(a missing file, a missing column, a short or garbled row, time that does not increase,
NaN or inf) raises RecordError: a figure is never read from a record that is not whole.

Tone figures are read on coherent windows (design review R10): an even number of samples
n with f*n/fs an integer, so every tone, harmonic and double-sampling spur (fs/2 +/- f)
sits on its own DFT bin.  The complex signal is z = i + j*q; a +f complex tone is
I = cos, Q = sin.  Image-band rejection counts both image products (design review R3):
the residue at -f of a -f run and the mirror that I/Q mismatch puts on +f.
"""

import math
import re
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record, or a window of one, that cannot give a figure."""


# ngspice's number format: sign, one digit, point, digits, exponent of two or three digits
_NUMBER = re.compile(r"^[-+]?\d\.\d+e[-+]\d{2,3}$")


def read_columns(path):
    """Every column of a wrdata record: {name: array}, in file order (scale first)."""
    p = Path(path)
    if not p.is_file():
        raise RecordError(f"{p}: no such record")
    text = p.read_text(errors="replace")
    lines = [(k + 1, ln) for k, ln in enumerate(text.splitlines()) if ln.strip()]
    if not lines:
        raise RecordError(f"{p}: empty record")
    names = lines[0][1].split()
    if all(_NUMBER.match(tok) for tok in names):
        raise RecordError(f"{p}: no header line of column names (set wr_vecnames)")
    low = [n.lower() for n in names]
    if len(set(low)) != len(low):
        raise RecordError(f"{p}: repeated column names {names} "
                          "(several scale columns: set wr_singlescale)")
    rows = []
    for lineno, ln in lines[1:]:
        toks = ln.split()
        if len(toks) != len(names):
            raise RecordError(f"{p}:{lineno}: {len(toks)} values for {len(names)} columns "
                              "(short or garbled row, truncated record?)")
        for tok in toks:
            if not _NUMBER.match(tok):
                what = "NaN or inf" if tok.lower().lstrip("+-") in ("nan", "inf") \
                    else "not an ngspice number"
                raise RecordError(f"{p}:{lineno}: value {tok!r} is {what}")
        rows.append([float(tok) for tok in toks])
    if len(rows) < 2:
        raise RecordError(f"{p}: {len(rows)} data rows, a record needs at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = names[int(np.argwhere(~np.isfinite(data))[0][1])]
        raise RecordError(f"{p}: non-finite value in column {bad}")
    return {n: data[:, k] for k, n in enumerate(names)}


def read_record(path, names):
    """A transient record: {"time": t, name: values for each of names}.

    Names match the header case-insensitively (ngspice writes them as the deck spelled
    them); time must increase strictly.
    """
    cols = read_columns(path)
    header = list(cols)
    if header[0].lower() != "time":
        raise RecordError(f"{path}: first column is {header[0]!r}, not time "
                          "(not a transient record)")
    t = cols[header[0]]
    steps = np.diff(t)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise RecordError(f"{path}: time not strictly increasing at row {k + 2} "
                          f"({t[k]:.8e} then {t[k + 1]:.8e})")
    by_low = {h.lower(): h for h in header}
    out = {"time": t}
    for name in names:
        h = by_low.get(name.lower())
        if h is None:
            raise RecordError(f"{path}: no column {name!r}; the record has {header}")
        out[name] = cols[h]
    return out


def phase_end_samples(t, x, t_first, ts, n):
    """x at t_first + i*ts, i = 0..n-1, by linear interpolation between record points."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if n < 1 or ts <= 0 or t.shape != x.shape or t.size < 2:
        raise RecordError(f"bad sampling request: n={n}, ts={ts}, "
                          f"{t.size} times against {x.size} values")
    times = t_first + ts * np.arange(n)
    eps = 1e-9 * ts
    if times[0] < t[0] - eps or times[-1] > t[-1] + eps:
        raise RecordError(f"samples from {times[0]:.6e} to {times[-1]:.6e} s lie outside the "
                          f"record ({t[0]:.6e} to {t[-1]:.6e} s): truncated record?")
    return np.interp(times, t, x)


def tone_bin(n, fs, f):
    """DFT bin of f (Hz, may be negative) in an n-sample window at fs; coherent windows only."""
    if n <= 0 or n % 2:
        raise RecordError(f"window of {n} samples: an even number is needed, so that the "
                          "double-sampling spurs at fs/2 +/- f fall on bins (R10)")
    b = f * n / fs
    if abs(b - round(b)) > 1e-9:
        raise RecordError(f"f = {f} Hz is not coherent with {n} samples at fs = {fs} Hz "
                          f"(f*n/fs = {b:.9f})")
    return int(round(b)) % n


def _window(i_samp, q_samp):
    i = np.asarray(i_samp, dtype=float)
    q = np.asarray(q_samp, dtype=float)
    if i.shape != q.shape or i.ndim != 1:
        raise RecordError(f"I and Q windows differ: {i.shape} against {q.shape}")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(q))):
        raise RecordError("non-finite sample in the I/Q window")
    return i + 1j * q


def complex_amplitudes(i_samp, q_samp, fs, f):
    """(A_plus, A_minus): complex amplitudes of exp(+j2 pi f t) and exp(-j2 pi f t) in i + jq.

    The phase is that at the window's first sample.
    """
    z = _window(i_samp, q_samp)
    n = z.size
    b = tone_bin(n, fs, f)
    bm = (-b) % n
    if b == bm:
        raise RecordError(f"f = {f} Hz sits at DC or fs/2: +f and -f share one bin")
    spec = np.fft.fft(z) / n
    return complex(spec[b]), complex(spec[bm])


def _db10(p):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(p)) if p > 0 else -math.inf


def image_rejection(z_pos_run, z_neg_run, fs, f, a_in):
    """Image-band rejection from a +f run (I = cos, Q = sin) and a -f run (I = cos, Q = -sin).

    ibr_db = 10 log10(P_plus / (P_residue + P_mirror)):
      P_plus    |A_plus|^2 of the +f run (the wanted output),
      P_residue |A_minus|^2 of the -f run (what the filter lets through at -f),
      P_mirror  |A_plus|^2 of the -f run (the image that I/Q mismatch puts on +f).
    gain_db, residue_db, mirror_db are relative to the input tone of amplitude a_in.
    """
    if not a_in > 0:
        raise RecordError(f"input amplitude {a_in} must be positive")
    a_plus, _ = complex_amplitudes(z_pos_run[0], z_pos_run[1], fs, f)
    a_mirror, a_residue = complex_amplitudes(z_neg_run[0], z_neg_run[1], fs, f)
    p_plus, p_res, p_mir = abs(a_plus) ** 2, abs(a_residue) ** 2, abs(a_mirror) ** 2
    image = p_res + p_mir
    if image > 0:
        ibr = _db10(p_plus / image)
    else:
        ibr = math.inf
    return {
        "ibr_db": ibr,
        "gain_db": _db10(p_plus / a_in ** 2),
        "residue_db": _db10(p_res / a_in ** 2),
        "mirror_db": _db10(p_mir / a_in ** 2),
    }


def _real_amplitudes(x, fs, f0):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise RecordError("the record must be one finite real window")
    n = x.size
    tone_bin(n, fs, f0)
    amp = np.abs(np.fft.rfft(x)) / n
    amp[1:n // 2] *= 2            # one-sided: DC and fs/2 bins are not doubled
    return n, amp


def _fold(k, n):
    """Bin k of an n-sample real record, folded into 0..n/2."""
    k %= n
    return n - k if k > n // 2 else k


def thd_dbc(x, fs, f0):
    """THD of a real window: harmonic bins 2..6 of f0 only, against the fundamental (dBc).

    The double-sampling spurs (fs/2 +/- f0) are not harmonics and stay out (R10); print
    them apart with spur_dbc.
    """
    n, amp = _real_amplitudes(x, fs, f0)
    b = _fold(tone_bin(n, fs, f0), n)
    if b == 0:
        raise RecordError("f0 must not sit on DC")
    p_h = 0.0
    for h in range(2, 7):
        k = _fold(tone_bin(n, fs, h * f0), n)
        if k in (0, b):
            raise RecordError(f"harmonic {h} of {f0} Hz folds onto bin {k}: THD is undefined")
        p_h += amp[k] ** 2
    if amp[b] == 0:
        raise RecordError("no fundamental in the record")
    return _db10(p_h / amp[b] ** 2)


def spur_dbc(x, fs, f0, f):
    """Power at f (folded into the first Nyquist zone) against the fundamental at f0 (dBc)."""
    n, amp = _real_amplitudes(x, fs, f0)
    b = _fold(tone_bin(n, fs, f0), n)
    k = _fold(tone_bin(n, fs, f), n)
    if amp[b] == 0:
        raise RecordError("no fundamental in the record")
    return _db10(amp[k] ** 2 / amp[b] ** 2)


def offset_pct(diff_samples, full_scale=20e-6):
    """|mean| of the differential output current over whole clock periods, % of FS peak.

    Phase-end samples alternate between the A and B memories of each double-sampling pair,
    so whole periods are an even number of samples; an odd count is refused.
    """
    d = np.asarray(diff_samples, dtype=float)
    if d.ndim != 1 or d.size < 2 or d.size % 2:
        raise RecordError(f"offset needs whole clock periods (an even number of phase-end "
                          f"samples), got {d.size}")
    if not np.all(np.isfinite(d)):
        raise RecordError("non-finite sample in the offset window")
    return float(abs(np.mean(d)) / full_scale * 100.0)


def common_mode(p, n):
    """Mean common-mode current (p + n)/2 of a balanced pair."""
    p = np.asarray(p, dtype=float)
    n = np.asarray(n, dtype=float)
    if p.shape != n.shape or p.size == 0 or not (np.all(np.isfinite(p))
                                                   and np.all(np.isfinite(n))):
        raise RecordError("common mode needs two finite windows of one length")
    return float(np.mean((p + n) / 2))


def settle_time(t_samples, v_samples, tol=0.01, n_final=5):
    """First sample time after which every later sample stays within tol of the final value.

    final = mean of the last n_final samples; the band is tol*|final|.  The record must
    then stay inside the band for at least 4*n_final samples, or it never settled (a slow
    ramp looks settled in its last few samples, never over 4*n_final of them); a record
    shorter than 8*n_final samples is too short to judge.  Both raise RecordError.
    """
    t = np.asarray(t_samples, dtype=float)
    v = np.asarray(v_samples, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise RecordError("settle_time needs times and values of one length")
    n_hold = 4 * n_final
    if v.size < 2 * n_hold:
        raise RecordError(f"{v.size} samples are too few to judge settling "
                          f"(need {2 * n_hold})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RecordError("non-finite sample in the settling record")
    final = float(np.mean(v[-n_final:]))
    if final == 0:
        raise RecordError("final value is zero: a relative band is undefined")
    out = np.abs(v - final) > tol * abs(final)
    if not out.any():
        return float(t[0])
    last_out = int(np.flatnonzero(out)[-1])
    if last_out >= v.size - n_hold:
        raise RecordError(f"never settles: still outside +/-{tol:g} of {final:.6g} at "
                          f"t = {t[last_out]:.6e} s, within the last {n_hold} samples")
    return float(t[last_out + 1])


# ---- phase-end sampling of the benches' records ----
TS = 1 / 13e6           # one phase: double sampling of the 6.5 MHz bench clock (76.92 ns)
T_EDGE0 = 20.5e-9       # the benches' first clock edge (mid-edge of a 1 ns rise at 20 ns)
T_BEFORE_EDGE = 3e-9    # a phase-end sample is read this long before the clock edge


def window_start(t_stop, n, ts=TS, t_edge0=T_EDGE0):
    """Time of the first of the last n phase-end samples before t_stop.

    Phase ends are the clock edges t_edge0 + k*ts; each sample is read T_BEFORE_EDGE
    before its edge, when the memories have settled and the early phase has not yet opened
    the memory switches.
    """
    k_last = int((t_stop - t_edge0) // ts)
    if k_last - n + 1 < 1:
        raise RecordError(f"{n} phase ends do not fit before t = {t_stop:.3e} s")
    return t_edge0 + (k_last - n + 1) * ts - T_BEFORE_EDGE


def tone_amplitude(x, fs, f0):
    """Peak amplitude of the tone at f0 in a real coherent window."""
    n, amp = _real_amplitudes(x, fs, f0)
    b = _fold(tone_bin(n, fs, f0), n)
    if amp[b] == 0:
        raise RecordError("no tone in the record")
    return float(amp[b])


def phase_end_window(rec, names, t_stop, n):
    """{name: the last n phase-end samples before t_stop} of a record from read_record."""
    t0 = window_start(t_stop, n)
    return {name: phase_end_samples(rec["time"], rec[name], t0, TS, n) for name in names}


# ---- worst of the paths, and windows that must have stopped moving ----
# The rows judge the worse of the I and Q paths; the choice lives here, where the tests
# hold it with unequal pairs in both orders (design review R18).

def worst_offset_pct(diff_i, diff_q, full_scale=20e-6):
    """The larger of the I and Q paths' offsets, % of FS peak (the row judges the worse)."""
    return max(offset_pct(diff_i, full_scale), offset_pct(diff_q, full_scale))


def worst_thd_dbc(i_samp, q_samp, fs, f0):
    """The higher (worse) of the I and Q paths' THD, dBc."""
    return max(thd_dbc(i_samp, fs, f0), thd_dbc(q_samp, fs, f0))


def worst_spur_dbc(i_samp, q_samp, fs, f0, f):
    """The higher of the I and Q paths' spur at f, dBc."""
    return max(spur_dbc(i_samp, fs, f0, f), spur_dbc(q_samp, fs, f0, f))


def _db20(a):
    return 20 * math.log10(a) if a > 0 else -math.inf


def tone_still_moving(prev, last, fs, f0, amp_tol_db=0.05, thd_tol_db=1.0,
                      thd_floor_dbc=-60.0):
    """How much a tone window moved against the window before it; raises if too much.

    prev and last are (i, q) windows of equal length.  The complex tone's amplitude at f0
    (f0 may be negative) must agree within amp_tol_db, and the worse path's THD within
    thd_tol_db unless both windows read below thd_floor_dbc (a transient decaying under
    the floor no longer decides a row).  A window that still moves reads the start-up
    transient, not the circuit (design review R22): RecordError.
    Returns {"amp_move_db": ..., "thd_move_db": ...} (last minus prev).
    """
    a_prev = abs(complex_amplitudes(prev[0], prev[1], fs, abs(f0))[0 if f0 > 0 else 1])
    a_last = abs(complex_amplitudes(last[0], last[1], fs, abs(f0))[0 if f0 > 0 else 1])
    amp_move = _db20(a_last) - _db20(a_prev)
    if not abs(amp_move) <= amp_tol_db:
        raise RecordError(f"the tone at {f0:g} Hz moved {amp_move:+.3f} dB against the window "
                          f"before (limit {amp_tol_db} dB): not settled")
    out = {"amp_move_db": amp_move}
    if thd_tol_db is not None:
        thd_prev = worst_thd_dbc(prev[0], prev[1], fs, abs(f0))
        thd_last = worst_thd_dbc(last[0], last[1], fs, abs(f0))
        thd_move = thd_last - thd_prev
        if max(thd_prev, thd_last) > thd_floor_dbc and not abs(thd_move) <= thd_tol_db:
            raise RecordError(f"THD moved from {thd_prev:.2f} to {thd_last:.2f} dBc against "
                              f"the window before (limit {thd_tol_db} dB above "
                              f"{thd_floor_dbc} dBc): not settled")
        out["thd_move_db"] = thd_move
    return out


def offset_still_moving(prev_diff, last_diff, tol_pct, full_scale=20e-6):
    """Signed offsets of two whole-period windows must agree within tol_pct of FS.

    Returns the move (last minus prev, % of FS); raises RecordError past tol_pct: an
    offset read that still drifts is no figure (design review R19).
    """
    for d in (prev_diff, last_diff):
        offset_pct(d, full_scale)          # whole periods, finite: or RecordError
    move = (np.mean(last_diff) - np.mean(prev_diff)) / full_scale * 100.0
    if not abs(move) <= tol_pct:
        raise RecordError(f"the offset moved {move:+.4f} % of FS between the two reads "
                          f"(limit {tol_pct} %): not settled")
    return float(move)


def tone_gains_db(i_samp, q_samp, fs, freqs, a_in):
    """Gain (dB) of the complex output at each signed frequency against an input tone of
    amplitude a_in there (multi-tone: every tone coherent with the window)."""
    if not a_in > 0:
        raise RecordError(f"input amplitude {a_in} must be positive")
    out = {}
    for f in freqs:
        if f == 0:
            raise RecordError("a tone at DC has no sign")
        a_plus, a_minus = complex_amplitudes(i_samp, q_samp, fs, abs(f))
        out[f] = _db20(abs(a_plus if f > 0 else a_minus) / a_in)
    return out

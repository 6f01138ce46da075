"""Each bench's post script run on a synthetic record with known figures (review R18).

The records are written here, in ngspice's wrdata form, into a temporary folder: outputs
held for a whole phase at a value known in advance (as the SI memories hold them), rails
that rise as known exponentials.  The scripts run as signoff runs them (SIGNOFF_DIR,
SIGNOFF_VDD) and every figure they print is held to its known value.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from baksif import measure, synth

ROOT = Path(__file__).resolve().parent.parent
TS = measure.TS
W = 2 * math.pi * 1e6


def write_record(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in data:
            fh.write("".join(f" {v:.8e} " for v in row) + "\n")


def held(t, f):
    """f evaluated at the start of each phase and held through it (0 before the first edge)."""
    k = np.floor((t - measure.T_EDGE0 - 1e-9) / TS)
    t_k = measure.T_EDGE0 + k * TS
    return np.where(k >= 0, f(t_k), 0.0)


def run_post(script, folder, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env, cwd=ROOT,
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name.strip()] = float(value)
    return r.returncode, figs, r.stderr


def rail(t, t0, tau, v=0.87):
    return np.where(t > t0, v * (1 - np.exp(-(t - t0) / tau)), 0.0)


# ---- tone ---------------------------------------------------------------------------
T_SW, T_END = 12e-6, 20e-6
A = 10e-6
GAIN, RES, MIR, H2 = 10 ** (-0.5 / 20), 10 ** (-33 / 20), 10 ** (-45 / 20), 10 ** (-52 / 20)


def tone_record(folder, tau1=0.4e-6, grow=0.0):
    t = np.arange(0, T_END + 2e-9, 2e-9)

    def i_out(tk):
        pos = GAIN * A * np.cos(W * tk) * (1 + grow * tk / T_SW) + H2 * A * np.cos(2 * W * tk)
        neg = A * (RES + MIR) * np.cos(W * tk)
        return np.where(tk < T_SW, pos, neg)

    def q_out(tk):
        pos = GAIN * A * np.sin(W * tk) * (1 + grow * tk / T_SW)
        neg = A * (-RES + MIR) * np.sin(W * tk)
        return np.where(tk < T_SW, pos, neg)

    i, q = held(t, i_out), held(t, q_out)
    cm = 0.5e-6
    write_record(folder / "tone.dat", {
        "time": t, "v(vdda)": rail(t, 0.1e-6, tau1),
        "i(vsup)": np.full(t.size, -0.6e-3), "i(vlim)": np.full(t.size, 0.05e-3),
        "i(voip)": cm + i / 2, "i(voin)": cm - i / 2, "i(voqp)": cm + q / 2,
        "i(voqn)": cm - q / 2})


def test_tone_post_reads_known_figures(tmp_path):
    tone_record(tmp_path)
    rc, f, err = run_post("tone_post.py", tmp_path)
    assert rc == 0, err
    assert f["gain_db"] == pytest.approx(-0.5, abs=0.01)
    assert f["residue_db"] == pytest.approx(-33.0, abs=0.01)
    assert f["mirror_db"] == pytest.approx(-45.0, abs=0.01)
    ibr = 10 * math.log10(GAIN ** 2 / (RES ** 2 + MIR ** 2))
    assert f["ibr_db"] == pytest.approx(ibr, abs=0.01)
    assert f["thd_dbc"] == pytest.approx(-52.0 + 0.5, abs=0.01)     # H2 against GAIN*A
    assert f["power_mw"] == pytest.approx(1.2 * 0.55, rel=1e-3)
    # the rail: 1 % of final after tau*ln(100) from its start, read on phase-end samples
    assert f["settle_us"] == pytest.approx(0.1 + 0.4 * math.log(100), abs=TS * 1e6)
    assert f["ocm_pos_ua"] == pytest.approx(0.5, abs=1e-6)
    assert f["ripple_pct"] == pytest.approx(0.0, abs=1e-6)


def test_tone_post_refuses_a_tone_still_growing(tmp_path):
    tone_record(tmp_path, grow=0.05)          # 5 % over 12 us: 0.07 dB between windows
    rc, f, err = run_post("tone_post.py", tmp_path)
    assert rc != 0 and "gain_db" not in f and "not settled" in err


def test_tone_post_refuses_a_window_too_soon_after_the_rail(tmp_path):
    tone_record(tmp_path, tau1=1.2e-6)        # the rail settles at 5.6 us: 6.4 us left
    rc, f, err = run_post("tone_post.py", tmp_path)
    assert rc == 0, err
    tone_record(tmp_path, tau1=1.4e-6)        # settles at 6.55 us: under 6 us before 12 us
    rc, f, err = run_post("tone_post.py", tmp_path)
    assert rc != 0 and "after the rail settled" in err


# ---- offset -------------------------------------------------------------------------

def offset_record(folder, d_i, d_q, drift=0.0):
    t = np.arange(0, 6e-6 + 2e-9, 2e-9)
    alt = held(t, lambda tk: 0.05e-6 * (-1.0) ** np.round((tk - measure.T_EDGE0) / TS))
    di = d_i + alt + drift * t / 6e-6
    dq = d_q - alt
    write_record(folder / "offset.dat", {
        "time": t, "v(vdda)": np.full(t.size, 0.87), "i(voip)": 1e-6 + di / 2,
        "i(voin)": 1e-6 - di / 2, "i(voqp)": 1e-6 + dq / 2, "i(voqn)": 1e-6 - dq / 2})


@pytest.mark.parametrize("d_i, d_q, worst", [(0.3e-6, -0.5e-6, 2.5), (-0.5e-6, 0.3e-6, 2.5)])
def test_offset_post_reads_the_worse_path(tmp_path, d_i, d_q, worst):
    offset_record(tmp_path, d_i, d_q)
    rc, f, err = run_post("offset_post.py", tmp_path)
    assert rc == 0, err
    assert f["offset_pct"] == pytest.approx(worst, abs=1e-4)
    assert f["offset_i_pct"] == pytest.approx(abs(d_i) / 20e-6 * 100, abs=1e-4)
    assert f["offset_q_pct"] == pytest.approx(abs(d_q) / 20e-6 * 100, abs=1e-4)


def test_offset_post_refuses_a_drifting_read(tmp_path):
    offset_record(tmp_path, 0.3e-6, 0.1e-6, drift=0.3e-6)     # 50 nA a us: 0.25 % of FS
    rc, f, err = run_post("offset_post.py", tmp_path)
    assert rc != 0 and "offset_pct" not in f and "not settled" in err


# ---- iq -----------------------------------------------------------------------------

@pytest.mark.parametrize("a_i, a_q", [(1.0e-6, 0.9e-6), (0.9e-6, 1.0e-6)])
def test_iq_post_reads_a_known_mismatch(tmp_path, a_i, a_q):
    t = np.arange(0, 6e-6 + 2e-9, 2e-9)
    i = held(t, lambda tk: a_i * np.cos(W * tk))
    q = held(t, lambda tk: a_q * np.sin(W * tk))
    write_record(tmp_path / "iq.dat", {
        "time": t, "v(vdda)": np.full(t.size, 0.87), "i(vfip)": i / 2, "i(vfin)": -i / 2,
        "i(vfqp)": q / 2, "i(vfqn)": -q / 2})
    rc, f, err = run_post("iq_post.py", tmp_path)
    assert rc == 0, err
    assert f["iq_mismatch_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-3)
    assert f["i_amp_ua"] == pytest.approx(a_i * 1e6, rel=1e-4)
    sys.path.insert(0, str(ROOT / "benches"))
    import iq_post
    ideal = iq_post.ideal_forward_ua() * 1e-6
    assert f["gain_err_db"] == pytest.approx(20 * math.log10(0.95e-6 / ideal), abs=1e-3)


def test_iq_post_at_full_scale_reads_against_twice_the_ideal(tmp_path):
    # the iq_fs bench (--fs): the same record read against the ideal at 20 uA, so a forward
    # output of 0.95 of the half-scale ideal is 6 dB under the full-scale one
    sys.path.insert(0, str(ROOT / "benches"))
    import iq_post
    ideal = iq_post.ideal_forward_ua() * 1e-6
    t = np.arange(0, 6e-6 + 2e-9, 2e-9)
    i = held(t, lambda tk: 0.95 * ideal * np.cos(W * tk))
    q = held(t, lambda tk: 0.95 * ideal * np.sin(W * tk))
    write_record(tmp_path / "iq.dat", {
        "time": t, "v(vdda)": np.full(t.size, 0.87), "i(vfip)": i / 2, "i(vfin)": -i / 2,
        "i(vfqp)": q / 2, "i(vfqn)": -q / 2})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.08")
    figs = {}
    for args, expect in (([], 20 * math.log10(0.95)), (["--fs"], 20 * math.log10(0.475))):
        r = subprocess.run([sys.executable, str(ROOT / "benches" / "iq_post.py")] + args,
                           env=env, cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        figs = dict(line.split(" = ") for line in r.stdout.splitlines())
        assert float(figs["gain_err_db"]) == pytest.approx(expect, abs=1e-3)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "iq_post.py"), "--half"],
                       env=env, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "gain_err_db" not in r.stdout


# ---- passband -----------------------------------------------------------------------

def test_passband_post_reads_a_known_edge_error(tmp_path):
    freqs = (0.4e6, 1.0e6, 1.6e6, -0.4e6, -1.0e6, -1.6e6)
    ideal = np.abs(synth.response(np.array(freqs)))
    # the transistors as the ideal, 0.3 dB low overall, 1.6 MHz another 0.2 dB low
    g = ideal * 10 ** (-0.3 / 20)
    g[2] *= 10 ** (-0.2 / 20)
    t = np.arange(0, 18e-6 + 2e-9, 2e-9)

    def z_out(tk):
        return sum(1.5e-6 * gk * np.exp(1j * (2 * math.pi * f * tk + 0.7 * j))
                   for j, (f, gk) in enumerate(zip(freqs, g)))

    i = held(t, lambda tk: z_out(tk).real)
    q = held(t, lambda tk: z_out(tk).imag)
    write_record(tmp_path / "passband.dat", {
        "time": t, "v(vdda)": np.full(t.size, 0.87), "i(voip)": i / 2, "i(voin)": -i / 2,
        "i(voqp)": q / 2, "i(voqn)": -q / 2})
    rc, f, err = run_post("passband_post.py", tmp_path)
    assert rc == 0, err
    assert f["edge_err_db"] == pytest.approx(0.2, abs=1e-3)
    assert f["gain_p1_0_db"] == pytest.approx(20 * math.log10(ideal[1]) - 0.3, abs=1e-3)
    assert f["gain_m1_0_db"] == pytest.approx(20 * math.log10(ideal[4]) - 0.3, abs=1e-3)


def test_tone_fs_post_reads_known_figures(tmp_path):
    t = np.arange(0, 12e-6 + 2e-9, 2e-9)
    a = 20e-6 * 10 ** (-0.8 / 20)
    h3 = a * 10 ** (-47 / 20)
    i = held(t, lambda tk: a * np.cos(W * tk))
    q = held(t, lambda tk: a * np.sin(W * tk) + h3 * np.sin(3 * W * tk))
    write_record(tmp_path / "tone_fs.dat", {
        "time": t, "v(vdda)": np.full(t.size, 0.87), "i(voip)": i / 2, "i(voin)": -i / 2,
        "i(voqp)": q / 2, "i(voqn)": -q / 2})
    rc, f, err = run_post("tone_fs_post.py", tmp_path)
    assert rc == 0, err
    assert f["gain_db"] == pytest.approx(-0.8, abs=1e-3)
    assert f["thd_dbc"] == pytest.approx(-47.0, abs=1e-3)       # the Q path, the worse


# ---- phase (cell bench, by hand) ------------------------------------------------------

def phase_record(th, j_first, states, sh, ncp=30, n_ph=26):
    """A phase bench record: p1e high in even phases j, p2e in odd ones (up 1 ns after the
    edge, down 3 ns before the next); the memory that samples in phase j takes states[k]
    (k = j - j_first, sign alternating with k) and holds it to its next sampling; the S/H
    delivers sh[k] in phase k.  ncp copy units read each memory."""
    t = np.arange(0, measure.T_EDGE0 + (j_first + n_ph + 2) * th, th / 200)
    j = np.floor((t - measure.T_EDGE0) / th).astype(int)
    u = t - measure.T_EDGE0 - j * th
    on = (j >= 0) & (u > 1e-9) & (u < th - 3e-9)
    p1e = np.where(on & (j % 2 == 0), 1.2, 0.0)
    p2e = np.where(on & (j % 2 == 1), 1.2, 0.0)
    k = j - j_first
    sgn = (-1.0) ** (np.arange(n_ph) - 1)
    val = {0: np.zeros(t.size), 1: np.zeros(t.size)}
    shv = np.zeros(t.size)
    for kk in range(-2, n_ph):
        x = states[kk] * sgn[kk] if kk >= 0 else 0.0
        jj = j_first + kk
        held_from = measure.T_EDGE0 + (jj + 1) * th - 3e-9     # the memory's switch opens
        held_to = held_from + 2 * th
        m = (t >= held_from) & (t < held_to)
        val[jj % 2][m] = x
        if kk >= 0:
            shv[k == kk] = sh[kk]
    c = ncp / 64
    return {"time": t, "v(vdda)": np.full(t.size, 0.93), "v(p1e)": p1e, "v(p2e)": p2e,
            "i(VAp)": c * val[0], "i(VAn)": -c * val[0], "i(VBp)": c * val[1],
            "i(VBn)": -c * val[1], "i(VSp)": shv, "i(VSn)": -shv}


def phase_states(a, loss, step_err=0.0, n_ph=26):
    """One step of a in phase 1, a hold losing loss a transfer, three steps of a in phases
    11-13, a hold: each step short by step_err of itself."""
    s = np.zeros(n_ph)
    for k in range(1, n_ph):
        s[k] = s[k - 1] * (1 - loss) + (a * (1 - step_err) if k in (1, 11, 12, 13) else 0.0)
    return s


def test_phase_post_reads_known_figures(tmp_path):
    a = 8.86e-6
    sh = np.array([a if k in (1, 11, 12, 13) else 0.0 for k in range(26)])
    write_record(tmp_path / "phase_slow.dat",
                 phase_record(4 * TS, 10, phase_states(a, 0.004), sh))
    write_record(tmp_path / "phase_fast.dat",
                 phase_record(TS, 56, phase_states(a, 0.006, step_err=0.01), sh * 0.995))
    rc, f, err = run_post("phase_post.py", tmp_path)
    assert rc == 0, err
    assert f["eps_q_slow_pct"] == pytest.approx(0.4, abs=1e-6)
    assert f["eps_fs_slow_pct"] == pytest.approx(0.4, abs=1e-6)
    assert f["eps_q_pct"] == pytest.approx(0.6, abs=1e-6)
    assert f["settle_fs_pct"] == pytest.approx(0.2, abs=1e-6)
    assert f["sh_q_pct"] == pytest.approx(-0.5, abs=1e-6)
    # the fast run's holds lose 0.6 % where the slow's lose 0.4: the step figure takes out
    # only the slow loss, so 0.2 % of the state held before the step comes in with it
    assert f["step_q_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert f["state_q_ua"] == pytest.approx(1e6 * np.mean(phase_states(a, 0.004)[2:11]), abs=1e-3)
    assert f["tsamp_ns"] == pytest.approx(1e9 * (TS - 4e-9), abs=0.5)


@pytest.mark.parametrize("script", ["tone_post.py", "offset_post.py", "iq_post.py",
                                    "passband_post.py", "tone_fs_post.py", "cmkick_post.py",
                                    "phase_post.py"])
def test_post_without_its_record_fails(tmp_path, script):
    rc, f, err = run_post(script, tmp_path)
    assert rc != 0 and not f


def test_cmkick_deck_writes_out_the_top_cell_as_it_is():
    """benches/cmkick.sp writes the top cell's blocks and wire loads out (to reach cint2's
    nodes for its second kick): they must stay those of cells/baksif.sp, vss on 0."""
    top = (ROOT / "cells" / "baksif.sp").read_text()
    body = top[top.index(".subckt baksif"):top.index(".ends baksif")]
    want = [" ".join(ln.split()).replace(" vss ", " 0 ") for ln in body.splitlines()[1:]
            if ln.startswith("X")]
    deck = (ROOT / "benches" / "cmkick.sp").read_text()
    got = [" ".join(ln.split()) for ln in deck.splitlines()
           if ln.startswith(("XCLK", "XREG", "XSH", "XC1", "XC2", "XC3", "XW"))]
    assert got == want

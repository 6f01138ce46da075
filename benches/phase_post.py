"""Post script of the phase bench (benches/phase.sp): the error left at each phase end.

Reads phase_fast.dat (the bench clock) and phase_slow.dat (the same stimulus on a clock
kslow times slower, whose phases settle fully) in $SIGNOFF_DIR.  Each memory's held current
is its copy's current times 64/ncp, read 1 ns before its partner's early phase falls (the
end of the memory's hold, before the edge that frees its dummy); the core's state after
phase k is the differential current of the memory that sampled in phase k, (X+ - X-)/2.
Prints, the state's alternating sign removed (the two memories of a node hold opposite
currents), for segment 1 (one full-scale step, state 8.9 uA a side: "q", about a quarter of
the largest) and segment 2 (three more steps, 35 uA: "fs"):
  step_q_pct, step_fs_pct   error left at the phase end by a step (fast against slow, the
                    growth of their difference in the step's phase less what the difference
                    already held loses in a transfer), in % of the step; fs: the worst of 3
  sh_q_pct, sh_fs_pct       the S/H's share: its delivered current, fast against slow, in
                    those phases, in % of the step
  core_q_pct, core_fs_pct   step minus the S/H's share: the core's own
  lag_fs_pct        what the phase after the last step adds to the difference (a lag that
                    comes out a phase late), in % of the step
  eps_q_pct, eps_fs_pct     mean loss a transfer over the hold that follows, bench clock
  eps_q_slow_pct, eps_fs_slow_pct   the same on the slow clock (injection, output
                    conductance, the dummies' race: what the phase's time does not change)
  settle_q_pct, settle_fs_pct       eps - eps_slow: the settling loss a transfer
  state_q_ua, state_fs_ua   the states held (slow clock), a side
  tsamp_ns          the memory switches' shortest on-time (p1e above half its high level)
  cm_ua             largest common-mode current of a memory pair over the read phases
and writes each phase's states, fast and slow, in phase_table.txt.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

NAMES = ["v(vdda)", "v(p1e)", "v(p2e)", "i(vap)", "i(van)", "i(vbp)", "i(vbn)", "i(vsp)", "i(vsn)"]
J1, JS = 56, 10          # first input phase of the bench clock and of the slow clock (deck)
N_PH = 26               # phases read from the first input phase (deck)
SEG2 = 10               # segment 2 starts this many phases after segment 1 (deck)
T_READ = 1e-9           # read this long before the partner's early phase falls


def falls(t, v, level):
    """Times where v falls through level, interpolated."""
    i = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[i] + (v[i] - level) * (t[i + 1] - t[i]) / (v[i] - v[i + 1])


def rises(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def states(path, j_first, ncp, th):
    """Per phase k = 0..N_PH-1 from the first input phase: the state (differential, a side)
    of the memory that sampled in it, the common mode of that pair, and the switch on-times."""
    rec = measure.read_record(path, NAMES)
    t = rec["time"]
    half = 0.5 * float(np.max(rec["v(p1e)"]))
    f1 = falls(t, rec["v(p1e)"], half)
    f2 = falls(t, rec["v(p2e)"], half)
    r1 = rises(t, rec["v(p1e)"], half)
    scale = 64.0 / ncp
    out, cm, shv = [], [], []
    # phase j (0-based from the first clock edge): even = phi1 (memory A samples, frozen
    # at the p1e fall that ends it, held until the next p2e fall), odd = phi2 (memory B)
    for k in range(N_PH):
        j = j_first + k
        if j % 2 == 0:
            ends, hold_end, p, m = f1, f2, "i(vap)", "i(van)"
        else:
            ends, hold_end, p, m = f2, f1, "i(vbp)", "i(vbn)"
        t_start = measure.T_EDGE0 + j * th
        t_freeze = ends[ends > t_start][0]
        later = hold_end[hold_end > t_freeze + 5e-9]
        if later.size == 0:
            raise measure.RecordError(f"{path}: no hold end after phase {j}")
        tr = later[0] - T_READ
        xp = np.interp(tr, t, rec[p]) * scale
        xm = np.interp(tr, t, rec[m]) * scale
        out.append(0.5 * (xp - xm))
        cm.append(0.5 * (xp + xm))
        ts = t_freeze - T_READ
        shv.append(0.5 * (np.interp(ts, t, rec["i(vsp)"]) - np.interp(ts, t, rec["i(vsn)"])))
    on = []
    for r in r1[r1 > measure.T_EDGE0 + j_first * th]:
        f = f1[f1 > r]
        if f.size:
            on.append(f[0] - r)
    return np.array(out), np.array(cm), np.array(shv), min(on)


def hold_loss(s, k0, k1):
    """Mean loss a transfer of |s| over phases k0..k1 (a geometric fit)."""
    a = np.abs(s[k0:k1 + 1])
    return 1.0 - (a[-1] / a[0]) ** (1.0 / (k1 - k0))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    ncp = float(os.environ.get("PHASE_NCP", "30"))
    kslow = float(os.environ.get("PHASE_KSLOW", "4"))
    fast, cmf, shf, on_f = states(run / "phase_fast.dat", J1, ncp, measure.TS)
    slow, cms, shs, _ = states(run / "phase_slow.dat", JS, ncp, kslow * measure.TS)
    # the two memories of a node hold opposite currents: the state's sign alternates
    sgn = np.sign(slow[1]) * (-1.0) ** (np.arange(N_PH) - 1)
    ff, ss = fast * sgn, slow * sgn
    sgn_sh = np.sign(shs[1])
    shf, shs = shf * sgn_sh, shs * sgn_sh
    d = ff - ss
    # the core takes segment 1's step in phase 1 and segment 2's in phases S2..S2+2 (the
    # S/H samples the mixer one phase before); the holds are read from the second transfer
    # after the last step
    s2 = SEG2 + 1
    eps_q_slow = hold_loss(ss, 3, SEG2)
    eps_fs_slow = hold_loss(ss, s2 + 4, N_PH - 1)
    step_q = ss[1] - ss[0]
    step_fs = [ss[k] - ss[k - 1] * (1 - eps_fs_slow) for k in range(s2, s2 + 3)]
    # a step phase's own error: the growth of (fast - slow) in it, less what the discrepancy
    # already held loses in a transfer
    e_q = (d[1] - d[0]) / step_q
    e_fs = [(d[k] - d[k - 1] * (1 - eps_fs_slow)) / st for k, st in zip(range(s2, s2 + 3), step_fs)]
    # the S/H's share: its delivered current, fast against slow, in the same phases
    sh_q = (shf[1] - shs[1]) / step_q
    sh_fs = [(shf[k] - shs[k]) / st for k, st in zip(range(s2, s2 + 3), step_fs)]
    k_worst = int(np.argmax(np.abs(e_fs)))
    figs = {
        "step_q_pct": 100 * e_q,
        "step_fs_pct": 100 * e_fs[k_worst],
        "sh_q_pct": 100 * sh_q,
        "sh_fs_pct": 100 * sh_fs[k_worst],
        "core_q_pct": 100 * (e_q - sh_q),
        "core_fs_pct": 100 * (e_fs[k_worst] - sh_fs[k_worst]),
        "lag_fs_pct": 100 * (d[s2 + 3] - d[s2 + 2] * (1 - eps_fs_slow)) / step_fs[-1],
        "eps_q_pct": 100 * hold_loss(ff, 3, SEG2),
        "eps_fs_pct": 100 * hold_loss(ff, s2 + 4, N_PH - 1),
        "eps_q_slow_pct": 100 * eps_q_slow,
        "eps_fs_slow_pct": 100 * eps_fs_slow,
    }
    figs["settle_q_pct"] = figs["eps_q_pct"] - figs["eps_q_slow_pct"]
    figs["settle_fs_pct"] = figs["eps_fs_pct"] - figs["eps_fs_slow_pct"]
    figs["state_q_ua"] = 1e6 * float(np.mean(ss[2:SEG2 + 1]))
    figs["state_fs_ua"] = 1e6 * float(np.mean(ss[s2 + 3:]))
    figs["tsamp_ns"] = 1e9 * on_f
    figs["cm_ua"] = 1e6 * float(np.max(np.abs(cmf)))
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    with open(run / "phase_table.txt", "w") as fh:
        for k in range(N_PH):
            fh.write(f"phase {k:2d}: fast {1e6 * ff[k]:9.4f} uA  slow {1e6 * ss[k]:9.4f} uA  "
                     f"diff {1e9 * d[k]:8.1f} nA  cm {1e6 * cmf[k]:7.3f} uA  "
                     f"S/H out fast {1e6 * shf[k]:8.4f} slow {1e6 * shs[k]:8.4f} uA\n")


if __name__ == "__main__":
    main()

"""Post script of the tone bench: figures from tone.dat (phase-end samples).

Reads the record that benches/tone.sp wrote in $SIGNOFF_DIR and prints `name = number`
lines.  Any defect of the record raises (baksif.measure.RecordError): no figure then.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

TS = measure.TS
T_SW, T_END = 12e-6, 20e-6  # the deck's switch from +1 to -1 MHz, and its stop time
N_WIN = 26              # 2 us windows: the 1 MHz tone and its harmonics on bins (R10)
AFTER_SETTLE = 6e-6     # each read window ends at least this long after the rail settles (R22)
A_IN = 10e-6            # half full scale, differential peak
FS = 1 / TS


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])     # the corner's supply: no default
    names = ["v(vdda)", "i(vsup)", "i(vlim)", "i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    rec = measure.read_record(run / "tone.dat", names)
    t = rec["time"]

    # the output current is read into the limiter (zero-volt source from filter to limiter)
    outs = ["i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    runs = []
    for t_stop in (T_SW, T_END):
        s = measure.phase_end_window(rec, outs, t_stop, N_WIN)
        i = s["i(voip)"] - s["i(voin)"]
        q = s["i(voqp)"] - s["i(voqn)"]
        cm = measure.common_mode(np.concatenate([s["i(voip)"], s["i(voqp)"]]),
                                 np.concatenate([s["i(voin)"], s["i(voqn)"]]))
        # the window before, to show this one no longer moves (R22)
        b = measure.phase_end_window(rec, outs, t_stop - N_WIN * TS, N_WIN)
        before = (b["i(voip)"] - b["i(voin)"], b["i(voqp)"] - b["i(voqn)"])
        runs.append((measure.window_start(t_stop, N_WIN), i, q, cm, before))
    # +1 MHz: amplitude and THD steady; -1 MHz: the residue's amplitude steady
    move_pos = measure.tone_still_moving(runs[0][4], runs[0][1:3], FS, 1e6)
    move_neg = measure.tone_still_moving(runs[1][4], runs[1][1:3], FS, -1e6,
                                         amp_tol_db=0.3, thd_tol_db=None)
    ibr = measure.image_rejection(runs[0][1:3], runs[1][1:3], FS, 1e6, A_IN)
    thd = measure.worst_thd_dbc(runs[0][1], runs[0][2], FS, 1e6)
    spur = measure.worst_spur_dbc(runs[0][1], runs[0][2], FS, 1e6, FS / 2 - 1e6)

    # rail: phase-end samples from the start to t_sw
    n_rail = int((T_SW - measure.T_EDGE0) // TS) - 1
    t_r = measure.window_start(T_SW, n_rail) + TS * np.arange(n_rail)
    v_r = measure.phase_end_samples(t, rec["v(vdda)"], t_r[0], TS, n_rail)
    if v_r[-1] < 0.5:
        raise measure.RecordError(f"the rail never started (vdda = {v_r[-1]:.3f} V)")
    settle_us = measure.settle_time(t_r, v_r, tol=0.01) * 1e6
    # the read windows start after the rail has settled, with 6 us to spare (R22)
    if runs[0][0] + N_WIN * TS < settle_us * 1e-6 + AFTER_SETTLE:
        raise measure.RecordError(f"the +1 MHz window ends {(runs[0][0] + N_WIN * TS)*1e6:.2f} us, "
                                  f"under {AFTER_SETTLE*1e6:.0f} us after the rail settled "
                                  f"({settle_us:.2f} us)")
    w = (t >= runs[0][0]) & (t <= runs[0][0] + N_WIN * TS)
    v_w = rec["v(vdda)"][w]
    ripple_pct = (v_w.max() - v_w.min()) / v_w.mean() * 100

    # power over the first window (whole clock periods), the limiter's own current excluded
    i_sup = -rec["i(vsup)"][w]
    i_lim = rec["i(vlim)"][w]
    tw = t[w]
    power_mw = vdd * (np.trapezoid(i_sup, tw) - np.trapezoid(i_lim, tw)) / (tw[-1] - tw[0]) * 1e3

    print(f"gain_db = {ibr['gain_db']:.4f}")
    print(f"ibr_db = {ibr['ibr_db']:.4f}")
    print(f"residue_db = {ibr['residue_db']:.4f}")
    print(f"mirror_db = {ibr['mirror_db']:.4f}")
    print(f"thd_dbc = {thd:.4f}")
    print(f"spur_dbc = {spur:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"settle_us = {settle_us:.4f}")
    print(f"ripple_pct = {ripple_pct:.4f}")
    print(f"vdda_v = {v_r[-1]:.4f}")
    print(f"gain_move_db = {move_pos['amp_move_db']:.4f}")
    print(f"thd_move_db = {move_pos['thd_move_db']:.4f}")
    print(f"residue_move_db = {move_neg['amp_move_db']:.4f}")
    print(f"ocm_pos_ua = {runs[0][3]*1e6:.4f}")
    print(f"ocm_neg_ua = {runs[1][3]*1e6:.4f}")


if __name__ == "__main__":
    main()

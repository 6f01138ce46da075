"""Post script of the cmkick bench: the output common mode after a kick (review R2).

Reads cmkick.dat, samples the four output currents at each phase end from 3 us to the end
(12 us), and prints, for the worse of the I and Q paths: cm_before_ua (mean over the last
period before the kick at 4 us), cm_peak_ua (largest departure from it after the kick) and
cm_back_us (time after the kick from which the common mode stays within 50 nA of its value
before); the same for the second kick at 7 us, on the integrators' own nodes (cm_peak2_ua,
cm_back2_us, against the last period before it).  A common mode that does not come back
before the next kick or the end is no figure: the script fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

T_KICK, T_KICK2, T_END = 4e-6, 7e-6, 12e-6
BAND = 50e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    outs = ["i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    rec = measure.read_record(run / "cmkick.dat", ["v(vdda)"] + outs)
    n = int((T_END - 3e-6) / measure.TS) - 1
    t0 = measure.window_start(T_END, n)
    t = t0 + measure.TS * np.arange(n)
    s = {o: measure.phase_end_samples(rec["time"], rec[o], t0, measure.TS, n) for o in outs}
    before = {}
    for tag, t_k, t_e in (("", T_KICK, T_KICK2), ("2", T_KICK2, T_END)):
        worst_peak, worst_back = 0.0, 0.0
        for p in ("i", "q"):
            cm = (s[f"i(vo{p}p)"] + s[f"i(vo{p}n)"]) / 2
            pre = cm[(t < t_k) & (t >= t_k - 2 * measure.TS)]
            if pre.size != 2:
                raise measure.RecordError("no whole period before the kick")
            ref = float(pre.mean())
            after = (t > t_k) & (t < t_e)
            dev = np.abs(cm[after] - ref)
            out = np.flatnonzero(dev > BAND)
            if out.size and out[-1] >= dev.size - 8:
                raise measure.RecordError(f"path {p}: common mode still {dev[-1]*1e9:.0f} nA "
                                          f"away at {t_e*1e6:.0f} us: it does not come back")
            back = (t[after][out[-1] + 1] - t_k) if out.size else 0.0
            if not tag:
                before[p] = ref
            worst_peak = max(worst_peak, float(dev.max()))
            worst_back = max(worst_back, back)
        if not tag:
            print(f"cm_before_i_ua = {before['i']*1e6:.4f}")
            print(f"cm_before_q_ua = {before['q']*1e6:.4f}")
        print(f"cm_peak{tag}_ua = {worst_peak*1e6:.4f}")
        print(f"cm_back{tag}_us = {worst_back*1e6:.4f}")


if __name__ == "__main__":
    main()

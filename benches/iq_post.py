"""Post script of the iq bench: iq_mismatch_db from iq.dat (phase-end samples), and
gain_err_db, cint1's forward output against the ideal of its counts as built.  With --fs it
reads the iq_fs bench (the same record at full scale, 20 uA differential peak)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure, synth  # noqa: E402

T_STOP = 6e-6           # the deck's stop time
A_IN = 10e-6            # the deck's tone, differential peak (iq_fs: --fs, twice this)
N_WIN = 26              # 2 us: the 1 MHz tone on bin 2 (R10)


def ideal_forward_ua(f=1e6, a_in=A_IN):
    """The forward output's amplitude (uA) that the counts as built give at f: the S/H's
    copy, cint1 damped and cross-coupled (no backward copies in this bench), its forward
    copy: X1 = k1 alpha1 u / (z (1/B + alpha1 - j alpha0)), out = alpha2 X1."""
    v = synth.built_values()
    z = np.exp(2j * np.pi * f * measure.TS)
    inv_b = (1 - 1 / z) / (1 + 1 / z)
    x1 = v["k*alpha1"] / (z * (inv_b + v["alpha1 (damping)"] - 1j * v["alpha0 (cross)"]))
    return abs(v["alpha2 (forward)"] * x1) * a_in * 1e6


def main(argv):
    a_in = 2 * A_IN if argv == ["--fs"] else A_IN
    if argv not in ([], ["--fs"]):
        sys.exit(f"iq_post.py: unknown arguments {argv} (only --fs)")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(vdda)", "i(vfip)", "i(vfin)", "i(vfqp)", "i(vfqn)"]
    s = measure.phase_end_window(measure.read_record(run / "iq.dat", names), names[1:],
                                 T_STOP, N_WIN)
    i = s["i(vfip)"] - s["i(vfin)"]
    q = s["i(vfqp)"] - s["i(vfqn)"]
    a_i = measure.tone_amplitude(i, 1 / measure.TS, 1e6)
    a_q = measure.tone_amplitude(q, 1 / measure.TS, 1e6)
    print(f"iq_mismatch_db = {abs(20 * math.log10(a_i / a_q)):.4f}")
    print(f"i_amp_ua = {a_i * 1e6:.4f}")
    print(f"q_amp_ua = {a_q * 1e6:.4f}")
    # cint1 doing its job: the mean of the two paths against the counts' ideal (crossings)
    ideal = ideal_forward_ua(a_in=a_in)
    print(f"gain_err_db = {20 * math.log10((a_i + a_q) / 2 * 1e6 / ideal):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])

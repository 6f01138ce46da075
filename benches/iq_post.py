"""Post script of the iq bench: iq_mismatch_db from iq.dat (phase-end samples)."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

T_STOP = 6e-6           # the deck's stop time
N_WIN = 26              # 2 us: the 1 MHz tone on bin 2 (R10)


def main():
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


if __name__ == "__main__":
    main()

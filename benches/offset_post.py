"""Post script of the offset bench: offset_pct from offset.dat (phase-end samples)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

T_STOP = 7.5e-6         # the deck's stop time
N_WIN = 2               # one clock period: its two phase ends (A and B memories)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(vdda)", "i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    s = measure.phase_end_window(measure.read_record(run / "offset.dat", names), names[1:],
                                 T_STOP, N_WIN)
    off_i = measure.offset_pct(s["i(voip)"] - s["i(voin)"])
    off_q = measure.offset_pct(s["i(voqp)"] - s["i(voqn)"])
    print(f"offset_pct = {max(off_i, off_q):.4f}")
    print(f"offset_i_pct = {off_i:.4f}")
    print(f"offset_q_pct = {off_q:.4f}")
    print(f"ocm_ua = {measure.common_mode(s['i(voip)'], s['i(voin)']) * 1e6:.4f}")


if __name__ == "__main__":
    main()

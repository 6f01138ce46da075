"""Post script of the offset bench: offset_pct from offset.dat (phase-end samples)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

T_STOP = 6e-6           # the deck's stop time
N_WIN = 2               # one clock period: its two phase ends (A and B memories)
T_EARLIER = 1e-6        # the check read: one period this much earlier (R19)
MOVE_TOL_PCT = 0.1      # the two reads agree within this share of FS, or no figure


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(vdda)", "i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    rec = measure.read_record(run / "offset.dat", names)
    s = measure.phase_end_window(rec, names[1:], T_STOP, N_WIN)
    e = measure.phase_end_window(rec, names[1:], T_STOP - T_EARLIER, N_WIN)
    d_i, d_q = s["i(voip)"] - s["i(voin)"], s["i(voqp)"] - s["i(voqn)"]
    move_i = measure.offset_still_moving(e["i(voip)"] - e["i(voin)"], d_i, MOVE_TOL_PCT)
    move_q = measure.offset_still_moving(e["i(voqp)"] - e["i(voqn)"], d_q, MOVE_TOL_PCT)
    off_i, off_q = measure.offset_pct(d_i), measure.offset_pct(d_q)
    print(f"offset_pct = {measure.worst_offset_pct(d_i, d_q):.4f}")
    print(f"offset_i_pct = {off_i:.4f}")
    print(f"offset_q_pct = {off_q:.4f}")
    print(f"offset_move_pct = {max(abs(move_i), abs(move_q)):.4f}")
    print(f"ocm_ua = {measure.common_mode(s['i(voip)'], s['i(voin)']) * 1e6:.4f}")


if __name__ == "__main__":
    main()

"""Post script of the tone_fs bench: gain and THD of the whole filter at full scale (R4).

Reads tone_fs.dat (benches/tone_fs.sp), samples the outputs at each phase end on the
10-12 us window, refuses it if its tone or THD moved against the 8-10 us window (R22), and
prints gain_db (against the 20 uA full-scale input) and thd_dbc (the worse path).
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

TS = measure.TS
FS = 1 / TS
T_END = 12e-6           # the deck's stop time
N_WIN = 26              # 2 us windows (R10)
A_IN = 20e-6            # full scale, differential peak


def iq_window(rec, t_stop):
    s = measure.phase_end_window(rec, ["i(voip)", "i(voin)", "i(voqp)", "i(voqn)"], t_stop, N_WIN)
    return s["i(voip)"] - s["i(voin)"], s["i(voqp)"] - s["i(voqn)"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    rec = measure.read_record(run / "tone_fs.dat",
                              ["v(vdda)", "i(voip)", "i(voin)", "i(voqp)", "i(voqn)"])
    last, before = iq_window(rec, T_END), iq_window(rec, T_END - N_WIN * TS)
    move = measure.tone_still_moving(before, last, FS, 1e6)
    a_plus, _ = measure.complex_amplitudes(last[0], last[1], FS, 1e6)
    print(f"gain_db = {20 * math.log10(abs(a_plus) / A_IN):.4f}")
    print(f"thd_dbc = {measure.worst_thd_dbc(last[0], last[1], FS, 1e6):.4f}")
    print(f"gain_move_db = {move['amp_move_db']:.4f}")
    print(f"thd_move_db = {move['thd_move_db']:.4f}")


if __name__ == "__main__":
    main()

"""The agree bench: the model against the transistors on centre gain, at one corner.

Command bench `agree` (signoff/baksif.toml).  In one run at signoff's corner it
1. measures the model's parameters from the block decks (benches/model_bench.py's steps)
   and computes the model's centre gain at +1 MHz;
2. runs its own whole-filter tone on transistors (benches/agree_tone.sp: +1 MHz at half
   full scale, one 2 us window ending at 10 us, refused if it moved against the window
   before);
3. prints gain_err_db = |transistor centre gain - model centre gain| (dB), and both gains.
It exits non-zero when a simulation fails or the window still moves.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as mb  # noqa: E402
from model_bench import measure, model  # noqa: E402

T_END = 10e-6           # agree_tone.sp's stop time
N_WIN = 26              # 2 us windows (R10)
A_IN = 10e-6            # half full scale, differential peak


def transistor_gain_db(run):
    mb.write_deck("agree_tone.sp", run / "agree.sp",
                  {"$SIGNOFF_HEADER": mb.env("SIGNOFF_HEADER"),
                   "$SIGNOFF_NETLIST": mb.env("SIGNOFF_NETLIST"), "$ROOT": str(mb.ROOT)})
    mb.run_ngspice(run / "agree.sp", run / "agree.log")
    names = ["i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    rec = measure.read_record(run / "agree.dat", ["v(vdda)"] + names)

    def window(t_stop):
        s = measure.phase_end_window(rec, names, t_stop, N_WIN)
        return s["i(voip)"] - s["i(voin)"], s["i(voqp)"] - s["i(voqn)"]

    last, before = window(T_END), window(T_END - N_WIN * measure.TS)
    # raises (RecordError) when the window moved against the one before
    move = measure.tone_still_moving(before, last, 1 / measure.TS, 1e6, thd_tol_db=None)
    a_plus, _ = measure.complex_amplitudes(last[0], last[1], 1 / measure.TS, 1e6)
    return 20 * math.log10(abs(a_plus) / A_IN), move


def main():
    run = Path(mb.env("SIGNOFF_DIR"))
    corner = mb.env("SIGNOFF_CORNER")
    prm, resid, drift, noise = mb.measure_params(run, corner, with_noise=False)
    mb.report_params(prm, resid, drift, noise)
    g_model = model.Model(prm).gain_db()
    g_tr, move = transistor_gain_db(run)
    print(f"model_gain_db = {g_model:.4f}")
    print(f"transistor_gain_db = {g_tr:.4f}")
    print(f"window_move_db = {move['amp_move_db']:.4f}")
    print(f"gain_err_db = {abs(g_tr - g_model):.4f}")


if __name__ == "__main__":
    mb.run_bench(main, "agree")

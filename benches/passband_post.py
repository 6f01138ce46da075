"""Post script of the passband bench: the passband's shape on transistors (review R15).

Reads passband.dat (benches/passband.sp) in $SIGNOFF_DIR, samples the differential I and Q
outputs at each phase end on one 130-sample window (10 us: 0.1 MHz bins), and prints the
gain at each of the six tones and edge_err_db: the larger of the two band edges' errors
against the ideal response of baksif/synth.py, each gain taken relative to the centre
(+1 MHz) so that the centre gain, judged by its own row, drops out.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure, synth  # noqa: E402

T_END = 18e-6           # the deck's stop time
N_WIN = 130             # 10 us: 0.1 MHz bins, an even count of 26*n samples (R10)
A_TONE = 1.5e-6         # each tone's differential peak, as in the deck
FREQS = (0.4e6, 1.0e6, 1.6e6, -0.4e6, -1.0e6, -1.6e6)
EDGES = (0.4e6, 1.6e6)
CENTRE = 1.0e6


def edge_error_db(gains, ideal):
    """max over the band edges of |(g(f) - g(centre)) - (g_ideal(f) - g_ideal(centre))|."""
    return max(abs((gains[f] - gains[CENTRE]) - (ideal[f] - ideal[CENTRE])) for f in EDGES)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    outs = ["i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    rec = measure.read_record(run / "passband.dat", ["v(vdda)"] + outs)
    s = measure.phase_end_window(rec, outs, T_END, N_WIN)
    i = s["i(voip)"] - s["i(voin)"]
    q = s["i(voqp)"] - s["i(voqn)"]
    gains = measure.tone_gains_db(i, q, 1 / measure.TS, FREQS, A_TONE)
    ideal = dict(zip(FREQS, 20 * np.log10(np.abs(synth.response(np.array(FREQS))))))
    print(f"edge_err_db = {edge_error_db(gains, ideal):.4f}")
    for f in FREQS:
        tag = f"{'p' if f > 0 else 'm'}{abs(f) / 1e6:.1f}".replace(".", "_")
        print(f"gain_{tag}_db = {gains[f]:.4f}")
        print(f"ideal_{tag}_db = {ideal[f]:.4f}")


if __name__ == "__main__":
    main()

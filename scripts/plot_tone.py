"""Plot of a tone bench record: the rails, the outputs at each phase end, the common mode.

    python3 scripts/plot_tone.py RUN_DIR/tone.dat doc/tone_tt.png "CI run ..."

Reads the record that benches/tone.sp writes (baksif.measure.read_record, so a broken
record fails) and draws three panels: the regulated rail (from a 100 ns supply ramp; the
held-off start is the greg_start bench's since review R28), the differential I and Q
output currents sampled at each phase end (the +1 MHz tone, then the -1 MHz tone from
12 us), and the output common-mode current.  The PNG names the run in
its title.  Needs matplotlib (not a dependency of the benches or the tests).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import measure  # noqa: E402

T_SW = 12e-6          # the tone deck's switch from +1 to -1 MHz


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    record, png, run_name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    names = ["v(vdda)", "i(voip)", "i(voin)", "i(voqp)", "i(voqn)"]
    rec = measure.read_record(record, names)
    t = rec["time"]
    n = int((t[-1] - measure.T_EDGE0) // measure.TS) - 1
    ts = measure.window_start(t[-1], n) + measure.TS * np.arange(n)
    s = measure.phase_end_window(rec, names[1:], t[-1], n)

    fig, ax = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    ax[0].plot(t * 1e6, rec["v(vdda)"], label="vdda, supply ramped in 100 ns")
    ax[0].set_ylabel("rail (V)")
    ax[0].legend(loc="lower right", fontsize=8)
    ax[1].plot(ts * 1e6, (s["i(voip)"] - s["i(voin)"]) * 1e6, ".-", ms=2, lw=0.6, label="I out")
    ax[1].plot(ts * 1e6, (s["i(voqp)"] - s["i(voqn)"]) * 1e6, ".-", ms=2, lw=0.6, label="Q out")
    ax[1].axvline(T_SW * 1e6, color="k", lw=0.5)
    ax[1].text(T_SW * 1e6 * 0.5, 11, "+1 MHz in", ha="center", fontsize=8)
    ax[1].text(T_SW * 1e6 + 3, 11, "-1 MHz in", ha="center", fontsize=8)
    ax[1].set_ylim(-13, 13)
    ax[1].set_ylabel("differential out (uA)\nat phase ends")
    ax[1].legend(loc="lower right", fontsize=8)
    cm = (s["i(voip)"] + s["i(voin)"] + s["i(voqp)"] + s["i(voqn)"]) / 4
    ax[2].plot(ts * 1e6, cm * 1e6, ".-", ms=2, lw=0.6)
    ax[2].set_ylabel("output common\nmode (uA)")
    ax[2].set_xlabel("time (us)")
    fig.suptitle(f"baksif tone bench, input 10 uA differential peak (half full scale)\n{run_name}",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main()

"""The datasheet's plots: frequency response and the model's image-rejection distribution.

    python3 scripts/plot_datasheet.py "RUN NAME"      (after make test and make mc)

doc/response.png: the ideal response (baksif.model with exact coefficients), the model with
the parameters the model bench fitted at tt (build/signoff/baksif/spec/model/tt/
params.json), and the transistor points of the passband bench at tt (its post.log in
build/signoff/baksif/spec/passband/tt: gains at +/-0.4, +/-1.0, +/-1.6 MHz).
doc/ibr_mc.png: histograms of the image-band rejection of make mc's 1000 draws a corner
(build/mc/draws_CORNER.txt), with the 25 dB row.  Both name the run in their titles.
Fails when a record is missing.  Needs matplotlib (not a dependency of the benches or the
tests).
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from baksif import model  # noqa: E402

BUILD = ROOT / "build"
CORNERS = ("tt", "slow_cold", "fast_hot")


def params(path):
    return model.params_from_record(json.loads(path.read_text()), source="model bench, tt")


def transistor_points(post_log):
    text = post_log.read_text()
    pts = {}
    for m in re.finditer(r"^gain_([mp])(\d)_(\d)_db\s*=\s*([-+0-9.eE]+)", text, re.M):
        f = (1 if m.group(1) == "p" else -1) * float(f"{m.group(2)}.{m.group(3)}") * 1e6
        pts[f] = float(m.group(4))
    if len(pts) < 6:
        raise SystemExit(f"plot_datasheet: {post_log} has {len(pts)} of the 6 gains")
    return pts


def response_plot(run):
    f = np.linspace(-3e6, 3e6, 1201)
    ideal = 20 * np.log10(np.abs(model.Model(model.ideal()).complex_response(f)))
    p_path = BUILD / "signoff/baksif/spec/model/tt/params.json"
    meas = 20 * np.log10(np.abs(model.Model(params(p_path)).complex_response(f)))
    pts = transistor_points(BUILD / "signoff/baksif/spec/passband/tt/post.log")
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(f / 1e6, ideal, "k-", lw=1, label="ideal (exact coefficients)")
    ax.plot(f / 1e6, meas, "b--", lw=1, label="model, fitted at tt")
    ax.plot(np.array(list(pts)) / 1e6, list(pts.values()), "ro", ms=4,
            label="transistors (passband bench, tt)")
    ax.axvspan(0.4, 1.6, color="0.92")
    ax.set_ylim(-60, 5)
    ax.set_xlabel("frequency (MHz), complex: + wanted, - image")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"baksif response ({run})", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower center")
    fig.tight_layout()
    fig.savefig(ROOT / "doc/response.png")


def mc_plot(run):
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for c in CORNERS:
        path = BUILD / f"mc/draws_{c}.txt"
        if not path.is_file():
            raise SystemExit(f"plot_datasheet: no {path} (run make mc)")
        ibr = np.loadtxt(path)[:, 0]
        ax.hist(ibr, bins=40, histtype="step", label=f"{c} (1000 draws)")
    ax.axvline(25, color="r", lw=1, label="row: 25 dB")
    ax.set_xlabel("image-band rejection (dB), model")
    ax.set_ylabel("draws")
    ax.set_title(f"model Monte Carlo, make mc ({run})", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/ibr_mc.png")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    response_plot(sys.argv[1])
    mc_plot(sys.argv[1])


if __name__ == "__main__":
    main()

"""Long record outside CI: a 1000-draw Monte Carlo of image rejection and offset on the model.

    make mc        (python3 scripts/model_mc.py [MODEL_FOLDER [OFFSET_FOLDER]])

The model's parameters at each corner come from the model bench's runs in a signoff
folder (default build/signoff/baksif/spec/model, as `signoff run signoff/baksif.toml`
leaves it; a `signoff sim ... model` folder works too): the nominal run's parameters
(params.json of CORNER) and the ten locked mismatch draws (CORNER_sample_N).  Each fitted
parameter of each path gets the mean and standard deviation of the draws, and every
Monte Carlo draw takes each parameter from its own Gaussian around that mean: the draws'
correlations between parameters are not kept (an estimate, said so in the output), and a
sigma from ten draws is itself uncertain by about 25 %.  For each corner it prints the
mean, standard deviation and 3-sigma figure (mean - 3 sigma for rejection, mean + 3 sigma
for the offset's magnitude) and the worst draw, and writes them to build/mc/mc.txt (the
draws themselves to build/mc/draws_CORNER.txt).
It also sets the model's offset beside the transistors' one path at a time: the signed DC
output of each path on the model's own ten fitted draws, and the offset bench's I and Q
figures on its five locked draws (build/signoff/baksif/spec/offset, or the folder given
second), each as an rms over paths and draws, and the share of Monte Carlo draws whose
worse path is over the 2 % row.
It fails when a corner has fewer than ten draws or no nominal run, or the offset bench's
records are missing.
"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from baksif import model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
N_DRAWS = 1000
SEQUENCE = "model monte carlo"          # the seed's name: its bytes seed the draws
FIELDS = ("sh", "rho", "g", "c", "rb2", "rb3", "o", "o_sh")


def load(folder, corner):
    nominal = folder / corner / "params.json"
    draws = sorted(folder.glob(f"{corner}_sample_*/params.json"))
    if not nominal.is_file() or len(draws) < 10:
        raise SystemExit(f"model_mc: {folder} holds {'a' if nominal.is_file() else 'no'} "
                         f"nominal run and {len(draws)} draws at {corner} (needs 10)")
    return json.loads(nominal.read_text()), [json.loads(p.read_text()) for p in draws]


def transistor_offsets(folder, corner):
    """The offset bench's I and Q offsets (% of FS, magnitudes) on each locked draw."""
    logs = sorted(folder.glob(f"{corner}_sample_*/post.log"))
    if not logs:
        raise SystemExit(f"model_mc: no offset records at {corner} in {folder}")
    out = []
    for log in logs:
        vals = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
        try:
            out.append((float(vals["offset_i_pct"]), float(vals["offset_q_pct"])))
        except KeyError as e:
            raise SystemExit(f"model_mc: {log} has no {e}") from None
    return np.array(out)


def vector(rec, p):
    return np.concatenate([np.atleast_1d(np.asarray(rec[p][k], dtype=float)) for k in FIELDS])


def path_from(vec, template):
    out, i = {}, 0
    for k in FIELDS:
        n = np.atleast_1d(np.asarray(template[k])).size
        v = vec[i:i + n]
        out[k] = tuple(float(x) for x in v) if n > 1 else float(v[0])
        i += n
    return model.Path(d=(0.0, 0.0, 0.0), **out)


def dc_pct(params):
    yi, yq = model.Model(params).dc_output()
    return 100 * yi / model.FS_PEAK, 100 * yq / model.FS_PEAK


def run_corner(folder, offset_folder, corner, rng):
    nominal, draws = load(folder, corner)
    own = np.array([dc_pct(model.params_from_record(d)) for d in draws])
    tr = transistor_offsets(offset_folder, corner)
    stats = {}
    for p in ("I", "Q"):
        v = np.array([vector(d, p) for d in draws])
        stats[p] = (v.mean(axis=0), v.std(axis=0, ddof=1))
    ibr, off, signed = np.empty(N_DRAWS), np.empty(N_DRAWS), np.empty((N_DRAWS, 2))
    for n in range(N_DRAWS):
        paths = {p: path_from(stats[p][0] + stats[p][1] * rng.standard_normal(stats[p][0].size),
                              nominal[p]) for p in ("I", "Q")}
        m = model.Model(model.Params(I=paths["I"], Q=paths["Q"], source="monte carlo"))
        ibr[n] = m.ibr_db()
        yi, yq = m.dc_output()
        signed[n] = 100 * yi / model.FS_PEAK, 100 * yq / model.FS_PEAK
        off[n] = np.abs(signed[n]).max()
    nom = model.Model(model.Params(I=path_from(vector(nominal, "I"), nominal["I"]),
                                   Q=path_from(vector(nominal, "Q"), nominal["Q"])))
    return {"corner": corner, "nominal_ibr_db": nom.ibr_db(), "ibr": ibr, "off": off,
            "ibr_mean": ibr.mean(), "ibr_std": ibr.std(ddof=1), "ibr_3sigma": ibr.mean() - 3 * ibr.std(ddof=1),
            "ibr_worst": ibr.min(), "off_mean": off.mean(), "off_std": off.std(ddof=1),
            "off_3sigma": off.mean() + 3 * off.std(ddof=1), "off_worst": off.max(),
            "draws_in": len(draws),
            "path_sigma_mc": float(np.sqrt((signed ** 2).mean())),
            "path_rms_own": float(np.sqrt((own ** 2).mean())),
            "path_rms_tr": float(np.sqrt((tr ** 2).mean())), "tr_draws": len(tr),
            "over_row": float((off > 2.0).mean())}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/baksif/spec/model"
    offset_folder = (Path(sys.argv[2]) if len(sys.argv) > 2
                     else ROOT / "build/signoff/baksif/spec/offset")
    rng = np.random.default_rng(list(SEQUENCE.encode()))
    lines = [f"# model Monte Carlo, {N_DRAWS} draws a corner, parameters from {folder}",
             "# each parameter Gaussian with the mean and sigma of the locked draws, "
             "independent of the others (an estimate)",
             "corner     nominal_ibr  ibr_mean  ibr_std  ibr_3sigma  ibr_worst  "
             "offset_mean_%  offset_std_%  offset_3sigma_%  offset_worst_%"]
    results = []
    for corner in CORNERS:
        r = run_corner(folder, offset_folder, corner, rng)
        results.append(r)
        lines.append(f"{corner:<10} {r['nominal_ibr_db']:11.2f} {r['ibr_mean']:9.2f} "
                     f"{r['ibr_std']:8.2f} {r['ibr_3sigma']:11.2f} {r['ibr_worst']:10.2f} "
                     f"{r['off_mean']:14.3f} {r['off_std']:13.3f} {r['off_3sigma']:16.3f} "
                     f"{r['off_worst']:15.3f}")
    lines += ["# offset one path at a time (% of FS, rms over paths and draws): the Monte Carlo's,",
              "# the model on its own ten fitted draws, the offset bench's transistors on its locked draws",
              "corner     path_rms_mc  path_rms_model_draws  path_rms_transistors  "
              "transistor_draws  share_of_mc_over_2%"]
    for r in results:
        lines.append(f"{r['corner']:<10} {r['path_sigma_mc']:11.3f} {r['path_rms_own']:21.3f} "
                     f"{r['path_rms_tr']:21.3f} {r['tr_draws']:17d} {r['over_row']:20.4f}")
    out = ROOT / "build/mc"
    out.mkdir(parents=True, exist_ok=True)
    (out / "mc.txt").write_text("\n".join(lines) + "\n")
    for r in results:
        np.savetxt(out / f"draws_{r['corner']}.txt", np.column_stack([r["ibr"], r["off"]]),
                   header="ibr_db offset_pct (one draw a line)", fmt="%.5f")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

"""The model bench: block decks at signoff's corner and draw, then baksif/model.py.

Command bench `model` (signoff/baksif.toml): run from the project's root with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set.  It

1. writes stairs.inc (the staircase currents, from the fixed sequence named below) and the
   run deck blocks.sp from benches/model_blocks.sp, and runs ngspice on it: the S/H pair
   and the three integrators, each alone between its sources and loads;
2. writes noise.sp from benches/model_noise.sp and runs it: .noise of each block's
   sampling memory gate with the clocks held in phase 1, the phase-2 memories holding the
   sample they took in the operating point's transient (finding N1), and the node's
   impedance;
3. fits every block's phase-end samples to the equations of baksif/model.py, per path;
4. prints the model's figures: ibr_db (image-band rejection, residue and mirror), snr_db
   (an estimate from .noise), gain_db (centre gain), and the fit's quality.

It exits non-zero when a simulation fails, a record is missing or short, or a fit is
poor: every figure it prints comes from this run's simulations.  benches/agree_bench.py
uses the same steps (imported from here).
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from baksif import measure, model, synth  # noqa: E402

# The staircases: N_WARM + N_FIT + 1 phases from the first clock edge, the deck starting
# from the operating point; the fit uses the last N_FIT phase ends, over which the rail
# must hold within RAIL_DRIFT_MAX (read off the record).  Amplitudes keep every memory well
# inside its class AB range.
STAIR_SEQUENCE = "model bench staircases"     # the seed's name: its bytes seed the sequence
N_FIT = 22                # review R28: 18 was tried (a 29-phase deck, so another staircase) and
                          # moved the model's gain 0.04 dB and its image rejection 0.45 dB at tt
N_WARM = 18               # 10 before the lighter cmc (review R26): the rail then settled 2 mV
                          # slower and read 0.219 % over the fit window at tt; 14 after it; on
                          # review R23's unit the rail read 0.213 % at slow_cold with 14 (0.192
                          # % with 15, the record's own phase ends; signoff sim model, 2026-12-21)
RAIL_DRIFT_MAX = 0.002    # peak-to-peak rail over the fit window, share of its mean (the rail
                          # jumps 0.5 % as the clocks start from the operating point and
                          # settles in about 1 us at tt: N_WARM phases come first)
AMP = {"s": 8e-6, "a": 3e-6, "b": 2e-6, "c": 3e-6}   # differential peak of each block's input
BLOCKS = {"s": "sh", "a": "cint1", "b": "cint2", "c": "cint3"}
FIT_RESIDUAL_MAX = 0.02        # rms residual of a fit over rms output: a poor fit fails the run
NOISE_F = (100e3, 100e9)       # .noise integration range (Hz): the memories' own bandwidth
                               # is tens of MHz; below 100 kHz lies nothing that reaches the band


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return v


def sequences(n):
    """{(block, path): n values in [-1, 1]} from the named sequence (fixed across runs)."""
    rng = np.random.default_rng(list(STAIR_SEQUENCE.encode()))
    return {(b, p): rng.uniform(-1.0, 1.0, n) for b in BLOCKS for p in "iq"}


def phase_start(k):
    return measure.T_EDGE0 + k * measure.TS


def stair_lines(seq, n):
    """B sources (vcmx -> terminal): +u/2 into the p terminal, -u/2 into the n terminal.

    Each staircase is a piecewise-linear function of time inside a B source rather than a
    PWL source: the same steps (2 ns ramps from 2 ns into each phase), but its corners are
    not breakpoints, each of which restarts ngspice's step at a tenth of the gap to the next
    one at first order (review R28, attempt 3; doc/design-notes.md "CI time (review R28),
    attempt 3").  The last level is repeated at t = 1 s, since pwl() extends its last segment.
    """
    lines = ["* staircase currents, written by benches/model_bench.py (sequence "
             f"'{STAIR_SEQUENCE}', {n} phases)"]
    for (b, p), vals in seq.items():
        for side, sgn in (("p", 1), ("n", -1)):
            pts = [("0", "0")]
            for k in range(n):
                t0 = phase_start(k) + 2e-9
                level = sgn * 0.5 * AMP[b] * vals[k]
                pts.append((f"{t0:.4e}", pts[-1][1]))
                pts.append((f"{t0 + 2e-9:.4e}", f"{level:.5e}"))
            pts.append(("1", pts[-1][1]))
            body = ", ".join(f"{t}, {v}" for t, v in pts)
            lines.append(f"B{b}{p}{side} vcmx {b}{p}{side} I = pwl(time, {body})")
    return lines


def run_ngspice(deck, log):
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], stdout=fh, stderr=subprocess.STDOUT,
                           cwd=deck.parent)
    text = Path(log).read_text(errors="replace")
    if r.returncode != 0 or re.search(r"^Error|fatal|aborted|doAnalyses: TRAN:  Timestep too small",
                                       text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck.name} (exit {r.returncode}); see {log}")
    return text


def write_deck(template, out, subs):
    text = (ROOT / "benches" / template).read_text()
    for k, v in subs.items():
        text = text.replace(k, v)
    out.write_text(text)


OUTS = {  # record column pairs (+, -) of each output, per path
    ("s", "i"): ("i(vlsoip)", "i(vlsoin)"), ("s", "q"): ("i(vlsoqp)", "i(vlsoqn)"),
    ("a", "i"): ("i(vlafip)", "i(vlafin)"), ("a", "q"): ("i(vlafqp)", "i(vlafqn)"),
    ("bf", "i"): ("i(vlbfip)", "i(vlbfin)"), ("bf", "q"): ("i(vlbfqp)", "i(vlbfqn)"),
    ("bb", "i"): ("i(vlbbip)", "i(vlbbin)"), ("bb", "q"): ("i(vlbbqp)", "i(vlbbqn)"),
    ("cb", "i"): ("i(vlcbip)", "i(vlcbin)"), ("cb", "q"): ("i(vlcbqp)", "i(vlcbqn)"),
    ("co", "i"): ("i(vlcoip)", "i(vlcoin)"), ("co", "q"): ("i(vlcoqp)", "i(vlcoqn)"),
}


def n_phases_for(corner):
    """Phases the block deck runs: N_WARM from the operating point (the rail's answer to
    the clocks starting, checked in read_blocks), then the fit window."""
    return N_WARM + N_FIT + 1


def simulate_blocks(run, corner):
    """Write and run the block deck; then read_blocks."""
    n_phases = n_phases_for(corner)
    seq = sequences(n_phases)
    (run / "stairs.inc").write_text("\n".join(stair_lines(seq, n_phases)) + "\n")
    t_stop = phase_start(n_phases) - 1e-9
    write_deck("model_blocks.sp", run / "blocks.sp",
               {"$SIGNOFF_HEADER": env("SIGNOFF_HEADER"),
                "$SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"), "$TSTOP": f"{t_stop:.5e}"})
    run_ngspice(run / "blocks.sp", run / "blocks.log")
    return read_blocks(run, n_phases)


def read_blocks(run, n_phases):
    """(u {(block, path): samples}, y {(out, path): samples}, rail drift) on the fit window,
    the last N_FIT phase ends, over which the rail must hold within RAIL_DRIFT_MAX."""
    seq = sequences(n_phases)
    names = ["v(vdda)"] + [c for pair in OUTS.values() for c in pair]
    rec = measure.read_record(run / "blocks.dat", names)
    tk = phase_start(np.arange(1, n_phases)) - measure.T_BEFORE_EDGE   # end of phase k-1
    vd = measure.phase_end_samples(rec["time"], rec["v(vdda)"], tk[0], measure.TS, len(tk))
    k0 = len(tk) - N_FIT
    drift = float(np.ptp(vd[k0:]) / np.mean(vd[k0:]))
    if not drift <= RAIL_DRIFT_MAX:
        raise BenchError(f"the rail moves {drift*100:.3f} % over the fit window "
                         f"(limit {RAIL_DRIFT_MAX*100:.1f} %)")
    u = {(b, p): AMP[b] * seq[(b, p)][k0:n_phases - 1] for b in BLOCKS for p in "iq"}
    y = {}
    for key, (cp, cn) in OUTS.items():
        # differential sink current of the output pair: i(V) runs from the terminal into
        # the load, so a copy that sinks draws it negative
        yp = measure.phase_end_samples(rec["time"], rec[cp], tk[k0], measure.TS, N_FIT)
        yn = measure.phase_end_samples(rec["time"], rec[cn], tk[k0], measure.TS, N_FIT)
        y[key] = -(yp - yn)
    return u, y, drift


def fit_blocks(u, y):
    """Each block's parameters per path (baksif.model equations), and the fits' residuals."""
    paths, resid, spread = {}, {}, {}
    for p, P in (("i", "I"), ("q", "Q")):
        q = "q" if p == "i" else "i"
        sig = model.SIGMA[P]
        sh, o_sh, r_sh, h_sh = model.fit_sh(u[("s", p)], y[("s", p)])
        f1 = model.fit_integrator(u[("a", p)], y[("a", p)], y[("a", q)], sig)
        f2 = model.fit_integrator(u[("b", p)], y[("bf", p)], y[("bf", q)], sig)
        f3 = model.fit_integrator(u[("c", p)], y[("co", p)], y[("co", q)], sig)
        rb2, o_b2, r_b2, h_b2 = model.fit_ratio(y[("bf", p)], y[("bb", p)])
        rb3, o_b3, r_b3, h_b3 = model.fit_ratio(y[("co", p)], y[("cb", p)])
        # the backward copies' own constant (offset) enters the node they drain into
        paths[P] = model.Path(
            sh=sh, o_sh=o_sh, rho=(f1[0], f2[0], f3[0]), g=(f1[1], f2[1], f3[1]),
            d=(0.0, 0.0, 0.0), c=(f1[2], f2[2], f3[2]), rb2=rb2, rb3=rb3,
            o=(f1[3] - f1[1] * 2 * o_b2, f2[3] - f2[1] * 2 * o_b3, f3[3]),
            par=(f1[5], f2[5], f3[5]))
        resid.update({f"sh_{P}": r_sh, f"cint1_{P}": f1[4], f"cint2_{P}": f2[4],
                      f"cint3_{P}": f3[4], f"cint2_bk_{P}": r_b2, f"cint3_bk_{P}": r_b3})
        spread.update({f"sh_{P}": 2 * abs(h_sh), f"cint2_bk_{P}": 2 * abs(h_b2),
                       f"cint3_bk_{P}": 2 * abs(h_b3),
                       f"cint1_{P}": 2 * max(map(abs, f1[5])),
                       f"cint2_{P}": 2 * max(map(abs, f2[5])),
                       f"cint3_{P}": 2 * max(map(abs, f3[5]))})
    return paths, resid, spread


NOISE_NODES = ("sh", "cint1", "cint2", "cint3")   # as named in benches/model_noise.sp
# The noise deck's upstream copies (design review R24): its node prefix of each integrator's
# input terminals, and the gate node of each upstream block's reference (a diode-connected
# memory at its quiescent current) that those copies hang on.
NOISE_INPUTS = {"a": "CINT1", "b": "CINT2", "c": "CINT3"}
NOISE_REFS = {"rsig": "SH_I", "rsqg": "SH_Q", "rag": "CINT1", "rbg": "CINT2", "rcg": "CINT3"}
NOISE_INPUT_RE = re.compile(r"[abc][iq][pn]")     # a terminal: block, path, side


def upstream_units_expected():
    """{(terminal, source): units} that the filter as built drains into each integrator
    input terminal from another block (baksif.synth.connections and COUNTS): the S/H
    delivers one held copy, an integrator a copy of each of its two memories."""
    out = {}
    for src, dst, name, _, _ in synth.connections():
        blk, path = dst.split("_")
        if not blk.startswith("CINT") or src.split("_")[0] == blk:
            continue                      # outputs, and a block's own damping and cross
        prefix = {v: k for k, v in NOISE_INPUTS.items()}[blk]
        source = src if src.startswith("SH_") else src.split("_")[0]
        n = synth.COUNTS[name] * (1 if src.startswith("SH_") else 2)
        for side in "pn":
            key = (f"{prefix}{path.lower()}{side}", source)
            out[key] = out.get(key, 0) + n
    return out


def top_instances(text):
    """The token lists of a deck's subcircuit instances outside any .subckt definition."""
    inside = False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = tok[0].lower()
        if low == ".subckt":
            inside = True
        elif low == ".ends":
            inside = False
        elif not inside and low.startswith("x"):
            yield tok


def upstream_units_in_deck(text):
    """{(terminal, source): units} of the top-level gcopy instances of a noise deck whose
    drain is an integrator input terminal, by the reference their gate hangs on."""
    out = {}
    for tok in top_instances(text):
        if "gcopy" in (x.lower() for x in tok):
            g, d = tok[3].lower(), tok[4].lower()
            n = int(next((x.split("=")[1] for x in tok if x.lower().startswith("n=")), "1"))
            if NOISE_INPUT_RE.fullmatch(d):
                if g not in NOISE_REFS:
                    raise BenchError(f"noise deck: the copy {tok[0]} into {d} hangs on "
                                     f"{g}, no upstream block's reference")
                key = (d, NOISE_REFS[g])
                out[key] = out.get(key, 0) + n
    return out


def noise_deck_p2e(text):
    """(the clock generator's p2e output node, {the blocks' p2e nodes}) of a noise deck's
    top-level instances (clkgen: vdd vss clk p1 p1e p2 p2e; a block: vdda vss p1 p1e p2 p2e)."""
    gen, blocks = None, set()
    for tok in top_instances(text):
        if len(tok) > 7:
            cell = tok[-1].lower()
            if cell == "clkgen":
                gen = tok[7].lower()
            elif cell in BLOCKS.values():
                blocks.add(tok[6].lower())
    return gen, blocks


def check_noise_deck(text):
    """Every integrator input of the noise deck is fed by the upstream copies of the filter
    as built, and no Norton resistor is left on one (review R24); the blocks' p2e line is
    not the clock generator's, which holds it low from the start, so that the phase-2
    memories sample their node in the operating point's transient (finding N1): else
    BenchError."""
    want, got = upstream_units_expected(), upstream_units_in_deck(text)
    if got != want:
        diff = sorted(k for k in set(want) | set(got) if want.get(k) != got.get(k))
        raise BenchError("noise deck: the upstream copies into the integrators' inputs "
                         "differ from the filter as built at " + ", ".join(
                             f"{d} from {s} ({got.get((d, s), 0)} units, built "
                             f"{want.get((d, s), 0)})" for d, s in diff))
    for line in text.splitlines():
        tok = line.split()
        if (len(tok) > 2 and tok[0][:1].lower() == "r"
                and any(NOISE_INPUT_RE.fullmatch(x.lower()) for x in tok[1:3])):
            raise BenchError(f"noise deck: {tok[0]} loads an integrator input")
    gen, blocks = noise_deck_p2e(text)
    if gen is None or not blocks or gen in blocks:
        raise BenchError("noise deck: the blocks' p2e line is the clock generator's (or "
                         "either is missing): the phase-2 memories would float from the "
                         "start of the operating point (finding N1)")


def read_noise(text):
    """{block: noise variance per sample of its differential state, as node current (A^2)}
    from the noise run's log (the lines `<blk>_vn = ...` and `<blk>_z = ...`)."""
    out = {}
    for blk in NOISE_NODES:
        mv = re.search(rf"^{blk}_vn\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        mz = re.search(rf"^{blk}_z\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not mv or not mz:
            raise BenchError(f"noise.log lacks a number for {blk}_vn or {blk}_z")
        vn, z = float(mv.group(1)), float(mz.group(1))
        if not (vn > 0 and z > 0 and math.isfinite(vn) and math.isfinite(z)):
            raise BenchError(f"{blk}: gate noise {vn} V or impedance {z} Ohm not positive")
        # vn is the differential gate noise (rms, two independent sides); z the gate
        # voltage per unit current into one side: the differential state's noise variance
        # per sample, as node current, is (vn / z)^2
        out[blk] = (vn / z) ** 2
    return out


def simulate_noise(run):
    """{block: noise variance per sample of its differential state, as node current (A^2)}.

    Clocks held in phase 1 (clk high): each block's phase-1 memory pair is diode-connected,
    the other pair holds the sample it took, beside its partner, before the deck's release
    let p2e fall in the operating point's transient (finding N1).  .noise gives the pair's
    differential gate noise integrated over NOISE_F (the stationary variance that the
    switches freeze) and the gate's response to a current into the node; their ratio is
    the noise as a node current.  Each integrator's
    inputs are driven by the copies that feed them in the filter (check_noise_deck), so
    their channel noise is in its figure (review R24).  An estimate from small-signal noise
    (ngspice has no periodic noise analysis).
    """
    check_noise_deck((ROOT / "benches" / "model_noise.sp").read_text())
    write_deck("model_noise.sp", run / "noise.sp",
               {"$SIGNOFF_HEADER": env("SIGNOFF_HEADER"),
                "$SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"),
                "$FSTART": f"{NOISE_F[0]:.3e}", "$FSTOP": f"{NOISE_F[1]:.3e}"})
    return read_noise(run_ngspice(run / "noise.sp", run / "noise.log"))


def build_params(paths, noise):
    for P in ("I", "Q") if noise else ():
        pth = paths[P]
        pth.noise = tuple(noise[b] for b in ("cint1", "cint2", "cint3"))
        pth.noise_sh = noise["sh"]
    return model.Params(I=paths["I"], Q=paths["Q"], source="block benches")


def measure_params(run, corner, with_noise=True):
    u, y, drift = simulate_blocks(run, corner)
    paths, resid, spread = fit_blocks(u, y)
    resid["parity"] = spread          # reported, not judged
    worst = max((k for k in resid if k != "parity"), key=resid.get)
    if resid[worst] > FIT_RESIDUAL_MAX:
        raise BenchError(f"fit of {worst} leaves {resid[worst]*100:.2f} % of its output "
                         f"unexplained (over {FIT_RESIDUAL_MAX*100:.0f} %)")
    noise = simulate_noise(run) if with_noise else {}
    return build_params(paths, noise), resid, drift, noise


def report_params(prm, resid, drift, noise):
    print(f"rail_drift_pct = {drift*100:.4f}")
    print(f"fit_residual_pct = {100*max(v for k, v in resid.items() if k != 'parity'):.4f}")
    sp = resid["parity"]
    worst = max(sp, key=sp.get)
    print(f"# largest difference of a fitted parameter between the two phases: "
          f"{sp[worst]:.4f} ({worst})")
    for P in ("I", "Q"):
        pth = prm.path(P)
        print(f"# {P}: sh {pth.sh:.5f}  rho {' '.join(f'{x:.5f}' for x in pth.rho)}  "
              f"g {' '.join(f'{x:.5f}' for x in pth.g)}  d {pth.d[0]:.5f} {pth.d[2]:.5f}  "
              f"c {' '.join(f'{x:.5f}' for x in pth.c)}  rb {pth.rb2:.5f} {pth.rb3:.5f}")
    for blk, v in noise.items():
        print(f"# {blk}: sampled noise of the differential state, as node current, "
              f"{math.sqrt(v)*1e9:.2f} nA rms a sample (estimate from .noise)")


def main():
    run = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    # a mismatch draw (SIGNOFF_SEED set) judges image_rejection alone; the noise deck,
    # which no draw moves, runs at the nominal point, where snr is judged
    draw = bool(os.environ.get("SIGNOFF_SEED"))
    prm, resid, drift, noise = measure_params(run, corner, with_noise=not draw)
    report_params(prm, resid, drift, noise)
    m = model.Model(prm)
    (run / "params.json").write_text(json.dumps(params_record(prm, corner, draw), indent=1))
    gain, residue, mirror = m.tone()
    print(f"gain_db = {m.gain_db():.4f}")
    print(f"residue_db = {20 * math.log10(abs(residue) / abs(gain)):.4f}")
    print(f"mirror_db = {20 * math.log10(max(abs(mirror), 1e-30) / abs(gain)):.4f}")
    print(f"ibr_db = {m.ibr_db():.4f}")
    f = np.array([0.4e6, 1.6e6, 1e6])
    h = 20 * np.log10(np.abs(m.complex_response(f)))
    hi = 20 * np.log10(np.abs(model.Model(model.ideal()).complex_response(f)))
    print(f"edge_err_db = {max(abs((h[0] - h[2]) - (hi[0] - hi[2])), abs((h[1] - h[2]) - (hi[1] - hi[2]))):.4f}")
    if not draw:
        print("# snr_db is an estimate from .noise of the held memory cells (no periodic "
              "noise analysis in ngspice), full-scale tone against the noise in 0.4-1.6 MHz")
        print(f"snr_db = {m.snr_db():.4f}")
        parts = m.noise_power(parts=True)
        tot = sum(parts.values())
        print("# in-band noise by block: " + ", ".join(f"{k} {100 * v / tot:.0f} %"
                                                      for k, v in parts.items()))


def params_record(prm, corner, draw):
    """The fitted parameters as written to params.json (for the long-record make targets)."""
    out = {"corner": corner, "seed": os.environ.get("SIGNOFF_SEED", ""), "draw": draw}
    for p in ("I", "Q"):
        out[p] = model.path_record(prm.path(p))
    return out


def run_bench(entry, name):
    """Run a command bench's main; a failed simulation, record or fit exits non-zero."""
    try:
        entry()
    except (BenchError, measure.RecordError, OSError, np.linalg.LinAlgError) as exc:
        print(f"{name} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, "model")

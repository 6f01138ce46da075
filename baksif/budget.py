"""Error budget of the filter, made before sizing: python3 -m baksif.budget

It splits noise, I/Q mismatch, offset and charge injection among the blocks sh, cint1,
cint2 and cint3, and turns each share into a block target (J, C, W/L, device area).
Sources of its numbers:
  coefficients        baksif.synth.coefficients()
  gm/ID, ID/W, Cgg/WL,
  gamma, d ln gm/dVGS tables/gmid_<dev>_<corner>.csv (scripts/tables.py, ngspice sweeps)
  mismatch            the kit's sg13g2_moslv_mismatch.lib (threshold and current-factor
                      sigma of one device per sqrt(W L))
  rppd corners        260 / 286 / 234 ohm/sq typ / wcs / bcs: G = 1/R moves by R's ratio
Design review findings that set the equations: R6 (noise weights), R7 (offset), R10, R11
(mismatch designed at slow_cold with 1.5 dB margin).  Every equation is written out below
beside its reason; run the module to print the tables.
"""

import csv
import math
import os
import re
from pathlib import Path

import numpy as np

from baksif import model, synth

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
K_B = 1.380649e-23
BLOCKS = ("sh", "cint1", "cint2", "cint3")

# ---- the targets -------------------------------------------------------------------
FS_PEAK = 20e-6            # full scale, differential peak current (architecture section 2)
SNR_DESIGN_DB = 58.0       # design target (row 55 dB, 3 dB for what the budget leaves out, R6)
BAND = (0.4e6, 1.6e6)      # SNR band
NOISE_SHARE = {"sh": 0.10, "cint1": 0.35, "cint2": 0.20, "cint3": 0.35}   # R6
IBR_IDEAL_DB = 32.7        # ideal bilinear response (baksif.synth prints it)
IBR_ROW_DB = 25.0          # specification row
IBR_MARGIN_DB = 1.5        # R11: designed at slow_cold with >= 1.5 dB margin
MIRROR_SHARE = {"sh": 1 / 6, "cint1": 1 / 2, "cint2": 1 / 6, "cint3": 1 / 6}  # cint1 half
N_WORST_10 = 2.56          # worst of 10 Gaussian draws stays inside 2.56 sigma with 90 % odds
N_WORST_5 = 2.31           # worst of 5 draws, 90 % odds
OFFSET_PCT = 2.0           # row: 2 % of FS peak = 0.4 uA at the output
SIGMA_DVT_CINT3 = 1.5e-3   # R7: sigma of the memory-to-copy threshold difference on cint3

# ---- the unit memory (cells/gmem.sp) and the regulated G ----------------------------
L_MEM_UM = 3.0                       # gmem: L = 3 um (g_ds/G 1.6 % by the tables)
W_N_UM, W_P_UM = 6.0, 24.0           # gmem: Wp/Wn = 4
R_RATIO = W_P_UM / W_N_UM            # P area = 4 x N area in every memory and copy
G_TT = 180e-6                        # G = 1/R at typical
RPPD = {"tt": 260.0, "slow_cold": 286.0, "fast_hot": 234.0}     # ohm/sq, typ/wcs/bcs
TEMP_C = {"tt": 27.0, "slow_cold": -10.0, "fast_hot": 70.0}
TAU_MAX = 10e-9            # settling: >= 7 tau in the 70 ns usable phase at slow_cold
VDDA_MAX_SLOW = 0.98       # headroom: 1.08 V less 0.1 V across the pass device
SWITCH_W_UM, SWITCH_L_UM = 4.0, 0.3   # memory gate switch (cells/sh.sp, nsw; the integrator
#                                       cores' are 3 um since review R26, cells/icore.sp:
#                                       their R_on is 4/3 of R_ON_NEW's and their channel
#                                       charge 3/4 of part (d)'s, not refitted here)


def g_reg(corner):
    """G = 1/R follows the rppd corner: G = G_tt * R_typ / R_corner."""
    return G_TT * RPPD["tt"] / RPPD[corner]


# ---- kit data -----------------------------------------------------------------------

def kit_mismatch(pdk_root=None):
    """One-device sigma per sqrt(W L) from the kit: {'nmos': (A_VT V um, A_beta um), ...}."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()        # a missing kit file stops the budget: no silent default
    out = {}
    for dev in ("nmos", "pmos"):
        vals = {}
        for q in ("delvto", "factuo"):
            m = re.search(rf"^\.param\s+sg13g2_lv_{dev}_{q}_mm\s*=\s*([0-9.eE+-]+)", text, re.M)
            if not m:
                raise RuntimeError(f"{path}: no sg13g2_lv_{dev}_{q}_mm")
            vals[q] = float(m.group(1))
        # the kit: delvto = agauss(0, delvto_mm / sqrt(m W L / um^2)), factuo likewise
        out[dev] = (vals["delvto"], vals["factuo"])
    return out


class Table:
    """One device at one corner and one L, from tables/gmid_<dev>_<corner>.csv."""

    def __init__(self, dev, corner, l_um=L_MEM_UM, root=TABLES):
        path = Path(root) / f"gmid_{dev}_{corner}.csv"
        with open(path) as fh:
            rows = list(csv.DictReader(ln for ln in fh if not ln.startswith("#")))
        rows = [{k: float(v) for k, v in r.items()} for r in rows if float(r["L_um"]) == l_um]
        if len(rows) < 10:
            raise RuntimeError(f"{path}: too few points at L = {l_um} um")
        self.col = {k: np.array([r[k] for r in rows]) for k in rows[0]}
        self.log_idw = np.log(self.col["id_w_A_per_m"])

    def at(self, id_w, name):
        """Column `name` at current density id_w (A/m), interpolated in log(ID/W)."""
        x = math.log(id_w)
        if not self.log_idw[0] <= x <= self.log_idw[-1]:
            raise ValueError(f"ID/W {id_w:.3g} A/m outside the table")
        return float(np.interp(x, self.log_idw, self.col[name]))


def _strong_inversion_cox(corner="tt"):
    """C_gg/(W L) of the NMOS at L = 0.3 um and V_GS = 1 V: the switch's channel Cox."""
    t = Table("nmos", corner, 0.3)
    k = int(np.argmin(np.abs(t.col["vgs_V"] - 1.0)))
    return t.col["cgg_wl_fF_per_um2"][k] * 1e-15


def _gm_id_max(dev, corner, l_um=L_MEM_UM):
    return float(Table(dev, corner, l_um).col["gm_id_per_V"].max())


def memory_point(corner, g_target, w_n=W_N_UM, w_p=W_P_UM, l_um=L_MEM_UM):
    """Quiescent point of a memory whose G = gm_n + gm_p is held at g_target by the rail.

    Both devices carry J; gm = (gm/ID)(J) * J from the tables; solve for J by bisection.
    """
    tn, tp = Table("nmos", corner, l_um), Table("pmos", corner, l_um)

    def g_of(j):
        return (tn.at(j / (w_n * 1e-6), "gm_id_per_V") + tp.at(j / (w_p * 1e-6), "gm_id_per_V")) * j

    lo, hi = 0.2e-6, 60e-6
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if g_of(mid) < g_target else (lo, mid)
    j = math.sqrt(lo * hi)
    idn, idp = j / (w_n * 1e-6), j / (w_p * 1e-6)
    pt = {"J": j, "G": g_of(j), "corner": corner}
    for key, t, idw in (("n", tn, idn), ("p", tp, idp)):
        for name in ("gm_id_per_V", "vgs_V", "cgg_wl_fF_per_um2", "gamma", "dlngm_per_V",
                     "gds_id_per_V", "vth_V"):
            pt[f"{name}_{key}"] = t.at(idw, name)
    pt["gm_n"] = pt["gm_id_per_V_n"] * j
    pt["gm_p"] = pt["gm_id_per_V_p"] * j
    pt["vdda"] = pt["vgs_V_n"] + pt["vgs_V_p"]
    # noise of the pair: S = 4kT (gamma_n gm_n + gamma_p gm_p) = 4kT gamma_eff G
    pt["gamma_eff"] = (pt["gamma_n"] * pt["gm_n"] + pt["gamma_p"] * pt["gm_p"]) / pt["G"]
    # gate capacitance per um^2 of N area (the P device has R_RATIO times the area)
    pt["cgate_per_um2n"] = (pt["cgg_wl_fF_per_um2_n"] + R_RATIO * pt["cgg_wl_fF_per_um2_p"]) * 1e-15
    pt["gds_over_g"] = (pt["gds_id_per_V_n"] + pt["gds_id_per_V_p"]) * j / pt["G"]
    pt["cgg_strong_n"] = _strong_inversion_cox(corner)       # switch channel Cox
    pt["gm_id_max_n"] = _gm_id_max("nmos", corner)           # weak-inversion slope 1/(n U_T)
    return pt


# ---- (a) noise ----------------------------------------------------------------------

def noise_weights(co):
    """Input-referred weight of each block's sampled memory noise (design review R6).

    A memory adds its sampled noise straight into its state, while signals enter a state
    through its coefficient, doubled by the bilinear (1 + 1/z) near the band: weight
    (1/(2 k alpha))^2, with the state scaling k.  The S/H's noise rides with the signal
    into the same k*alpha1 copy: weight 1.
    """
    k = co["k"]
    return {"sh": 1.0,
            "cint1": (1 / (2 * k * co["alpha1"])) ** 2,
            "cint2": (1 / (2 * k * co["alpha2"])) ** 2,
            "cint3": (1 / (2 * k * co["alpha3"])) ** 2}


def band_fraction(ts):
    """Share of a white sampled noise that falls in the band: (f_high - f_low)/(fs/2)."""
    return (BAND[1] - BAND[0]) / (1 / (2 * ts))


def noise_allowed(snr_db=SNR_DESIGN_DB):
    """Differential output noise power allowed in the band (A^2): (FS^2/2) / 10^(SNR/10)."""
    return (FS_PEAK ** 2 / 2) / 10 ** (snr_db / 10)


def memory_noise(g, c, gamma, temp_c):
    """Sampled noise current of one memory: e = G sqrt((4/3) gamma k T / C) (A rms)."""
    return g * math.sqrt((4 / 3) * gamma * K_B * (temp_c + 273.15) / c)


def noise_c_min(co, g, gamma, temp_c, snr_db=SNR_DESIGN_DB):
    """Smallest memory C per block that keeps its share of the in-band noise.

    In-band differential noise of a block = w * 2 e^2 * B (two independent balanced
    halves; one memory of each half samples each Ts), = share * allowed.
    """
    w = noise_weights(co)
    b = band_fraction(co["Ts"])
    p_allowed = noise_allowed(snr_db)
    out = {}
    for blk in BLOCKS:
        e2 = NOISE_SHARE[blk] * p_allowed / (2 * w[blk] * b)
        out[blk] = g ** 2 * (4 / 3) * gamma * K_B * (temp_c + 273.15) / e2
    return out


def snr_db(co, c, g, gamma, temp_c):
    """SNR with memory capacitances c {block: F}."""
    w = noise_weights(co)
    b = band_fraction(co["Ts"])
    p = sum(w[blk] * 2 * memory_noise(g, c[blk], gamma, temp_c) ** 2 * b for blk in BLOCKS)
    return 10 * math.log10((FS_PEAK ** 2 / 2) / p)


# ---- (a') noise of the circuit as built: memories, copies, cmc, switches and source ------
# Every figure is an estimate from the memories' small-signal noise (devices are silent in
# transient, and ngspice has no periodic noise analysis), with these noise bandwidths:
#   memory      e^2 = G^2 (4/3) gamma k T / C_node per sample, C_node = the gate's C with its
#               copies' gates; two balanced halves: 2 e^2 per state and phase
#   held        the holding memory's channel noise 4 k T gamma G flows into its node while the
#               other memory samples it through G/(4 C): k T gamma G^2 / C, two halves
#   copy        a copy of r units/M_MEM drains 4 k T gamma r G into its destination node, which
#               samples it through G/(4 C_node): k T gamma r G^2 / C per copy, 4 per connection
#   cmc         M_MEM/2 units (G/2) of cmc devices on each node, sampled likewise, both nodes
#   switch      the gate switch's 4 k T R_on in the memory's loop: e^2 (3/(4 gamma)) R_on G
#   source      the mixer's 200 kOhm per terminal, 2 x 4kT/R differential, sampled by the S/H
#               node through G_sh/(4 C_sh); it rides with the signal (weight 1)
# Noise at the I output in the band (mean of |H|^2 over 0.4-1.6 MHz of each state's noise
# transfer, times the band's share of fs/2) against FS^2/2.
R_SOURCE = 200e3
# memory gate switch (nsw 4/0.3 um) R_on at the quiescent node, hand op runs: tt, slow_cold,
# fast_hot (at the full-scale peak, node +70 mV: 596 / 1416 / 459 Ohm)
R_ON_NEW = {"tt": 487.0, "slow_cold": 885.0, "fast_hot": 410.0}
BLOCK_STATES = {"cint1": "cint1", "cint2": "cint2", "cint3": "cint3"}


def _band_mean(fun, n=13):
    f = np.linspace(BAND[0], BAND[1], n)
    return float(np.mean([fun(x) for x in f]))


def gate_units(co=None):
    """Units on each memory's gate besides the memory's own M_MEM (baksif.synth counts)."""
    c = synth.COUNTS
    return {"sh": c["k*alpha1"],
            "cint1": c["alpha1 (damping)"] + c["alpha0 (cross)"] + c["alpha2 (forward)"],
            "cint2": c["alpha0 (cross)"] + c["alpha3 (forward)"] + c["alpha1 (backward)"],
            "cint3": c["alpha3 (damping)"] + c["alpha0 (cross)"] + c["alpha2 (backward)"]
            + c["alpha_out"]}


def snr_circuit(corner, co=None, parts=False):
    """SNR (dB) of the circuit as built at a corner, and each source's share if parts."""
    co = co or synth.coefficients()
    pt = new_point(corner)
    gamma = memory_point(corner, g_reg(corner))["gamma_eff"]
    kt = K_B * (TEMP_C[corner] + 273.15)
    m = synth.M_MEM
    g_u, c_u = pt["G"] / m, pt["C"] / m                   # a unit's G and gate C
    values = synth.built_values()
    rows = connections(co, values)
    b = band_fraction(co["Ts"])
    gu = gate_units(co)
    # node G and C of each block's memory (the S/H: memory and copy sample together)
    g_node = {blk: pt["G"] for blk in ("cint1", "cint2", "cint3")}
    c_node = {blk: c_u * (m + gu[blk]) for blk in ("cint1", "cint2", "cint3")}
    g_node["sh"] = g_u * (synth.M_SH + gu["sh"])
    c_node["sh"] = c_u * (synth.M_SH + gu["sh"])

    def h_state(st):
        return _band_mean(lambda f: abs(solve(co, f, (0, 0), inject={st: 1.0},
                                              values=values)[0]) ** 2)
    h_sig = _band_mean(lambda f: abs(solve(co, f, (1.0, -1j), values=values)[0]) ** 2)
    p = {}
    for blk in ("cint1", "cint2", "cint3"):
        w = sum(h_state(f"{blk}_{q}") for q in ("I", "Q"))
        g, c = g_node[blk], c_node[blk]
        e2 = g ** 2 * (4 / 3) * gamma * kt / c
        p[f"{blk} memories"] = 2 * e2 * w * b
        p[f"{blk} held"] = 2 * kt * gamma * g * g / c * w * b
        p[f"{blk} switches"] = 2 * e2 * (3 / (4 * gamma)) * R_ON_NEW[corner] * g * w * b
        p[f"{blk} cmc"] = 2 * kt * gamma * (g / 2) * g / c * w * b
        r_in = sum(a for src, dst, name, a, _ in rows
                   if dst == f"{blk}_I" and not src.startswith("sh"))
        if blk == "cint1":
            r_in += synth.COUNTS["k*alpha1"] / m       # the S/H copy, in cint1 memory units
        p[f"{blk} copies in"] = 4 * kt * gamma * r_in * pt["G"] * g / c * w * b
    # S/H: its memory pair's noise rides with the signal (weight |H_sig|^2)
    g, c = g_node["sh"], c_node["sh"]
    e2 = g ** 2 * (4 / 3) * gamma * kt / c
    p["sh memories"] = 2 * e2 * h_sig * b
    # (the S/H's held pair is parked off the input node: no held term)
    p["sh switches"] = 2 * e2 * (3 / (4 * gamma)) * R_ON_NEW[corner] * g * h_sig * b
    p["sh cmc"] = 2 * kt * gamma * (g_u * (synth.M_MEM // 2)) * g / c * h_sig * b
    p["source"] = 2 * (4 * kt / R_SOURCE) * g / (4 * c) * h_sig * b
    # output copies straight to the limiter (taken through the same bandwidth, estimate)
    p["output copies"] = 4 * kt * gamma * (synth.COUNTS["alpha_out"] / m) * pt["G"] \
        * pt["G"] / c_node["cint3"] * b
    total = sum(p.values())
    snr = 10 * math.log10((FS_PEAK ** 2 / 2) * h_sig / total)
    if parts:
        return snr, {k: v / total for k, v in p.items()}
    return snr


# ---- (a'') what the design target and the stretch would cost (review R24) ---------------
# The model's SNR with every current into a sampling node counted: benches/model_noise.sp
# drives each integrator's inputs from the upstream copies of the filter as built (review
# R24) and, since finding N1, starts its held memories at their quiescent sample (the
# deck's release of p2e in the operating point's transient), on review R23's unit: `signoff
# sim signoff/baksif.toml model`, extracted cint1: the CI of e28e3d8 (2026-12-22, cbiast's
# bn diode drawn as simulated), snr_db and the in-band noise split the bench prints (its
# shares, rounded by the bench to 1 %); 55.77 / 57.09 / 54.48 dB with --samples 0 in
# worktree wn1 before that diode, 2026-12-21.  With the held gates where the deck's start
# left them (CI of 87305aa): 56.15 / 57.29 / 56.08 dB; on the unit before R23: 55.85 /
# 56.95 / 55.47 dB; before the full count (CI of b7465d5): 56.20 / 57.26 / 55.78 dB.
# Scratch decks with the held gates tied to the reference memory's gate (ideal sources, the
# unit before R23) read 55.69 / 56.90 / 54.52 dB (doc/design-notes.md, "Noise counted in
# full (review R24)" and "Noise deck's held memories (finding N1)").
MODEL_SNR_FULL = {
    "tt": (55.79, {"sh": 0.13, "cint1": 0.38, "cint2": 0.40, "cint3": 0.10}),
    "slow_cold": (57.11, {"sh": 0.13, "cint1": 0.37, "cint2": 0.40, "cint3": 0.10}),
    "fast_hot": (54.51, {"sh": 0.12, "cint1": 0.37, "cint2": 0.41, "cint3": 0.10}),
}
SNR_ROW_DB = 55.0
SNR_STRETCH_DB = 60.0
# Areas of the integrators (um^2): `python3 scripts/area.py` (estimates, 2026-12-21) and
# the drawn cint1 (signoff, cint1.area_um2, CI of e28e3d8): the drawing is ten times its estimate.
AREA_EST_UM2 = {"cint1": 34809.0, "cint2": 37127.0, "cint3": 35803.0}
AREA_CINT1_DRAWN_UM2 = 350175.0
POWER_TT_W = 1.346e-3      # the power row at tt (tone, extracted cint1, CI of e28e3d8)
POWER_ROW_W = 2.0e-3
N_MEM_INTEGRATORS = 24     # memories of the three integrators: four a core, two cores each


def integrator_units():
    """Units (cells/gcopy.sp) of each integrator, both cores: four memories, the cmc's four
    arrays of M_MEM/8 units (review R26; M_MEM before), and four copies a connection the
    block drives (damping, cross, forward, backward, output); its cbiast is left out (it
    does not scale with the memory)."""
    c, m = synth.COUNTS, synth.M_MEM
    out = {"cint1": ("alpha1 (damping)", "alpha0 (cross)", "alpha2 (forward)"),
           "cint2": ("alpha0 (cross)", "alpha3 (forward)", "alpha1 (backward)"),
           "cint3": ("alpha3 (damping)", "alpha0 (cross)", "alpha2 (backward)", "alpha_out")}
    return {b: 2 * (4 * m + m // 2 + 4 * sum(c[n] for n in names)) for b, names in out.items()}


def units_factor(snr_now, share_sh, target_db):
    """The factor M by which the integrators' C (J/G)^2 must grow to bring the SNR from
    snr_now to target_db with the S/H's noise, share_sh of the in-band noise now, left as it
    is (it rides with the input, whose full scale is the specification's, so neither more
    units nor a higher J/G in the S/H lowers it against the signal):
    share_sh + (1 - share_sh)/M = 10^(-(target - now)/10).  inf when the S/H alone is over
    the target's noise."""
    r = 10 ** (-(target_db - snr_now) / 10)
    return (1 - share_sh) / (r - share_sh) if r > share_sh else math.inf


def inversion_bound(corner="slow_cold"):
    """Route (B), the same C and G with J raised (stronger inversion, the integrators'
    states scaled up with J): C (J/G)^2 x (J'/J)^2.  In the square law a device's overdrive
    is 2J/gm, so at fixed gm vdda rises by (J'/J - 1)(2J/gm_n + 2J/gm_p); the headroom at
    slow_cold (VDDA_MAX_SLOW over the memory's vdda, OP_NEW) bounds J'/J, which this
    returns (an estimate: the memories sit in moderate inversion, where the square law is
    rough)."""
    p = new_point(corner)
    ov = 2 * p["J"] / p["gm_n"] + 2 * p["J"] / p["gm_p"]
    return 1 + (VDDA_MAX_SLOW - p["vdda"]) / ov


def snr_cost(target_db, j_factor=1.0, table=None):
    """What target_db costs at the corner that needs the most, the integrators' J/G raised
    by j_factor (route B, 1: none) and the rest made up by units (route A: J, G and C x m,
    tau kept): {corner, M (the integrators' C (J/G)^2 factor), m, units, i_now and i_extra
    (A, at tt), c_mem (F, one memory at tt), area_est and area_drawn (um^2)}.  The current
    counts the integrators' units and the S/H's output copies (whose gain to cint1 grows
    with k1) at the memory's quiescent J (OP_NEW); the state scaling k grows by j_factor m."""
    table = table or MODEL_SNR_FULL
    need = {c: units_factor(s, sh["sh"], target_db) for c, (s, sh) in table.items()}
    corner = max(need, key=need.get)
    big_m = need[corner]
    m = max(big_m / j_factor ** 2, 1.0)
    units = sum(integrator_units().values()) + 2 * 4 * synth.COUNTS["k*alpha1"]
    i_now = units * new_point("tt")["J"] / synth.M_MEM
    est = sum(AREA_EST_UM2.values())
    drawn = est * AREA_CINT1_DRAWN_UM2 / AREA_EST_UM2["cint1"]
    return {"corner": corner, "M": big_m, "m": m, "units": units, "i_now": i_now,
            "i_extra": (j_factor * m - 1) * i_now, "c_mem": m * new_point("tt")["C"],
            "area_est": m * est, "area_drawn": m * drawn}


# ---- the linear model with separate I and Q coefficients ----------------------------

def connections(co, values=None):
    """(source, destination, name, value, sign) for one path p, other path q.

    Signs as in baksif.synth.response: damping and backward negative, forward and input
    positive; the j*alpha0 shift feeds I from Q with -alpha0 and Q from I with +alpha0.
    values: coefficients by connection name (baksif.synth); default the exact coefficients
    with the circuit's per-integrator state scaling (synth.scaled_values), which give the
    same response as the single-k table.
    """
    v = values or synth.scaled_values(co)
    rows = []
    for p, q in (("I", "Q"), ("Q", "I")):
        rows += [(f"sh_{p}", f"cint1_{p}", "k*alpha1", v["k*alpha1"], +1),
                 (f"cint1_{p}", f"cint1_{p}", "alpha1 damping", v["alpha1 (damping)"], -1),
                 (f"cint2_{p}", f"cint1_{p}", "alpha1 backward", v["alpha1 (backward)"], -1),
                 (f"cint1_{p}", f"cint2_{p}", "alpha2 forward", v["alpha2 (forward)"], +1),
                 (f"cint3_{p}", f"cint2_{p}", "alpha2 backward", v["alpha2 (backward)"], -1),
                 (f"cint2_{p}", f"cint3_{p}", "alpha3 forward", v["alpha3 (forward)"], +1),
                 (f"cint3_{p}", f"cint3_{p}", "alpha3 damping", v["alpha3 (damping)"], -1),
                 (f"cint3_{p}", f"out_{p}", "alpha_out", v["alpha_out"], +1)]
        for n in (1, 2, 3):
            rows.append((f"cint{n}_{q}", f"cint{n}_{p}", "alpha0 cross", v["alpha0 (cross)"],
                         -1 if p == "I" else +1))
    return rows


STATES = [f"cint{n}_{p}" for p in ("I", "Q") for n in (1, 2, 3)]


def params_from_connections(co, err=None, values=None, leak=0.0):
    """The model's parameters (baksif.model.Params) for the connection table with errors.

    Each row's value is a (1 + delta_row)(1 - delta_src): err maps a row index (that copy)
    or a state/S/H name (that memory: all its copies scale by 1 - delta, since a copy's
    ratio is its g_m over its memory's G) to delta.  The model names each state after its
    reference copy (cint1's forward, cint2's forward, cint3's output): with X_n the memory
    current of integrator n and ref_n that copy's value, Y_n = ref_n X_n, so
    g = ref, rb2 = backward alpha1 / ref_2, rb3 = backward alpha2 / ref_3, d = damping,
    c_n = alpha0 ref_n(p) / ref_n(q) (the cross copy carries the other path's state).  The
    leak (share of its current a holding memory loses a phase) adds leak/2 to every
    integrator's damping.
    """
    err = err or {}
    v = {"I": {}, "Q": {}}
    for r, (src, dst, name, a, _) in enumerate(connections(co, values)):
        key = (name, dst[:5]) if name == "alpha0 cross" else name
        v[dst[-1]][key] = a * (1 + err.get(r, 0.0)) * (1 - err.get(src, 0.0))
    ref = {p: (v[p]["alpha2 forward"], v[p]["alpha3 forward"], v[p]["alpha_out"])
           for p in ("I", "Q")}
    paths = {}
    for p, q in (("I", "Q"), ("Q", "I")):
        c = tuple(v[p][("alpha0 cross", f"cint{n + 1}")] * ref[p][n] / ref[q][n]
                  for n in range(3))
        paths[p] = model.Path(sh=v[p]["k*alpha1"], rho=(1.0, 1.0, 1.0), g=ref[p],
                              d=(v[p]["alpha1 damping"] + leak / 2, leak / 2,
                                 v[p]["alpha3 damping"] + leak / 2),
                              c=c, rb2=v[p]["alpha1 backward"] / ref[p][1],
                              rb3=v[p]["alpha2 backward"] / ref[p][2])
    return model.Params(I=paths["I"], Q=paths["Q"], source="budget's connection table")


def solve(co, f, u, err=None, inject=None, values=None, leak=0.0):
    """Output phasors (Y_I, Y_Q) at frequency f >= 0 for input phasors u = (U_I, U_Q).

    The filter is baksif.model's, its parameters from the connection table with the errors
    err (params_from_connections).  inject: {state: current} added at a destination (a
    copy's DC error), for the DC gains.  The budget counts the input copy with a plus; the
    model joins the S/H to cint1 as the netlist does (the node receives minus the copy's
    sink current), so the input enters the model negated.
    """
    idx = {s: i for i, s in enumerate(STATES)}
    e = np.zeros(6)
    for s, cur in (inject or {}).items():
        e[idx[s]] += cur
    m = model.Model(params_from_connections(co, err, values, leak))
    return m.response(f, -np.asarray(u, dtype=complex), e)


def tone_figures(co, f=1e6, err=None):
    """(gain, residue, mirror): A_plus of the +f run, A_minus and A_plus of the -f run.

    Real outputs y = Re{Y exp(jwt)} give z = yI + j yQ with A_plus = (Y_I + j Y_Q)/2 and
    A_minus = (conj(Y_I) + j conj(Y_Q))/2 (as baksif.measure.complex_amplitudes reads them).
    """
    yi, yq = solve(co, f, (1.0, -1j), err)          # I = cos, Q = sin
    gain = (yi + 1j * yq) / 2
    yi, yq = solve(co, f, (1.0, 1j), err)           # I = cos, Q = -sin
    residue = (np.conj(yi) + 1j * np.conj(yq)) / 2
    mirror = (yi + 1j * yq) / 2
    return gain, residue, mirror


def error_sources(co):
    """Every mismatch source: (key, block, kind, ratio, label)."""
    out = []
    for r, (src, dst, name, a, _) in enumerate(connections(co)):
        out.append((r, src.split("_")[0], "copy", a, f"{name} {src}->{dst}"))
    for s in ["sh_I", "sh_Q"] + STATES:
        out.append((s, s.split("_")[0], "memory", 1.0, f"memory {s}"))
    return out


def mirror_sensitivities(co, f=1e6, d=1e-5):
    """|d mirror / d delta| of each source (mirror relative to the +f gain)."""
    g0 = abs(tone_figures(co, f)[0])
    sens = {}
    for key, *_ in error_sources(co):
        _, _, mir = tone_figures(co, f, {key: d})
        sens[key] = abs(mir) / d / g0
    return sens


def mirror_budget():
    """The mirror power rows: row limit, design limit, worst-draw sigma."""
    p_res = 10 ** (-IBR_IDEAL_DB / 10)
    row = 10 ** (-IBR_ROW_DB / 10) - p_res
    design = 10 ** (-(IBR_ROW_DB + IBR_MARGIN_DB) / 10) - p_res
    return {"row_db": 10 * math.log10(row), "design_db": 10 * math.log10(design),
            "design": design, "var_total": design / N_WORST_10 ** 2}


def coef_mismatch_per_area(pt, mm, gain=True):
    """a^2 (um^2) so that sigma^2 = a^2 / A_n of a class AB device (N area A_n, P 4x).

    Gain error of a copy: d g_m/g_m = (d ln g_m/dV_GS) dV_T + d beta/beta per device,
    the two devices weighted by their share of G.  For a DC current error (offset) the
    threshold term is (g_m/I_D) dV_T instead (gain=False).
    """
    out = 0.0
    for key, dev, area in (("n", "nmos", 1.0), ("p", "pmos", R_RATIO)):
        a_vt, a_b = mm[dev]
        s = pt[f"dlngm_per_V_{key}"] if gain else pt[f"gm_id_per_V_{key}"]
        w = pt[f"gm_{key}"] / pt["G"]
        out += w ** 2 * ((s * a_vt) ** 2 + a_b ** 2) / area
    return out


def mismatch_areas(co, pt, mm):
    """N area (um^2) each source needs, and the memory area that implies per block."""
    sens = mirror_sensitivities(co)
    bud = mirror_budget()
    srcs = error_sources(co)
    count = {b: sum(1 for s in srcs if s[1] == b) for b in BLOCKS}
    a2 = coef_mismatch_per_area(pt, mm, gain=True)
    rows = []
    for key, blk, kind, ratio, label in srcs:
        if blk not in BLOCKS:
            continue
        var = MIRROR_SHARE[blk] * bud["var_total"] / count[blk]
        sigma = math.sqrt(var) / max(sens[key], 1e-12)       # allowed sigma of delta
        # the mirror of one source is |S| delta; a copy of ratio c has c x its memory's area
        area = a2 / sigma ** 2
        mem_area = area / ratio if kind == "copy" else area
        rows.append((blk, label, sens[key], sigma, area, mem_area))
    return rows


# ---- (c) offset ---------------------------------------------------------------------

def dc_gains(co):
    """|DC gain| from a current injected at each destination to the I output."""
    out = {}
    for s in STATES:
        yi, _ = solve(co, 0.0, (0, 0), inject={s: 1.0})
        out[s] = abs(yi)
    out["out_I"], out["out_Q"] = 1.0, 0.0
    # an error current injected into cint_Q reaches the I output through alpha0 too
    return out


def offset_lines(co, pt, mm, mem_area):
    """sigma of the differential I output offset per block (A), memories of N area mem_area,
    P area R_RATIO times it, copies of a times their memory's area: offset_sigma() on the
    first circuit's geometry (kept for the sizing loop of the report)."""
    design = dict(FIRST_CIRCUIT, mem_n=mem_area, mem_p={b: R_RATIO * v for b, v in mem_area.items()})
    res = offset_sigma(co, design, pt, mm)
    dvt = {f"{name} {src}": mm["nmos"][0] * math.sqrt(1 / (design["area"](name, a) * mem_area["cint3"])
                                                    + 1 / mem_area["cint3"])
           for src, _, name, a, _ in connections(co, design["values"](co)) if src.startswith("cint3")}
    return res["per_block"], dvt


# The two circuits the offset lines describe.  A copy's own threshold and current-factor
# error, against its memory, is an error current at its destination; there are FOUR copies
# per connection and path (o+ = copies of A+ and B-, o- = copies of A- and B+, each its own
# instance and draw), so the differential error has 4 sigma_copy^2.  The S/H's output
# alternates between its two pairs (each pair's copy half the time): 4 (sigma/2)^2.
# A memory's own error moves all its copies together: a state offset, which the
# integrators' DC loop gain absorbs; it is a separate line (memory), through the state's
# DC sensitivity.  Constant currents on the core nodes (cmc) cancel by double sampling.
FIRST_CIRCUIT = dict(
    name="first circuit (gmem N 6/3, P 24/3 um, single k = 2.5, leak trims)",
    # coefficients as drawn (the damping 0.0522 and cint2's 0.045 trim copies are error
    # sources; the leak they cancel leaves the DC gains of the untrimmed filter)
    values=lambda co: synth.single_k_values(co),
    area=lambda name, a: {"alpha1 damping": 0.0522, "alpha3 damping": 0.0522,
                          "k*alpha1": 0.3208}.get(name, a),
    extra=[("cint2", "cint2", "leak trim", 0.045)],
    mem_n={b: W_N_UM * L_MEM_UM for b in BLOCKS},
    mem_p={b: W_P_UM * L_MEM_UM for b in BLOCKS},
)


def _unit_area(kind):
    w, l = synth.UNIT[kind]
    return w * l


NEW_CIRCUIT = dict(
    name="cascoded unit cell (gmemc: M_MEM units of synth.UNIT; counts of synth)",
    values=lambda co: synth.built_values(),
    area=lambda name, a: {"k*alpha1": synth.COUNTS["k*alpha1"] / synth.M_SH}.get(name, a),
    extra=[],
    mem_n={b: (synth.M_SH if b == "sh" else synth.M_MEM) * _unit_area("N") for b in BLOCKS},
    mem_p={b: (synth.M_SH if b == "sh" else synth.M_MEM) * _unit_area("P") for b in BLOCKS},
    sh_share=synth.M_SH / synth.M_MEM,
)

# The new memory's operating point (not in the tables, whose L stops at 3 um): hand ngspice
# op runs of one gmemc, diode-connected, beside greg with its cbias, at each corner.  The
# 32-unit memory of N 0.8/6.4, P 1.1/2.2 um fingers read the figures in OP_32; the 64-unit
# memory of synth.UNIT (same total W/L, twice the gate area; review R13, attempt 3) was run
# beside it in the same scratch decks (greg's vdda on an ideal follower so that the node's
# admittance is the memory's alone; corners as the limits file sets them), and OP_NEW
# scales OP_32 by the two decks' ratios: J x 1.092 / 1.137 / 1.081, G x 1.057 / 1.047 /
# 1.055, node capacitance x 2.22 / 2.23 / 2.17 (tt / slow_cold / fast_hot); xn and xp at
# tt from the 64-unit deck, the other corners and g_out/G kept from OP_32 (not rerun).
OP_32 = {
    "tt": dict(J=18.91e-6, gm_n=198e-6, gm_p=206e-6, C=1.779e-12, vdda=0.871, node=0.375,
               xn=0.195, xp=0.640, gout_g=0.00112),
    "slow_cold": dict(J=13.65e-6, gm_n=178e-6, gm_p=182e-6, C=1.694e-12, vdda=0.932,
                      node=0.402, xn=0.156, xp=0.740, gout_g=0.00105),
    "fast_hot": dict(J=27.04e-6, gm_n=219e-6, gm_p=236e-6, C=1.883e-12, vdda=0.824,
                     node=0.361, xn=0.250, xp=0.568, gout_g=0.00287),
}
_R64 = {"tt": (1.092, 1.057, 2.22), "slow_cold": (1.137, 1.047, 2.23),
        "fast_hot": (1.081, 1.055, 2.17)}
OP_NEW = {c: dict(p, J=p["J"] * _R64[c][0], gm_n=p["gm_n"] * _R64[c][1],
                  gm_p=p["gm_p"] * _R64[c][1], C=p["C"] * _R64[c][2])
          for c, p in OP_32.items()}
OP_NEW["tt"].update(xn=0.202, xp=0.632)
# Review R23: the unit re-split at the same gate areas (N 0.565/9.04 -> 0.51/10, P 0.78/3.12 ->
# 0.86/2.83 um) with cascodes four times as wide and cbiast's bp from a 1.5/3 um diode (the
# cascodes kept are twice as wide: benches/memhold.sp reads their G 2.2 % under these at
# fast_hot, 423 / 380 / 454 uS at tt / slow_cold / fast_hot, not refitted here).  Both
# units in the same scratch decks (benches/memhold.sp's memories beside greg with cbiast;
# node capacitance of the diode-connected memory at 1 MHz on greg's vdda held by an ideal
# source), 2026-12-21: J x 0.992 / 0.992 / 0.994, gm_n x 0.918 / 0.919 / 0.946, gm_p x 1.069 /
# 1.064 / 1.076, node capacitance x 0.990 / 1.003 / 0.951 (tt / slow_cold / fast_hot); xn
# 0.304 / 0.345 / 0.271 V and xp 0.612 / 0.718 / 0.522 V; g_out/G of a memory held at its
# partner's node at zero current 0.088 / 0.086 / 0.147 % (the R13 unit in the same bench:
# 0.073 / 0.053 / 0.307 %).
_R23 = {"tt": (0.992, 0.918, 1.069, 0.990, 0.304, 0.612, 0.00088),
        "slow_cold": (0.992, 0.919, 1.064, 1.003, 0.345, 0.718, 0.00086),
        "fast_hot": (0.994, 0.946, 1.076, 0.951, 0.271, 0.522, 0.00147)}
OP_R13 = OP_NEW
OP_NEW = {c: dict(p, J=p["J"] * _R23[c][0], gm_n=p["gm_n"] * _R23[c][1],
                  gm_p=p["gm_p"] * _R23[c][2], C=p["C"] * _R23[c][3], xn=_R23[c][4],
                  xp=_R23[c][5], gout_g=_R23[c][6])
          for c, p in OP_R13.items()}
# gamma of the pair (kit PSP noise in moderate inversion, the tables' value near this
# current density at L = 3 um; the longer N is taken at the same value): an estimate
GAMMA_NEW = 0.8


def new_point(corner):
    p = dict(OP_NEW[corner])
    p["G"] = p["gm_n"] + p["gm_p"]
    p["corner"] = corner
    return p


def state_offset_gain(co, values, src, leak=0.0):
    """|DC gain| to the I output of a unit offset of state src (all its copies move)."""
    inj = {}
    out = 0.0
    for s_, d_, _, a, sign in connections(co, values):
        if s_ != src:
            continue
        if d_.startswith("out_"):
            out += sign * a if d_ == "out_I" else 0.0
        else:
            inj[d_] = inj.get(d_, 0.0) + sign * a
    yi, _ = solve(co, 0.0, (0, 0), inject=inj, values=values, leak=leak)
    # the state's own output copy adds directly
    return abs(yi + out)


def offset_sigma(co, design, pt, mm):
    """Per-path sigma of the differential I output offset (A), by source.

    Copy error current (one instance, against nothing: its memory's part is the memory line)
    r sqrt((gm_n A_VTn)^2/(r A_n) + (gm_p A_VTp)^2/(r A_p) + J^2 (A_bn^2/(r A_n) + A_bp^2/(r A_p)))
    with r its area over its memory's; a memory's own error, the same with r = 1, moves its
    state.  Returns {'copies': {(block, name): sigma}, 'memory': {block: sigma},
    'per_block': {block: sigma}, 'total': sigma}.
    """
    values = design["values"](co)
    # the leak left in the DC loops: none for the first circuit (its trims cancel the
    # leak's damping at typical), 2 g_out/G a phase for the cascoded cells
    leak = 2 * pt.get("gout_g", 0.0)
    rows = connections(co, values)
    rows_err = [(s_, d_, n_, design["area"](n_, a)) for s_, d_, n_, a, _ in rows]
    rows_err += [(f"{s_}_{p}", f"{d_}_{p}", n_, a) for s_, d_, n_, a in design["extra"]
                 for p in ("I", "Q")]
    gm_n, gm_p, j = pt["gm_n"], pt["gm_p"], pt["J"]
    (avn, abn), (avp, abp) = mm["nmos"], mm["pmos"]

    def s_i(r, blk):
        an, ap = r * design["mem_n"][blk] , r * design["mem_p"][blk]
        s = r * math.sqrt((gm_n * avn) ** 2 / an + (gm_p * avp) ** 2 / ap
                          + j ** 2 * (abn ** 2 / an + abp ** 2 / ap))
        if blk == "sh" and "sh_share" in design:
            # the memory's own gm and J: the S/H memory is M_SH units of the unit (pt is a
            # whole M_MEM-unit memory's); memory (m) and copy (r m) sample together and hold
            # the sum: the copy delivers its error against the memory through
            # g_m/(g_m + g_c), with the memory's own draw beside it: sqrt(1/(1 + r)) of the
            # copy's error alone
            s *= design["sh_share"] * math.sqrt(1.0 / (1.0 + r))
        return s

    copies, per_block = {}, {b: 0.0 for b in BLOCKS}
    for src, dst, name, r in rows_err:
        blk = src.split("_")[0]
        if dst.startswith("out_"):
            g = 1.0 if dst == "out_I" else 0.0
        else:
            g = abs(solve(co, 0.0, (0, 0), inject={dst: 1.0}, values=values, leak=leak)[0])
        n_inst = 4.0 if blk != "sh" else 1.0           # 4 draws; the S/H's 4 at half duty
        var = n_inst * (g * s_i(r, blk)) ** 2
        key = (blk, name)
        copies[key] = copies.get(key, 0.0) + var
        per_block[blk] += var
    memory = {b: 0.0 for b in BLOCKS}
    for st in ["sh_I", "sh_Q"] + STATES:
        blk = st.split("_")[0]
        if blk == "sh":
            # the S/H memory and its copy sample together: its error is the copy's line
            continue
        g = state_offset_gain(co, values, st, leak)
        # four memories a path; each is a quarter of the differential state
        var = 4 * (g * s_i(1.0, blk) / 2) ** 2
        memory[blk] += var
        per_block[blk] += var
    total = math.sqrt(sum(per_block.values()))
    return {"copies": {k: math.sqrt(v) for k, v in copies.items()},
            "memory": {k: math.sqrt(v) for k, v in memory.items()},
            "per_block": {k: math.sqrt(v) for k, v in per_block.items()}, "total": total}


def worst_of(n, sigma, q=0.5):
    """Quantile q of the largest |x| of n Gaussian draws of sigma (q = 0.5: the median)."""
    from scipy.stats import norm
    return sigma * norm.ppf(0.5 + 0.5 * q ** (1.0 / n))


# The first circuit's offset in CI (worst of 5 draws of the larger of I and Q, % of FS):
# design review R12.  offset_check() holds the budget to it.
CI_FIRST_OFFSET_PCT = {"tt": 4.06, "slow_cold": 3.49, "fast_hot": 4.55}


def offset_check(co=None, mm=None):
    """Budget against CI for the first circuit: {corner: (predicted median worst, CI)} in %."""
    co = co or synth.coefficients()
    mm = mm or kit_mismatch()
    out = {}
    for c, ci in CI_FIRST_OFFSET_PCT.items():
        pt = memory_point(c, g_reg(c))
        sig = offset_sigma(co, FIRST_CIRCUIT, pt, mm)["total"]
        # worst of 5 draws of max(|I|, |Q|): the largest of 10 nearly independent values
        out[c] = (100 * worst_of(10, sig) / FS_PEAK, ci, sig)
    return out


# ---- (d) charge injection -------------------------------------------------------------

def injection_gain_error(pt, c_mem, cox_per_um2):
    """Signal-dependent injection left as a gain error per transfer.

    Balanced halves cancel the signal-independent part of the switch's channel charge;
    the early phase opens the memory switch while the input still holds the drain, so the
    charge moves only with the node's own swing i/G.  Half the channel charge goes to the
    gate: dQ = (1/2) C_ch (1 + eta) dV, dI = G dQ/C, dV = i/G, so
    eps = (1/2) (1 + eta) C_ch / C, eta = n - 1 the body-effect factor.
    """
    c_ch = cox_per_um2 * SWITCH_W_UM * SWITCH_L_UM
    n_slope = 1 / (pt["gm_id_max_n"] * K_B * (TEMP_C[pt["corner"]] + 273.15) / 1.602176634e-19)
    return 0.5 * n_slope * c_ch / c_mem, c_ch, n_slope - 1


# ---- the report -----------------------------------------------------------------------

def report():
    co = synth.coefficients()
    mm = kit_mismatch()
    pts = {c: memory_point(c, g_reg(c)) for c in ("tt", "slow_cold", "fast_hot")}
    tt, sc, fh = pts["tt"], pts["slow_cold"], pts["fast_hot"]
    lines = []
    say = lines.append
    say("baksif error budget (before sizing)")
    say(f"  coefficients (baksif.synth): k = {co['k']}, alpha1 = {co['alpha1']:.4f}, "
        f"alpha2 = {co['alpha2']:.4f}, alpha3 = {co['alpha3']:.4f}, alpha0 = {co['alpha0']:.4f}, "
        f"alpha_in = {co['alpha_in']:.4f}, alpha_out = {co['alpha_out']:.4f}")
    say(f"  kit mismatch, one device: A_VT N {mm['nmos'][0]*1e3:.1f} mV um, P "
        f"{mm['pmos'][0]*1e3:.1f} mV um; A_beta N {mm['nmos'][1]*100:.2f} % um, P "
        f"{mm['pmos'][1]*100:.2f} % um (sg13g2_moslv_mismatch.lib)")
    say("")
    say("Unit memory (cells/gmem.sp: N 6/3, P 24/3 um) at G = 1/R, from tables/gmid_*.csv")
    say("  corner     G uS   J uA  gm/ID N  gm/ID P  V_GS N  V_SG P  vdda V  gamma_eff  "
        "C_gate pF  g_ds/G %")
    for c, p in pts.items():
        cg = p["cgate_per_um2n"] * W_N_UM * L_MEM_UM
        say(f"  {c:<10} {p['G']*1e6:5.0f} {p['J']*1e6:6.2f}  {p['gm_id_per_V_n']:7.2f}  "
            f"{p['gm_id_per_V_p']:7.2f}  {p['vgs_V_n']:.3f}   {p['vgs_V_p']:.3f}   "
            f"{p['vdda']:.3f}   {p['gamma_eff']:.2f}       {cg*1e12:.3f}      "
            f"{p['gds_over_g']*100:.2f}")
    say(f"  headroom at slow_cold: vdda {sc['vdda']:.3f} V against {VDDA_MAX_SLOW} V "
        f"({'inside' if sc['vdda'] <= VDDA_MAX_SLOW else 'OVER'})")

    # (a) noise
    w = noise_weights(co)
    say("")
    say(f"(a) Noise: SNR designed to {SNR_DESIGN_DB} dB at FS {FS_PEAK*1e6:.0f} uA differential "
        f"peak, band {BAND[0]/1e6}-{BAND[1]/1e6} MHz = {band_fraction(co['Ts'])*100:.1f} % of "
        f"fs/2; allowed {math.sqrt(noise_allowed())*1e9:.1f} nA rms in band")
    say("  e = G sqrt((4/3) gamma k T / C); weight (1/(2 k alpha))^2 (R6); "
        f"gamma_eff = {tt['gamma_eff']:.2f} at tt (kit PSP noise, N {tt['gamma_n']:.2f}, "
        f"P {tt['gamma_p']:.2f})")
    cmin = noise_c_min(co, tt["G"], tt["gamma_eff"], TEMP_C["tt"])
    say("  block   share  weight  C_min pF (tt, G 180 uS)")
    for blk in BLOCKS:
        say(f"  {blk:<6}  {NOISE_SHARE[blk]*100:4.0f} %  {w[blk]:6.2f}  {cmin[blk]*1e12:6.2f}")
    c_settle = sc["G"] * TAU_MAX
    say(f"  settling caps C at G tau = {sc['G']*1e6:.0f} uS x {TAU_MAX*1e9:.0f} ns = "
        f"{c_settle*1e12:.2f} pF (slow_cold)")
    for c in ("slow_cold", "fast_hot"):
        p = pts[c]
        say(f"  SNR with these C at {c}: "
            f"{snr_db(co, cmin, p['G'], p['gamma_eff'], TEMP_C[c]):.1f} dB")
    for k_try in (co["k"], 3.0):
        co_k = dict(co, k=k_try)
        c_cap = {b: c_settle for b in BLOCKS}
        say(f"  every C at the settling cap, k = {k_try}: SNR "
            f"{snr_db(co_k, c_cap, tt['G'], tt['gamma_eff'], TEMP_C['tt']):.1f} dB at tt")
    worst = max(cmin.values())
    if worst > c_settle:
        # weights go as 1/k^2: the k at which the largest C_min meets the settling cap
        k_need = co["k"] * math.sqrt(worst / c_settle)
        say(f"  CONFLICT: noise asks up to {worst*1e12:.2f} pF, settling allows "
            f"{c_settle*1e12:.2f} pF; the integrators fit at k = {k_need:.2f} "
            f"(state range permitting); the S/H (weight 1, no k) needs "
            f"{cmin['sh']*1e12:.2f} pF whatever k is")
    unit_c = tt["cgate_per_um2n"] * W_N_UM * L_MEM_UM
    say(f"  the unit memory's gate gives {unit_c*1e12:.2f} pF (Cgg of the tables at its point;"
        f" cells/gmem.sp says about 0.47 pF): too small for every block "
        f"(needs {min(cmin.values())*1e12:.2f}-{worst*1e12:.2f} pF)"
        if unit_c < min(cmin.values()) else
        f"  the unit memory's gate gives {unit_c*1e12:.2f} pF")

    # (b) mismatch
    bud = mirror_budget()
    say("")
    say(f"(b) I/Q mismatch: ideal IBR {IBR_IDEAL_DB} dB, row {IBR_ROW_DB} dB -> mirror "
        f"<= {bud['row_db']:.1f} dB in the worst of 10 draws; design at slow_cold with "
        f"{IBR_MARGIN_DB} dB margin -> {bud['design_db']:.1f} dB; at {N_WORST_10} sigma "
        f"(worst of 10): rms mirror {10*math.log10(bud['var_total']):.1f} dB")
    say("  shares of the mirror power: " + ", ".join(
        f"{b} {MIRROR_SHARE[b]*100:.0f} %" for b in BLOCKS) + " (cint1 half)")
    say(f"  copy gain error per device at slow_cold: d ln gm/dV_GS N {sc['dlngm_per_V_n']:.1f}/V,"
        f" P {sc['dlngm_per_V_p']:.1f}/V; sigma^2 = a^2/A_n, a = "
        f"{math.sqrt(coef_mismatch_per_area(sc, mm))*100:.2f} % um")
    say("  block  source                         |S|    sigma_delta %  copy N um^2  memory N um^2")
    rows = mismatch_areas(co, sc, mm)
    mem_need = {b: 0.0 for b in BLOCKS}
    for blk, label, s, sig, area, mem_area in rows:
        mem_need[blk] = max(mem_need[blk], mem_area)
        if label.endswith("_I") or "_I->" in label:     # I and Q are alike: print I
            say(f"  {blk:<6} {label:<30} {s:5.3f}  {sig*100:8.3f}      {area:9.1f}  "
                f"{mem_area:10.1f}")

    # (a') noise of the circuit as built
    say("")
    say(f"(a') Noise of the circuit as built ({synth.M_MEM}-unit cascoded memories, counts of baksif.synth; "
        "an estimate from small-signal noise, see the comment above snr_circuit)")
    for c in ("tt", "slow_cold", "fast_hot"):
        snr_all, parts = snr_circuit(c, co, parts=True)
        mem = sum(v for k, v in parts.items() if k.endswith("memories"))
        say(f"  {c:<10} SNR all sources {snr_all:.1f} dB; sampled memories alone "
            f"{snr_all - 10 * math.log10(mem):.1f} dB; largest: " + ", ".join(
                f"{k} {100 * v:.0f} %" for k, v in sorted(parts.items(), key=lambda x: -x[1])[:5]))
    say(f"  row {55.0} dB, design target {SNR_DESIGN_DB} dB: at a class AB range that fixes k, "
        "SNR goes as the gate capacitance at a given tau, so as the core's current")

    # (a'') the design target and the stretch against the model with every copy counted
    say("")
    say("(a'') What 58 and 60 dB would cost, from the model with every copy into a node "
        "counted (review R24; model bench, extracted cint1, CI of e28e3d8): SNR " + " / ".join(
            f"{s:.2f}" for s, _ in MODEL_SNR_FULL.values()) + " dB (tt / slow_cold / "
        "fast_hot); a block's SNR goes as C (J/G)^2, tau = C/G kept near 9 ns")
    x = inversion_bound()
    now_c = new_point("tt")["C"]
    for tgt in (SNR_DESIGN_DB, SNR_STRETCH_DB):
        for route, jf in (("(A) more units of the same unit", 1.0),
                          (f"(B) J x {x:.2f} at the headroom bound, then (A)", x)):
            k = snr_cost(tgt, jf)
            say(f"  {tgt:.0f} dB, {route}: integrators' C (J/G)^2 x {k['M']:.2f} (at "
                f"{k['corner']}), units x {k['m']:.2f}: core current +{k['i_extra']*1e3:.2f} mA "
                f"at tt over the {k['i_now']*1e3:.2f} mA of these units (power "
                f"{(POWER_TT_W + 1.2 * k['i_extra'])*1e3:.2f} mW, row {POWER_ROW_W*1e3:.0f} mW); "
                f"memory gate {k['c_mem']*1e12:.1f} pF (now {now_c*1e12:.2f}), "
                f"{N_MEM_INTEGRATORS * k['c_mem']*1e12:.0f} pF in the integrators; integrators "
                f"{k['area_est']/1e6:.2f} mm^2 estimated, {k['area_drawn']/1e6:.2f} mm^2 drawn "
                f"as cint1 is (now {k['area_est']/k['m']/1e6:.3f} / "
                f"{k['area_drawn']/k['m']/1e6:.2f})")
    say(f"  (B) alone: the headroom at slow_cold ({VDDA_MAX_SLOW} V against the memory's vdda "
        f"{new_point('slow_cold')['vdda']:.3f} V) allows J x {x:.2f} (square law, an "
        "estimate): " + ", ".join(
            f"{c} {s + 10 * math.log10(1 / (sh['sh'] + (1 - sh['sh']) / x ** 2)):.2f} dB"
            for c, (s, sh) in MODEL_SNR_FULL.items()))
    k = snr_cost(SNR_DESIGN_DB)
    m_pow = 1 + (POWER_ROW_W - POWER_TT_W) / 1.2 / k["i_now"]
    worst = min(s + 10 * math.log10(1 / (sh["sh"] + (1 - sh["sh"]) / m_pow))
                for s, sh in MODEL_SNR_FULL.values())
    say(f"  inside the {POWER_ROW_W*1e3:.0f} mW row (A) alone reaches units x {m_pow:.2f}: "
        f"{worst:.1f} dB at the worst corner")
    k = snr_cost(SNR_ROW_DB)
    worst_c = min(MODEL_SNR_FULL, key=lambda c: MODEL_SNR_FULL[c][0])
    say(f"  the {SNR_ROW_DB:.0f} dB row (worst corner {worst_c}, "
        f"{MODEL_SNR_FULL[worst_c][0]:.2f} dB): C (J/G)^2 x {k['M']:.2f} (at {k['corner']}): "
        f"(A) units x {k['m']:.2f}, +{k['i_extra']*1e3:.2f} mA at tt (power "
        f"{(POWER_TT_W + 1.2 * k['i_extra'])*1e3:.2f} mW, row {POWER_ROW_W*1e3:.0f} mW), memory "
        f"gate {k['c_mem']*1e12:.2f} pF, integrators {k['area_drawn']/1e6:.2f} mm^2 drawn as "
        f"cint1 is; or (B) J x {math.sqrt(k['M']):.3f} at the same C and G (inside its bound "
        f"J x {x:.2f}, square law): +{(math.sqrt(k['M']) - 1) * k['i_now']*1e3:.2f} mA at tt, "
        "with the states scaled up by as much (new counts)")
    # Attempt 4 (doc/design-notes.md, "SNR after finding N1 (attempt 4)"): at fixed counts
    # J/G moves no noise (the noise as node current goes as G sqrt(kT/C) against the
    # specification's full scale), and greg's replica is gmem, not the unit
    say("  at fixed counts the SNR goes as C/G^2 = tau/G, not C (J/G)^2 (attempt 4, "
        "doc/design-notes.md): a unit's W/L alone moves J and G together under greg, and a "
        "higher vdda has 8 mV of pass-device saturation left at the crossing ss_cold_lo_bcs")
    s_fh, sh_fh = MODEL_SNR_FULL["fast_hot"]
    say(f"  the S/H's share ({100 * sh_fh['sh']:.0f} % at fast_hot), which neither route "
        f"lowers, bounds both at {s_fh - 10 * math.log10(sh_fh['sh']):.1f} dB there")

    # (c) offset
    say("")
    lim = OFFSET_PCT / 100 * FS_PEAK
    sig_lim = lim / N_WORST_5
    say(f"(c) Offset: {OFFSET_PCT} % FS = {lim*1e6:.2f} uA at the output in every draw; CI's "
        "figure is the worst of 5 draws of the larger of I and Q, about the largest of 10 "
        "values: its median is 1.83 sigma")
    say("  copy error current r sqrt((gm_n A_VTn)^2/(r A_n) + (gm_p A_VTp)^2/(r A_p) + J^2 "
        "(A_bn^2/(r A_n) + A_bp^2/(r A_p))), r = copy/memory area, through its destination's "
        "DC gain; four copies (four draws) per connection and path; a memory's own error is a "
        "state offset that the DC loops absorb (line 'memory')")
    say("  first circuit against CI (design review R12): predicted median worst / CI")
    for c, (pred, ci, sig) in offset_check(co, mm).items():
        say(f"    {c:<10} sigma {sig*1e9:4.0f} nA: {pred:.2f} % / {ci:.2f} % ({pred/ci:.2f})")
    fh_first = offset_sigma(co, FIRST_CIRCUIT, memory_point("fast_hot", g_reg("fast_hot")), mm)
    tot2 = fh_first["total"] ** 2
    say("    fast_hot shares: " + ", ".join(
        f"{b_} {n_} {100 * v ** 2 / tot2:.0f} %" for (b_, n_), v in
        sorted(fh_first["copies"].items(), key=lambda x: -x[1])[:5]))
    k1, k2, k3 = synth.state_scaling(co)
    say(f"  circuit as built (k1 {k1:.2f}, k2 {k2:.2f}, k3 {k3:.2f}; unit N "
        f"{synth.UNIT['N'][0]}/{synth.UNIT['N'][1]}, P {synth.UNIT['P'][0]}/{synth.UNIT['P'][1]} um):")
    from scipy.stats import norm
    for c in ("tt", "slow_cold", "fast_hot"):
        r = offset_sigma(co, NEW_CIRCUIT, new_point(c), mm)
        p_ok = (2 * norm.cdf(lim / r["total"]) - 1) ** 10
        say(f"    {c:<10} sigma {r['total']*1e9:4.0f} nA a path; median worst of 5 draws "
            f"{100 * worst_of(10, r['total']) / FS_PEAK:.2f} %; odds that all 5 draws meet "
            f"{OFFSET_PCT} %: {100 * p_ok:.0f} %")
    r = offset_sigma(co, NEW_CIRCUIT, new_point("fast_hot"), mm)
    tot2 = r["total"] ** 2
    say("    fast_hot shares: " + ", ".join(
        f"{b_} {n_} {100 * v ** 2 / tot2:.0f} %" for (b_, n_), v in
        sorted(r["copies"].items(), key=lambda x: -x[1])[:6])
        + "; memories " + ", ".join(f"{b_} {v*1e9:.1f} nA" for b_, v in r["memory"].items()))
    # the first circuit's sizing method, kept for parts (d) and the targets: N area per block
    # from the largest of noise C, mismatch (b) and R7
    unit_area = {b_: W_N_UM * L_MEM_UM for b_ in BLOCKS}
    a_min = min(a_ for (src, _, _, a_, _) in connections(co, synth.single_k_values(co))
                if src.startswith("cint3"))
    area_r7 = (mm["nmos"][0] / SIGMA_DVT_CINT3) ** 2 * (1 + 1 / a_min)
    area = {b_: max(cmin[b_] / tt["cgate_per_um2n"], mem_need[b_], unit_area[b_]) for b_ in BLOCKS}
    area["cint3"] = max(area["cint3"], area_r7)

    # (d) charge injection
    say("")
    cox = tt["cgg_strong_n"]
    say("(d) Charge injection (tt): balanced halves cancel the common part, the early phase "
        "leaves the node-swing part: eps = (1/2)(1 + eta) C_ch/C per transfer")
    for blk in BLOCKS:
        c_mem = tt["cgate_per_um2n"] * area[blk]
        eps, c_ch, eta = injection_gain_error(tt, c_mem, cox)
        say(f"  {blk:<6} switch {SWITCH_W_UM}/{SWITCH_L_UM} um C_ch {c_ch*1e15:.1f} fF, "
            f"eta {eta:.2f}, C {c_mem*1e12:.2f} pF: eps {eps*100:.3f} % a transfer")
    say(f"  beside it the output-conductance error 2 g_ds/G = {2*tt['gds_over_g']*100:.2f} % a "
        f"transfer at the unit's L = 3 um and V_DS = 0.4 V (tables): the larger gain-error line")

    # targets
    say("")
    say("Block targets (tt): J and W/L of the unit memory (gm/ID from the tables), N area "
        "from the largest of noise, mismatch, R7 and offset; P area 4x N")
    say("  block   J uA   G uS   gm/ID  N area um^2  C target pF  W/L N  W/L P  "
        "L at this W/L  tau slow_cold ns")
    wl_n = W_N_UM / L_MEM_UM
    wl_p = W_P_UM / L_MEM_UM
    targets = {}
    for blk in BLOCKS:
        c_t = tt["cgate_per_um2n"] * area[blk]
        l_need = math.sqrt(area[blk] / wl_n)      # N area = (W/L) L^2 at the same W/L
        targets[blk] = dict(J=tt["J"], G=tt["G"], C=c_t, area_n=area[blk], l_um=l_need,
                            wl_n=wl_n, wl_p=wl_p)
        say(f"  {blk:<6} {tt['J']*1e6:5.2f}  {tt['G']*1e6:5.0f}  {tt['gm_id_per_V_n']:5.1f}  "
            f"{area[blk]:9.0f}    {c_t*1e12:7.2f}     {wl_n:4.2f}   {wl_p:4.2f}   "
            f"{l_need:5.1f} um      {c_t/sc['G']*1e9:5.1f}")
    say(f"  (L beyond the tables' 3 um is an estimate at the same W/L; a cap_cmim on the gate "
        f"is the other way to the same C.)  tau limit {TAU_MAX*1e9:.0f} ns: a C above "
        f"{c_settle*1e12:.2f} pF does not settle at slow_cold without a larger G")
    return "\n".join(lines), targets


def main():
    text, _ = report()
    print(text)


if __name__ == "__main__":
    main()

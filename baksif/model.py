"""The model of baksif: the filter's dynamics, once, with the errors the blocks measure.

The filter is two real sampled-data paths, I and Q, one sample a phase (Ts = 76.92 ns,
double sampling of the 6.5 MHz clock).  Each path has the S/H and three bilinear
integrators (Worapishet, final research report, 2004, sections 2.3 and 3.3).  A state is
named after the current that an integrator's reference output copy sinks: cint1's forward
output, cint2's forward output, cint3's output to the limiter.  For path p (q the other
path, sigma_I = -1, sigma_Q = +1: the j*alpha0 shift feeds I from Q with -alpha0):

    S/H        y_sh[m]   = sh_p u_p[m-1]                       (one sample late)
    node cur.  N1 = -y_sh - rb2_p Y2p                          (wiring: straight = -1,
               N2 = +Y1p - rb3_p Y3p                            swapped = +1, as the top
               N3 = +Y2p                                        netlist joins the blocks)
    integ. n   Y_n[m] = rho_n Y_n[m-1] + g_n (N_n[m] + N_n[m-1] + e_n[m] + e_n[m-1])
                        - d_n (Y_n[m] + Y_n[m-1])
                        + sigma_p c_n (Y_nq[m] + Y_nq[m-1]) + o_n
    output     y_p = Y3p

rho_n is the hold factor (1 - leak), g_n what a node current gives the reference output
(the copy ratio times the node's transfer: settling and charge injection), d_n the damping
copy and c_n the cross copy as the reference output sees them, rb the backward copy over
the reference copy, o_n a constant (offset) and e_n the sampled noise of the node's
memories in node current.  The ideal filter has rho = 1, g = the reference copy's
coefficient, d = the damping coefficient, c = alpha0, rb = backward over reference, o = 0:
then (1 - 1/z) Y = (1 + 1/z)(...) is the bilinear leapfrog of baksif.synth, whose
response() and response_values() are this model with exact or counted coefficients, and
the budget (baksif/budget.py) puts its error sources (a copy's or a memory's error, a
current injected at a node) into this model's parameters (budget.params_from_connections)
and solves them here (Model.response).

The transistor-level parameters come from block benches (benches/model_bench.py fits each
block's phase-end samples to these equations, per path, at the corner and draw signoff
gives); the noise from .noise of each held memory, integrated over the memory's own
bandwidth and taken as white over the Nyquist band (an estimate: ngspice has no periodic
noise analysis).

Below the linear model sits PhaseFilter, the memories simulated one phase at a time with
the netlists' wiring table (baksif.synth.connections): it checks the wiring signs.
"""

from dataclasses import dataclass, replace

import numpy as np

from baksif import synth

PATHS = ("I", "Q")
CORES = ("CINT1", "CINT2", "CINT3")
SIGMA = {"I": -1.0, "Q": +1.0}
TS = synth.TS
FS_PEAK = 20e-6                  # full scale, differential peak current at input and output
BAND = (0.4e6, 1.6e6)            # the passband and the SNR band


@dataclass
class Path:
    """One real path's parameters (see the module's equations)."""
    sh: float
    rho: tuple
    g: tuple
    d: tuple
    c: tuple
    rb2: float
    rb3: float
    o: tuple = (0.0, 0.0, 0.0)
    o_sh: float = 0.0
    # noise, variance per sample of each node's e_n (A^2), and of the S/H input (A^2)
    noise: tuple = (0.0, 0.0, 0.0)
    noise_sh: float = 0.0
    # the two phases' half-difference of each integrator's (rho, g, c): phase-1 samples take
    # mean + par, phase-2 samples mean - par (time-domain runs only; the transfer functions
    # use the mean)
    par: tuple = ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0))


@dataclass
class Params:
    I: Path
    Q: Path
    source: str = "ideal"

    def path(self, p):
        return self.I if p == "I" else self.Q


def ideal_path(v):
    """A path from coefficient values by connection name (baksif.synth tables)."""
    return Path(sh=v["k*alpha1"], rho=(1.0, 1.0, 1.0),
                g=(v["alpha2 (forward)"], v["alpha3 (forward)"], v["alpha_out"]),
                d=(v["alpha1 (damping)"], 0.0, v["alpha3 (damping)"]),
                c=(v["alpha0 (cross)"],) * 3,
                rb2=v["alpha1 (backward)"] / v["alpha3 (forward)"],
                rb3=v["alpha2 (backward)"] / v["alpha_out"])


def ideal(values=None):
    """The ideal filter: exact coefficients (state-scaled), or the given values."""
    v = values or synth.scaled_values()
    return Params(I=ideal_path(v), Q=ideal_path(v), source="ideal")


def built():
    """The counts as built (baksif.synth.built_values), no other error."""
    v = synth.built_values()
    return Params(I=ideal_path(v), Q=ideal_path(v), source="counts as built")


class Model:
    """The two paths as one linear system of six states [Y1I Y2I Y3I Y1Q Y2Q Y3Q]."""

    def __init__(self, params):
        self.p = params
        n = 6
        # (1 - R/z) Y = (1 + 1/z) (A Y + B u/z + G e) + o, with
        self.R = np.zeros(n)
        self.A = np.zeros((n, n))
        self.B = np.zeros((n, 2))
        self.G = np.zeros((n, n))      # node noise e (node current) into each state
        self.o = np.zeros(n)
        for k, p in enumerate(PATHS):
            q = 1 - k
            pp = params.path(p)
            i1, i2, i3 = 3 * k, 3 * k + 1, 3 * k + 2
            j1, j2, j3 = 3 * q, 3 * q + 1, 3 * q + 2
            g1, g2, g3 = pp.g
            self.R[[i1, i2, i3]] = pp.rho
            # node currents through each node's g
            self.A[i1, i2] -= g1 * pp.rb2
            self.A[i2, i1] += g2
            self.A[i2, i3] -= g2 * pp.rb3
            self.A[i3, i2] += g3
            self.B[i1, k] = -g1 * pp.sh
            # damping and cross copies, as the reference output sees them
            for i, j, dn, cn in ((i1, j1, pp.d[0], pp.c[0]), (i2, j2, pp.d[1], pp.c[1]),
                                 (i3, j3, pp.d[2], pp.c[2])):
                self.A[i, i] -= dn
                self.A[i, j] += SIGMA[p] * cn
            self.G[i1, i1], self.G[i2, i2], self.G[i3, i3] = g1, g2, g3
            self.o[[i1, i2, i3]] = pp.o
        self.sh_noise = np.array([params.I.noise_sh, params.Q.noise_sh])
        self.node_noise = np.array(list(params.I.noise) + list(params.Q.noise))
        # the S/H's constant output current enters cint1's node like its signal
        self.b_osh = np.zeros(6)
        self.b_osh[0] = -params.I.g[0] * params.I.o_sh
        self.b_osh[3] = -params.Q.g[0] * params.Q.o_sh

    # ---- frequency domain ----
    def _m_inv(self, z):
        return np.linalg.inv(np.diag(1 - self.R / z) - (1 + 1 / z) * self.A)

    def h(self, f):
        """2x2 transfer (outputs Y3I, Y3Q from inputs uI, uQ) at frequency f (Hz, signed)."""
        z = np.exp(2j * np.pi * f * TS)
        x = self._m_inv(z) @ ((1 + 1 / z) / z * self.B)
        return x[[2, 5], :]

    def response(self, f, u, e=None):
        """Outputs (Y3I, Y3Q) at frequency f for input phasors u = (U_I, U_Q) and, if given,
        six node currents e (the order of the states) added at each integrator's node."""
        z = np.exp(2j * np.pi * f * TS)
        rhs = (1 + 1 / z) / z * (self.B @ np.asarray(u, dtype=complex))
        if e is not None:
            rhs = rhs + (1 + 1 / z) * (self.G @ np.asarray(e, dtype=complex))
        x = self._m_inv(z) @ rhs
        return x[2], x[5]

    def complex_response(self, f):
        """Gain at +f for the complex input I = cos, Q = sin at +f (f may be negative)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        out = np.empty(f.shape, dtype=complex)
        for i, fi in enumerate(f):
            out[i] = np.array([1, 1j]) @ self.h(fi) @ np.array([1, -1j]) / 2
        return out

    def tone(self, f=1e6):
        """(gain, residue, mirror): the +f output of a +f tone; the -f output (residue) and
        the +f output (mirror, from I/Q mismatch) of a -f tone (I = cos, Q = -sin)."""
        hp, hm = self.h(f), self.h(-f)
        e = np.array([1, 1j])
        gain = e @ hp @ np.array([1, -1j]) / 2
        residue = e @ hm @ np.array([1, -1j]) / 2
        mirror = e @ hp @ np.array([1, 1j]) / 2
        return gain, residue, mirror

    def ibr_db(self, f=1e6):
        """Image-band rejection counting residue and mirror (architecture, section 2)."""
        gain, residue, mirror = self.tone(f)
        return 10 * np.log10(abs(gain) ** 2 / (abs(residue) ** 2 + abs(mirror) ** 2))

    def gain_db(self, f=1e6):
        return 20 * np.log10(abs(self.tone(f)[0]))

    # ---- noise ----
    def noise_transfer(self, f):
        """Complex output (Y3I + j Y3Q) per unit white source: the six node noises, then the
        two S/H input noises."""
        z = np.exp(2j * np.pi * f * TS)
        m = self._m_inv(z)
        e = np.array([1, 1j])
        node = e @ (m @ ((1 + 1 / z) * self.G))[[2, 5], :]
        sh = e @ (m @ ((1 + 1 / z) / z * self.B))[[2, 5], :]
        return node, sh

    def noise_power(self, band=BAND, n=241, parts=False):
        """In-band noise power of the complex output (A^2): each source white over the
        Nyquist band (variance v per sample: two-sided density v Ts), integrated over
        +band.  parts=True: the power of each source group {sh, cint1, cint2, cint3}."""
        f = np.linspace(band[0], band[1], n)
        dens = np.zeros((n, 4))
        for i, fi in enumerate(f):
            node, sh = self.noise_transfer(fi)
            pn = np.abs(node) ** 2 * self.node_noise * TS
            dens[i] = (np.sum(np.abs(sh) ** 2 * self.sh_noise) * TS,
                       pn[0] + pn[3], pn[1] + pn[4], pn[2] + pn[5])
        integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
        p = [float(integ(dens[:, k], f)) for k in range(4)]
        if parts:
            return dict(zip(("sh", "cint1", "cint2", "cint3"), p))
        return sum(p)

    def snr_db(self, f=1e6, amp=FS_PEAK, band=BAND):
        """Full-scale complex tone (I = amp cos, Q = amp sin) against the in-band noise."""
        p_sig = (amp * abs(self.tone(f)[0])) ** 2
        return 10 * np.log10(p_sig / self.noise_power(band))

    # ---- DC ----
    def dc_output(self):
        """Output (Y3I, Y3Q) at zero input from the constant terms o and o_sh."""
        m = np.diag(1 - self.R) - 2 * self.A
        y = np.linalg.solve(m, self.o + 2 * self.b_osh)
        return y[2], y[5]

    # ---- time domain ----
    def phase_models(self):
        """(phase-1 model, phase-2 model): each integrator's rho, g, c at mean +/- par."""
        def shifted(sign):
            def path(pth):
                return replace(pth, **{k: tuple(getattr(pth, k)[n] + sign * pth.par[n][j]
                                                for n in range(3))
                                       for j, k in enumerate(("rho", "g", "c"))})
            return Params(I=path(self.p.I), Q=path(self.p.Q), source=self.p.source)
        if not any(x for pth in (self.p.I, self.p.Q) for t in pth.par for x in t):
            return self, self
        return Model(shifted(+1)), Model(shifted(-1))

    def run(self, u_i, u_q, rng=None):
        """Outputs (Y3I, Y3Q) for input samples u (one a phase); with rng, the noise too.
        Phase-end samples alternate between the two phases' parameters (par)."""
        n = len(u_i)
        u = np.vstack([u_i, u_q]).T
        models = self.phase_models()
        lhs = [np.linalg.inv(np.eye(6) - mm.A) for mm in models]
        y = np.zeros(6)
        u_prev = np.zeros(2)
        u_prev2 = np.zeros(2)
        e_prev = np.zeros(6)
        s_prev = np.zeros(2)
        out = np.zeros((n, 2))
        for m in range(n):
            e = rng.standard_normal(6) * np.sqrt(self.node_noise) if rng is not None else 0 * e_prev
            s = rng.standard_normal(2) * np.sqrt(self.sh_noise) if rng is not None else 0 * s_prev
            uin = u_prev + s_prev          # the S/H delivers last phase's sample
            uin2 = u_prev2
            mm = models[m % 2]
            rhs = (mm.R * y + mm.A @ y + mm.B @ (uin + uin2) + mm.G @ (e + e_prev)
                   + mm.o + 2 * mm.b_osh)
            y = lhs[m % 2] @ rhs
            out[m] = y[2], y[5]
            u_prev2 = uin
            u_prev, s_prev, e_prev = u[m], s, e
        return out[:, 0], out[:, 1]


def path_record(pth):
    """A path's parameters as plain lists and numbers (the model bench's params.json)."""
    return {k: (list(v) if isinstance(v, tuple) else v) for k, v in vars(pth).items()}


def path_from_record(rec):
    """The inverse of path_record."""
    def tup(v):
        return tuple(tup(x) for x in v) if isinstance(v, list) else v
    return Path(**{k: tup(v) for k, v in rec.items()})


def params_from_record(rec, source=""):
    """Params from a params.json record ({"I": path record, "Q": path record, ...})."""
    return Params(I=path_from_record(rec["I"]), Q=path_from_record(rec["Q"]), source=source)


# ---- fitting the block benches' phase-end samples to the equations ----------------------

def fit_integrator(u, y, y_other, sigma):
    """Least-squares fit of one integrator's path from its bench record.

    u: node current samples (differential, into the node) the bench drove; y: the reference
    output's samples (differential sink current); y_other: the other path's reference
    output.  A damping copy and a leak are one loss to the samples:
    (1 - rho/z) Y = (1 + 1/z)(g N - d Y + ...) is (1 - rho'/z) Y = (1 + 1/z)(g' N + ...)
    with rho' = (rho - d)/(1 + d), g' = g/(1 + d), c' = c/(1 + d), so the fit returns that
    form (d = 0).  equivalent_damping() turns rho' back into a damping coefficient for the
    tables.  The two phases are fitted apart (a sample ending phase 1 and one ending phase 2 are
    made by different memories of the double-sampling pair) and their parameters averaged:
    the transfer functions use the mean, and the time-domain runs alternate between the
    phases' sets (Path.par), which gives the double-sampling spurs at fs/2 - f.
    Returns (rho', g', c', o, rms residual / rms y, half the phases' difference of
    (rho', g', c')).
    """
    u, y, yo = (np.asarray(x, dtype=float) for x in (u, y, y_other))
    a = np.column_stack([y[:-1], u[1:] + u[:-1], sigma * (yo[1:] + yo[:-1]),
                         np.ones(len(y) - 1)])
    sols, res2 = [], 0.0
    for par in (0, 1):
        m = np.arange(len(a)) % 2 == par
        sol, *_ = np.linalg.lstsq(a[m], y[1:][m], rcond=None)
        sols.append(sol)
        res2 += float(np.sum((y[1:][m] - a[m] @ sol) ** 2))
    sol = (sols[0] + sols[1]) / 2
    half = (sols[0][:3] - sols[1][:3]) / 2
    rho, g, c, o = (float(x) for x in sol)
    return (rho, g, c, o, float(np.sqrt(res2 / (len(y) - 1)) / np.std(y)),
            tuple(float(x) for x in half))


def equivalent_damping(rho, g, c):
    """(d, g, c) with no leak that give the same integrator as (rho, g, c) with d = 0."""
    d = (1 - rho) / (1 + rho)
    return d, g * (1 + d), c * (1 + d)


def fit_ratio(y_ref, y):
    """y = r y_ref + o by least squares, the two phases apart (each output terminal is a
    copy of one memory of each double-sampling pair, so a mismatched pair gives each phase
    its own ratio): (mean r, mean o, rms residual / rms y, half the phases' difference
    of r)."""
    y_ref, y = np.asarray(y_ref, dtype=float), np.asarray(y, dtype=float)
    a = np.column_stack([y_ref, np.ones(len(y_ref))])
    sols, res2 = [], 0.0
    for par in (0, 1):
        m = np.arange(len(a)) % 2 == par
        sol, *_ = np.linalg.lstsq(a[m], y[m], rcond=None)
        sols.append(sol)
        res2 += float(np.sum((y[m] - a[m] @ sol) ** 2))
    r, o = (sols[0] + sols[1]) / 2
    return (float(r), float(o), float(np.sqrt(res2 / len(y)) / np.std(y)),
            float((sols[0][0] - sols[1][0]) / 2))


def fit_sh(u, y):
    """y[m] = sh u[m-1] + o: the S/H's held output against its input one phase earlier
    (its two memory pairs alternate: fitted apart as fit_ratio does)."""
    return fit_ratio(np.asarray(u)[:-1], np.asarray(y)[1:])


# ---- the memory-level phase model (wiring check) -----------------------------------------

class PhaseFilter:
    """Every SI memory is a state: the current it sinks.  On its sampling phase a memory
    takes whatever its node receives, less what the other memory of the same node (holding)
    sinks; on its holding phase it keeps that value.  A copy of width ratio a sinks a times
    its memory's current from the node it drains.  Memories A (sample on phi1) and B (sample
    on phi2) share one node per side; the inputs are commutated onto the + and - sides; an
    output terminal o+ carries copies of A+ and B-, o- of A- and B+.  The S/H samples each
    input on one memory pair and delivers the held pair's copies.  Coefficients come from
    baksif.synth.connections(), so this checks the wiring signs that the netlists follow;
    leak is the share of its current a holding memory loses in one phase."""

    def __init__(self, co=None, gains=None, leak=0.0, rows=None):
        self.co = co or synth.coefficients()
        self.leak = leak
        self.rows = rows if rows is not None else synth.connections(self.co, leak=leak)
        self.gains = gains or {}
        # state index: (core, path, memory 'A'|'B', side '+'|'-')
        self.keys = [(c, p, m, s) for c in CORES for p in PATHS for m in "AB" for s in "+-"]
        self.idx = {k: i for i, k in enumerate(self.keys)}

    def _copy_into(self, x, src, a, wiring):
        """Currents into the receiver's (in+, in-) from the sender's output copies."""
        c, p = src.split("_")
        g = lambda m, s: x[self.idx[(c, p, m, s)]]
        o_plus = -a * (g("A", "+") + g("B", "-"))
        o_minus = -a * (g("A", "-") + g("B", "+"))
        return (o_plus, o_minus) if wiring == "straight" else (o_minus, o_plus)

    def _inputs(self, x, held):
        """into(in+), into(in-) of every integrator, and the outputs."""
        into = {(c, p): [0.0, 0.0] for c in CORES for p in PATHS}
        out = {}
        for src, dst, _, a, wiring in self.rows:
            if src.startswith("SH_"):
                p = src[3:]
                a_eff = a * self.gains.get(("CINT1", p), 1.0)
                # the held S/H copy sinks a * (held input sample) from CINT1's input
                ip, im = -a_eff * held[p][0], -a_eff * held[p][1]
            else:
                c, p = dst.split("_")
                a_eff = a * self.gains.get((c, p), 1.0)
                ip, im = self._copy_into(x, src, a_eff, wiring)
            if dst.startswith("out_"):
                out[dst[4:]] = ip - im
                continue
            c, p = dst.split("_")
            into[(c, p)][0] += ip
            into[(c, p)][1] += im
        return into, out

    def run(self, u_i, u_q):
        """u_i, u_q: differential input samples (one per phase). Returns out_i, out_q."""
        n = len(u_i)
        x = np.zeros(len(self.keys))
        held = {"I": (0.0, 0.0), "Q": (0.0, 0.0)}
        out_i, out_q = np.zeros(n), np.zeros(n)
        for m in range(n):
            samp = "A" if m % 2 == 0 else "B"
            free = [self.idx[k] for k in self.keys if k[2] == samp]

            def residual(xs):
                xx = x.copy()
                xx[free] = xs
                into, _ = self._inputs(xx, held)
                r = []
                for c in CORES:
                    for p in PATHS:
                        ip, im = into[(c, p)]
                        # phi1: in+ -> side +, in- -> side -; phi2 commutated
                        node = {"+": ip, "-": im} if samp == "A" else {"+": im, "-": ip}
                        hold = "B" if samp == "A" else "A"
                        for s in "+-":
                            r.append(xx[self.idx[(c, p, samp, s)]]
                                     - (node[s] - (1 - self.leak) * xx[self.idx[(c, p, hold, s)]]))
                return np.array(r)

            r0 = residual(np.zeros(len(free)))
            jac = np.column_stack([residual(np.eye(len(free))[j]) - r0
                                   for j in range(len(free))])
            x[free] = np.linalg.solve(jac, -r0)
            _, out = self._inputs(x, held)
            out_i[m], out_q[m] = out["I"], out["Q"]
            # the S/H pair that sampled this phase holds it for the next one
            held = {"I": (u_i[m] / 2, -u_i[m] / 2), "Q": (u_q[m] / 2, -u_q[m] / 2)}
        return out_i, out_q


def tone_response(f, n_settle=520, n_win=52, gains=None, **kw):
    """Complex gain of the phase model at +/- f: (A_plus of +f run, A_minus, A_plus of -f run)."""
    ts = synth.TS
    n = n_settle + n_win
    t = np.arange(n) * ts
    res = []
    for sign in (+1, -1):
        oi, oq = PhaseFilter(gains=gains, **kw).run(np.cos(2 * np.pi * f * t),
                                                    sign * np.sin(2 * np.pi * f * t))
        z = (oi + 1j * oq)[n_settle:]
        tt = t[n_settle:]
        res.append((np.mean(z * np.exp(-2j * np.pi * f * tt)),
                    np.mean(z * np.exp(+2j * np.pi * f * tt))))
    return res[0][0], res[1][1], res[1][0]


if __name__ == "__main__":
    for prm in (ideal(), built()):
        m = Model(prm)
        print(f"{prm.source}: +1 MHz {m.gain_db():.3f} dB, image-band rejection "
              f"{m.ibr_db():.2f} dB")

"""Phase-by-phase model of the filter's memories, wired as the netlists are.

Every SI memory is a state: the current it sinks.  On its sampling phase a memory takes
whatever its node receives, less what the other memory of the same node (holding) sinks;
on its holding phase it keeps that value.  A copy of width ratio a sinks a times its
memory's current from the node it drains.  Integrator cores are double-sampling and
bilinear (Worapishet, final research report, 2004, section 2.3): memories A (sample on
phi1) and B (sample on phi2) share one node per side; the inputs are commutated onto
the + and - sides; an output terminal o+ carries copies of A+ and B-, o- of A- and B+.
The S/H samples each input on one memory pair and delivers the held pair's copies.

Coefficients come from baksif.synth.connections(), so this model checks the wiring signs
that the netlists follow.  Besides ideal memories it knows one error, the leak of a holding
memory (a share of its current lost each phase), with the coefficient trim that cancels it.
The measured-parameter model (settling, injection, mismatch and noise, coefficients from
block benches) is still to be built (signoff/pending).
"""

import numpy as np

from baksif import synth

PATHS = ("I", "Q")
CORES = ("CINT1", "CINT2", "CINT3")


class PhaseFilter:
    def __init__(self, co=None, gains=None, leak=0.0, rows=None):
        # leak=0 with the untrimmed table is the ideal filter; leak=synth.LEAK_TT with the
        # table trimmed for it is the circuit as drawn at typical
        """gains: optional {(dst, path): factor} multiplying every coefficient into dst.

        leak: share of its current that a holding memory loses in one phase (output
        conductance and gate-drain coupling against the node's swing).
        rows: connection rows to use instead of synth.connections().
        """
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
    a_plus, a_res, a_mir = tone_response(1e6)
    print(f"phase model: +1 MHz gain {20*np.log10(abs(a_plus)):.2f} dB, "
          f"-1 MHz residue {20*np.log10(abs(a_res)):.2f} dB")

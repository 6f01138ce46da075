"""Synthesis of the third-order complex leapfrog filter: the one source of coefficients.

The chain of reasoning, as in A. Worapishet, "Design of switched-current (SI) complex filter
for Bluetooth for short range radio link" (final research report, 2004), section 3.3.1, cut
to third order:

1. 0.5 dB equiripple Chebyshev LCR prototype, n = 3, 1 rad/s, 1 ohm terminations: g1, g2, g3.
2. Band edges 0.4 and 1.6 MHz pre-warped at the double-sampled Ts = 1/13 MHz:
   w_pl = (2/Ts) tan(w_l Ts/2), w_ph likewise; w_p = (w_ph - w_pl)/2, w_p0 = (w_ph + w_pl)/2.
3. Prototype scaled to w_p: C1 = g1/w_p, L2 = g2/w_p, C3 = g3/w_p.
4. Bilinear integrators: alpha_k = Ts/(2 X_k) for each reactance, cross-coupling
   alpha0 = w_p0 Ts/2.  Each current entering an integrator carries THAT integrator's
   coefficient (design review R1): into CINT1 alpha1, into CINT2 alpha2, into CINT3 alpha3.
5. State scaling k: the input copy is k*alpha1, every state grows by k, no loop product
   moves; alpha_out then sets 0 dB centre gain.

Run `python3 -m baksif.synth` for the connection table.
"""

import numpy as np

FS_CLOCK = 6.5e6                # bench clock (Hz)
TS = 1.0 / (2 * FS_CLOCK)       # double sampling: one sample a phase, 76.92 ns
F_LOW, F_HIGH = 0.4e6, 1.6e6    # band edges (Hz)
RIPPLE_DB = 0.5
K_STATE = 2.5                   # state scaling, 2.3-3: largest state <= 0.75*4J at slow_cold
# Share of its current that a holding memory loses in one phase at typical: output
# conductance and gate-drain coupling against its node's swing (about 2 s/G).  Read from a
# +1 MHz tone through the S/H and cint1 alone at tt (doc/design-notes.md, "Integrator
# leak"); the phase model with this leak reproduces that run's gain within 0.5 dB.
LEAK_TT = 0.09


def chebyshev_g(n=3, ripple_db=RIPPLE_DB):
    """Element values g1..gn of the equally terminated Chebyshev low-pass (odd n)."""
    beta = np.log(1.0 / np.tanh(ripple_db / 17.37))
    gamma = np.sinh(beta / (2 * n))
    a = [np.sin((2 * k - 1) * np.pi / (2 * n)) for k in range(1, n + 1)]
    b = [gamma ** 2 + np.sin(k * np.pi / n) ** 2 for k in range(1, n + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, n):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def prewarp(f, ts=TS):
    return (2.0 / ts) * np.tan(2 * np.pi * f * ts / 2)


def coefficients(k=K_STATE):
    """Every coefficient of the filter as a width ratio of copy to unit memory."""
    g1, g2, g3 = chebyshev_g()
    w_pl, w_ph = prewarp(F_LOW), prewarp(F_HIGH)
    w_p = (w_ph - w_pl) / 2
    w_p0 = (w_ph + w_pl) / 2
    c1, l2, c3 = g1 / w_p, g2 / w_p, g3 / w_p
    a1, a2, a3 = TS / (2 * c1), TS / (2 * l2), TS / (2 * c3)
    a0 = w_p0 * TS / 2
    co = dict(Ts=TS, g=(g1, g2, g3), w_p=w_p, w_p0=w_p0,
              alpha0=a0, alpha1=a1, alpha2=a2, alpha3=a3, k=k, alpha_in=k * a1)
    # 0 dB at the centre: |H| of the unit-alpha_out filter at +1 MHz, then invert it
    co["alpha_out"] = 1.0
    h = abs(response(np.array([1e6]), co)[0])
    co["alpha_out"] = 1.0 / h
    return co


def connections(co=None, leak=LEAK_TT):
    """One row per connection: (from, to, coefficient name, value, wiring).

    A leak L of the integrators' memories acts as extra damping of about L/2 on every
    integrator: the damped ones (cint1, cint3) lose L/2 of their damping copy, and cint2
    gets a swapped self-copy of L/2 (negative damping) that cancels it.  leak=0 gives the
    untrimmed coefficients of the prototype.

    Wiring 'straight' joins the sender's + output to the receiver's + input and gives
    -alpha (an SI copy sinks what its memory sinks); 'swapped' gives +alpha.  Derived in
    doc/design-notes.md ("Signs of the leapfrog"); checked by tests/test_synth.py against
    a phase-by-phase simulation of the memories (baksif.model.PhaseFilter).
    """
    co = co or coefficients()
    rows = []
    for p, q in (("I", "Q"), ("Q", "I")):
        rows += [
            (f"SH_{p}", f"CINT1_{p}", "k*alpha1", co["alpha_in"], "straight"),
            (f"CINT1_{p}", f"CINT1_{p}", "alpha1 (damping)", co["alpha1"] - leak / 2,
             "straight"),
            (f"CINT2_{p}", f"CINT1_{p}", "alpha1 (backward)", co["alpha1"], "straight"),
            (f"CINT1_{p}", f"CINT2_{p}", "alpha2 (forward)", co["alpha2"], "swapped"),
            (f"CINT3_{p}", f"CINT2_{p}", "alpha2 (backward)", co["alpha2"], "straight"),
            (f"CINT2_{p}", f"CINT3_{p}", "alpha3 (forward)", co["alpha3"], "swapped"),
            (f"CINT3_{p}", f"CINT3_{p}", "alpha3 (damping)", co["alpha3"] - leak / 2,
             "straight"),
            (f"CINT3_{p}", f"out_{p}", "alpha_out", co["alpha_out"], "straight"),
        ]
        if leak:
            rows.append((f"CINT2_{p}", f"CINT2_{p}", "leak trim", leak / 2, "swapped"))
        for n in (1, 2, 3):
            # jw0 shift: Q feeds I with -alpha0, I feeds Q with +alpha0
            wiring = "straight" if p == "Q" else "swapped"
            rows.append((f"CINT{n}_{p}", f"CINT{n}_{q}", "alpha0 (cross)", co["alpha0"], wiring))
    return rows


def loop_products(co=None):
    co = co or coefficients()
    return co["alpha1"] * co["alpha2"], co["alpha2"] * co["alpha3"]


def response(f, co=None):
    """Ideal complex response out/in at frequencies f (Hz, signed) of the sampled leapfrog.

    Integrator k:  X_k = B(z) * (alpha_k * sum(+/- inputs) + j*alpha0 * X_k),
    B(z) = (1 + 1/z)/(1 - 1/z), z = exp(j 2 pi f Ts).  The S/H adds one sample of delay.
    """
    co = co or coefficients()
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = np.exp(2j * np.pi * f * TS)
    inv_b = (1 - 1 / z) / (1 + 1 / z)     # 1/B(z), finite at DC
    a0, a1, a2, a3, k = co["alpha0"], co["alpha1"], co["alpha2"], co["alpha3"], co["k"]
    out = np.empty(f.shape, dtype=complex)
    for i, ib in enumerate(inv_b):
        # unknowns X1, X2, X3; rows are the three integrator equations
        m = np.array([
            [ib + a1 - 1j * a0, a1, 0],
            [-a2, ib - 1j * a0, a2],
            [0, -a3, ib + a3 - 1j * a0],
        ])
        rhs = np.array([a1 * k / z[i], 0, 0])
        x = np.linalg.solve(m, rhs)
        out[i] = co["alpha_out"] * x[2]
    return out


def prototype_response(f, co=None):
    """The same filter from the analogue prototype through the bilinear map (scipy)."""
    from scipy import signal
    co = co or coefficients()
    g1, g2, g3 = co["g"]
    w_p, w_p0 = co["w_p"], co["w_p0"]
    # doubly terminated ladder, V3/Iin with R = 1: denominator from the ladder equations
    c1, l2, c3 = g1 / w_p, g2 / w_p, g3 / w_p
    den = np.polymul(np.polymul([c1, 1], [l2, 0]), [c3, 1])          # (sC1+1) sL2 (sC3+1)
    den = np.polyadd(den, np.polyadd([c1, 1], [c3, 1]))               # + (sC1+1) + (sC3+1)
    num = [1.0]
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w_dig = 2 * np.pi * f
    s_analog = (2 / TS) * np.tan(w_dig * TS / 2) - w_p0               # bilinear, then shift
    # (freqs evaluates at s = j*worN: the shifted, pre-warped analogue frequency)
    _, h = signal.freqs(num, den, worN=s_analog)
    # X3 = k*V3 (state scaling), out = alpha_out*X3, one sample of S/H delay
    return h * co["alpha_out"] * co["k"] * np.exp(-2j * np.pi * f * TS)


def main():
    co = coefficients()
    print("baksif synthesis (third-order 0.5 dB Chebyshev, complex leapfrog, bilinear)")
    print(f"  g = {co['g'][0]:.4f} {co['g'][1]:.4f} {co['g'][2]:.4f}")
    print(f"  Ts = {co['Ts']*1e9:.2f} ns, w_p = {co['w_p']/1e6:.4f} Mrad/s "
          f"({co['w_p']/2/np.pi/1e6:.4f} MHz), w_p0 = {co['w_p0']/1e6:.4f} Mrad/s "
          f"({co['w_p0']/2/np.pi/1e6:.4f} MHz)")
    print(f"  state scaling k = {co['k']}, alpha_in = k*alpha1 = {co['alpha_in']:.4f}, "
          f"alpha_out = {co['alpha_out']:.4f} (0 dB at +1 MHz)")
    print(f"  integrator leak at typical {LEAK_TT} a phase: damping trimmed by {LEAK_TT/2:.3f}")
    print(f"{'from':>10} {'to':>10}  {'coefficient':<18} {'value':>7}  wiring   units")
    for src, dst, name, val, wiring in connections(co):
        print(f"{src:>10} {dst:>10}  {name:<18} {val:7.4f}  {wiring:<8} copy W / unit memory W")
    p12, p23 = loop_products(co)
    print(f"  loop products alpha1*alpha2 = {p12:.4f}, alpha2*alpha3 = {p23:.4f}")
    assert abs(p12 - 0.0137) < 0.0002 and abs(p23 - 0.0137) < 0.0002, "loop products (R1)"
    f = np.array([1e6, -1e6, 0.4e6, 1.6e6, 0.0])
    h = 20 * np.log10(np.abs(response(f, co)))
    print("  ideal: +1 MHz {:.2f} dB, -1 MHz {:.2f} dB, 0.4 MHz {:.2f} dB, 1.6 MHz {:.2f} dB, "
          "DC {:.2f} dB".format(*h))
    print(f"  ideal image-band rejection {h[0]-h[1]:.1f} dB")


if __name__ == "__main__":
    main()

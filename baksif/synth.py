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
K_STATE = 2.5                   # single-k scaling of the ideal response (any k gives the same)
# The circuit as built: one unit cell (cells/gcopy.sp), a memory of M_MEM units, every
# coefficient a count of units.  alpha0 and the damping alpha1 = alpha3 are ratios of a copy
# to its own memory and cannot be scaled: 16/64 = 0.2500 (-0.8 %) and 6/64 = 0.0938 (-3.5 %;
# the cascoded memories' leak, 2 g_out/G = 0.2-0.6 % a phase, adds 0.001-0.003 of damping).
# Per-integrator state scaling k1, k2, k3 moves the forward and backward counts (their
# products stay alpha1*alpha2 = alpha2*alpha3) and the input and output: the counts below
# fix k1/k2 and k2/k3, and alpha_out's count fixes k3.  No typical-only trim (design review
# R14): the leak is cut at its cause by the cascodes.
# 64 units a memory (was 32 of a unit sqrt(2) as wide and 1/sqrt(2) as long, review R13,
# attempt 3): the finer count lets cint1's state double (k1 4.55 -> 9.10) with the count pair
# (7, 8), which at 32 units has no near pair (only (2, 7) and (1, 14) give the loop
# product); and the unit's finger has half the W/L of the old one at the same gate area, so
# a 64-unit memory has the old total W/L on twice the gate capacitance.  Op runs beside greg
# (baksif/budget.py OP_NEW): J +9 %, G +6 %, node capacitance x 2.2 at tt (the longer
# fingers' threshold), so tau = C/G near 9 ns.  A memory's sampled noise as node current
# goes as G^2/C: about half of it at about the same current.
M_MEM = 64
M_SH = 4                        # the S/H memory (units); its copy is COUNTS["k*alpha1"]
UNIT = {  # one unit finger of each kind (cells/gcopy.sp): W, L in um.  Review R23: N and P
    # re-split at the same gate areas (N 0.565/9.04 -> 0.51/10, P 0.78/3.12 -> 0.86/2.83) and
    # the cascodes twice as wide (0.5/1 -> 1/1, 0.55/1 -> 1.1/1), so that a held memory
    # keeps its current beside a low node at the fast, hot end
    "N": (0.51, 10.0), "NC": (1.0, 1.0), "P": (0.86, 2.83), "PC": (1.1, 1.0)}
COUNTS = {
    "alpha0 (cross)": 16,           # 0.2521 * 64 = 16.13
    "alpha1 (damping)": 6,          # 0.0972 * 64 = 6.22
    "alpha3 (damping)": 6,
    "alpha1 (backward)": 7,         # alpha1 k1/k2 * 64 = 7 -> k1/k2 = 1.125
    "alpha2 (forward)": 8,          # alpha2 k2/k1 * 64 = 8.04
    "alpha2 (backward)": 4,         # alpha2 k2/k3 * 64 = 4 -> k2/k3 = 0.442
    "alpha3 (forward)": 14,         # alpha3 k3/k2 * 64 = 14.07
    "alpha_out": 7,                 # alpha_out(k=1)/k3 * 64 = 7 sets k3 = 18.30
    "k*alpha1": 31,                 # S/H copy beside a 4-unit memory: 31/(4 + 31) = 0.8857
}
# The scaling is chosen for noise and offset (baksif/budget.py parts a' and c): errors and
# noise entering cint2 and cint3 reach the output divided by k2 and k3, cint1's noise by k1.
# k1/k2 = 1.125 and k2/k3 = 0.442 are the count pairs (7, 8) and (4, 14); alpha_out = 7/64
# then puts k3 at 18.3, k2 at 8.09, k1 at 9.10 (the 32-unit circuit had 16.0, 7.08 and 4.55:
# cint1 took 56 % of the model's in-band noise there, and a node's noise reaches the output
# over its k).  Largest memory current at full scale, slow_cold: cint1 34, cint2 39, cint3
# 49 uA (band-edge peaks of the states, scaled from the 32-unit circuit's 17, 34 and 43 uA),
# against the architecture's 0.75*4J = 46 uA (J = 15.5 uA, 14 % over the 32-unit memory's
# 13.7 uA at the same total W/L: the longer fingers' threshold): cint3 is 6 % over at full
# scale, as it was (43 against 41 uA); the THD row is at half scale.  The full-scale
# compression at slow_cold (review R4's run) was not the class AB range itself but what the
# large states do to the cells around them: a held memory sinking 20-40 uA beside a low node
# had its NMOS out of saturation under cbias's cascode bias (the gain loss; cells/cbias.sp
# cbiast), and current flowing into a high node through 1 um commutating switches clipped at
# the peaks (cells/icore.sp wk); with its state doubled cint1 now takes both fixes too
# (cells/cint1.sp).
# The S/H samples on a 4-unit memory beside its 31-unit output copy: 31/35 = 0.8857 is
# 0.1 % over k1 alpha1 = 0.8848.  A gain near 1 needs the copy large against the memory,
# and the S/H's noise (which rides with the signal) goes as the sampling pair's total G at
# a given tau: 35 units of 64 is 0.55 of a memory's G (the 32-unit circuit's 16 + 13 units
# of 32 were 0.91).
# What hangs on each memory's gate (units): cint1 6 + 16 + 8, cint2 16 + 14 + 7,
# cint3 6 + 16 + 4 + 7, S/H 31 on 4.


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


def connections(co=None, leak=0.0, scaled=True):
    """One row per connection: (from, to, coefficient name, value, wiring).

    A leak L of the integrators' memories acts as extra damping of about L/2 on every
    integrator: the damped ones (cint1, cint3) lose L/2 of their damping copy, and cint2
    gets a swapped self-copy of L/2 (negative damping) that cancels it.  leak=0 gives the
    untrimmed coefficients of the prototype.

    scaled=True gives the coefficients with the per-integrator state scaling of the circuit
    (state_scaling(): k1, k2, k3), exact; scaled=False the single-k table.

    Wiring 'straight' joins the sender's + output to the receiver's + input and gives
    -alpha (an SI copy sinks what its memory sinks); 'swapped' gives +alpha.  Derived in
    doc/design-notes.md ("Signs of the leapfrog"); checked by tests/test_synth.py against
    a phase-by-phase simulation of the memories (baksif.model.PhaseFilter).
    """
    co = co or coefficients()
    v = scaled_values(co) if scaled else single_k_values(co)
    rows = []
    for p, q in (("I", "Q"), ("Q", "I")):
        rows += [
            (f"SH_{p}", f"CINT1_{p}", "k*alpha1", v["k*alpha1"], "straight"),
            (f"CINT1_{p}", f"CINT1_{p}", "alpha1 (damping)", v["alpha1 (damping)"] - leak / 2,
             "straight"),
            (f"CINT2_{p}", f"CINT1_{p}", "alpha1 (backward)", v["alpha1 (backward)"], "straight"),
            (f"CINT1_{p}", f"CINT2_{p}", "alpha2 (forward)", v["alpha2 (forward)"], "swapped"),
            (f"CINT3_{p}", f"CINT2_{p}", "alpha2 (backward)", v["alpha2 (backward)"], "straight"),
            (f"CINT2_{p}", f"CINT3_{p}", "alpha3 (forward)", v["alpha3 (forward)"], "swapped"),
            (f"CINT3_{p}", f"CINT3_{p}", "alpha3 (damping)", v["alpha3 (damping)"] - leak / 2,
             "straight"),
            (f"CINT3_{p}", f"out_{p}", "alpha_out", v["alpha_out"], "straight"),
        ]
        if leak:
            rows.append((f"CINT2_{p}", f"CINT2_{p}", "leak trim", leak / 2, "swapped"))
        for n in (1, 2, 3):
            # jw0 shift: Q feeds I with -alpha0, I feeds Q with +alpha0
            wiring = "straight" if p == "Q" else "swapped"
            rows.append((f"CINT{n}_{p}", f"CINT{n}_{q}", "alpha0 (cross)", v["alpha0 (cross)"],
                         wiring))
    return rows


def state_scaling(co=None):
    """(k1, k2, k3) that the counts imply: k1/k2 from cint2's backward count, k2/k3 from
    cint3's backward count, k3 from alpha_out's count (0 dB at +1 MHz)."""
    co = co or coefficients()
    m = M_MEM
    k1_k2 = COUNTS["alpha1 (backward)"] / (m * co["alpha1"])
    k2_k3 = COUNTS["alpha2 (backward)"] / (m * co["alpha2"])
    a_out1 = co["alpha_out"] * co["k"]           # alpha_out of the unscaled (k = 1) filter
    k3 = a_out1 * m / COUNTS["alpha_out"]
    k2 = k2_k3 * k3
    return k2 * k1_k2, k2, k3


def single_k_values(co):
    """The single-k coefficients of the architecture's table, by connection name."""
    return {"k*alpha1": co["alpha_in"], "alpha1 (damping)": co["alpha1"],
            "alpha3 (damping)": co["alpha3"], "alpha1 (backward)": co["alpha1"],
            "alpha2 (forward)": co["alpha2"], "alpha2 (backward)": co["alpha2"],
            "alpha3 (forward)": co["alpha3"], "alpha_out": co["alpha_out"],
            "alpha0 (cross)": co["alpha0"]}


def scaled_values(co=None, ks=None):
    """Exact coefficients with per-integrator state scaling (X_i grows by k_i)."""
    co = co or coefficients()
    k1, k2, k3 = ks or state_scaling(co)
    a1, a2, a3 = co["alpha1"], co["alpha2"], co["alpha3"]
    return {"k*alpha1": k1 * a1, "alpha1 (damping)": a1, "alpha3 (damping)": a3,
            "alpha1 (backward)": a1 * k1 / k2, "alpha2 (forward)": a2 * k2 / k1,
            "alpha2 (backward)": a2 * k2 / k3, "alpha3 (forward)": a3 * k3 / k2,
            "alpha_out": co["alpha_out"] * co["k"] / k3, "alpha0 (cross)": co["alpha0"]}


def built_values():
    """The coefficients as built: count / M_MEM; the S/H copy samples beside its memory,
    so it carries n/(M_SH + n) of the input."""
    v = {name: n / M_MEM for name, n in COUNTS.items()}
    n = COUNTS["k*alpha1"]
    v["k*alpha1"] = n / (M_SH + n)
    return v


def response_values(f, v):
    """Complex response out/in with the coefficients v (by connection name), scaled states:
    the model's equations (baksif.model) with those coefficients and no other error."""
    from baksif import model          # the model imports this module: import here
    return model.Model(model.Params(I=model.ideal_path(v), Q=model.ideal_path(v),
                                    source="coefficients")).complex_response(f)


def count_rows(co=None):
    """(connection, count, built value, exact scaled value, error %) for the table."""
    co = co or coefficients()
    exact, built = scaled_values(co), built_values()
    return [(name, n, built[name], exact[name], 100 * (built[name] / exact[name] - 1))
            for name, n in COUNTS.items()]


def loop_products(co=None):
    co = co or coefficients()
    return co["alpha1"] * co["alpha2"], co["alpha2"] * co["alpha3"]


def response(f, co=None):
    """Ideal complex response out/in at frequencies f (Hz, signed) of the sampled leapfrog.

    Integrator k:  X_k = B(z) * (alpha_k * sum(+/- inputs) + j*alpha0 * X_k),
    B(z) = (1 + 1/z)/(1 - 1/z), z = exp(j 2 pi f Ts); the S/H adds one sample of delay.
    Computed by the model (baksif.model, two real paths) with the single-k coefficients.
    """
    co = co or coefficients()
    return response_values(f, single_k_values(co))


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
    k1, k2, k3 = state_scaling(co)
    print(f"  as built: per-integrator state scaling k1 = {k1:.3f}, k2 = {k2:.3f}, k3 = {k3:.3f};"
          f" no leak trim")
    print(f"{'from':>10} {'to':>10}  {'coefficient':<18} {'value':>7}  wiring   units")
    for src, dst, name, val, wiring in connections(co):
        print(f"{src:>10} {dst:>10}  {name:<18} {val:7.4f}  {wiring:<8} copy / memory current")
    print(f"  finger counts (memory = {M_MEM} units; unit N {UNIT['N'][0]}/{UNIT['N'][1]}, "
          f"NC {UNIT['NC'][0]}/{UNIT['NC'][1]}, P {UNIT['P'][0]}/{UNIT['P'][1]}, "
          f"PC {UNIT['PC'][0]}/{UNIT['PC'][1]} um)")
    print(f"  {'connection':<18} {'units':>5} {'built':>7} {'exact':>7} {'error %':>8}")
    for name, n, b, e, err in count_rows(co):
        print(f"  {name:<18} {n:5d} {b:7.4f} {e:7.4f} {err:8.2f}")
    p12, p23 = loop_products(co)
    print(f"  loop products alpha1*alpha2 = {p12:.4f}, alpha2*alpha3 = {p23:.4f}")
    assert abs(p12 - 0.0137) < 0.0002 and abs(p23 - 0.0137) < 0.0002, "loop products (R1)"
    f = np.array([1e6, -1e6, 0.4e6, 1.6e6, 0.0])
    h = 20 * np.log10(np.abs(response(f, co)))
    print("  ideal: +1 MHz {:.2f} dB, -1 MHz {:.2f} dB, 0.4 MHz {:.2f} dB, 1.6 MHz {:.2f} dB, "
          "DC {:.2f} dB".format(*h))
    print(f"  ideal image-band rejection {h[0]-h[1]:.1f} dB")
    hb = 20 * np.log10(np.abs(response_values(f, built_values())))
    print("  with the counts as built: +1 MHz {:.2f} dB, -1 MHz {:.2f} dB, 0.4 MHz {:.2f} dB, "
          "1.6 MHz {:.2f} dB, DC {:.2f} dB".format(*hb))
    print(f"  as-built image-band rejection {hb[0]-hb[1]:.1f} dB")


if __name__ == "__main__":
    main()

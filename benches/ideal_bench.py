"""The ideal bench: the model's ideal response against scipy's bilinear transform.

Command bench `ideal` (signoff/baksif.toml, no corners: no corner moves the equations).
The reference is built here from the prototype alone, apart from the model: the 0.5 dB
Chebyshev LCR ladder (g1, g2, g3, doubly terminated), scaled to the pre-warped half
bandwidth w_p, shifted to the pre-warped centre w_p0 (s -> s - j w_p0), and mapped to z by
scipy.signal.bilinear at fs = 1/Ts; the state scaling and output copy give it the model's
scale (alpha_out k), and the S/H one sample of delay.  The model is baksif.model.Model with
the ideal parameters (exact coefficients, no error).  It prints ideal_err_db, the largest
difference of the two magnitudes over the passband (0.4 to 1.6 MHz, 241 points), and the
ideal model's centre gain and image-band rejection.
"""

import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from baksif import model, synth  # noqa: E402


def prototype_bilinear(f, co):
    """H(z) of the shifted, pre-warped prototype through scipy.signal.bilinear, at f (Hz)."""
    g1, g2, g3 = co["g"]
    c1, l2, c3 = g1 / co["w_p"], g2 / co["w_p"], g3 / co["w_p"]
    # V3 / I_in of the ladder with 1 Ohm terminations: 1 / ((sC1+1) sL2 (sC3+1) + sC1+1 + sC3+1)
    den = np.polyadd(np.polymul(np.polymul([c1, 1.0], [l2, 0.0]), [c3, 1.0]),
                     np.polyadd([c1, 1.0], [c3, 1.0]))
    den_shifted = np.poly1d(den)(np.poly1d([1.0, -1j * co["w_p0"]])).coeffs
    b, a = signal.bilinear([1.0], den_shifted, fs=1.0 / co["Ts"])
    w = 2 * np.pi * np.asarray(f, dtype=float) * co["Ts"]
    _, h = signal.freqz(b, a, worN=w)
    return h * co["alpha_out"] * co["k"] * np.exp(-1j * w)


def main():
    co = synth.coefficients()
    f = np.linspace(model.BAND[0], model.BAND[1], 241)
    h_model = model.Model(model.ideal()).complex_response(f)
    h_ref = prototype_bilinear(f, co)
    if not (np.all(np.isfinite(h_model)) and np.all(np.isfinite(h_ref))):
        raise SystemExit("ideal bench: a response is not finite")
    err = np.abs(20 * np.log10(np.abs(h_model)) - 20 * np.log10(np.abs(h_ref)))
    m = model.Model(model.ideal())
    print(f"ideal_err_db = {err.max():.6f}")
    print(f"worst_at_mhz = {f[int(np.argmax(err))] / 1e6:.4f}")
    print(f"ideal_gain_db = {m.gain_db():.4f}")
    print(f"ideal_ibr_db = {m.ibr_db():.4f}")


if __name__ == "__main__":
    main()

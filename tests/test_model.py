"""The model (baksif/model.py): its equations against the synthesis, its image rejection
against a known I/Q error (design review R3), the fits that read the block benches, and
the model bench's refusals."""

import math

import numpy as np
import pytest

from baksif import model, synth


def db(x):
    return 20 * np.log10(np.abs(x))


def test_ideal_model_is_the_synthesis_response():
    f = np.array([1e6, -1e6, 0.4e6, 1.6e6, 0.0, 2.5e6])
    h_model = model.Model(model.ideal()).complex_response(f)
    assert np.allclose(np.abs(h_model), np.abs(synth.response(f)), rtol=1e-9)
    # the counts as built too
    h_built = model.Model(model.built()).complex_response(f)
    assert np.allclose(np.abs(h_built), np.abs(synth.response_values(f, synth.built_values())),
                       rtol=1e-9)


def test_ideal_figures():
    m = model.Model(model.ideal())
    assert m.gain_db() == pytest.approx(0.0, abs=1e-6)
    assert m.ibr_db() == pytest.approx(32.67, abs=0.02)      # residue only: no mismatch
    gain, residue, mirror = m.tone()
    assert abs(mirror) < 1e-12


def test_time_domain_run_matches_the_transfer():
    m = model.Model(model.built())
    n = 700
    t = np.arange(n) * model.TS
    for sign in (+1, -1):
        yi, yq = m.run(np.cos(2 * np.pi * 1e6 * t), sign * np.sin(2 * np.pi * 1e6 * t))
        z, tt = (yi + 1j * yq)[-52:], t[-52:]
        a = np.mean(z * np.exp(-2j * np.pi * sign * 1e6 * tt))
        assert abs(a) == pytest.approx(abs(m.complex_response(sign * 1e6)[0]), rel=2e-3)


@pytest.mark.parametrize("path", ["I", "Q"])
def test_one_path_gain_error_gives_the_predicted_mirror(path):
    """R3: a gain error eps on one path's S/H alone leaves a mirror of eps/(2 + eps) of the
    signal (6 % -> -30.7 dB), which only two real paths can hold; in both orders."""
    eps = 0.06
    prm = model.built()
    pth = prm.path(path)
    pth.sh *= 1 + eps
    m = model.Model(prm)
    gain, residue, mirror = m.tone()
    expect = 20 * math.log10(eps / (2 + eps))
    assert db(mirror) - db(gain) == pytest.approx(expect, abs=0.2)
    # and the rejection falls as residue and mirror add
    p_res, p_mir = abs(residue) ** 2, abs(mirror) ** 2
    assert m.ibr_db() == pytest.approx(10 * math.log10(abs(gain) ** 2 / (p_res + p_mir)),
                                       abs=1e-9)
    assert m.ibr_db() < model.Model(model.built()).ibr_db() - 1.5


def test_a_cross_copy_error_on_one_path_costs_rejection():
    base = model.Model(model.built()).ibr_db()
    prm = model.built()
    prm.I.c = (prm.I.c[0] * 1.02,) + prm.I.c[1:]
    m = model.Model(prm)
    gain, _, mirror = m.tone()
    # a 2 % error of cint1's I cross copy: a mirror of -45.7 dB, rejection 0.19 dB lower
    assert -47 < db(mirror) - db(gain) < -44
    assert m.ibr_db() < base - 0.1


def test_fit_reads_back_known_parameters():
    """The block fits on a synthetic record with known parameters (both paths, unequal)."""
    rng = np.random.default_rng(list(b"fit test"))
    n = 40
    u = {p: rng.uniform(-1, 1, n) * 2e-6 for p in "IQ"}
    true = {"I": (0.83, 0.20, 0.23, 1e-9), "Q": (0.81, 0.19, 0.22, -2e-9)}
    y = {"I": np.zeros(n), "Q": np.zeros(n)}
    for m in range(1, n):
        # solve both paths together: each depends on the other's present sample
        a = np.eye(2)
        rhs = np.zeros(2)
        for k, p in enumerate("IQ"):
            rho, g, c, o = true[p]
            s = model.SIGMA[p]
            a[k, 1 - k] = -s * c
            rhs[k] = (rho * y[p][m - 1] + g * (u[p][m] + u[p][m - 1])
                      + s * c * y["QI"[k]][m - 1] + o)
        y["I"][m], y["Q"][m] = np.linalg.solve(a, rhs)
    for p in "IQ":
        q = "Q" if p == "I" else "I"
        rho, g, c, o, res, half = model.fit_integrator(u[p], y[p], y[q], model.SIGMA[p])
        assert max(map(abs, half)) < 1e-6
        assert (rho, g, c) == pytest.approx(true[p][:3], rel=1e-6)
        assert o == pytest.approx(true[p][3], abs=1e-12)
        assert res < 1e-6
    # the S/H: one sample late
    sh, o_sh, res, half = model.fit_sh(u["I"], np.concatenate([[0.0], 0.44 * u["I"][:-1] + 3e-9]))
    assert sh == pytest.approx(0.44, rel=1e-9)
    assert o_sh == pytest.approx(3e-9, abs=1e-15)
    assert abs(half) < 1e-9
    # two memory pairs of unequal gain, alternating: the mean and the half-difference
    k = np.arange(n - 1)
    y_alt = np.concatenate([[0.0], np.where(k % 2 == 0, 0.45, 0.43) * u["I"][:-1]])
    sh, o_sh, res, half = model.fit_sh(u["I"], y_alt)
    assert sh == pytest.approx(0.44, rel=1e-9)
    assert abs(half) == pytest.approx(0.01, rel=1e-6)
    assert res < 1e-9


def test_equivalent_damping_round_trip():
    d, g, c = 0.0938, 0.2188, 0.25
    rho = (1 - d) / (1 + d)
    d2, g2, c2 = model.equivalent_damping(rho, g / (1 + d), c / (1 + d))
    assert (d2, g2, c2) == pytest.approx((d, g, c), rel=1e-12)


def test_noise_power_follows_its_sources():
    prm = model.built()
    for p in "IQ":
        prm.path(p).noise = (1e-16, 1e-16, 1e-16)
        prm.path(p).noise_sh = 1e-16
    m = model.Model(prm)
    p1 = m.noise_power()
    for p in "IQ":
        prm.path(p).noise = (4e-16, 4e-16, 4e-16)
        prm.path(p).noise_sh = 4e-16
    assert model.Model(prm).noise_power() == pytest.approx(4 * p1, rel=1e-9)
    assert model.Model(prm).snr_db() == pytest.approx(m.snr_db() - 10 * math.log10(4), abs=1e-9)


def test_noise_of_the_sh_rides_with_the_signal():
    """White noise at the S/H input of both paths, variance v a sample: the in-band output
    noise is v Ts times the integral of |H|^2 over the band, as the signal's own transfer."""
    prm = model.built()
    v = 1e-16
    prm.I.noise_sh = prm.Q.noise_sh = v
    m = model.Model(prm)
    f = np.linspace(*model.BAND, 2001)
    h = model.Model(model.built())
    # one path's real white noise into the complex output: |H_p(f)|^2 per path
    dens = []
    for fi in f:
        hm = h.h(fi)
        e = np.array([1, 1j])
        dens.append(sum(abs(e @ hm[:, k]) ** 2 for k in range(2)) * v * model.TS)
    assert m.noise_power() == pytest.approx(np.trapezoid(dens, f) if hasattr(np, "trapezoid")
                                            else np.trapz(dens, f), rel=1e-3)


def test_phase_difference_makes_the_double_sampling_spur():
    """A path whose two phases differ (par) leaves a spur at fs/2 - f in a time-domain run;
    the mean transfer stays; without par there is none."""
    n = 1040
    t = np.arange(n) * model.TS
    u_i, u_q = np.cos(2 * np.pi * 1e6 * t), np.sin(2 * np.pi * 1e6 * t)
    fs = 1 / model.TS
    for par, expect in ((0.0, False), (0.002, True)):
        prm = model.built()
        for p in "IQ":
            # cint3's output transfer, 0.125, differing by +/- par between the phases
            prm.path(p).par = ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, par, 0.0))
        yi, yq = model.Model(prm).run(u_i, u_q)
        z = (yi + 1j * yq)[-520:]
        tt = t[-520:]
        a_sig = abs(np.mean(z * np.exp(-2j * np.pi * 1e6 * tt)))
        a_spur = abs(np.mean(z * np.exp(-2j * np.pi * (1e6 - fs / 2) * tt)))
        assert (a_spur / a_sig > 1e-3) == expect


# ---- every copy into a node counts (design review R24) ---------------------------------

def _bench():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model_bench
    return model_bench


def _noise_log(vn):
    """A noise run's log as benches/model_noise.sp prints it: gate noise vn {blk: V rms}
    and node impedances (the baseline run's, tt)."""
    z = {"sh": 4184.25, "cint1": 2400.0, "cint2": 2300.0, "cint3": 2350.0}
    return "".join(f"{b}_vn = {vn[b]:.6e}\n{b}_z = {z[b]:.6e}\n" for b in vn), z


def test_noise_deck_feeds_every_integrator_input_from_its_upstream_copies():
    """The deck drains into each integrator input the copies the filter as built drains
    there (45 / 24 / 28 units into cint1 / cint2 / cint3), on their upstream block's
    reference; a deck with one copy short, a copy on the wrong block, a Norton resistor
    back on an input, or the blocks' p2e on the clock generator (the phase-2 memories
    floating from the start, finding N1) is refused."""
    mb = _bench()
    text = (mb.ROOT / "benches" / "model_noise.sp").read_text()
    mb.check_noise_deck(text)
    units = mb.upstream_units_in_deck(text)
    for term, total in (("aip", 45), ("bqn", 24), ("cin", 28)):
        assert sum(n for (d, _), n in units.items() if d == term) == total
    bad = (text.replace("XUBaip2 vdda 0 rbg aip rbn rbp gcopy n=7\n", ""),
           text.replace("XUCbqn2 vdda 0 rcg bqn", "XUCbqn2 vdda 0 rag bqn"),
           text.replace("XUSain vdda 0 rsig ain", "XUSain vdda 0 rsqg ain"),
           text.replace(".control", "Rbip bip vcmx 200k\n.control"),
           text.replace("p2 p2ex clkgen", "p2 p2e clkgen"))
    for deck in bad:
        assert deck != text
        with pytest.raises(mb.BenchError):
            mb.check_noise_deck(deck)


def test_a_copy_noise_into_a_node_reaches_the_model(tmp_path, monkeypatch):
    """The chain from the noise run to the SNR: a copy that adds 22 % to cint1's sampled
    gate noise power (review R24's count for its 45 input units) raises cint1's state noise
    by 22 % and the model's in-band noise by 22 % of cint1's part, which is that noise
    through each node's transfer to the complex output (Model.response, both paths)."""
    mb = _bench()
    vn = {"sh": 1.1743e-4, "cint1": 9.2e-5, "cint2": 8.8e-5, "cint3": 9.9e-5}
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    out = []
    for extra in (1.0, 1.22):
        text, z = _noise_log(dict(vn, cint1=vn["cint1"] * math.sqrt(extra)))
        monkeypatch.setattr(mb, "run_ngspice", lambda deck, log, text=text: text)
        noise = mb.simulate_noise(tmp_path)
        assert noise["cint1"] == pytest.approx((vn["cint1"] / z["cint1"]) ** 2 * extra,
                                               rel=1e-5)
        prm = mb.build_params({"I": model.built().I, "Q": model.built().Q}, noise)
        assert prm.I.noise[0] == prm.Q.noise[0] == noise["cint1"]
        out.append((model.Model(prm), noise["cint1"]))
    (m0, v0), (m1, v1) = out
    parts0 = m0.noise_power(parts=True)
    assert m1.noise_power() - m0.noise_power() == pytest.approx(0.22 * parts0["cint1"],
                                                                rel=1e-6)
    # cint1's part, from the node transfer of Model.response (a current at each node)
    f = np.linspace(*model.BAND, 241)
    dens = []
    for fi in f:
        d = 0.0
        for k in (0, 3):                 # cint1's I and Q nodes
            e = np.zeros(6)
            e[k] = 1.0
            yi, yq = m0.response(fi, (0.0, 0.0), e)
            d += abs(yi + 1j * yq) ** 2
        dens.append(d * v0 * model.TS)
    integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    assert parts0["cint1"] == pytest.approx(integ(dens, f), rel=1e-6)


def test_node_noise_weighting_holds_in_a_time_domain_run():
    """Review R24 checked the model's (1 + 1/z) weighting of node noise by injection: the
    same here, white noise at cint1's nodes in a seeded time-domain run of the model, its
    in-band power (Hann-windowed spectra, 64 records) against Model.noise_power (within
    8 %; over seeds the estimate spreads by about 3 %, and a weighting without the
    (1 + 1/z), |1 + 1/z|^2 = 3.8 at 1 MHz, would be a factor of about 4 off)."""
    prm = model.built()
    v = 1e-16
    for p in "IQ":
        prm.path(p).noise = (v, 0.0, 0.0)
    m = model.Model(prm)
    rng = np.random.default_rng(2024)
    n_seg, n = 64, 1024
    yi, yq = m.run(np.zeros(n_seg * n + 200), np.zeros(n_seg * n + 200), rng=rng)
    y = (yi + 1j * yq)[200:]
    w = np.hanning(n)
    f = np.fft.fftfreq(n, model.TS)
    band = (f >= model.BAND[0]) & (f <= model.BAND[1])
    p = np.mean([np.sum(np.abs(np.fft.fft(w * y[k * n:(k + 1) * n]))[band] ** 2)
                 / (n * np.sum(w ** 2)) for k in range(n_seg)])
    assert p == pytest.approx(m.noise_power(), rel=0.08)

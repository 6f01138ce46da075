"""Synthesis (design review R1): loop products, the ideal response, and the wiring signs."""

import numpy as np
import pytest

from baksif import model, synth


def db(x):
    return 20 * np.log10(np.abs(x))


def test_prototype_elements():
    g1, g2, g3 = synth.chebyshev_g()
    assert g1 == pytest.approx(1.5963, abs=1e-4)
    assert g2 == pytest.approx(1.0967, abs=1e-4)
    assert g3 == pytest.approx(g1, abs=1e-9)


def test_prewarped_edges_and_coefficients():
    co = synth.coefficients()
    assert co["w_p"] == pytest.approx(4.0324e6, rel=2e-4)
    assert co["w_p0"] == pytest.approx(6.5536e6, rel=2e-4)
    assert co["alpha1"] == pytest.approx(0.0972, abs=2e-4)
    assert co["alpha2"] == pytest.approx(0.1414, abs=2e-4)
    assert co["alpha3"] == pytest.approx(0.0972, abs=2e-4)
    assert co["alpha0"] == pytest.approx(0.2521, abs=2e-4)


def test_loop_products_carry_the_destination_coefficient():
    # R1: CINT2 -> CINT1 carries alpha1 and CINT3 -> CINT2 alpha2; alpha2^2 would give 0.0200
    p12, p23 = synth.loop_products()
    assert p12 == pytest.approx(0.0137, abs=2e-4)
    assert p23 == pytest.approx(0.0137, abs=2e-4)
    rows = {(s, d): v for s, d, _, v, _ in synth.connections(leak=0.0, scaled=False)}
    co = synth.coefficients()
    assert rows[("CINT2_I", "CINT1_I")] == pytest.approx(co["alpha1"])
    assert rows[("CINT3_I", "CINT2_I")] == pytest.approx(co["alpha2"])
    # with the circuit's per-integrator state scaling each loop keeps its product
    rows = {(s, d): v for s, d, _, v, _ in synth.connections(leak=0.0)}
    assert rows[("CINT2_I", "CINT1_I")] * rows[("CINT1_I", "CINT2_I")] == pytest.approx(p12)
    assert rows[("CINT3_I", "CINT2_I")] * rows[("CINT2_I", "CINT3_I")] == pytest.approx(p23)
    assert rows[("CINT2_I", "CINT1_I")] != pytest.approx(co["alpha1"])    # really scaled


def test_ideal_response_figures():
    h = db(synth.response([1e6, -1e6, 0.4e6, 1.6e6, 0.0]))
    assert h[0] == pytest.approx(0.0, abs=0.01)
    assert h[1] == pytest.approx(-32.7, abs=0.05)        # ideal image-band rejection 32.7 dB
    assert h[2] == pytest.approx(-0.5, abs=0.05)
    assert h[3] == pytest.approx(-0.5, abs=0.05)
    assert h[4] == pytest.approx(-12.9, abs=0.05)


def test_response_is_the_prototypes_bilinear_transform():
    f = np.linspace(-3e6, 3e6, 121)
    err = np.abs(db(synth.response(f)) - db(synth.prototype_response(f)))
    assert err.max() < 0.01


def test_backward_coefficient_of_the_sender_is_caught():
    # the R1 fault: CINT2 -> CINT1 carrying alpha2 and CINT3 -> CINT2 carrying alpha3
    co = synth.coefficients()
    rows = []
    for s, d, name, v, w in synth.connections(leak=0.0):
        if (s, d) in (("CINT2_I", "CINT1_I"), ("CINT2_Q", "CINT1_Q")):
            v = co["alpha2"]
        if (s, d) in (("CINT3_I", "CINT2_I"), ("CINT3_Q", "CINT2_Q")):
            v = co["alpha3"]
        rows.append((s, d, name, v, w))
    a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=0.0, rows=rows)
    assert db(a_plus) < -0.5                      # review R1: -0.6 dB
    assert db(a_plus) - db(a_res) < 32.3          # review R1: 32.0 dB


def test_phase_model_wiring_gives_the_ideal_filter():
    # the memories simulated phase by phase with the netlists' wiring table (no leak)
    a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=0.0)
    assert db(a_plus) == pytest.approx(0.0, abs=0.05)
    assert db(a_res) == pytest.approx(-32.67, abs=0.3)


def built_rows():
    v = synth.built_values()
    return [(s, d, name, v[name], w) for s, d, name, _, w in synth.connections(leak=0.0)]


def test_state_scaling_moves_no_response():
    # per-integrator scaling with exact coefficients is the ideal filter, in the phase model
    # (the netlists' wiring) and in the matrix form
    a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=0.0)
    assert db(a_plus) == pytest.approx(0.0, abs=0.05)
    assert db(a_res) == pytest.approx(-32.67, abs=0.3)
    f = np.array([1e6, -1e6, 0.4e6, 1.6e6, 0.0])
    assert np.allclose(synth.response_values(f, synth.scaled_values()), synth.response(f),
                       rtol=1e-9, atol=1e-12)
    k1, k2, k3 = synth.state_scaling()
    assert (k1, k2, k3) == pytest.approx((9.10, 8.09, 18.30), abs=0.01)   # counts (7, 8), (4, 14), 7 of 64


def test_counts_as_built():
    # every count within 4 % of its coefficient; the loop products within 1 %
    for name, n, built, exact, err in synth.count_rows():
        assert isinstance(n, int) and n >= 1
        assert abs(err) < 4.0, name
    v = synth.built_values()
    assert v["alpha1 (backward)"] * v["alpha2 (forward)"] == pytest.approx(0.0137, rel=0.01)
    assert v["alpha2 (backward)"] * v["alpha3 (forward)"] == pytest.approx(0.0137, rel=0.01)
    # the response with the counts: centre within 0.5 dB, rejection at least the ideal's,
    # passband shape (centre removed) within 0.2 dB of the ideal at the band edges
    f = np.array([1e6, -1e6, 0.4e6, 1.6e6])
    hb, hi = db(synth.response_values(f, v)), db(synth.response(f))
    assert abs(hb[0]) < 0.5
    assert hb[0] - hb[1] > 32.6
    assert np.all(np.abs((hb[2:] - hb[0]) - (hi[2:] - hi[0])) < 0.2)


def test_no_typical_trim_and_the_leak_over_corners():
    # no typical-only trim is left (design review R14)
    assert not hasattr(synth, "LEAK_TT")
    assert not any(name == "leak trim" for *_, name, _, _ in
                   [(s, d, n, v, w) for s, d, n, v, w in synth.connections()])
    # the cascoded memories' leak, 2 g_out/G a phase (baksif.budget.OP_NEW: tt, slow_cold,
    # fast_hot), moves the image residue by less than 0.3 dB across the corners
    from baksif import budget
    ibr = []
    for c in ("tt", "slow_cold", "fast_hot"):
        leak = 2 * budget.OP_NEW[c]["gout_g"]
        a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=leak, rows=built_rows())
        ibr.append(db(a_plus) - db(a_res))
        assert abs(db(a_plus)) < 0.5
    assert max(ibr) - min(ibr) < 0.3
    # the first circuit's leak (0.09 a phase) untrimmed cost about 5 dB of gain
    a_plus, _, _ = model.tone_response(1e6, n_settle=390, leak=0.09, rows=built_rows())
    assert db(a_plus) < -4


def test_swapped_cross_coupling_moves_the_passband_to_minus_1_mhz():
    rows = []
    for s, d, name, v, w in synth.connections(leak=0.0):
        if "cross" in name:
            w = "swapped" if w == "straight" else "straight"
        rows.append((s, d, name, v, w))
    a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=0.0, rows=rows)
    assert db(a_res) > db(a_plus) + 25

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
    rows = {(s, d): v for s, d, _, v, _ in synth.connections(leak=0.0)}
    co = synth.coefficients()
    assert rows[("CINT2_I", "CINT1_I")] == pytest.approx(co["alpha1"])
    assert rows[("CINT3_I", "CINT2_I")] == pytest.approx(co["alpha2"])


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


def test_leak_trim_restores_the_response():
    # the typical leak with the trimmed table: gain within 0.2 dB, rejection above 31 dB
    a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=synth.LEAK_TT)
    assert db(a_plus) == pytest.approx(0.0, abs=0.2)
    assert db(a_plus) - db(a_res) > 31
    # and untrimmed, the same leak costs about 5 dB: the trim is doing the work
    rows = synth.connections(leak=0.0)
    a_plus, _, _ = model.tone_response(1e6, n_settle=390, leak=synth.LEAK_TT, rows=rows)
    assert db(a_plus) < -4


def test_swapped_cross_coupling_moves_the_passband_to_minus_1_mhz():
    rows = []
    for s, d, name, v, w in synth.connections(leak=0.0):
        if "cross" in name:
            w = "swapped" if w == "straight" else "straight"
        rows.append((s, d, name, v, w))
    a_plus, a_res, _ = model.tone_response(1e6, n_settle=390, leak=0.0, rows=rows)
    assert db(a_res) > db(a_plus) + 25

"""Checks of baksif/budget.py: its weights, shares, mirror rows and the model it reads."""

import math

import numpy as np
import pytest

from baksif import budget, synth

CO = synth.coefficients()


def test_noise_weights_are_one_over_two_k_alpha_squared():
    w = budget.noise_weights(CO)
    k = CO["k"]
    assert w["sh"] == 1.0
    for blk, a in (("cint1", "alpha1"), ("cint2", "alpha2"), ("cint3", "alpha3")):
        assert w[blk] == pytest.approx((1 / (2 * k * CO[a])) ** 2, rel=1e-12)
    # at k = 1 the review's weights: about 26 and 12.5 (R6 counted 28 and 13)
    w1 = budget.noise_weights(dict(CO, k=1.0))
    assert 25 < w1["cint1"] < 29 and 12 < w1["cint2"] < 13.5


def test_shares_add_to_one():
    assert sum(budget.NOISE_SHARE.values()) == pytest.approx(1.0, abs=1e-12)
    assert budget.NOISE_SHARE == {"sh": 0.10, "cint1": 0.35, "cint2": 0.20, "cint3": 0.35}
    assert sum(budget.MIRROR_SHARE.values()) == pytest.approx(1.0, abs=1e-12)
    assert budget.MIRROR_SHARE["cint1"] == pytest.approx(0.5)


def test_mirror_budget_rows():
    b = budget.mirror_budget()
    assert b["row_db"] == pytest.approx(-25.8, abs=0.05)       # 25 dB row, 32.7 dB ideal
    assert b["design_db"] == pytest.approx(-27.7, abs=0.05)    # with 1.5 dB margin (R11)
    # at the design limit the IBR is the row plus the margin
    p_res = 10 ** (-32.7 / 10)
    assert -10 * math.log10(p_res + b["design"]) == pytest.approx(26.5, abs=1e-9)


def test_noise_c_min_meets_the_design_snr():
    g, gamma, temp = 180e-6, 1.0, 27.0
    c = budget.noise_c_min(CO, g, gamma, temp)
    assert budget.snr_db(CO, c, g, gamma, temp) == pytest.approx(58.0, abs=1e-9)
    # e = G sqrt((4/3) gamma k T / C): 1 pF at 180 uS and 300.15 K is 11.7 nA
    assert budget.memory_noise(180e-6, 1e-12, 1.0, 27.0) == pytest.approx(
        180e-6 * math.sqrt(4 / 3 * 1.380649e-23 * 300.15 / 1e-12), rel=1e-12)
    # C_min goes as weight / share
    assert c["cint1"] / c["cint2"] == pytest.approx(
        (0.20 / 0.35) * (budget.noise_weights(CO)["cint1"] / budget.noise_weights(CO)["cint2"]))


def test_model_matches_synthesis_response():
    """The budget's connection table put into the model's parameters
    (budget.params_from_connections), without mismatch, gives synth.response (the model
    from the coefficient table, model.ideal_path) at +-f.  The model joins the S/H's output
    to cint1 as the netlist does (straight: the node receives minus the copy's sink
    current), the budget counts the input with a plus: the two differ by the overall sign,
    and by nothing else."""
    for f in (1e6, 0.4e6, 1.6e6, 0.0):
        gain, residue, mirror = budget.tone_figures(CO, f)
        assert gain == pytest.approx(-synth.response(np.array([f]), CO)[0], rel=1e-9, abs=1e-12)
        if f > 0:
            assert residue == pytest.approx(-synth.response(np.array([-f]), CO)[0], rel=1e-9)
            assert abs(mirror) < 1e-12


@pytest.mark.parametrize("path", ["I", "Q"])
def test_input_copy_error_gives_the_known_mirror(path):
    """A 6 % error on one path's input copy: mirror 20 log10(0.03) against the gain (R3)."""
    key = next(r for r, row in enumerate(budget.connections(CO))
               if row[0] == f"sh_{path}")
    gain0, _, _ = budget.tone_figures(CO, 1e6)          # the filter's own 0 dB gain
    _, _, mirror = budget.tone_figures(CO, 1e6, {key: 0.06})
    assert 20 * math.log10(abs(mirror) / abs(gain0)) == pytest.approx(-30.5, abs=0.2)
    assert budget.mirror_sensitivities(CO)[key] == pytest.approx(0.5, abs=1e-3)


def test_kit_mismatch_parameters():
    mm = budget.kit_mismatch()
    assert mm["nmos"][0] == pytest.approx(3.9e-3) and mm["pmos"][0] == pytest.approx(2.2e-3)
    assert mm["nmos"][1] == pytest.approx(5e-3)


def test_report_runs_and_names_every_block():
    text, targets = budget.report()
    assert set(targets) == set(budget.BLOCKS)
    for t in targets.values():
        assert t["C"] > 0 and t["J"] > 0 and t["area_n"] >= 18
    for head in ("(a) Noise", "(b) I/Q mismatch", "(c) Offset", "(d) Charge injection",
                 "(a'') What 58 and 60 dB would cost"):
        assert head in text


# ---- offset lines (design review R12) ------------------------------------------------



def test_offset_counts_four_copies_per_connection():
    # one copy's sigma through the output: the output copies of the I path reach out_I with
    # gain 1, four instances (A+, B- on o+; A-, B+ on o-): sigma = 2 * one copy's
    mm = budget.kit_mismatch()
    pt = budget.memory_point("fast_hot", budget.g_reg("fast_hot"))
    r = budget.offset_sigma(CO, budget.FIRST_CIRCUIT, pt, mm)
    a = CO["alpha_out"]                          # 0.8006, the single-k table at k = 2.5
    an, ap = a * 18.0, a * 72.0
    one = a * math.sqrt((pt["gm_n"] * mm["nmos"][0]) ** 2 / an + (pt["gm_p"] * mm["pmos"][0]) ** 2 / ap
                        + pt["J"] ** 2 * (mm["nmos"][1] ** 2 / an + mm["pmos"][1] ** 2 / ap))
    assert r["copies"][("cint3", "alpha_out")] == pytest.approx(2 * one, rel=1e-6)


def test_memory_error_is_absorbed_at_dc():
    # a state offset moves all copies of a memory: the integrators' DC gain absorbs it
    # (exactly with no leak, almost with the cascoded cells' leak), unlike a copy's error
    vals = synth.built_values()
    for st in budget.STATES:
        assert budget.state_offset_gain(CO, vals, st) < 1e-9
        assert budget.state_offset_gain(CO, vals, st, leak=0.006) < 0.01
    g_copy = abs(budget.solve(CO, 0.0, (0, 0), inject={"cint3_I": 1.0}, values=vals)[0])
    assert g_copy > 0.1


def test_offset_budget_predicts_the_first_circuits_ci_draws():
    # design review R12: 4.06 / 3.49 / 4.55 % (tt / slow_cold / fast_hot, worst of 5 draws);
    # the budget's median worst of the 10 path values within 25 % (it reads 14-24 % high)
    for c, (pred, ci, _) in budget.offset_check().items():
        assert 0.8 < pred / ci < 1.25, c
    # and the shares at fast_hot are the review's: cint3's cross copies lead (40 %)
    pt = budget.memory_point("fast_hot", budget.g_reg("fast_hot"))
    r = budget.offset_sigma(CO, budget.FIRST_CIRCUIT, pt, budget.kit_mismatch())
    top = max(r["copies"], key=r["copies"].get)
    assert top == ("cint3", "alpha0 cross")
    assert 0.35 < r["copies"][top] ** 2 / r["total"] ** 2 < 0.45


def test_worst_of_draws():
    # median of the largest |x| of 10 unit Gaussians: 1.83; of 1: 0.674
    assert budget.worst_of(10, 1.0) == pytest.approx(1.834, abs=0.005)
    assert budget.worst_of(1, 1.0) == pytest.approx(0.6745, abs=1e-3)
    assert budget.worst_of(10, 2.0) == pytest.approx(2 * budget.worst_of(10, 1.0))


# ---- noise of the circuit as built ----------------------------------------------------

def test_snr_circuit_counts_more_than_the_memories():
    snr, parts = budget.snr_circuit("tt", CO, parts=True)
    assert sum(parts.values()) == pytest.approx(1.0)
    mem = sum(v for k, v in parts.items() if k.endswith("memories"))
    assert 0.2 < mem < 0.8                      # copies, held cells, cmc, switches count too
    assert parts["source"] < 0.01               # 200 kOhm Norton source: small
    # colder is quieter at these G and C: slow_cold above fast_hot
    assert budget.snr_circuit("slow_cold", CO) > budget.snr_circuit("fast_hot", CO)


@pytest.mark.parametrize("state", ["cint1_I", "cint2_Q", "cint3_I"])
def test_a_rescaled_state_leaves_the_filter_alone(state):
    """Every copy out of one path's memory scaled by 1 - d and every copy into its node by
    1 / (1 - d) only rescales that state: the outputs stay.  This holds the mapping of the
    connection table onto the model's states (params_from_connections), the cross copies'
    ratio of the two paths' reference copies included (cint3's output copy is one of the
    copies out)."""
    d = 0.05
    err = {state: d}
    for r, (src, dst, *_rest) in enumerate(budget.connections(CO)):
        if dst == state:
            err[r] = 1 / (1 - d) - 1
    for f in (0.4e6, 1e6, 1.6e6):
        for u in ((1.0, -1j), (1.0, 1j)):
            y0 = budget.solve(CO, f, u)
            y1 = budget.solve(CO, f, u, err)
            assert y1 == pytest.approx(y0, rel=1e-9, abs=1e-12)


# ---- (a'') the cost of the design target and the stretch (review R24) -----------------

def test_integrator_units_are_the_netlists():
    """budget.integrator_units() against the units written in cells/ (memories, cmc and
    copies of cint1, cint2 and cint3, flattened; the cascode bias left out)."""
    import test_ratios
    subs = test_ratios.SUBS

    def value(v, env):
        return int(env[v.strip("{}")] if v.startswith("{") else v)

    def units(cell, env=None):
        env = {k: v for k, v in subs[cell]["params"].items()} | (env or {})
        n = 0
        for _, _, model_, par in subs[cell]["inst"]:
            if model_ == "gcopy":
                n += value(par["n"], env)
            elif model_ == "gmemc":
                n += synth.M_MEM
            elif model_ in subs and not model_.startswith("cbias") and model_ != "nsw":
                n += units(model_, {k: str(value(v, env)) for k, v in par.items()
                                    if k == "n" or k == "ncm"})
        return n
    assert budget.integrator_units() == {c: units(c) for c in ("cint1", "cint2", "cint3")}
    assert budget.integrator_units()["cint1"] == 2 * (4 * 64 + 32 + 4 * (6 + 16 + 8))


def test_units_factor():
    """m with share_sh + (1 - share_sh)/m equal to the noise left at the target."""
    assert budget.units_factor(55.0, 0.0, 55.0 + 10 * math.log10(2)) == pytest.approx(2.0)
    assert budget.units_factor(55.0, 0.2, 55.0 + 10 * math.log10(2)) == pytest.approx(0.8 / 0.3)
    assert budget.units_factor(55.0, 0.5, 55.0 + 10 * math.log10(2)) == math.inf
    assert budget.units_factor(55.0, 0.1, 55.0) == pytest.approx(1.0)


def test_snr_cost_takes_the_corner_that_needs_most(monkeypatch):
    sh = {"sh": 0.1, "cint1": 0.4, "cint2": 0.4, "cint3": 0.1}
    for a, b in ((55.0, 56.0), (56.0, 55.0)):
        monkeypatch.setattr(budget, "MODEL_SNR_FULL", {"tt": (a, sh), "fast_hot": (b, sh)})
        k = budget.snr_cost(58.0)
        assert k["corner"] == ("tt" if a < b else "fast_hot")
        assert k["m"] == pytest.approx(budget.units_factor(55.0, 0.1, 58.0))
        assert k["i_extra"] == pytest.approx((k["m"] - 1) * k["i_now"])
        assert k["c_mem"] == pytest.approx(k["m"] * budget.new_point("tt")["C"])
        # a higher J/G (route B) takes its square off the units, and its current counts
        kb = budget.snr_cost(58.0, j_factor=1.1)
        assert kb["M"] == pytest.approx(k["M"])
        assert kb["m"] == pytest.approx(k["m"] / 1.21)
        assert kb["i_extra"] == pytest.approx((1.1 * kb["m"] - 1) * kb["i_now"])
    assert 1.0 < budget.inversion_bound() < 1.5

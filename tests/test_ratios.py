"""Every ratioed device in cells/ against baksif/synth.py's table (design review R15).

Memories, copies and common-mode cells are built from one unit (cells/gcopy.sp): every
finger of a kind has the unit's W and L, and every ratio is a finger count.  This test reads
the netlists as text, flattens them, and holds each count to synth.COUNTS, synth.M_MEM and
synth.M_SH, so a typed ratio can no longer drift from the synthesis table.
"""

import re
from pathlib import Path

import pytest

from baksif import synth

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIND_OF_DEVICE = {"XMN": "N", "XNC": "NC", "XMP": "P", "XPC": "PC"}
# instance-name prefix of a copy in the cint cells -> connection name in synth.COUNTS
PREFIX = {
    "cint1": {"XD": "alpha1 (damping)", "XX": "alpha0 (cross)", "XF": "alpha2 (forward)"},
    "cint2": {"XX": "alpha0 (cross)", "XF": "alpha3 (forward)", "XB": "alpha1 (backward)"},
    "cint3": {"XD": "alpha3 (damping)", "XX": "alpha0 (cross)", "XB": "alpha2 (backward)",
              "XO": "alpha_out"},
}


def parse(path):
    """{subckt: {'ports': [...], 'params': {...}, 'inst': [(name, nets, model, params)]}}"""
    subs, cur = {}, None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = subs[tok[1]] = {
                "ports": [t for t in tok[2:] if "=" not in t],
                "params": dict(t.split("=", 1) for t in tok[2:] if "=" in t), "inst": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "Xx":
            pos = [t for t in tok[1:] if "=" not in t]
            cur["inst"].append((tok[0], pos[:-1], pos[-1],
                                dict(t.split("=", 1) for t in tok[1:] if "=" in t)))
    return subs


def library():
    subs = {}
    for f in CELLS.glob("*.sp"):
        subs.update(parse(f))
    return subs


def um(expr, env):
    """Value in um of a netlist expression such as '{n*0.8u}' or '6.4u' with params env."""
    e = expr.strip("{}")
    e = re.sub(r"(\d+(?:\.\d+)?)u\b", r"(\1)", e)          # u -> um
    return float(eval(e, {}, dict(env)))                    # noqa: S307 (our own netlists)


def devices(subs, name, env=None):
    """The transistors of subckt `name` (one level), with W (um), L (um) and ng."""
    env = {k: float(v.strip("{}")) for k, v in subs[name]["params"].items()} | (env or {})
    out = []
    for inst, nets, model, par in subs[name]["inst"]:
        if model.startswith("sg13_lv_"):
            out.append(dict(name=inst, model=model, nets=nets, w=um(par["w"], env),
                            l=um(par["l"], env), ng=int(round(um(par.get("ng", "1"), env)))))
    return out


SUBS = library()


def unit_devices(cell, n):
    """Check the devices of a gcopy/gmemc instance of n units; return them."""
    devs = devices(SUBS, cell, {"n": n} if cell == "gcopy" else None)
    assert sorted(d["name"] for d in devs) == sorted(KIND_OF_DEVICE)
    for d in devs:
        w_u, l_u = synth.UNIT[KIND_OF_DEVICE[d["name"]]]
        assert d["ng"] == n, (cell, d["name"])
        assert d["w"] == pytest.approx(n * w_u), (cell, d["name"])       # n fingers of w_u
        assert d["l"] == pytest.approx(l_u), (cell, d["name"])
        assert 0.15 <= d["w"] / d["ng"] <= 10.0                          # model's finger range
    return devs


def copies(cell):
    """(instance, gate net, drain net, count) of every gcopy in a cell."""
    out = []
    for inst, nets, model, par in SUBS[cell]["inst"]:
        if model == "gcopy":
            out.append((inst, nets[2], nets[3], int(par["n"])))
    return out


def test_unit_and_memory():
    for n in (1, 2, 3, 8, 32):
        unit_devices("gcopy", n)
    unit_devices("gmemc", synth.M_MEM)      # the memory: 32 units written out


def test_memories_in_the_cores():
    mems = [(i, nets) for i, nets, model, _ in SUBS["icore"]["inst"] if model == "gmemc"]
    assert len(mems) == 4


@pytest.mark.parametrize("cell", ["cint1", "cint2", "cint3"])
def test_integrator_copies_hold_the_table(cell):
    seen = {}
    for inst, gate, drain, n in copies(cell):
        prefix = inst[:2]
        assert prefix in PREFIX[cell], f"{cell}: {inst} is no known connection"
        name = PREFIX[cell][prefix]
        assert n == synth.COUNTS[name], f"{cell} {inst}: {n} units, table {synth.COUNTS[name]}"
        seen.setdefault(name, []).append((gate, drain))
    # every connection of the table, four copies a path (A+, B- on o+; A-, B+ on o-)
    assert set(seen) == set(PREFIX[cell].values())
    for name, pairs in seen.items():
        assert len(pairs) == 8, (cell, name)
        assert len(set(g for g, _ in pairs)) == 8, (cell, name)   # each on its own memory gate


def test_sh_memory_and_copy():
    mems, cps = [], []
    for inst, gate, drain, n in copies("sh"):
        (mems if inst.startswith("XM") else cps).append(n)
    assert mems == [synth.M_SH] * 4
    assert cps == [synth.COUNTS["k*alpha1"]] * 4
    assert synth.built_values()["k*alpha1"] == pytest.approx(
        synth.COUNTS["k*alpha1"] / (synth.M_SH + synth.COUNTS["k*alpha1"]))


def test_cmc_arrays():
    # four arrays of the cell's n units each: 16 (a quarter memory) by default, where the
    # S/H uses it; the integrator cores pass ncm = 8 (review R26)
    cps = [(nets[2], nets[3], par["n"]) for _, nets, model, par in SUBS["cmc"]["inst"]
           if model == "gcopy"]
    assert [n for *_, n in cps] == ["{n}"] * 4
    assert SUBS["cmc"]["params"]["n"] == str(synth.M_MEM // 4)
    # diode- and cross-connected: each node has one of each
    assert sorted((g, d) for g, d, _ in cps) == sorted(
        [("np", "np"), ("nn", "np"), ("nn", "nn"), ("np", "nn")])
    cm = {c: [par for _, _, model, par in SUBS[c]["inst"] if model == "cmc"]
          for c in ("sh", "icore")}
    assert all("n" not in par for par in cm["sh"]) and len(cm["sh"]) == 2
    assert [par.get("n") for par in cm["icore"]] == ["{ncm}"]
    assert SUBS["icore"]["params"]["ncm"] == str(synth.M_MEM // 8)


def test_a_wrong_count_is_caught(monkeypatch):
    # a copy typed at 9 units where the table says 8 fails
    monkeypatch.setitem(synth.COUNTS, "alpha0 (cross)", 9)
    with pytest.raises(AssertionError):
        test_integrator_copies_hold_the_table("cint1")

#!/usr/bin/env python3
"""Area estimate of every block of baksif from its netlist (design review R20).

    python3 scripts/area.py            prints one row a block, and the sum

An estimate, not a drawing: each device's footprint is its drawn size times a factor for
what surrounds it; the transistors' and resistors' sum is doubled for wiring, the MIM
capacitors' (large plates, wired at their edges) is not.  The factors:
  MOS      W x (L + 2 x 0.6 um of source and drain diffusion with contacts), x 1.5 for
           the well, guard and spacing around it;
  cap_cmim w x l (plus 0.6 um spacing all round);
  rppd     w x l, plus 2 x 1 um of contact heads.
A block drawn by layout/ (cint1) is reported from its GDS by `signoff` (cint1.area_um2);
this script still prints its estimate for comparison.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
WIRING = 2.0          # routing and spacing between devices in a hand layout
MOS_SURROUND = 1.5


def num(text, params):
    """A SPICE value: 24u, {24u*a}, 2, with the subcircuit's parameters."""
    t = text.strip()
    if t.startswith("{") and t.endswith("}"):
        expr = re.sub(r"(\d+(?:\.\d+)?)([fpnumk])\b",
                      lambda m: f"({m.group(1)}*{SCALE[m.group(2)]})", t[1:-1])
        return float(eval(expr, {"__builtins__": {}}, dict(params)))
    m = re.fullmatch(r"([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)([fpnumk]?)", t, re.I)
    if not m:
        raise ValueError(f"not a value: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2).lower(), 1.0)


def read_subckts(paths):
    subs = {}
    for path in paths:
        cur = None
        lines = Path(path).read_text().splitlines()
        for raw in lines:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            toks = line.split()
            if toks[0].lower() == ".subckt":
                params = dict(tok.split("=", 1) for tok in toks[2:] if "=" in tok)
                cur = subs.setdefault(toks[1], {"params": params, "lines": []})
            elif toks[0].lower() == ".ends":
                cur = None
            elif cur is not None and toks[0][0] in "xX":
                cur["lines"].append(toks)
    return subs


def footprint(name, subs, params=None):
    """(devices, mim): footprints (um^2) of subcircuit name's transistors and resistors,
    and of its MIM capacitors, its own parameters applied."""
    sub = subs[name]
    env = {k: num(v, {}) for k, v in sub["params"].items()}
    env.update(params or {})
    dev = mim = 0.0
    for toks in sub["lines"]:
        pos = [t for t in toks[1:] if "=" not in t]
        kw = {k.lower(): v for k, v in (t.split("=", 1) for t in toks[1:] if "=" in t)}
        model = pos[-1]
        val = {k: num(v, env) for k, v in kw.items()}
        mult = val.get("m", 1.0)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l = val["w"] * 1e6, val["l"] * 1e6
            dev += mult * w * (l + 1.2) * MOS_SURROUND
        elif model == "cap_cmim":
            mim += mult * (val["w"] * 1e6 + 0.6) * (val["l"] * 1e6 + 0.6)
        elif model == "rppd":
            dev += mult * val["w"] * 1e6 * (val["l"] * 1e6 + 2.0)
        elif model in subs:
            d, c = footprint(model, subs, val)
            dev, mim = dev + mult * d, mim + mult * c
        else:
            raise KeyError(f"{name}: unknown device {model}")
    return dev, mim


def block_um2(name, subs, params=None):
    d, c = footprint(name, subs, params)
    return WIRING * d + c


def main():
    subs = read_subckts(sorted((ROOT / "cells").glob("*.sp")))
    top = subs["baksif"]
    rows = []
    loads = {"params": {}, "lines": []}
    for toks in top["lines"]:
        model = [t for t in toks[1:] if "=" not in t][-1]
        if model in subs:
            rows.append((model, toks[0], block_um2(model, subs)))
        else:
            loads["lines"].append(toks)
    print("block      instance  estimated area (um^2)")
    for model, inst, a in rows:
        print(f"{model:<10} {inst:<9} {a:12.0f}")
    a_loads = block_um2("loads", dict(subs, loads=loads))
    print(f"{'wire loads':<10} {'baksif':<9} {a_loads:12.0f}   (MIM standing in for wiring "
          "before layout; not a real area)")
    total = sum(a for _, _, a in rows)
    print(f"{'total':<20} {total:12.0f}   = {total / 1e6:.3f} mm^2 (wire-load MIM excluded)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist into one device each.

    python3 scripts/reduce_extracted.py IN.spice OUT.spice

The layout of cint1 draws every finger as its own PCell (common centroid, dummies), so
Magic extracts some 2,100 one-finger transistors where the schematic has about 100
multi-finger ones; ngspice then spends its time evaluating the same PSP model thousands of
times.  Fingers in parallel are one device: same gate, bulk, model, W, L and junction
geometry, with the same two diffusion nets (in either order, since drain and source
swap from finger to finger).  Each such group is written once, with m = its count; the
kit's models scale every current, charge and mismatch sigma by m (sigma by 1/sqrt(m W L)),
so the reduction changes no simulated value of a nominal run.  Capacitors and every other
line pass unchanged.  An unparsed MOS line is an error, not a pass.
Written for `make layout`; its output is a build file (never committed).
"""

import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def parse_mos(line):
    toks = line.split()
    name, d, g, s, b, model = toks[:6]
    kw = dict(t.split("=", 1) for t in toks[6:])
    return name, d, g, s, b, model, kw


def reduce(lines):
    out, groups, order = [], {}, []
    for line in lines:
        toks = line.split()
        if len(toks) >= 6 and toks[0][0] in "xX" and toks[5] in MOS:
            name, d, g, s, b, model, kw = parse_mos(line)
            if any(k not in ("ad", "as", "pd", "ps", "w", "l", "m", "pre_layout") for k in kw):
                raise ValueError(f"unexpected parameter in {line!r}")
            if (d, kw.get("ad"), kw.get("pd")) > (s, kw.get("as"), kw.get("ps")):
                d, s = s, d
                kw["ad"], kw["as"] = kw.get("as"), kw.get("ad")
                kw["pd"], kw["ps"] = kw.get("ps"), kw.get("pd")
            m = float(kw.pop("m", "1"))
            key = (d, g, s, b, model, tuple(sorted(kw.items())))
            if key not in groups:
                groups[key] = [name, 0.0]
                order.append(key)
                out.append(key)            # placeholder, written below in its place
            groups[key][1] += m
        elif len(toks) >= 6 and toks[0][0] in "xX" and any(t in MOS for t in toks):
            raise ValueError(f"MOS line not understood: {line!r}")
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, tuple):
            name, m = groups[item]
            d, g, s, b, model, kw = item
            params = " ".join(f"{k}={v}" for k, v in kw)
            mm = f" m={int(m)}" if m == int(m) else f" m={m}"
            text.append(f"{name} {d} {g} {s} {b} {model} {params}{mm}")
        else:
            text.append(item)
    return text, len(order)


def main():
    src, dst = Path(sys.argv[1]), Path(sys.argv[2])
    lines = src.read_text().splitlines()
    n_in = sum(1 for ln in lines if ln[:1] in "xX" and any(m in ln for m in MOS))
    text, n_out = reduce(lines)
    if n_out == 0:
        sys.exit(f"{src}: no MOS devices found")
    dst.write_text("* fingers in parallel merged by scripts/reduce_extracted.py "
                   f"({n_in} devices into {n_out})\n" + "\n".join(text) + "\n")
    print(f"{dst}: {n_in} MOS fingers merged into {n_out} devices")


if __name__ == "__main__":
    main()

"""The datasheet's table of rows, from the values signoff leaves after a run.

    python3 scripts/datasheet_table.py [BUILD_SIGNOFF_FOLDER] > table.md

Reads build/signoff/baksif/spec/values.csv (and cint1's), one line per row and corner,
and prints a markdown table: each specification row with its limit (from the limits
files), its figure at tt, slow_cold and fast_hot (the worst over draws where the row has
draws), its source: model (the model bench, parameters from block decks with the
extracted cint1), extracted (the whole filter with cint1's extraction) or schematic, and
its state against the limit: met, or missed (with "on pending" where signoff/pending lists
the row, "stretch" for a stretch row).
It fails when a values file is missing or a row of the limits files has no figure: a
row not measured is printed as such, never skipped.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
# benches that simulate the drawn cint1's extraction (its layout key): the whole filter, or
# cint1 with the blocks around it; signoff's values.csv calls a netlist with any schematic
# block "schematic", so the table names these "extracted" itself
EXTRACTED_BENCHES = ("tone", "offset", "iq", "passband", "tone_fs")


def limits(path):
    rows = {}
    data = tomllib.loads(path.read_text())
    for r in data.get("spec", []):
        rows[r["name"]] = r
    return rows


def values(path):
    if not path.is_file():
        raise SystemExit(f"datasheet_table: {path} is missing (run make test first)")
    out = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            out.setdefault(r["row"], {})[r["where"]] = (float(r["value"]), r["unit"], r["netlist"])
    return out


def limit_text(r):
    lo, hi = r.get("min"), r.get("max")
    unit = r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {unit}"
    return f">= {lo} {unit}" if lo is not None else f"<= {hi} {unit}"


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def within(r, x):
    lo, hi = r.get("min"), r.get("max")
    return (lo is None or x >= lo) and (hi is None or x <= hi)


def source(r, netlist):
    bench = r["figure"].split(".")[0]
    if bench == "model":
        return "model (block decks, extracted cint1)"
    if bench == "agree":
        return "model against extracted"
    if bench == "ideal":
        return "model (ideal)"
    return "extracted" if bench in EXTRACTED_BENCHES else netlist


def table(build):
    lines = ["| Row | Limit | tt | slow_cold | fast_hot | Source | State |",
             "|---|---|---|---|---|---|---|"]
    pend = pending_keys()
    for conf in ("baksif", "cint1"):
        lim = {}
        for f in (ROOT / "signoff").glob(f"{conf}*.toml"):
            lim.update(limits(f))
        val = values(build / conf / "spec" / "values.csv")
        for name, r in lim.items():
            v = val.get(name)
            cells, src, ok = [], "", True
            for c in CORNERS:
                hits = [] if v is None else [x for w, x in v.items()
                                             if w == c or w.startswith(c + " ")]
                if not hits:
                    cells.append("")
                    continue
                # the worst over the draws: the lowest against a min, the highest otherwise
                worst = (min if r.get("min") is not None and r.get("max") is None else max)(
                    hits, key=lambda x: x[0])
                n = f" (worst of {len(hits)})" if len(hits) > 1 else ""
                cells.append(f"{worst[0]:.4g} {worst[1]}{n}")
                ok = ok and within(r, worst[0])
                src = source(r, worst[2])
            tag = " (stretch)" if r.get("stretch") else ""
            if v is None:
                cells, state = ["not measured"] + [""] * 2, "not measured"
            elif ok:
                state = "met"
            else:
                state = "**missed**" + tag + \
                    (", on pending" if f"{conf}:spec:{name}" in pend else "")
            lines.append(f"| `{name}`{tag} ({conf}) | {limit_text(r)} | " + " | ".join(cells)
                         + f" | {src} | {state} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"))

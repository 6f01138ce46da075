"""Table of each bench's CPU time from a finished `signoff run` (design review R8).

Every bench deck ends with `rusage time`, which writes "Total analysis time (seconds) = x"
into its run.log; a command bench (model, agree) runs its own decks, each with its own
log (blocks.log, noise.log, agree.log) ending the same way.  This script sums those per
bench over corners and samples, from build/signoff/NAME/ (default baksif), and prints a
Markdown table for the README.  A run whose logs lack the line is an error, not a zero;
a command bench that runs no simulation (ideal) has no deck log and is not listed.

    python3 scripts/bench_times.py [build/signoff/baksif]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/baksif")
    runs_dirs = sorted(d for d in root.glob("spec/*/*") if d.is_dir())
    if not runs_dirs:
        sys.exit(f"no runs under {root}/spec: run `signoff run` first")
    total, runs = defaultdict(float), defaultdict(int)
    for d in runs_dirs:
        bench = d.parent.name
        logs = [p for p in sorted(d.glob("*.log")) if p.name not in ("post.log", "command.log")]
        if not logs:
            continue                # a command bench that simulates nothing (ideal)
        found = [LINE.findall(p.read_text(errors="replace")) for p in logs]
        if not all(found):
            bad = [str(p) for p, f in zip(logs, found) if not f]
            sys.exit(f"{', '.join(bad)}: no 'Total analysis time' line (run failed or deck "
                     "lacks rusage)")
        total[bench] += sum(float(f[-1]) for f in found)
        runs[bench] += 1
    print("| bench | runs | CPU minutes |")
    print("|---|---|---|")
    for bench in sorted(total):
        print(f"| {bench} | {runs[bench]} | {total[bench] / 60:.1f} |")
    print(f"| all | {sum(runs.values())} | {sum(total.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()

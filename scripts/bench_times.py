"""Table of each bench's CPU time from a finished `signoff run` (design review R8).

Every bench deck ends with `rusage time`, which writes "Total analysis time (seconds) = x"
into its run.log.  This script sums those per bench over corners and samples, from
build/signoff/NAME/ (default baksif), and prints a Markdown table for the README.  A run
whose log lacks the line is an error, not a zero.

    python3 scripts/bench_times.py [build/signoff/baksif]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/baksif")
    logs = sorted(root.glob("spec/*/*/run.log"))
    if not logs:
        sys.exit(f"no run logs under {root}/spec: run `signoff run` first")
    total, runs = defaultdict(float), defaultdict(int)
    for log in logs:
        bench = log.parent.parent.name
        found = LINE.findall(log.read_text(errors="replace"))
        if not found:
            sys.exit(f"{log}: no 'Total analysis time' line (run failed or deck lacks rusage)")
        total[bench] += float(found[-1])
        runs[bench] += 1
    print("| bench | runs | CPU minutes |")
    print("|---|---|---|")
    for bench in sorted(total):
        print(f"| {bench} | {runs[bench]} | {total[bench] / 60:.1f} |")
    print(f"| all | {sum(runs.values())} | {sum(total.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()

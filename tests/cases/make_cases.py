#!/usr/bin/env python3
"""Generates the record cases in tests/cases/ (run: python3 tests/cases/make_cases.py).

Every *.txt file beside this script is written by it; edit this script, not the files.
The records copy what ngspice 45 `wrdata` writes with `set wr_singlescale` and
`set wr_vecnames` (checked on a small deck): a header of names, each left-justified in
16 columns after one leading space (` time            v(oi)           v(oq)`), then one row a
time point of ` %.8e` numbers, each followed by a space (` 1.00000000e-10 ...`).

The record is the output of a +1 MHz complex tone of 5 uA amplitude (as voltage across
1 ohm: v(oi) = cos, v(oq) = sin) sampled every 20 ns from 0 to 1 us.  Each broken case
changes one thing, named in its file name, and must raise RecordError.
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
A = 5e-6
F = 1e6
STEP = 20e-9
N_ROWS = 51          # 0 .. 1 us


def header(names):
    return " " + "".join(f"{n:<16}" for n in names) + "\n"


def row(values):
    return "".join(f" {v:.8e} " for v in values) + "\n"


def tone_rows(n=N_ROWS):
    out = []
    for k in range(n):
        t = k * STEP
        out.append([t, A * math.cos(2 * math.pi * F * t), A * math.sin(2 * math.pi * F * t)])
    return out


NAMES = ["time", "v(oi)", "v(oq)"]


def record(names=NAMES, rows=None):
    rows = tone_rows() if rows is None else rows
    return header(names) + "".join(row(r) for r in rows)


def cases():
    whole = record()
    lines = whole.splitlines(keepends=True)
    c = {}
    c["tone_whole.txt"] = whole
    # the writer stopped: the last row lost its last column, or part of its last number
    c["tone_cut_mid_row.txt"] = "".join(lines[:-1]) + lines[-1][:32] + "\n"
    c["tone_cut_mid_number.txt"] = "".join(lines[:-1]) + lines[-1][:40].rstrip() + "\n"
    # whole rows, but the run ended at 0.5 us: a window reaching 1 us must fail
    c["tone_ends_early.txt"] = record(rows=tone_rows(26))
    # one number overwritten in the middle of the record
    bad = lines[:]
    bad[20] = bad[20].replace("e-06", "e-0x", 1)
    c["tone_garbled_number.txt"] = "".join(bad)
    # a text line in the middle (two runs' output in one file)
    c["tone_text_line.txt"] = "".join(lines[:30]) + "Warning: timestep too small\n" + \
        "".join(lines[30:])
    # a column the bench asks for is not there
    c["tone_missing_column.txt"] = record(names=["time", "v(oi)"],
                                         rows=[r[:2] for r in tone_rows()])
    # a diverged solution: nan and inf as ngspice prints them
    nan = lines[:]
    nan[25] = nan[25].split()[0].join([" ", " "]) + " nan  nan \n"
    c["tone_nan.txt"] = "".join(nan)
    inf = lines[:]
    inf[25] = " " + inf[25].split()[0] + "  inf  -inf \n"
    c["tone_inf.txt"] = "".join(inf)
    # time that repeats, and time that runs backwards
    rep = tone_rows()
    rep[10][0] = rep[9][0]
    c["tone_time_repeats.txt"] = record(rows=rep)
    back = tone_rows()
    back[30][0] = back[28][0]
    c["tone_time_backwards.txt"] = record(rows=back)
    # written without set wr_singlescale: a time column before every vector
    two = [[r[0], r[1], r[0], r[2]] for r in tone_rows()]
    c["tone_two_scales.txt"] = record(names=["time", "v(oi)", "time", "v(oq)"], rows=two)
    # written without set wr_vecnames: no header
    c["tone_no_header.txt"] = "".join(lines[1:])
    c["header_only.txt"] = lines[0]
    c["empty.txt"] = ""
    # a known limit: a number with a three-digit exponent cut after two exponent digits
    # still reads as an ngspice number (1.0e-10 instead of 1.0e-105)
    tiny = tone_rows()
    tiny[-1][2] = 1.23456789e-105
    t_lines = record(rows=tiny).splitlines(keepends=True)
    c["tone_cut_three_digit_exponent.txt"] = "".join(t_lines[:-1]) + \
        t_lines[-1].rstrip()[:-1] + "\n"
    return c


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote tests/cases/{name}")


if __name__ == "__main__":
    main()

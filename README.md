# baksif

baksif is a third-order complex (polyphase) channel filter in class AB switched currents,
for the 1 MHz low-IF Bluetooth receiver of a wearable chip, on IHP SG13G2 `sg13_lv`
devices.  It takes the mixer's balanced I and Q currents, passes the wanted channel at
+1 MHz (1.2 MHz wide) and rejects its image at -1 MHz, and hands filtered balanced currents
to the limiter.  Every analog block is a hand-written ngspice netlist on the kit's devices;
the first complex integrator (cint1) is drawn and simulated extracted inside the whole
filter; synthesis, the error budget, the measurement code and the model are Python.

```
            clk 6.5 MHz ──► CLKGEN ──► p1 p1e p2 p2e (to every switch)
  vdd ──► GREG (replica G vs rppd R, charge-pump PI integrator, PMOS pass) ──► vdda (every SI cell)

  iI± ─► SH_I ─31/35─►┌──────┐ ──8/64──► ┌──────┐ ─14/64──► ┌──────┐ ─7/64─► oI±
                      │CINT1 │ ◄──7/64── │CINT2 │ ◄──4/64── │CINT3 │
  iQ± ─► SH_Q ─31/35─►└──────┘ ──8/64──► └──────┘ ─14/64──► └──────┘ ─7/64─► oQ±
      ±16/64 I↔Q in each integrator; damping 6/64 on CINT1 and CINT3; CM control on every balanced pair
  every memory 64 cascoded unit cells (S/H: 4 beside its 31-unit copy), every coefficient a finger count
```

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit b7465d5 with
the shared lock beside it and HOME unset, 2026-12-21 (`make test`; its verdicts are at the
end of this section), read from each configuration's `build/signoff/NAME/spec/values.csv`
and the benches' logs for the figures that no row judges.  **Extracted** means the whole
filter (or, for `iq`, cint1 with its S/H sources and loads) with cint1's extracted netlist
(its layout's devices and wiring capacitance) and the other blocks as schematics with
estimated wire loads.  **Model** means baksif/model.py with its parameters fitted by the
`model` bench from block decks (the S/H, cint1 extracted, cint2 and cint3, with the real
regulator and clocks) at that corner and mismatch draw.  The table is printed by
`python3 scripts/datasheet_table.py` from that run's values (worst over the draws where a
row has draws).  The full datasheet, with the ports, the areas and the plots, is
`doc/datasheet.md`.

| Row | Limit | tt | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| `centre_gain` (baksif) | -1.5 to 1.5 dB | -0.2686 dB | -0.2374 dB | -1.308 dB | extracted | met |
| `image_rejection` (baksif) | >= 25 dB | 31.97 dB (worst of 10) | 31.58 dB (worst of 10) | 31.73 dB (worst of 10) | model (block decks, extracted cint1) | met |
| `image_rejection_stretch` (stretch) (baksif) | >= 32 dB | 31.97 dB (worst of 10) | 31.58 dB (worst of 10) | 31.73 dB (worst of 10) | model (block decks, extracted cint1) | **missed** (stretch) |
| `iq_mismatch` (baksif) | <= 0.5 dB | 0.0479 dB (worst of 10) |  |  | extracted | met |
| `offset` (baksif) | <= 2 % | 0.6692 % (worst of 5) | 0.6062 % (worst of 5) | 0.6434 % (worst of 5) | extracted | met |
| `thd` (baksif) | <= -40 dBc | -65.47 dBc | -75.98 dBc | -56.96 dBc | extracted | met |
| `snr` (baksif) | >= 55 dB | 56.2 dB | 57.26 dB | 55.78 dB | model (block decks, extracted cint1) | met |
| `snr_stretch` (stretch) (baksif) | >= 60 dB | 56.2 dB | 57.26 dB | 55.78 dB | model (block decks, extracted cint1) | **missed** (stretch) |
| `power` (baksif) | <= 2 mW | 1.407 mW |  |  | extracted | met |
| `rail_settling` (baksif) | <= 10 us | 2.402 us | 3.171 us | 1.864 us | extracted | met |
| `transistor_ibr_tt` (baksif) | >= 25 dB | 32.91 dB |  |  | extracted | met |
| `transistor_ibr` (baksif) | >= 25 dB | 32.91 dB | 32.97 dB | 32.16 dB | extracted | met |
| `regulator_stability` (baksif) | >= 45 deg | 101.2 deg | 102.1 deg | 99.53 deg | schematic | met |
| `model_agreement` (baksif) | <= 0.5 dB | 0.0965 dB | 0.0633 dB | 0.2458 dB | model against extracted | met |
| `ideal_response` (baksif) | <= 0.1 dB | 0 dB |  |  | model (ideal) | met |
| `start_held_off` (baksif) | <= 10 us | 2.018 us | 2.71 us | 1.556 us | extracted | met |
| `passband_edges` (baksif) | <= 0.5 dB | 0.5475 dB |  |  | extracted | **missed**, on pending |
| `clkgen_gap12` (baksif) | 1.5 to 4 ns | 2.42 ns | 3.115 ns | 2.155 ns | schematic | met |
| `clkgen_gap21` (baksif) | 1.5 to 4 ns | 2.421 ns | 3.115 ns | 2.155 ns | schematic | met |
| `clkgen_early1` (baksif) | >= 1 ns | 2.484 ns | 2.817 ns | 2.329 ns | schematic | met |
| `clkgen_early2` (baksif) | >= 1 ns | 2.488 ns | 2.822 ns | 2.333 ns | schematic | met |
| `clkgen_no_overlap` (baksif) | >= 1  | 1  | 1  | 1  | schematic | met |
| `fs_gain_slow_cold` (baksif) | -1.5 to 1.5 dB |  | -0.449 dB |  | extracted | met |
| `fs_thd_slow_cold` (baksif) | <= -40 dBc |  | -59.43 dBc |  | extracted | met |
| `iq_mismatch` (cint1) | <= 0.5 dB | 0.0479 dB (worst of 10) |  |  | extracted | met |

What changed since the last release of these figures: every SI memory is now 64 units of
a unit with half the W/L at the same area (twice the gate capacitance at the same current),
cint1's state is doubled, and cint1 is drawn anew (doc/design-notes.md, "SNR (review R13):
attempt 3, met").  That met the SNR row (50.8 dB before) and cost the band edges
(`passband_edges`, 0.35 dB before, now over its 0.5 dB) and the front end's gain at two
fast, hot, low-supply crossings; both are on signoff/pending with their cause.

The model at the nominal point of each corner (`model` bench, same run): centre gain
-0.17 / -0.17 / -1.05 dB, image residue -32.64 / -32.56 / -32.18 dB, mirror -43.0 / -41.2 /
-44.5 dB, band edges (centre removed) 0.42 / 0.41 / 1.21 dB from the ideal, SNR 56.20 /
57.26 / 55.78 dB; its fits leave 0.67-0.93 % of the blocks' outputs unexplained (since
cint1 is drawn with the 64-unit memories; 0.1-0.2 % before), which puts a mirror into the
model that the transistors do not have (their tone, no mismatch: -82 to -87 dB), so the
model's image rejection is a lower estimate by about 0.5-1 dB; in-band noise at tt from
cint2 40 %, cint1 36 %, the S/H 14 %, cint3 9 %.  The `agree` bench's own transistor
tones read -0.27 / -0.24 / -1.30 dB.  Printed by the tone runs, judged by no row: image
residue -33.18 dB at tt, mirror -82.1 dB (no mismatch in that bench), rail ripple 0.14 %
peak to peak.

The crossing corners (`signoff/crossings.toml`: eleven corners of process, supply,
temperature and passives beyond the three locked ones): the regulator's loop and the clock generator with the filter's switch gates as its load (152 um on p1 and p2) hold at all eleven (`signoff sim loop` and `clkgen_check` at each, 2026-12-21: gaps 1.75-3.6 ns; in CI at every crossing of the configuration); the front end's gain (the S/H and the extracted cint1 against the counts' ideal, `core_gain_err`) misses at ff_hot_lo and ff_hot_lo_bcs (-1.90 and -1.67 dB against 1.5 dB; on signoff/pending with its cause, the 64-unit memories' settling).

The verdicts of `make test` in that run: pytest 132 passed and 2 xfailed; `SIGNOFF OPEN baksif (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`; `SIGNOFF PASS cint1: 6 passed; not applicable: lef, rebuilt, goals`; `SIGNOFF OPEN crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`; exit 0, 80 minutes on 8 cores, 426 CPU-minutes by `time` (the long-record scripts, `make mc` and `make spectra` on its model folders, ran beside it for under a minute).

The long records on the model (`make mc`, `make spectra`, run by hand on that run's model
and offset bench folders): image rejection at 3 sigma 31.13 / 30.47 / 31.18 dB over 1000
draws a corner; the model's offset at 3 sigma 1.76 / 1.57 / 1.89 % of full scale (one path
at a time the model spreads about 1.3 times the transistors' locked draws; doc/datasheet.md
and doc/design-notes.md, "Offset at 3 sigma"); SNR from 4096-sample spectra within 0.3 dB
of the model's transfer-function figure.

![Frequency response: ideal, model, transistors](doc/response.png)

The tone bench at typical (`doc/tone_tt.png`, from that run's record, drawn by
`python3 scripts/plot_tone.py`; needs matplotlib): both rails settle (the filter's from the
100 ns supply ramp, the second regulator's from a held-off core on a steady supply,
driving a switched load like the core's), the +1 MHz tone passes, the -1 MHz tone from
12 us is rejected, and the output common mode stays put after the start.

![The tone bench at typical](doc/tone_tt.png)

The drawn cint1 (`doc/cint1_layout.png`, drawn by `python3 layout/plot.py`): I core left,
Q core mirrored right, each memory common-centroid with its copies and dummies, the clock
and memory-gate spines between vss shields, the summing and commutating nodes' lanes on
Metal4 and Metal5 over a grounded Metal3 plate, the cascode bias on top; 457 x 689 um.

![cint1 layout](doc/cint1_layout.png)

### Area

| Block | Area (um^2) | How |
|---|---|---|
| cint1 | 314,924 | drawn (`layout/cint1.py`; signoff, `cint1.area_um2`, `signoff run signoff/cint1.toml --only drc,lvs,pex`, 2026-12-21) |
| cint2 | 33,306 | estimate (`make area`, devices x surround x 2) |
| cint3 | 32,205 | estimate |
| sh (two) | 10,178 each | estimate |
| greg | 153,992 | estimate (4.8 mm pass device, 200 pF of NMOS decoupling, 94 pF of MIM) |
| clkgen | 278 | estimate |

The estimate is ten times under the drawing for cint1, whose common-centroid rows of
64-unit memories (9.04 um N fingers), lane channels and shielded spines are sparse; cint2,
cint3 and the S/H drawn alike would bring the filter to about 1.3 mm^2, over the 0.3 mm^2
aimed at (signoff/pending, `area`).  Doubling the memories' gate area was the price of the
SNR row (doc/design-notes.md, "SNR (review R13): attempt 3, met").

### CPU time

Bench CPU time in that run (`python3 scripts/bench_times.py build/signoff/NAME`, ngspice
analysis time summed over corners and samples, each command bench's decks included;
review R19 budgets 150 CPU-minutes for all of CI):

`baksif`:

| bench | runs | CPU minutes |
|---|---|---|
| agree | 3 | 26.3 |
| clkgen_check | 3 | 1.1 |
| iq | 10 | 27.2 |
| loop | 3 | 0.0 |
| model | 33 | 97.8 |
| offset | 15 | 62.8 |
| passband | 1 | 19.5 |
| tone | 3 | 100.0 |
| tone_fs | 1 | 12.4 |
| all | 72 | 347.0 |

`cint1`:

| bench | runs | CPU minutes |
|---|---|---|
| iq | 10 | 24.1 |
| all | 10 | 24.1 |

`crossings`:

| bench | runs | CPU minutes |
|---|---|---|
| clkgen_check | 11 | 5.4 |
| iq | 3 | 6.9 |
| loop | 11 | 0.0 |
| all | 25 | 12.3 |

The whole `.ci/run` took 80 minutes on 8 cores (426 CPU-minutes by `time`, the faults' reruns
and the layout checks included), over the 150 CPU-minutes and 30 minutes aimed at
(signoff/pending, `ci_time`).  What is still open is listed, with its reason, in
`signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine:

    make         # the synthesis table, cint1's layout and extraction, then the whole
                 # filter on transistors at typical (the tone bench through signoff),
                 # printing its figures
    make test    # unit tests (pytest), the pending list, then `signoff run` on each
                 # configuration in signoff/ (what .ci/run calls)

Other targets: `make tables` (gm/ID and inverter delay tables from ngspice sweeps at the
three corners, written to tables/), `make budget` (the error budget), `make layout`
(build/gds/cint1.gds), `make extracted` (its netlist, parallel fingers merged), `make
area` (each block's area estimate), `make cmkick` (the common mode after a kick on the S/H
inputs and on cint2's nodes, three corners), `make phase` (one integrator core's error
left at each phase end, three corners; the phase budget of doc/design-notes.md), `make
model` (the model bench at typical), the long records on the model after
`make test` (`make mc`: a 1000-draw Monte Carlo of image rejection and offset at each
corner; `make spectra`: 4096-sample spectra; results and their run in
`doc/datasheet.md`), and one bench at typical while designing: `make start`, `make loop`,
`make clocks`, `make iq`, `make offset`, `make passband`.

Required tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy, pytest, gdstk and klayout (`requirements.txt`), and **signoff**, the project's sign-off command.
signoff runs every bench at the corners and with the mismatch samples that the locked
limits file names, and judges each figure against the specification.  Its last line is the
verdict; only **SIGNOFF PASS** is signed off.  SIGNOFF OPEN means that every failing item
stands on the pending list (`signoff/pending`), which `make test` prints.

## Layout of the repository

| Path | What |
|---|---|
| `cells/` | one block a file: `gcopy` (the cascoded unit cell, n fingers), `gmem` (`gmemc`, the 64-unit SI memory; `gmem`, the regulator's uncascoded replica), `cbias` (cascode bias), `nsw` (NMOS switch), `cmc` (common-mode control), `icore` (double-sampling bilinear integrator core), `sh`, `cint1`, `cint2`, `cint3`, `clkgen`, `greg`, and the top `baksif` |
| `benches/` | plain ngspice decks (`tone`, `tone_fs`, `offset`, `iq`, `passband`, `loop`, `greg_start`, `clkgen_check`, `iq_fs`, `cmkick`, `phase`, `memhold`, `memstep`), `coreload.inc` (a switched load like the core's) and the post scripts that read the records; the command benches `model_bench.py` (block decks `model_blocks.sp` and `model_noise.sp`, then the model), `agree_bench.py` (with `agree_tone.sp`) and `ideal_bench.py` |
| `baksif/` | `synth.py` (the one source of coefficients and finger counts), `budget.py` (error budget, its error sources solved in the model), `measure.py` (FFT, image rejection, THD, offset, settling, worst of paths, moving windows), `model.py` (the model: two real paths with each block's fitted parameters and noise, its fits, and the phase-by-phase memory model that checks the wiring signs) |
| `layout/` | `cint1.py` (the drawing of cint1), `plot.py` (its picture), `extract.toml` (the extraction's configuration) |
| `signoff/` | `baksif.toml` (the whole filter), `cint1.toml` (the drawn cint1 alone), `crossings.toml` (the crossing corners), the locked limits copied from the lock, `pending` |
| `scripts/` | `tables.py`, `area.py`, `reduce_extracted.py`, `bench_times.py`, `plot_tone.py`, `model_mc.py` and `model_spectra.py` (long records), `plot_datasheet.py`, `datasheet_table.py` |
| `tables/` | generated gm/ID and delay tables (`scripts/tables.py`) |
| `tests/` | pytest; `tests/cases/` holds the records the project writes for them; `tests/faults/` the planted faults |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table: R1 to R29, C1, N1 and the lesser points L1 to L5), `design-notes.md` (each design failure, its cause and fix), the plots |

## References (cited by title and section; none is part of the repository)

- A. Worapishet, "Design of switched-current (SI) complex filter for Bluetooth for short
  range radio link", final research report, 2004: section 2 (class AB SI memory,
  sample-and-hold, bilinear integrator), section 3 (complex leapfrog synthesis,
  pre-warping, section 3.3.4 the supply-voltage regulator).
- V. Prodanov, G. Palaskas, J. Glas, V. Boccuzzi, "A CMOS AGC-less IF Strip for Bluetooth":
  section 2 (complex pole sections and image rejection).

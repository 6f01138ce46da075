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

Every figure below comes from one run: `.ci/run` on a fresh clone of commit e28e3d8 with
the shared lock beside it and HOME empty, 2026-12-22 (`make test`; its verdicts are at the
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
| `centre_gain` (baksif) | -1.5 to 1.5 dB | -0.1509 dB | -0.1526 dB | -0.8328 dB | extracted | met |
| `image_rejection` (baksif) | >= 25 dB | 32.72 dB (worst of 10) | 32.68 dB (worst of 10) | 32.48 dB (worst of 10) | model (block decks, extracted cint1) | met |
| `image_rejection_stretch` (stretch) (baksif) | >= 32 dB | 32.72 dB (worst of 10) | 32.68 dB (worst of 10) | 32.48 dB (worst of 10) | model (block decks, extracted cint1) | met |
| `iq_mismatch` (baksif) | <= 0.5 dB | 0.0434 dB (worst of 10) |  |  | extracted | met |
| `offset` (baksif) | <= 2 % | 1.022 % (worst of 5) | 0.912 % (worst of 5) | 1.089 % (worst of 5) | extracted | met |
| `thd` (baksif) | <= -40 dBc | -69.65 dBc | -72.44 dBc | -59.73 dBc | extracted | met |
| `snr` (baksif) | >= 55 dB | 55.79 dB | 57.11 dB | 54.51 dB | model (block decks, extracted cint1) | **missed**, on pending |
| `snr_stretch` (stretch) (baksif) | >= 60 dB | 55.79 dB | 57.11 dB | 54.51 dB | model (block decks, extracted cint1) | **missed** (stretch) |
| `power` (baksif) | <= 2 mW | 1.346 mW |  |  | extracted | met |
| `rail_settling` (baksif) | <= 10 us | 2.479 us | 3.325 us | 1.941 us | extracted | met |
| `transistor_ibr_tt` (baksif) | >= 25 dB | 32.9 dB |  |  | extracted | met |
| `transistor_ibr` (baksif) | >= 25 dB | 32.9 dB | 32.92 dB | 32.38 dB | extracted | met |
| `regulator_stability` (baksif) | >= 45 deg | 101.2 deg | 102.1 deg | 99.53 deg | schematic | met |
| `model_agreement` (baksif) | <= 0.5 dB | 0.0879 dB | 0.0838 dB | 0.1235 dB | model against extracted | met |
| `ideal_response` (baksif) | <= 0.1 dB | 0 dB |  |  | model (ideal) | met |
| `start_held_off` (baksif) | <= 10 us | 2 us | 2.692 us | 1.538 us | schematic | met |
| `passband_edges` (baksif) | <= 0.5 dB | 0.1399 dB | 0.2398 dB | 0.3853 dB | extracted | met |
| `clkgen_gap12` (baksif) | 1.5 to 4 ns | 2.37 ns | 3.045 ns | 2.113 ns | schematic | met |
| `clkgen_gap21` (baksif) | 1.5 to 4 ns | 2.37 ns | 3.045 ns | 2.113 ns | schematic | met |
| `clkgen_early1` (baksif) | >= 1 ns | 2.378 ns | 2.694 ns | 2.236 ns | schematic | met |
| `clkgen_early2` (baksif) | >= 1 ns | 2.382 ns | 2.698 ns | 2.24 ns | schematic | met |
| `clkgen_no_overlap` (baksif) | >= 1  | 1  | 1  | 1  | schematic | met |
| `fs_gain_slow_cold` (baksif) | -1.5 to 1.5 dB |  | -0.3655 dB |  | extracted | met |
| `fs_thd_slow_cold` (baksif) | <= -40 dBc |  | -58.11 dBc |  | extracted | met |
| `fs_gain_fast_hot` (baksif) | -1.5 to 1.5 dB |  |  | -1.379 dB | extracted | met |
| `fs_thd_fast_hot` (baksif) | <= -40 dBc |  |  | -47.21 dBc | extracted | met |
| `model_gain` (baksif) | -1.5 to 1.5 dB | -0.0643 dB | -0.0678 dB | -0.7095 dB | model (block decks, extracted cint1) | met |
| `iq_mismatch` (cint1) | <= 0.5 dB | 0.0434 dB (worst of 10) |  |  | extracted | met |

How the transistor rows are read: centre gain, THD, `transistor_ibr`, the full-scale rows
and `passband_edges` come from the differential output current sampled once a phase, 3 ns
before each edge of the bench clock (the tone, tone_fs and passband post scripts), and gain
is referred to the mixer's Norton current (the signal of the bench's source, ahead of its
200 kOhm || 200 fF a terminal).  The continuous output current into the limiter carries,
in addition, the hold's sin(x)/x and each phase's settling, so it reads lower in gain and
higher in THD than these samples.  `passband_edges` is read with six complex tones of
1.5 uA differential peak each, driven at once (+/-0.4, +/-1.0 and +/-1.6 MHz); at fast_hot,
larger tones read further from the ideal.

What changed since the last release of these figures (the CI of 87305aa): the noise
deck's held memories take their quiescent sample (finding N1, doc/design_review.rst), and
with it the model's SNR at fast_hot reads 54.51 dB against the 55 dB row: on
signoff/pending (`baksif:spec:snr`) with four attempts and what meeting it would cost;
cbiast's bn diode is drawn as it is simulated (review R23, attempt 3: the drawn bn had sat
39-47 mV high; a bn sweep shows no replica bn closes the front end at full scale at
ff_hot_lo, -2.23 dB, on pending); and review R28's attempt 3 on CI time (trtol 100 in
every deck but passband, the supply at the pins but for the model's block deck, the
model's staircases without breakpoints): 260 CPU-minutes against 360, still over the 150
(pending `ci_time`).  The redrawn bn moved the centre gain at tt from -0.19 to -0.15 dB
and the offset's worst draws from 0.71-0.86 % to 0.91-1.09 % of full scale (the row is 2
%); every other row moved by a few hundredths of a dB.

The model at the nominal point of each corner (`model` bench, same run): centre gain
-0.06 / -0.07 / -0.71 dB, image residue -32.81 / -32.77 / -32.55 dB, mirror -56.8 / -57.3 /
-56.4 dB, band edges (centre removed) 0.18 / 0.16 / 0.65 dB from the ideal, SNR 55.79 /
57.11 / 54.51 dB (an estimate from .noise, its held memories at their quiescent sample:
the row missed at fast_hot, signoff/pending `baksif:spec:snr`); its fits leave 0.23-0.28 %
of the blocks' outputs unexplained; in-band noise at tt from cint2 40 %, cint1 38 %, the
S/H 13 %, cint3 10 %.  The `agree` bench's own transistor tones read -0.15 / -0.15 / -0.83
dB.  Printed by the tone runs, judged by no row: image residue -33.05 dB at tt, mirror
-84.2 dB (no mismatch in that bench), rail ripple 0.12 % peak to peak, power 0.91 / 2.00
mW at slow_cold / fast_hot (the row is the specification's at tt).

The crossing corners (`signoff/crossings.toml`: eleven corners of process, supply,
temperature and passives beyond the three locked ones): the regulator's loop and the
clock generator with the filter's switch gates and 0.9 pF of wire a phase hold at all
eleven (in CI at every crossing); the front end's gain (the S/H and the extracted cint1
against the counts' ideal, `core_gain_err`) reads -0.34 / -1.15 / -1.05 dB at
ss_cold_lo_bcs / ff_hot_lo / ff_hot_lo_bcs, and at full scale at ff_hot_lo
(`core_fs_gain_err`, benches/iq_fs.sp) -2.23 dB against 1.5 dB: on signoff/pending with its
cause (the held memories' leak beside a low node: at ff, 70 C the N finger's threshold is
0.12 V) and its three attempts.  Run by hand at sf / fs (2026-12-21, before the redrawn bn):
-0.47 / -0.55 dB.

The verdicts of `make test` in that run: pytest 142 passed and 2 xfailed; `SIGNOFF OPEN
baksif (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs,
reference, rebuilt, goals` (24 of 25 rows; snr is on pending; 2 of 2 faults caught);
`SIGNOFF PASS cint1: 6 passed; not applicable: lef, rebuilt, goals`; `SIGNOFF OPEN
crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs,
reference, rebuilt, goals, faults` (9 of 10 rows; core_fs_gain_err is on pending); exit 0,
47 minutes on 8 cores, 260 CPU-minutes by `time`.  The first CI of these changes (5f90e26)
stopped on one model block deck's operating point (doc/design-notes.md, "CI time (review
R28), attempt 3"); the deck was mended and CI run again.

The long records on the model (`make mc`, `make spectra`, run by hand on that run's model
and offset bench folders): image rejection at 3 sigma 32.45 / 32.32 / 32.27 dB over 1000
draws a corner; the model's offset at 3 sigma 1.44 / 1.26 / 1.55 % of full scale (one
path at a time the model spreads about as the transistors' locked draws;
doc/datasheet.md); SNR from 4096-sample spectra within 0.3 dB of the model's
transfer-function figure.

![Frequency response: ideal, model, transistors](doc/response.png)

The tone bench at typical (`doc/tone_tt.png`, from that run's record, drawn by
`python3 scripts/plot_tone.py`; needs matplotlib): the rail settles from the 100 ns supply
ramp (the held-off start is the greg_start bench's), the +1 MHz tone passes, the -1 MHz
tone from 12 us is rejected, and the output common mode stays put after the start.

![The tone bench at typical](doc/tone_tt.png)

The drawn cint1 (`doc/cint1_layout.png`, drawn by `python3 layout/plot.py`): I core left,
Q core mirrored right, each memory common-centroid with its copies and dummies, the clock
and memory-gate spines between vss shields, the summing and commutating nodes' lanes on
Metal4 and Metal5 over a grounded Metal3 plate, the cascode bias on top; 491.9 x 711.9 um.

![cint1 layout](doc/cint1_layout.png)

### Area

| Block | Area (um^2) | How |
|---|---|---|
| cint1 | 350,175 | drawn (`layout/cint1.py`; signoff, `cint1.area_um2`, in the CI run) |
| cint2 | 37,127 | estimate (`make area`, devices x surround x 2) |
| cint3 | 35,803 | estimate |
| sh (two) | 12,032 each | estimate |
| greg | 153,992 | estimate (4.8 mm pass device, 200 pF of NMOS decoupling, 94 pF of MIM) |
| clkgen | 792 | estimate |

The estimate is ten times under the drawing for cint1, whose common-centroid rows of
64-unit memories (10 um N fingers, cascodes twice as wide since review R23), lane channels
and shielded spines are sparse; cint2, cint3 and the S/H drawn alike would bring the filter
to about 1.3 mm^2, over the 0.3 mm^2 aimed at (signoff/pending, `area`; the dense
redrawing of review R29 is next).

### CPU time

Bench CPU time in that run (`python3 scripts/bench_times.py build/signoff/NAME`, ngspice
analysis time summed over corners and samples, each command bench's decks included;
review R28 budgets 150 CPU-minutes for all of CI):

`baksif`:

| bench | runs | CPU minutes |
|---|---|---|
| agree | 3 | 17.3 |
| clkgen_check | 3 | 2.1 |
| greg_start | 3 | 4.4 |
| iq | 10 | 14.4 |
| loop | 3 | 0.0 |
| model | 33 | 58.3 |
| offset | 15 | 39.5 |
| passband | 3 | 44.5 |
| tone | 3 | 28.9 |
| tone_fs | 2 | 13.0 |
| all | 78 | 222.3 |

`cint1`:

| bench | runs | CPU minutes |
|---|---|---|
| iq | 10 | 12.1 |
| all | 10 | 12.1 |

`crossings`:

| bench | runs | CPU minutes |
|---|---|---|
| clkgen_check | 11 | 6.0 |
| iq | 3 | 3.0 |
| iq_fs | 1 | 0.8 |
| loop | 11 | 0.0 |
| all | 26 | 9.9 |

The whole `.ci/run` took 47 minutes on 8 cores (260 CPU-minutes by `time`, the faults'
reruns (8.6 CPU-minutes of analysis) and the layout checks included; 55 minutes and 360
CPU-minutes in the CI of 87305aa, 80 and 426 in that of b7465d5), still over the 150
CPU-minutes aimed at (signoff/pending, `ci_time`; the three attempts of review R28 are in
doc/design-notes.md).  What is still open is listed, with its reason, in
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
| `doc/` | `datasheet.md`, `design_review.rst` (the review table: R1 to R29, C1, N1, the lesser points L1 to L5 and D1), `design-notes.md` (each design failure, its cause and fix), the plots |

## References (cited by title and section; none is part of the repository)

- A. Worapishet, "Design of switched-current (SI) complex filter for Bluetooth for short
  range radio link", final research report, 2004: section 2 (class AB SI memory,
  sample-and-hold, bilinear integrator), section 3 (complex leapfrog synthesis,
  pre-warping, section 3.3.4 the supply-voltage regulator).
- V. Prodanov, G. Palaskas, J. Glas, V. Boccuzzi, "A CMOS AGC-less IF Strip for Bluetooth":
  section 2 (complex pole sections and image rejection).

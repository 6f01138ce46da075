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

  iI± ─► SH_I ─13/29─►┌──────┐ ──7/32──► ┌──────┐ ──7/32──► ┌──────┐ ─4/32─► oI±
                      │CINT1 │ ◄──2/32── │CINT2 │ ◄──2/32── │CINT3 │
  iQ± ─► SH_Q ─13/29─►└──────┘ ──7/32──► └──────┘ ──7/32──► └──────┘ ─4/32─► oQ±
      ±8/32 I↔Q in each integrator; damping 3/32 on CINT1 and CINT3; CM control on every balanced pair
  every memory 32 cascoded unit cells (S/H 16), every coefficient a finger count; a cascode bias per block
```

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit 89aea4c with
the shared lock beside it and HOME unset, 2026-12-21 (`make test`: SIGNOFF OPEN for
`signoff/baksif.toml`, every failing item on the pending list; SIGNOFF PASS for
`signoff/cint1.toml` and `signoff/crossings.toml`), read from each configuration's
`build/signoff/NAME/spec/values.csv` and the benches' post logs for the figures that no row
judges.  An earlier clean-clone run of commit 28dc98f gave the same values.csv, figure for
figure.  **Extracted** means the whole filter with cint1's extracted netlist (its layout's
devices and wiring capacitance) and the other blocks as schematics with estimated wire
loads; **schematic** means no block extracted.  Nothing here comes from a model yet.

| Row (specification) | Limit | tt | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| Centre current gain at 1 MHz (`centre_gain`) | 0 ± 1.5 dB | -0.36 dB | -0.50 dB | -0.99 dB | extracted | met |
| Main function on transistors, +1 against -1 MHz (`transistor_ibr_tt`, `transistor_ibr`) | >= 25 dB | 32.5 dB | 32.5 dB | 32.0 dB | extracted | met |
| THD at 1 MHz, half full scale (`thd`) | <= -40 dBc | -61.8 dBc | -59.4 dBc | -56.4 dBc | extracted | met |
| Output offset at zero input, worst of 5 draws (`offset`) | <= 2 % FS | 1.55 % | 1.40 % | 1.73 % | extracted | met, every draw |
| I/Q gain mismatch, first complex integrator, worst of 10 draws (`iq_mismatch`) | <= 0.5 dB | 0.041 dB | | | extracted | met |
| Power, regulator and clocks included (`power`) | <= 2 mW at tt | 1.37 mW | | | extracted | met |
| Regulated rail settling from zero, worse of ramp and held-off start (`rail_settling`) | <= 10 us | 2.40 us | 3.17 us | 1.86 us | extracted | met |
| Regulator phase margin (`regulator_stability`) | >= 45 deg | 101.2 deg | 102.1 deg | 99.5 deg | schematic | met |
| Image-band rejection, model, worst of 10 draws (`image_rejection`) | >= 25 dB | | | | model not built | pending |
| SNR 0.4-1.6 MHz, model (`snr`) | >= 55 dB | | | | model not built | pending; the budget says 50.2 / 51.5 / 48.7 dB |
| Model against transistors (`model_agreement`), ideal response (`ideal_response`) | 0.5 dB, 0.1 dB | | | | not built | pending |

The drawn cint1 alone (`signoff run signoff/cint1.toml`, same run): DRC zero errors, LVS
matched, extraction passed; `iq_mismatch` on the extracted cint1 worst of 10 draws
0.041 dB (limit 0.5 dB, **extracted**); the planted layout fault (a missing Via1 on one
copy's drain strap) caught by LVS; SIGNOFF PASS for that configuration.

The project's own rows, in the same run:

| Row | Limit | tt | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| Rail from a held-off bias core, switched core load (`start_held_off`, C1, R17) | <= 10 us | 2.02 us | 2.71 us | 1.56 us | extracted | met |
| Band edges against the ideal, centre removed (`passband_edges`, R15) | <= 0.5 dB | 0.46 dB | | | extracted | met |
| Full-scale gain at slow_cold (`fs_gain_slow_cold`, R4) | 0 ± 1.5 dB | | -1.63 dB | | extracted | **missed**, pending |
| Full-scale THD at slow_cold (`fs_thd_slow_cold`, R4) | <= -40 dBc | | -39.2 dBc | | extracted | **missed**, pending |
| Clock non-overlap gaps (`clkgen_gap12`, `clkgen_gap21`, R17) | 1.5 to 4 ns | 2.26 ns | 2.85 ns | 2.05 ns | schematic | met |
| Early phases' lead (`clkgen_early1`, `clkgen_early2`, R17) | >= 1 ns | 2.37 ns | 2.69 ns | 2.23 ns | schematic | met |
| No overlap (`clkgen_no_overlap`) | 1 | 1 | 1 | 1 | schematic | met |

Passband on transistors at tt (`passband`, six tones at once, extracted): +0.4 / +1.0 /
+1.6 MHz at -0.80 / -0.23 / -1.19 dB against the ideal -0.49 / 0 / -0.49 dB, the images at
-0.4 / -1.0 / -1.6 MHz at -22.8 / -32.8 / -40.5 dB against -22.7 / -32.7 / -40.2 dB.
Printed by the tone runs, judged by no row: image residue -32.8 dB at tt and mirror
-83.3 dB (no mismatch in that bench); rail ripple 0.11 % peak to peak at tt; output
common mode 0.006 uA at tt.

The crossing corners (`signoff/crossings.toml`: eleven corners of process, supply,
temperature and passives beyond the three locked ones) hold the regulator's loop (phase
margin 98-103 deg, pass device saturated with 5.8 mV to spare at the worst, error current
0.8-1.8 %), the clock generator (gaps 1.65-3.34 ns) and the S/H with the extracted cint1
(gain against the counts' ideal -0.41 to -1.24 dB at the eleven, -0.66 / -1.24 / -1.22 dB
at the three kept in CI).  `signoff run signoff/crossings.toml` in the same run: SIGNOFF
PASS, 9 rows (regulator and clocks schematic, cint1 extracted); the iq figures at the other
eight crossings come from one `signoff sim` run of 2026-12-20.

The tone bench at typical, from the record of the clean-clone run of commit 28dc98f (the
same figures; `doc/tone_tt.png`, drawn by
`python3 scripts/plot_tone.py`; needs matplotlib): both rails settle (the filter's from the
100 ns supply ramp, the second regulator's from a held-off core on a steady supply, driving
a switched load like the core's), the +1 MHz tone passes at -0.36 dB, the -1 MHz tone from
12 us is rejected by 32.5 dB, and the output common mode stays put after the start.

![The tone bench at typical](doc/tone_tt.png)

The drawn cint1 (`doc/cint1_layout.png`, drawn by `python3 layout/plot.py`): I core left,
Q core mirrored right, each memory common-centroid with its copies and dummies, the cascode
bias on top; 346 x 495 um.

![cint1 layout](doc/cint1_layout.png)

### Area

| Block | Area (um^2) | How |
|---|---|---|
| cint1 | 171,095 | drawn (signoff, `cint1.area_um2`) |
| cint2, cint3 | 20,285 each | estimate (`make area`, devices x surround x 2) |
| sh (two) | 8,250 each | estimate |
| greg | 153,992 | estimate (4.8 mm pass device, 200 pF of NMOS decoupling, 94 pF of MIM) |
| clkgen | 278 | estimate |

The estimate is eight times under the drawing for cint1, whose common-centroid rows of
L = 6.4 um units are sparse; cint2, cint3 and the S/H drawn alike would bring the filter
to about 0.8 mm^2, over the 0.3 mm^2 aimed at (signoff/pending, `area`).

### CPU time

Bench CPU time in that run (`python3 scripts/bench_times.py build/signoff/NAME`, ngspice
analysis time summed over corners and samples; review R19 budgets 150 CPU-minutes for all
of CI):

| configuration | bench | runs | CPU minutes |
|---|---|---|---|
| baksif | tone | 3 | 81.0 |
| baksif | offset | 15 | 82.4 |
| baksif | iq | 10 | 32.5 |
| baksif | passband | 1 | 17.8 |
| baksif | tone_fs | 1 | 11.0 |
| baksif | clkgen_check | 3 | 3.1 |
| baksif | loop | 3 | 0.0 (under a second each) |
| cint1 | iq (extracted cint1) | 10 | 32.4 |
| crossings | clkgen_check | 11 | 10.7 |
| crossings | iq | 3 | 7.6 |
| crossings | loop | 11 | 0.0 |
| all | | 71 | 278.5 |

The whole `.ci/run` took 54 minutes on 8 cores (285 CPU-minutes by `time`, the faults'
reruns and the layout checks included), over the 150 CPU-minutes and 30 minutes aimed at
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
area` (each block's area estimate), `make cmkick` (the common mode after a kick, three
corners), and one bench at typical while designing: `make start`, `make loop`, `make
clocks`, `make iq`, `make offset`, `make passband`.

Required tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy, pytest, gdstk and klayout (`requirements.txt`), and **signoff**, the project's sign-off command.
signoff runs every bench at the corners and with the mismatch samples that the locked
limits file names, and judges each figure against the specification.  Its last line is the
verdict; only **SIGNOFF PASS** is signed off.  SIGNOFF OPEN means that every failing item
stands on the pending list (`signoff/pending`), which `make test` prints.

## Layout of the repository

| Path | What |
|---|---|
| `cells/` | one block a file: `gcopy` (the cascoded unit cell, n fingers), `gmem` (`gmemc`, the 32-unit SI memory; `gmem`, the regulator's uncascoded replica), `cbias` (cascode bias), `nsw` (NMOS switch), `cmc` (common-mode control), `icore` (double-sampling bilinear integrator core), `sh`, `cint1`, `cint2`, `cint3`, `clkgen`, `greg`, and the top `baksif` |
| `benches/` | plain ngspice decks (`tone`, `tone_fs`, `offset`, `iq`, `passband`, `loop`, `greg_start`, `clkgen_check`, `cmkick`, `memstep`), `coreload.inc` (a switched load like the core's) and the post scripts that read the records |
| `baksif/` | `synth.py` (the one source of coefficients and finger counts), `budget.py` (error budget), `measure.py` (FFT, image rejection, THD, offset, settling, worst of paths, moving windows), `model.py` (phase-by-phase model of the memories) |
| `layout/` | `cint1.py` (the drawing of cint1), `plot.py` (its picture), `extract.toml` (the extraction's configuration) |
| `signoff/` | `baksif.toml` (the whole filter), `cint1.toml` (the drawn cint1 alone), `crossings.toml` (the crossing corners), the locked limits copied from the lock, `pending` |
| `scripts/` | `tables.py`, `area.py`, `reduce_extracted.py`, `bench_times.py`, `plot_tone.py` |
| `tables/` | generated gm/ID and delay tables (`scripts/tables.py`) |
| `tests/` | pytest; `tests/cases/` holds the records the project writes for them; `tests/faults/` the planted faults |
| `doc/` | `design_review.rst` (the review table, R1 to R22 and C1), `design-notes.md` (each design failure, its cause and fix), the plots |

## References (cited by title and section; none is part of the repository)

- A. Worapishet, "Design of switched-current (SI) complex filter for Bluetooth for short
  range radio link", final research report, 2004: section 2 (class AB SI memory,
  sample-and-hold, bilinear integrator), section 3 (complex leapfrog synthesis,
  pre-warping, section 3.3.4 the supply-voltage regulator).
- V. Prodanov, G. Palaskas, J. Glas, V. Boccuzzi, "A CMOS AGC-less IF Strip for Bluetooth":
  section 2 (complex pole sections and image rejection).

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

Every figure below comes from one run: `.ci/run` on a fresh clone of commit 4fb3866 with
the shared lock beside it and HOME unset, 2026-12-21 (`make test`; its verdicts are at the
end of this section; the clean-clone run of commit 2509a2a before it, with the same
circuits and benches, gave the same values.csv for the whole filter, figure for figure), read from each configuration's `build/signoff/NAME/spec/values.csv`
and the benches' logs for the figures that no row judges.  **Extracted** means the whole
filter (or, for `iq`, cint1 with its S/H sources and loads) with cint1's extracted netlist
(its layout's devices and wiring capacitance) and the other blocks as schematics with
estimated wire loads.  **Model** means baksif/model.py with its parameters fitted by the
`model` bench from block decks (the S/H, cint1 extracted, cint2 and cint3, with the real
regulator and clocks) at that corner and mismatch draw.  The full datasheet, with the
ports, the areas and the plots, is `doc/datasheet.md`.

| Row (specification) | Limit | tt | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| Centre current gain at 1 MHz (`centre_gain`) | 0 ± 1.5 dB | -0.10 dB | -0.08 dB | -1.05 dB | extracted | met |
| Image-band rejection, worst of 10 draws (`image_rejection`) | >= 25 dB | 32.60 dB | 32.51 dB | 32.13 dB | model | met (stretch 32 dB met too) |
| I/Q gain mismatch, first complex integrator, worst of 10 draws (`iq_mismatch`) | <= 0.5 dB | 0.066 dB | | | extracted | met |
| Output offset at zero input, worst of 5 draws (`offset`) | <= 2 % FS | 1.24 % | 1.11 % | 1.33 % | extracted | met, every draw |
| THD at 1 MHz, half full scale (`thd`) | <= -40 dBc | -68.2 dBc | -74.6 dBc | -61.1 dBc | extracted | met |
| SNR 0.4-1.6 MHz at full scale (`snr`), an estimate from .noise | >= 55 dB | 50.79 dB | 51.99 dB | 49.82 dB | model | **missed**, pending (two attempts) |
| Power, regulator and clocks included (`power`) | <= 2 mW at tt | 1.386 mW | | | extracted | met |
| Regulated rail settling from zero, worse of ramp and held-off start (`rail_settling`) | <= 10 us | 2.33 us | 3.09 us | 1.86 us | extracted | met |
| Main function on transistors, +1 against -1 MHz (`transistor_ibr_tt`, `transistor_ibr`) | >= 25 dB | 32.62 dB | 32.66 dB | 31.92 dB | extracted | met |
| Regulator phase margin (`regulator_stability`) | >= 45 deg | 101.2 deg | 102.1 deg | 99.5 deg | schematic | met |
| Model against transistors on centre gain (`model_agreement`) | <= 0.5 dB | 0.032 dB | 0.005 dB | 0.129 dB | model against extracted | met |
| Model's ideal response against scipy's bilinear transform (`ideal_response`) | <= 0.1 dB | 0.000 dB | | | model | met |

The model at the nominal point of each corner (`model` bench, same run): centre gain
-0.05 / -0.07 / -0.90 dB, image residue -32.71 / -32.70 / -32.23 dB, mirror -60.0 / -53.2 /
-61.0 dB, band edges (centre removed) 0.31 / 0.31 / 1.01 dB from the ideal; its fits leave
0.11-0.22 % of the blocks' outputs unexplained; in-band noise at tt from cint1 58 %,
cint2 24 %, the S/H 12 %, cint3 6 %.  The `agree` bench's own transistor tones read
-0.08 / -0.08 / -1.03 dB.

The project's own rows, in the same run:

| Row | Limit | tt | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| Rail from a held-off bias core, switched core load (`start_held_off`, C1, R17) | <= 10 us | 2.02 us | 2.71 us | 1.56 us | extracted | met |
| Band edges against the ideal, centre removed (`passband_edges`, R15) | <= 0.5 dB | 0.35 dB | | | extracted | met |
| Full-scale gain at slow_cold (`fs_gain_slow_cold`, R4) | 0 ± 1.5 dB | | -0.25 dB | | extracted | met |
| Full-scale THD at slow_cold (`fs_thd_slow_cold`, R4) | <= -40 dBc | | -60.5 dBc | | extracted | met |
| Clock non-overlap gaps (`clkgen_gap12`, `clkgen_gap21`, R17) | 1.5 to 4 ns | 2.38 ns | 3.05 ns | 2.13 ns | schematic | met |
| Early phases' lead (`clkgen_early1`, `clkgen_early2`, R17) | >= 1 ns | 2.42 ns | 2.74 ns | 2.27 ns | schematic | met |
| No overlap (`clkgen_no_overlap`) | 1 | 1 | 1 | 1 | schematic | met |

Passband on transistors at tt (`passband`, six tones at once, extracted): +0.4 / +1.0 /
+1.6 MHz at -0.53 / -0.04 / -0.88 dB against the ideal -0.49 / 0 / -0.49 dB, the images at
-0.4 / -1.0 / -1.6 MHz at -22.6 / -32.7 / -40.3 dB against -22.7 / -32.7 / -40.2 dB.
Printed by the tone runs, judged by no row: image residue -32.72 dB at tt, mirror -82.9 dB
(no mismatch in that bench), rail ripple 0.13 % peak to peak, output common mode 0.002 uA.

The drawn cint1 alone (`signoff run signoff/cint1.toml`, same run): DRC zero errors, LVS
matched, extraction passed; `iq_mismatch` on the extracted cint1 worst of 10 draws
0.066 dB (limit 0.5 dB, **extracted**); the planted layout fault (a missing Via1 on one
copy's drain strap) caught by LVS; SIGNOFF PASS for that configuration; area
179,175 um^2.

The crossing corners (`signoff/crossings.toml`: eleven corners of process, supply,
temperature and passives beyond the three locked ones), same run: the regulator's loop
(phase margin 98.4-103.5 deg, pass device saturated with 5.8 mV to spare at the worst,
error current 0.8-1.7 %), the clock generator with the filter's switch gates as its load
(gaps 1.73-3.54 ns, leads 1.84-3.36 ns, no overlap) and the S/H with the extracted cint1
(gain against the counts' ideal -0.50 to -1.11 dB at the three kept in CI); SIGNOFF PASS.

The verdicts of `make test` in that run: pytest 129 passed and 2 xfailed;
`signoff/baksif.toml` SIGNOFF OPEN (21 of 22 rows passed, the SNR missed and on the
pending list; the clock generator's fault caught), `signoff/cint1.toml` SIGNOFF PASS,
`signoff/crossings.toml` SIGNOFF PASS; exit 0, 72 minutes on 8 cores, 419 CPU-minutes by
`time`.

The long records on the model (`make mc`, `make spectra`, run by hand on that run's model
bench folders): image rejection at 3 sigma 32.28 / 32.00 / 31.91 dB over 1000 draws a
corner; the model's offset at 3 sigma 2.6 / 2.3 / 2.7 % of full scale, over the 2 % row,
against the transistors' locked draws that would put it near 1.6 % (doc/datasheet.md and
doc/design-notes.md, "Offset at 3 sigma"); SNR from 4096-sample spectra within 0.5 dB of
the model's transfer-function figure.

![Frequency response: ideal, model, transistors](doc/response.png)

The tone bench at typical (`doc/tone_tt.png`, from the record of the run of 2509a2a, drawn by
`python3 scripts/plot_tone.py`; needs matplotlib): both rails settle (the filter's from the
100 ns supply ramp, the second regulator's from a held-off core on a steady supply,
driving a switched load like the core's), the +1 MHz tone passes, the -1 MHz tone from
12 us is rejected by 32.6 dB, and the output common mode stays put after the start.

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

| configuration | bench | runs | CPU minutes |
|---|---|---|---|
| baksif | tone | 3 | 102.0 |
| baksif | model (block decks; 30 draws and 3 nominal runs) | 33 | 97.8 |
| baksif | offset | 15 | 69.8 |
| baksif | agree (block decks and a whole-filter tone) | 3 | 35.6 |
| baksif | iq | 10 | 25.6 |
| baksif | passband | 1 | 23.9 |
| baksif | tone_fs | 1 | 15.6 |
| baksif | clkgen_check | 3 | 1.7 |
| baksif | loop, ideal | 3 + 1 | 0.0 (under a second each) |
| baksif | all | 72 | 372.0 |
| cint1 | iq (extracted cint1) | 10 | 27.8 |
| crossings | clkgen_check, iq, loop | 11 + 3 + 11 | 14.7 |
| all | | 107 | 414.5 |

The whole `.ci/run` took 72 minutes on 8 cores (419 CPU-minutes by `time`, the fault's
reruns and the layout checks included), over the 150 CPU-minutes and 30 minutes aimed at
(signoff/pending, `ci_time`); the machine ran nothing else.  What is still open is listed, with its reason, in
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
corners), `make model` (the model bench at typical), the long records on the model after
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
| `benches/` | plain ngspice decks (`tone`, `tone_fs`, `offset`, `iq`, `passband`, `loop`, `greg_start`, `clkgen_check`, `cmkick`, `memstep`), `coreload.inc` (a switched load like the core's) and the post scripts that read the records; the command benches `model_bench.py` (block decks `model_blocks.sp` and `model_noise.sp`, then the model), `agree_bench.py` (with `agree_tone.sp`) and `ideal_bench.py` |
| `baksif/` | `synth.py` (the one source of coefficients and finger counts), `budget.py` (error budget, its error sources solved in the model), `measure.py` (FFT, image rejection, THD, offset, settling, worst of paths, moving windows), `model.py` (the model: two real paths with each block's fitted parameters and noise, its fits, and the phase-by-phase memory model that checks the wiring signs) |
| `layout/` | `cint1.py` (the drawing of cint1), `plot.py` (its picture), `extract.toml` (the extraction's configuration) |
| `signoff/` | `baksif.toml` (the whole filter), `cint1.toml` (the drawn cint1 alone), `crossings.toml` (the crossing corners), the locked limits copied from the lock, `pending` |
| `scripts/` | `tables.py`, `area.py`, `reduce_extracted.py`, `bench_times.py`, `plot_tone.py`, `model_mc.py` and `model_spectra.py` (long records), `plot_datasheet.py`, `datasheet_table.py` |
| `tables/` | generated gm/ID and delay tables (`scripts/tables.py`) |
| `tests/` | pytest; `tests/cases/` holds the records the project writes for them; `tests/faults/` the planted faults |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table, R1 to R22 and C1), `design-notes.md` (each design failure, its cause and fix), the plots |

## References (cited by title and section; none is part of the repository)

- A. Worapishet, "Design of switched-current (SI) complex filter for Bluetooth for short
  range radio link", final research report, 2004: section 2 (class AB SI memory,
  sample-and-hold, bilinear integrator), section 3 (complex leapfrog synthesis,
  pre-warping, section 3.3.4 the supply-voltage regulator).
- V. Prodanov, G. Palaskas, J. Glas, V. Boccuzzi, "A CMOS AGC-less IF Strip for Bluetooth":
  section 2 (complex pole sections and image rejection).

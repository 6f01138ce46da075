# baksif

baksif is a third-order complex (polyphase) channel filter in class AB switched currents,
for the 1 MHz low-IF Bluetooth receiver of a wearable chip, on IHP SG13G2 `sg13_lv`
devices.  It takes the mixer's balanced I and Q currents, passes the wanted channel at
+1 MHz (1.2 MHz wide) and rejects its image at -1 MHz, and hands filtered balanced currents
to the limiter.  Every analog block is a hand-written ngspice netlist on the kit's devices;
synthesis, the error budget, the measurement code and the model are Python.

```
            clk 6.5 MHz ──► CLKGEN ──► p1 p1e p2 p2e (to every switch)
  vdd ──► GREG (replica G vs rppd R, charge-pump PI integrator, PMOS pass) ──► vdda (every SI cell)

  iI± ─► SH_I ─k·α1─►┌──────┐ ──α2──► ┌──────┐ ──α3──► ┌──────┐ ─αout─► oI±
                     │CINT1 │ ◄──α1── │CINT2 │ ◄──α2── │CINT3 │
  iQ± ─► SH_Q ─k·α1─►└──────┘ ──α2──► └──────┘ ──α3──► └──────┘ ─αout─► oQ±
            ±α0 I↔Q in each integrator; damping α1 on CINT1, α3 on CINT3; CM control on every balanced pair
```

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit 67a2319 with
the shared lock beside it, 2026-12-20 (`signoff run signoff/baksif.toml`; the
run's `build/signoff/baksif/spec/values.csv`, and the tone bench's post logs for the
figures that no row judges).  All are **schematic**: transistor-level ngspice of the
netlists with estimated wire loads, no layout yet.  Nothing here comes from a model yet.

| Row (specification) | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| Centre current gain at 1 MHz (`centre_gain`) | 0 ± 1.5 dB | -0.44 dB | -0.11 dB | -0.88 dB | met |
| Main function on transistors, +1 against -1 MHz (`transistor_ibr_tt`, `transistor_ibr`) | >= 25 dB | 32.6 dB | 33.7 dB | 31.8 dB | met |
| THD at 1 MHz, half full scale (`thd`) | <= -40 dBc | -55.2 dBc | -49.6 dBc | -65.8 dBc | met |
| Power, regulator and clocks included (`power`) | <= 2 mW at tt | 0.715 mW | (0.485 mW) | (1.059 mW) | met |
| Regulated rail settling from zero, worse of ramp and held-off start (`rail_settling`) | <= 10 us | 2.40 us | 3.63 us | 1.79 us | met |
| Rail from a held-off bias core, steady supply (project row `start_held_off`, second review case 1) | <= 10 us | 2.25 us | 3.48 us | 1.63 us | met (figure of that run; row added after it) |
| Regulator phase margin (`regulator_stability`) | >= 45 deg | 83.1 deg | 85.2 deg | 82.1 deg | met |
| I/Q gain mismatch, first complex integrator, worst of 10 draws (`iq_mismatch`) | <= 0.5 dB | 0.076 dB | | | met |
| Output offset at zero input, worst of 5 draws (`offset`) | <= 2 % FS | 4.06 % | 3.49 % | 4.55 % | **missed**, pending |
| Image-band rejection, model, worst of 10 draws (`image_rejection`) | >= 25 dB | | | | model not built, pending |
| SNR 0.4-1.6 MHz, model (`snr`) | >= 55 dB | | | | model not built, pending |
| Model against transistors (`model_agreement`), ideal response (`ideal_response`) | 0.5 dB, 0.1 dB | | | | not built, pending |

Printed by the same tone runs, judged by no row: image residue at -1 MHz -33.1 / -33.8 /
-32.6 dB and mirror -67.7 / -69.7 / -64.5 dB (no mismatch in that bench); double-sampling
spur at 5.5 MHz -68.4 / -63.8 / -82.6 dBc; rail ripple 0.025 / 0.021 / 0.036 % peak to
peak; vdda 0.869 / 0.931 / 0.815 V; output common mode 0.77 / 0.47 / 1.16 uA (tt /
slow_cold / fast_hot).

Bench CPU time in that run (`python3 scripts/bench_times.py`, ngspice analysis time summed
over corners and samples; review R8 budgets 150 CPU-minutes for all of CI):

| bench | runs | CPU minutes |
|---|---|---|
| tone | 3 | 26.6 |
| offset | 15 | 66.2 |
| iq | 10 | 20.0 |
| loop | 3 | 0.0 (under a second each) |
| all | 31 | 112.8 |

![The tone bench at typical](doc/tone_tt.png)

The tone bench at typical (`doc/tone_tt.png`, drawn by `make plot` from the record of the
tt tone run of that CI run): both rails settle (the filter's from the 100 ns supply
ramp, the second regulator's from a held-off core on a steady supply), the +1 MHz tone
passes at -0.44 dB, the -1 MHz tone from 8 us is rejected by 33 dB, and the output common
mode stays put after the start.

The whole `signoff run` took 18 minutes on 8 cores (1053 s for the spec check).  What is still open (the model and its
benches, the offset, the layout of cint1, the planted faults, the crossing runs) is listed,
with its reason, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine:

    make         # the synthesis table, then the whole filter on transistors at typical
                 # (the tone bench through signoff), printing its figures
    make test    # unit tests (pytest), the pending list, then `signoff run` on each
                 # configuration in signoff/ (what .ci/run calls)

Other targets: `make tables` (gm/ID and inverter delay tables from ngspice sweeps at the
three corners, written to tables/), `make budget` (the error budget), and one bench at
typical while designing: `make start`, `make loop`, `make clocks`, `make iq`, `make offset`.

Required tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest (`requirements.txt`), and **signoff**, the project's sign-off command.
signoff runs every bench at the corners and with the mismatch samples that the locked
limits file names, and judges each figure against the specification.  Its last line is the
verdict; only **SIGNOFF PASS** is signed off.  SIGNOFF OPEN means that every failing item
stands on the pending list (`signoff/pending`), which `make test` prints.

## Layout of the repository

| Path | What |
|---|---|
| `cells/` | one block a file: `gmem` (unit Nauta-Seevinck memory), `gcopy` (its ratioed copy), `nsw` (NMOS switch), `cmc` (common-mode control), `icore` (double-sampling bilinear integrator core), `sh`, `cint1`, `cint2`, `cint3`, `clkgen`, `greg`, and the top `baksif` |
| `benches/` | plain ngspice decks (`tone`, `offset`, `iq`, `loop`, `greg_start`, `clkgen_check`) and the post scripts that read their records |
| `baksif/` | `synth.py` (the one source of coefficients), `budget.py` (error budget), `measure.py` (FFT, image rejection, THD, offset, settling), `model.py` (phase-by-phase model of the memories) |
| `signoff/` | `baksif.toml` (the configuration), the locked limits copied from the lock, `pending` |
| `tables/` | generated gm/ID and delay tables (`scripts/tables.py`) |
| `tests/` | pytest; `tests/cases/` holds the records the project writes for them |
| `docs/` | `design-notes.md` (each design failure, its cause and fix), `review.md` (the review table) |
| `doc/design_review.rst` | the second review's cases and the runs that checked them |

## References (cited by title and section; none is part of the repository)

- A. Worapishet, "Design of switched-current (SI) complex filter for Bluetooth for short
  range radio link", final research report, 2004: section 2 (class AB SI memory,
  sample-and-hold, bilinear integrator), section 3 (complex leapfrog synthesis,
  pre-warping, section 3.3.4 the supply-voltage regulator).
- V. Prodanov, G. Palaskas, J. Glas, V. Boccuzzi, "A CMOS AGC-less IF Strip for Bluetooth":
  section 2 (complex pole sections and image rejection).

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

RESULTS_TABLE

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

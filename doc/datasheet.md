# baksif datasheet

Third-order complex (polyphase) channel filter in class AB switched currents, for the
1 MHz low-IF Bluetooth receiver of a wearable chip, on IHP SG13G2 `sg13_lv` devices.

Every figure on this page names its source: **model** (baksif/model.py with its
parameters fitted from block decks at that corner and draw, the model bench), **extracted**
(the whole filter on transistors with cint1's extracted layout and the other blocks as
schematics with estimated wire loads) or **schematic**.  The run that made them is named
under each table.

## The design

```
            clk 6.5 MHz ──► CLKGEN ──► p1 p1e p2 p2e (to every switch)
  vdd ──► GREG (replica G vs rppd R, charge-pump PI integrator, PMOS pass) ──► vdda (every SI cell)

  iI± ─► SH_I ─31/35─►┌──────┐ ──8/64──► ┌──────┐ ─14/64──► ┌──────┐ ─7/64─► oI±
                      │CINT1 │ ◄──7/64── │CINT2 │ ◄──4/64── │CINT3 │
  iQ± ─► SH_Q ─31/35─►└──────┘ ──8/64──► └──────┘ ─14/64──► └──────┘ ─7/64─► oQ±
      ±16/64 I↔Q in each integrator; damping 6/64 on CINT1 and CINT3; CM control on every balanced pair
```

- A 0.5 dB equiripple Chebyshev LCR prototype (n = 3), band edges 0.4 and 1.6 MHz
  pre-warped at the double-sampled Ts = 76.92 ns (1/13 MHz), shifted to +1 MHz by the
  ±alpha0 cross-coupling of I and Q, built as a leapfrog of bilinear double-sampling SI
  integrators (`python3 -m baksif.synth` prints every coefficient and its finger count).
  The ideal response: 0 dB at +1 MHz, -0.5 dB at the band edges, image at -1 MHz
  32.7 dB down.
- Every SI memory is 64 cascoded class AB unit cells (NMOS 0.565/9.04 um, PMOS
  0.78/3.12 um, cascodes 0.5/1 and 0.55/1 um; the S/H a 4-unit memory beside its 31-unit
  copy), every coefficient a count of the same unit, so the ratios hold at every corner
  without trim.  State scaling k1/k2/k3 = 9.10/8.09/18.3.
- The regulator sets vdda so that a replica cell's transconductance equals 1/R of an rppd
  resistor (4.8 mm PMOS pass device, 200 pF of MOS decoupling); the clock generator makes
  the two non-overlapping phases and their early versions from the 6.5 MHz bench clock.

## Ports and operating conditions

| Port | Direction | What |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `clk` | in | 6.5 MHz, 50 %, rail to rail (benches: 1 ns edges through 200 Ohm) |
| `iip iin`, `iqp iqn` | in | balanced I and Q currents from the mixer, into the S/H input nodes (near 0.35-0.5 V); full scale 20 uA differential peak |
| `oip oin`, `oqp oqn` | out | balanced filtered currents into the limiter's diode-connected class AB input cells; full scale at 0 dB centre gain |
| `vdda` | out | the regulated rail (about 0.87 V at tt, 0.93 V at slow_cold), for the limiter's input stage only |

Temperature -10 to 70 C.  No trim.  Benches model the mixer as a Norton source (signal ||
200 kOhm || 200 fF per terminal) and the limiter as one diode-connected class AB cell per
terminal on vdda.  A +1 MHz complex signal is I = cos, Q = sin.

## Performance

Run: `.ci/run` on a fresh clone of commit b7465d5, shared lock beside it, HOME unset,
2026-12-21 (`make test`).  The table is printed by `python3 scripts/datasheet_table.py`
from that run's values (worst over the mismatch draws where a row has draws; the State
column against the limit, "on pending" where signoff/pending lists the row).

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

Not met: the band edges (`passband_edges`, a project row, 0.35 dB before the SNR fix) and,
at two of the crossing corners (`signoff/crossings.toml`, not in this table), the front
end's gain against the counts' ideal: -1.90 and -1.67 dB at ff_hot_lo and ff_hot_lo_bcs
against 1.5 dB (`signoff sim iq` at each, 2026-12-21).  Both come from the settling of
the 64-unit memories (tau near 9 ns) with cint1's drawn wiring, and are on
`signoff/pending` with that cause.  The stretch rows (image rejection 32 dB, SNR 60 dB)
are not met.

## The model

baksif/model.py keeps I and Q as two real sampled-data paths, each integrator with its own
hold factor, node gain, cross copy and offset for each path (and each phase, for the
time-domain runs), the S/H's gain and the backward copies' ratios, and the sampled noise
of each block's memories as a node current.  The `model` bench fits these to block decks
at the corner and draw that signoff gives: the S/H, cint1 (extracted), cint2 and cint3
each alone between Norton sources that step once a phase, the real regulator and clock
generator; its noise comes from `.noise` of each block's sampling memories with the
clocks held (an estimate: ngspice has no periodic noise analysis).  At each corner's
nominal point (same run; assembled from the model and agree benches' logs):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Centre gain (model) | -0.17 dB | -0.17 dB | -1.05 dB |
| Centre gain (transistors, `agree`'s own tone) | -0.27 dB | -0.24 dB | -1.30 dB |
| Image residue / mirror | -32.64 / -43.0 dB | -32.56 / -41.2 dB | -32.18 / -44.5 dB |
| Image-band rejection (nominal) | 32.26 dB | 32.00 dB | 31.94 dB |
| Band edges from the ideal, centre removed | 0.42 dB | 0.41 dB | 1.21 dB |
| SNR (an estimate from .noise) | 56.20 dB | 57.26 dB | 55.78 dB |
| Fit residual (worst block) | 0.76 % | 0.93 % | 0.67 % |

The model's mirror at the nominal point (-41 to -45 dB) is larger than the transistors'
(the whole filter's tone, no mismatch: -82 to -87 dB): since cint1 is drawn with the
64-unit memories its fits leave 0.7-0.9 % of the block outputs unexplained (0.1-0.2 %
before), and the part the linear model cannot hold lands in each path's parameters a
little differently.  Its image rejection is therefore a lower estimate by about 0.5-1 dB.
In-band noise at tt: {'sh': 14, 'cint1': 36, 'cint2': 40, 'cint3': 9}.  The budget's estimate of the same (`python3 -m
baksif.budget`, part a') is 56.5 / 57.9 / 54.9 dB.

### Long records (make targets, outside CI)

Both read the model bench's runs that the CI run of b7465d5 left (its nominal run and its
ten locked draws at each corner), and `make mc` the offset bench's draws of the same run;
run by hand after it, 2026-12-21 (`python3 scripts/model_mc.py MODEL_FOLDER
OFFSET_FOLDER`, `python3 scripts/model_spectra.py MODEL_FOLDER`).

`make mc` (scripts/model_mc.py): 1000 draws a corner, each fitted parameter Gaussian
with the mean and sigma of the ten locked draws, independent of the others (an estimate:
the draws' correlations are not kept, and a sigma from ten draws is itself uncertain by
about 25 %).  The offset is the model's DC output from the fitted constants.

| Corner | IBR nominal | IBR mean | IBR sigma | IBR mean - 3 sigma | IBR worst of 1000 | offset mean | offset sigma | offset mean + 3 sigma | offset worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.26 dB | 32.17 dB | 0.35 dB | 31.13 dB | 30.77 dB | 0.67 % | 0.36 % | 1.76 % | 1.97 % |
| slow_cold | 32.00 dB | 31.89 dB | 0.47 dB | 30.47 dB | 30.01 dB | 0.59 % | 0.33 % | 1.57 % | 2.07 % |
| fast_hot | 31.94 dB | 31.88 dB | 0.23 dB | 31.18 dB | 30.81 dB | 0.72 % | 0.39 % | 1.89 % | 2.19 % |

Image rejection holds 25 dB with about 5 dB to spare at 3 sigma.  The offset one path at a
time (rms over paths and draws): the Monte Carlo 0.61 / 0.53 / 0.65 %, the model on its
own ten fitted draws 0.48 / 0.43 / 0.52 %, the transistors' offset bench on its five locked
draws 0.36 / 0.32 / 0.39 % (tt / slow_cold / fast_hot); 0.0 / 0.1 / 0.3 % of the Monte
Carlo's draws have a path over the 2 % row.  The model's offset spreads about 1.3 times
the transistors' (20 model values against 10 transistor values a corner: not a separated
difference), and the Monte Carlo's independent draws add about 1.25 times more, so its
3-sigma figure is an upper estimate.  The structural cure that the design review names
for offset (R12: the copies' threshold error chopped at fs/4) is not built; the larger
gate area of the 64-unit memories halved the offset instead (1.24-1.33 % worst of five
draws before, 0.61-0.67 % now).

`make spectra` (scripts/model_spectra.py): a full-scale +1 MHz tone through the model's
time-domain equations with its sampled noise, 4096 samples (Hann) after 1024 to settle:

| Corner | Gain | SNR from the spectrum | SNR from the transfer functions | Image (-1 MHz) | Spur at fs/2 - f |
|---|---|---|---|---|---|
| tt | -0.17 dB | 56.38 dB | 56.20 dB | -74.7 dBc | -87.4 dBc |
| slow_cold | -0.17 dB | 57.56 dB | 57.26 dB | -77.5 dBc | -85.1 dBc |
| fast_hot | -1.05 dB | 55.96 dB | 55.78 dB | -72.5 dBc | -75.1 dBc |

The two SNR estimates agree within 0.3 dB.  The double-sampling spur comes from the two
phases' difference of each integrator's parameters (Path.par).  The model is linear: it
has no harmonics, so linearity against amplitude is the transistors' (THD -65.5 / -76.0 /
-57.0 dBc at half scale, and -59.4 dBc at full scale at slow_cold, above), not this
record's.

## Area

| Block | Area (um^2) | How |
|---|---|---|
| cint1 | 314,924 (457.3 x 688.6 um) | drawn (`layout/cint1.py`), DRC and LVS clean |
| cint2 | 33,306 | estimate (`make area`: devices x surround x 2) |
| cint3 | 32,205 | estimate |
| sh (two) | 10,178 each | estimate |
| greg | 153,992 | estimate (4.8 mm pass device, 200 pF of MOS decoupling, 94 pF of MIM) |
| clkgen | 278 | estimate |

The estimate is ten times under the drawing for cint1, whose common-centroid rows of
64-unit memories (9.04 um N fingers), lane channels and shielded spines are sparse: drawn
alike, the filter would be about 1.3 mm^2, over the 0.3 mm^2 aimed at (`signoff/pending`,
`area`).  The memories' doubled gate area is what the SNR row took.

## Plots

Frequency response: the ideal (exact coefficients), the model fitted at tt, and the
transistor points of the passband bench at tt (`python3 scripts/plot_datasheet.py`, from
the records of the CI run of b7465d5 and `make mc` on them):

![Frequency response](response.png)

Image-band rejection of the model's 1000-draw Monte Carlo at each corner (`make mc`):

![Model Monte Carlo](ibr_mc.png)

The rail start-up and the tone bench at typical (`python3 scripts/plot_tone.py`, the tone
record at tt of the CI run of b7465d5):

![Tone bench at typical](tone_tt.png)

cint1 as drawn (`python3 layout/plot.py`, Metal1 to Metal5 shown):

![cint1 layout](cint1_layout.png)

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
- Every SI memory is 64 cascoded class AB unit cells (NMOS 0.51/10 um, PMOS 0.86/2.83 um,
  cascodes 1/1 and 1.1/1 um: the NMOS in stronger inversion so that a held memory keeps
  its current beside a low node at the fast, hot end; the S/H a 4-unit memory beside its
  31-unit copy), every coefficient a count of the same unit, so the ratios hold at every
  corner without trim.  State scaling k1/k2/k3 = 9.10/8.09/18.3.  Common-mode control on
  every balanced pair: 8-unit arrays in the integrator cores, 16-unit in the S/H.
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

Run: `.ci/run` on a fresh clone of commit e28e3d8, shared lock beside it, HOME empty,
2026-12-22 (`make test`).  The table is printed by `python3 scripts/datasheet_table.py`
from that run's values (worst over the mismatch draws where a row has draws; the State
column against the limit, "on pending" where signoff/pending lists the row).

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
before each edge of the bench clock, and gain is referred to the mixer's Norton current
(the signal of the source under "Ports and operating conditions", ahead of its 200 kOhm ||
200 fF a terminal).  The continuous output current into the limiter carries, in addition,
the hold's sin(x)/x and each phase's settling, so it reads lower in gain and higher in THD
than these samples.  `passband_edges` is read with six complex tones of 1.5 uA
differential peak each, driven at once (+/-0.4, +/-1.0 and +/-1.6 MHz); at fast_hot,
larger tones read further from the ideal.

Every row of the specification and of the project is met at its corners but one: the
model's SNR at fast_hot reads 54.51 dB against 55 dB (its noise deck's held memories at
their quiescent sample since finding N1; on `signoff/pending` with four attempts and what
meeting it would cost).  Not met either: at the fast, hot, low-supply crossing
(`signoff/crossings.toml`, not in this table) the front end at full scale
(`core_fs_gain_err`, the S/H and cint1 at 20 uA) reads -2.23 dB against the counts' ideal
(limit 1.5 dB; the same run), from the held memories' leak beside a low node; it is on
`signoff/pending` with its three attempts.  At half scale the front end reads -0.34 /
-1.15 / -1.05 dB at ss_cold_lo_bcs / ff_hot_lo / ff_hot_lo_bcs (`core_gain_err`, met).
The SNR stretch row (60 dB) is not met; the image-rejection stretch row (32 dB) is met at
every corner (32.48 dB worst of 10 draws).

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
| Centre gain (model) | -0.06 dB | -0.07 dB | -0.71 dB |
| Centre gain (transistors, `agree`'s own tone) | -0.15 dB | -0.15 dB | -0.83 dB |
| Image residue / mirror | -32.81 / -56.8 dB | -32.77 / -57.3 dB | -32.55 / -56.4 dB |
| Image-band rejection (nominal) | 32.80 dB | 32.76 dB | 32.53 dB |
| Band edges from the ideal, centre removed | 0.18 dB | 0.16 dB | 0.65 dB |
| SNR (an estimate from .noise) | 55.79 dB | 57.11 dB | 54.51 dB |
| Fit residual (worst block) | 0.25 % | 0.28 % | 0.23 % |

The model's mirror at the nominal point (-56 to -57 dB) is still larger than the
transistors' (the whole filter's tone, no mismatch: -84 dB at tt): its fits leave 0.2-0.3 %
of the block outputs unexplained (0.7-0.9 % in the CI of b7465d5, before reviews R26 and
R23), and the part the linear model cannot hold lands in each path's parameters a little
differently, so its image rejection is a lower estimate, by a few tenths of a dB.  The
model's band edges at fast_hot (0.65 dB) sit further from the ideal than the transistors'
passband bench (0.385 dB).  In-band noise at tt: cint2 40 %, cint1 38 %, the S/H 13 %,
cint3 10 %.  The SNR is an estimate from .noise with the held memories at their quiescent
sample (finding N1, doc/design-notes.md "Noise deck's held memories (finding N1)"): the
snr row is missed at fast_hot (signoff/pending `baksif:spec:snr`).  The budget's estimate
of the same (`python3 -m baksif.budget`, part a') is 56.5 / 58.0 / 54.6 dB.

### Long records (make targets, outside CI)

Both read the model bench's runs that the CI run of e28e3d8 left (its nominal run and its
ten locked draws at each corner), and `make mc` the offset bench's draws of the same run;
run by hand after it, 2026-12-22 (`python3 scripts/model_mc.py MODEL_FOLDER
OFFSET_FOLDER`, `python3 scripts/model_spectra.py MODEL_FOLDER`).

`make mc` (scripts/model_mc.py): 1000 draws a corner, each fitted parameter Gaussian
with the mean and sigma of the ten locked draws, independent of the others (an estimate:
the draws' correlations are not kept, and a sigma from ten draws is itself uncertain by
about 25 %).  The offset is the model's DC output from the fitted constants.

| Corner | IBR nominal | IBR mean | IBR sigma | IBR mean - 3 sigma | IBR worst of 1000 | offset mean | offset sigma | offset mean + 3 sigma | offset worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.80 dB | 32.73 dB | 0.09 dB | 32.45 dB | 31.76 dB | 0.55 % | 0.29 % | 1.44 % | 1.61 % |
| slow_cold | 32.76 dB | 32.68 dB | 0.12 dB | 32.32 dB | 32.05 dB | 0.48 % | 0.26 % | 1.26 % | 1.44 % |
| fast_hot | 32.53 dB | 32.49 dB | 0.07 dB | 32.27 dB | 32.04 dB | 0.60 % | 0.32 % | 1.55 % | 1.78 % |

Image rejection holds 25 dB with about 7 dB to spare at 3 sigma.  The offset one path at a
time (rms over paths and draws): the Monte Carlo 0.49 / 0.43 / 0.53 %, the model on its
own ten fitted draws 0.42 / 0.37 / 0.46 %, the transistors' offset bench on its five locked
draws 0.47 / 0.42 / 0.52 % (tt / slow_cold / fast_hot); none of the Monte Carlo's draws has
a path over the 2 % row.  The model's offset spreads about as the transistors' (20 model
values against 10 transistor values a corner), and the Monte Carlo's independent draws add
a little more, so its 3-sigma figure is an estimate.  The structural cure that the design
review names for offset (R12: the copies' threshold error chopped at fs/4) is not built;
the larger gate area of the 64-unit memories halved the offset instead (1.24-1.33 % worst
of five draws before the SNR fix, 0.91-1.09 % in this run, 0.71-0.86 % before cbiast's bn
diode was drawn as simulated).

`make spectra` (scripts/model_spectra.py): a full-scale +1 MHz tone through the model's
time-domain equations with its sampled noise, 4096 samples (Hann) after 1024 to settle:

| Corner | Gain | SNR from the spectrum | SNR from the transfer functions | Image (-1 MHz) | Spur at fs/2 - f |
|---|---|---|---|---|---|
| tt | -0.07 dB | 55.99 dB | 55.79 dB | -77.9 dBc | -92.9 dBc |
| slow_cold | -0.07 dB | 57.41 dB | 57.11 dB | -75.8 dBc | -89.4 dBc |
| fast_hot | -0.71 dB | 54.70 dB | 54.51 dB | -85.0 dBc | -79.2 dBc |

The two SNR estimates agree within 0.3 dB.  The double-sampling spur comes from the two
phases' difference of each integrator's parameters (Path.par).  The model is linear: it
has no harmonics, so linearity against amplitude is the transistors' (THD -69.7 / -72.4 /
-59.7 dBc at half scale, -58.1 / -47.2 dBc at full scale at slow_cold / fast_hot, above),
not this record's.

## Area

| Block | Area (um^2) | How |
|---|---|---|
| cint1 | 350,175 (491.9 x 711.9 um) | drawn (`layout/cint1.py`), DRC and LVS clean |
| cint2 | 37,127 | estimate (`make area`: devices x surround x 2) |
| cint3 | 35,803 | estimate |
| sh (two) | 12,032 each | estimate |
| greg | 153,992 | estimate (4.8 mm pass device, 200 pF of MOS decoupling, 94 pF of MIM) |
| clkgen | 792 | estimate (phase drivers tapered to 20/8 um, review R25) |

The estimate is ten times under the drawing for cint1, whose common-centroid rows of
64-unit memories (10 um N fingers, and since review R23 cascodes twice as wide), lane
channels and shielded spines are sparse: drawn alike, the filter would be about 1.3 mm^2,
over the 0.3 mm^2 aimed at (`signoff/pending`, `area`; the dense redrawing of review R29
comes next).  The memories' doubled gate area is what the SNR row took.

## Plots

Frequency response: the ideal (exact coefficients), the model fitted at tt, and the
transistor points of the passband bench at tt (`python3 scripts/plot_datasheet.py`, from
the records of the CI run of e28e3d8 and `make mc` on them):

![Frequency response](response.png)

Image-band rejection of the model's 1000-draw Monte Carlo at each corner (`make mc`):

![Model Monte Carlo](ibr_mc.png)

The rail's start-up and the tone bench at typical (`python3 scripts/plot_tone.py`, the tone
record at tt of the CI run of e28e3d8; the held-off start is the greg_start bench's):

![Tone bench at typical](tone_tt.png)

cint1 as drawn (`python3 layout/plot.py`, Metal1 to Metal5 shown):

![cint1 layout](cint1_layout.png)

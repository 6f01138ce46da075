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

Run: `.ci/run` on a fresh clone of commit 4fb3866, shared lock beside it, HOME unset,
2026-12-21 (`make test`; the clean-clone run of 2509a2a before it gave the same figures).
Worst over the mismatch draws where a row has draws.

| Row (specification) | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Centre current gain at 1 MHz | 0 ± 1.5 dB | -0.10 dB | -0.08 dB | -1.05 dB | extracted |
| Image-band rejection, +1 against -1 MHz, worst of 10 draws | >= 25 dB (stretch 32) | 32.60 dB | 32.51 dB | 32.13 dB | model |
| I/Q gain mismatch at 1 MHz, cint1, worst of 10 draws | <= 0.5 dB | 0.066 dB (both in the filter's configuration and in cint1's own, signoff/cint1.toml) | | | extracted |
| Differential output offset at zero input, worst of 5 draws | <= 2 % of FS | 1.24 % | 1.11 % | 1.33 % | extracted |
| THD at 1 MHz, half full scale | <= -40 dBc | -68.2 dBc | -74.6 dBc | -61.1 dBc | extracted |
| SNR 0.4-1.6 MHz at full scale (an estimate from .noise) | >= 55 dB (stretch 60) | **50.79 dB** | **51.99 dB** | **49.82 dB** | model; **missed** |
| Power, regulator and clocks included | <= 2 mW at tt | 1.386 mW (0.93 / 2.06 mW at slow_cold / fast_hot, not judged) | | | extracted |
| Regulated rail from zero to 1 % | <= 10 us | 2.33 us | 3.09 us | 1.86 us | extracted |
| Main function on transistors (+1 against -1 MHz) | >= 25 dB | 32.62 dB | 32.66 dB | 31.92 dB | extracted |
| Regulator phase margin | >= 45 deg | 101.2 deg | 102.1 deg | 99.5 deg | schematic |
| Model against transistors, centre gain | <= 0.5 dB | 0.032 dB | 0.005 dB | 0.129 dB | model against extracted |
| Model's ideal response against scipy's bilinear transform, passband | <= 0.1 dB | 0.000 dB | | | model (ideal) |

The project's own rows, same run:

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Rail from a held-off bias core, switched core load | <= 10 us | 2.02 us | 2.71 us | 1.56 us | extracted |
| Band edges against the ideal, centre removed | <= 0.5 dB | 0.35 dB | | | extracted |
| Full-scale centre gain | 0 ± 1.5 dB | | -0.25 dB | | extracted |
| Full-scale THD | <= -40 dBc | | -60.5 dBc | | extracted |
| Clock non-overlap gaps | 1.5 to 4 ns | 2.38 ns | 3.05 ns | 2.13 ns | schematic |
| Early phases' lead | >= 1 ns | 2.42 ns | 2.74 ns | 2.27 ns | schematic |

Not met: the SNR, 4-5 dB short.  The analysis (doc/design-notes.md, "SNR (review R13):
attempt 2") puts 55 dB at cint1's state doubled and twice the gate capacitance of the S/H,
cint1 and cint2, with cint1 drawn anew; not built (`signoff/pending`).

## The model

baksif/model.py keeps I and Q as two real sampled-data paths, each integrator with its own
hold factor, node gain, cross copy and offset for each path (and each phase, for the
time-domain runs), the S/H's gain and the backward copies' ratios, and the sampled noise
of each block's memories as a node current.  The `model` bench fits these to block decks
at the corner and draw that signoff gives: the S/H, cint1 (extracted), cint2 and cint3
each alone between Norton sources that step once a phase, the real regulator and clock
generator; its noise comes from `.noise` of each block's sampling memories with the
clocks held (an estimate: ngspice has no periodic noise analysis).  At each corner's
nominal point (same run):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Centre gain (model) | -0.05 dB | -0.07 dB | -0.90 dB |
| Centre gain (transistors, `agree`'s own tone) | -0.08 dB | -0.08 dB | -1.03 dB |
| Image residue / mirror | -32.71 / -60.0 dB | -32.70 / -53.2 dB | -32.23 / -61.0 dB |
| Band edges from the ideal, centre removed | 0.31 dB | 0.31 dB | 1.01 dB |
| Fit residual (worst block) | 0.11 % | 0.22 % | 0.15 % |

In-band noise at tt: cint1 58 %, cint2 24 %, the S/H 12 %, cint3 6 %.  The budget's
estimate of the same (`python3 -m baksif.budget`, part a') is 50.2 / 51.5 / 48.7 dB
against the model's 50.79 / 51.99 / 49.82 dB.

### Long records (make targets, outside CI)

Both read the model bench's runs that the CI run of 2509a2a left (its nominal run and its
ten locked draws at each corner; the run of 4fb3866 gave the same values); run by hand
after it, 2026-12-21.

`make mc` (scripts/model_mc.py): 1000 draws a corner, each fitted parameter Gaussian
with the mean and sigma of the ten locked draws, independent of the others (an estimate:
the draws' correlations are not kept, and a sigma from ten draws is itself uncertain by
about 25 %).  The offset is the model's DC output from the fitted constants.

| Corner | IBR nominal | IBR mean | IBR sigma | IBR mean - 3 sigma | IBR worst of 1000 | offset mean | offset sigma | offset mean + 3 sigma | offset worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.70 dB | 32.61 dB | 0.11 dB | 32.28 dB | 31.62 dB | 1.00 % | 0.54 % | 2.63 % | 3.07 % |
| slow_cold | 32.66 dB | 32.54 dB | 0.18 dB | 32.00 dB | 31.37 dB | 0.86 % | 0.48 % | 2.29 % | 2.78 % |
| fast_hot | 32.22 dB | 32.16 dB | 0.08 dB | 31.91 dB | 31.68 dB | 1.07 % | 0.56 % | 2.74 % | 3.06 % |

Image rejection holds 25 dB with about 7 dB to spare at 3 sigma.  The offset is less
clear: the transistors' 15 locked draws (same run) have a mean of 0.72 % and a sigma of
0.30 % of full scale (worst 1.33 %), which would put 3 sigma near 1.6 %, while the
model's draws spread 1.8 times wider and put 3 sigma at 2.3-2.7 %.  The model's offset
(constants fitted per block, each drawn on its own) has not been held to the transistors
the way its gain has (`agree`), so its 3-sigma figure is an upper estimate, not a
yield; if it holds, about one filter in twenty or thirty would miss 2 %.  The
structural cure that the design review names for offset (R12: the copies' threshold
error chopped at fs/4 in cint2 and cint3) is not built.

`make spectra` (scripts/model_spectra.py): a full-scale +1 MHz tone through the model's
time-domain equations with its sampled noise, 4096 samples (Hann) after 1024 to settle:

| Corner | Gain | SNR from the spectrum | SNR from the transfer functions | Image (-1 MHz) | Spur at fs/2 - f |
|---|---|---|---|---|---|
| tt | -0.05 dB | 51.09 dB | 50.79 dB | -91.1 dBc | -97.0 dBc |
| slow_cold | -0.07 dB | 52.22 dB | 51.99 dB | -81.4 dBc | -93.0 dBc |
| fast_hot | -0.90 dB | 50.26 dB | 49.82 dB | -77.6 dBc | -76.3 dBc |

The two SNR estimates agree within 0.5 dB.  The double-sampling spur comes from the two
phases' difference of each integrator's parameters (Path.par).  The model is linear: it
has no harmonics, so linearity against amplitude is the transistors' (THD -68.2 / -74.6 /
-61.1 dBc at half scale, and -60.5 dBc at full scale at slow_cold, above), not this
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
the records of the CI run of 2509a2a, whose figures the run above repeated, and `make mc`):

![Frequency response](response.png)

Image-band rejection of the model's 1000-draw Monte Carlo at each corner (`make mc`):

![Model Monte Carlo](ibr_mc.png)

The rail start-up and the tone bench at typical (`python3 scripts/plot_tone.py`, the tone
record at tt of the CI run of 2509a2a):

![Tone bench at typical](tone_tt.png)

cint1 as drawn (`python3 layout/plot.py`):

![cint1 layout](cint1_layout.png)

* gcopy: n unit fingers of the cascoded class AB SI cell (the one unit of baksif).  Its gate
* g sits on a memory's gate; it sinks n/64 of that memory's current from its drain d (a
* memory, gmemc, is 64 units).  Coefficients are finger counts: baksif/synth.py prints the
* count of every connection and tests/test_ratios.py holds each instance to it.
* One unit (baksif/synth.py UNIT; layout/cint1.py draws the same):
*   N  0.51/10 um  memory NMOS finger, W/L = 1/19.6, the gate area of review R13's
*                  0.565/9.04 um (attempt 3: the old 0.8/6.4 um finger at half the W/L and
*                  the same area, 64 fingers a memory, twice the gate capacitance).  Review
*                  R23: at fast_hot a memory's node is the NMOS V_GS (0.358 V quiescent,
*                  0.27-0.32 V beside a partner sourcing 40-20 uA, benches/memhold.sp), which
*                  held neither the memory's nor the cascode's V_Dsat; the N finger at 0.82
*                  of its old W/L (L at the model's 10 um) lifts the node 16-20 mV, and P
*                  carries the difference in G.  N-heavy gate area, 326 um^2 N against
*                  156 um^2 P a memory: the split that minimises a copy's threshold error at
*                  a given gate capacitance is A_N/A_P = A_VTn/A_VTp = 1.8 (review R12).
*   NC 1/1 um      NMOS cascode finger, wide and short: its V_Dsat and V_GS lower, so that
*                  the memory's drain can sit higher under a low node (R23; 0.5/1 um before:
*                  0.12 V across it at fast_hot, in triode).  4/1 um a unit (2/1 um) held
*                  better still but its drain's capacitance on the summing node tilted the
*                  band at slow_cold (attempts below).  Its gate is bn: no load on the sample.
*   P  0.86/2.83 um memory PMOS finger, W/L = 1/3.3 (was 0.78/3.12, 1/4), the same gate
*                  area: with the weaker N it keeps the memory's G and J at greg's rail
*                  (op runs beside greg with the 2/1 um cascodes, tt / slow_cold / fast_hot:
*                  gm_n + gm_p 429 / 385 / 473 uS, J 20.3 / 14.8 / 28.0 uA; the 0.565/9.04
*                  and 0.78/3.12 um unit 431 / 388 / 466 uS, 20.4 / 14.9 / 28.2 uA; with the
*                  1/1 um cascodes benches/memhold.sp reads G 423 / 380 / 454 uS at zero
*                  current).  Fingers inside the model's 0.15-10 um range (R15).
*   PC 1.1/1 um    PMOS cascode finger, twice the old 0.55/1 um, as NC.
* Held at its partner's node beside greg and cbiast (benches/memhold.sp, static, signoff sim
* at each corner, 2026-12-21, cbiast's XN1b as eight 4 um fingers, review R23 attempt 3):
* held error at -40 / -20 / +20 / +40 uA -0.50 / -0.20 / -0.24 / -1.17 % at tt, -0.62 /
* -0.23 / -0.21 / -0.57 % at slow_cold, -1.02 / -0.30 / -1.12 / -2.91 % at fast_hot, -1.58 /
* -0.34 / -1.39 / -4.20 % at ff_hot_lo (with XN1b one 16 um finger, before: -0.48 / -0.18 /
* -0.23 / -1.19, -0.60 / -0.20 / -0.17 / -0.50, the same at fast_hot, -1.59 / -0.34 / -1.39 /
* -4.19 %; the old unit with cbiast's old
* bp: -0.43 / -0.18 / -0.32 / -1.93, -0.26 / -0.14 / -0.18 / -0.54, -1.66 / -0.49 / -1.70 /
* -4.25, -2.49 / -0.51 / -2.06 / -5.89 %).  Review R23's attempts, the whole filter with
* cint1 drawn and extracted (signoff sim, 2026-12-21; the old unit after reviews R26, R27
* first): band edges at slow_cold / fast_hot, full-scale centre gain at fast_hot
*   old unit:                         0.104 / 0.550 dB, -1.94 dB
*   cascodes 2/1 and 2.2/1 um a unit: 0.454 / 0.324 dB, -1.18 dB (held error at fast_hot
*                                     -0.65 / -0.27 / -0.82 / -2.57 %)
*   cascodes 1/1 and 1.1/1 um (kept): 0.278 / 0.376 dB, -1.36 dB
* and at fast_hot, +40 uA, the re-split with a 1/1 um N cascode and the old P cascode read
* -3.25 % (2/1 um N cascode: -3.03 %).  The first cascoded memory (32 units of the 0.8/6.4 um unit, R14) read
* g_out/G 0.11 / 0.11 / 0.29 % at tt / slow_cold / fast_hot (1.6-1.7 % uncascoded).
* Every device of the array is one instance with ng = n fingers (w = n x finger width): the
* kit's mismatch then scales with the whole copy's area, and every finger has the same width,
* so the narrow-width shift is common to memory and copies (R15).
.subckt gcopy vdda vss g d bn bp n=1
XMN xn g vss vss sg13_lv_nmos w={n*0.51u} l=10u ng={n}
XNC d bn xn vss sg13_lv_nmos w={n*1u} l=1u ng={n}
XMP xp g vdda vdda sg13_lv_pmos w={n*0.86u} l=2.83u ng={n}
XPC d bp xp vdda sg13_lv_pmos w={n*1.1u} l=1u ng={n}
.ends gcopy

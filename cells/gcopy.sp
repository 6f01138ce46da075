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
*   NC 2/1 um      NMOS cascode finger, wide and short, in weak inversion: its V_Dsat and
*                  V_GS near their floor, so that the memory's drain can sit higher under a
*                  low node (R23; 0.5/1 um before: 0.12 V across it at fast_hot, in triode).
*                  Its gate is bn, not the memory's gate: no load on the held sample.
*   P  0.86/2.83 um memory PMOS finger, W/L = 1/3.3 (was 0.78/3.12, 1/4), the same gate
*                  area: with the weaker N it keeps the memory's G and J at greg's rail
*                  (op runs beside greg, tt / slow_cold / fast_hot: gm_n + gm_p 429 / 385 /
*                  473 uS, J 20.3 / 14.8 / 28.0 uA; the 0.565/9.04 and 0.78/3.12 um unit 431 /
*                  388 / 466 uS, 20.4 / 14.9 / 28.2 uA).  Fingers inside the model's 0.15-10
*                  um range (R15).
*   PC 2.2/1 um    PMOS cascode finger, wide as NC (was 0.55/1 um).
* Held at its partner's node beside greg and cbiast (benches/memhold.sp, static; hand runs
* of the bench on this unit, 2026-12-21): held error at -40 / -20 / +20 / +40 uA -0.36 /
* -0.21 / -0.26 / -0.84 % at tt, -0.39 / -0.24 / -0.26 / -0.57 % at slow_cold, -0.65 / -0.27 /
* -0.82 / -2.57 % at fast_hot, -0.94 / -0.30 / -1.07 / -3.83 % at ff_hot_lo (the old unit
* with its 0.5/1 and 0.55/1 um cascodes and cbiast's old bp: -0.43 / -0.18 / -0.32 / -1.93,
* -0.26 / -0.14 / -0.18 / -0.54, -1.66 / -0.49 / -1.70 / -4.25, -2.49 / -0.51 / -2.06 /
* -5.89 %).  The first cascoded memory (32 units of the 0.8/6.4 um unit, R14) read g_out/G
* 0.11 / 0.11 / 0.29 % at tt / slow_cold / fast_hot (1.6-1.7 % uncascoded).
* Every device of the array is one instance with ng = n fingers (w = n x finger width): the
* kit's mismatch then scales with the whole copy's area, and every finger has the same width,
* so the narrow-width shift is common to memory and copies (R15).
.subckt gcopy vdda vss g d bn bp n=1
XMN xn g vss vss sg13_lv_nmos w={n*0.51u} l=10u ng={n}
XNC d bn xn vss sg13_lv_nmos w={n*2u} l=1u ng={n}
XMP xp g vdda vdda sg13_lv_pmos w={n*0.86u} l=2.83u ng={n}
XPC d bp xp vdda sg13_lv_pmos w={n*2.2u} l=1u ng={n}
.ends gcopy

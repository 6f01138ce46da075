* gcopy: n unit fingers of the cascoded class AB SI cell (the one unit of baksif).  Its gate
* g sits on a memory's gate; it sinks n/64 of that memory's current from its drain d (a
* memory, gmemc, is 64 units).  Coefficients are finger counts: baksif/synth.py prints the
* count of every connection and tests/test_ratios.py holds each instance to it.
* One unit (baksif/synth.py UNIT; layout/cint1.py draws the same):
*   N  0.565/9.04 um  memory NMOS finger, W/L = 1/16 (64 fingers = W/L 4, twice greg's
*                  replica NMOS 6/3).  Review R13, attempt 3: the 32-unit circuit's
*                  0.8/6.4 um finger with W and L times 1/sqrt(2) and sqrt(2) (so W/L
*                  halves at the same area), and twice the fingers: the memory's W/L, J
*                  and G stay, its gate capacitance doubles, and its sampled noise as
*                  node current (G^2/C) halves.  N-heavy gate area, 327 um^2 N against
*                  155 um^2 P a memory: the split that minimises a copy's threshold error
*                  at a given gate capacitance is A_N/A_P = A_VTn/A_VTp = 1.8 (design
*                  review R12).
*   NC 0.5/1 um    NMOS cascode finger, wide and short: small V_GS; half the old 1/1 um
*                  finger at half its current, so the same current density and bias.
*   P  0.78/3.12 um memory PMOS finger, W/L = 1/4 (64 fingers = 16, twice the replica's
*                  24/3); the old 1.1/2.2 um finger scaled as N.  Fingers inside the
*                  model's 0.15-10 um range (R15).
*   PC 0.55/1 um   PMOS cascode finger (half the old 1.1/1 um, as NC).
* The 32-unit memory of the old unit, diode-connected, beside greg and cbias (hand op runs,
* tt / slow_cold / fast_hot): J 18.9 / 13.7 / 27.0 uA, G 404 / 360 / 455 uS, gate C 1.78 /
* 1.69 / 1.88 pF, output conductance g_out/G 0.11 / 0.11 / 0.29 % (1.6-1.7 % uncascoded,
* design review R14).  The 64-unit memory of this unit has the same total W/L.
* Every device of the array is one instance with ng = n fingers (w = n x finger width): the
* kit's mismatch then scales with the whole copy's area, and every finger has the same width,
* so the narrow-width shift is common to memory and copies (R15).
.subckt gcopy vdda vss g d bn bp n=1
XMN xn g vss vss sg13_lv_nmos w={n*0.565u} l=9.04u ng={n}
XNC d bn xn vss sg13_lv_nmos w={n*0.5u} l=1u ng={n}
XMP xp g vdda vdda sg13_lv_pmos w={n*0.78u} l=3.12u ng={n}
XPC d bp xp vdda sg13_lv_pmos w={n*0.55u} l=1u ng={n}
.ends gcopy

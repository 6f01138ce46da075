* gcopy: n unit fingers of the cascoded class AB SI cell (the one unit of baksif).  Its gate
* g sits on a memory's gate; it sinks n/32 of that memory's current from its drain d (a
* memory, gmemc, is 32 units).  Coefficients are finger counts: baksif/synth.py prints the
* count of every connection and tests/test_ratios.py holds each instance to it.
* One unit (layout list: /work/unit-cell.md and baksif/synth.py UNIT):
*   N  0.8/6.4 um  memory NMOS finger, W/L = 1/8 (32 fingers = W/L 4, twice greg's replica
*                  NMOS 6/3).  N-heavy gate area, 164 um^2 N against 77 um^2 P a memory: the
*                  split that minimises a copy's threshold error at a given gate capacitance
*                  is A_N/A_P = A_VTn/A_VTp = 1.8 (design review R12); the NMOS was 90 % of
*                  the error at 64/144.
*   NC 1/1 um      NMOS cascode finger, wide and short: small V_GS, so the NMOS drain xn
*                  sits at 0.16-0.25 V under a node at 0.36-0.40 V.
*   P  1.1/2.2 um  memory PMOS finger, W/L = 1/2 (32 fingers = 16, twice the replica's 24/3);
*                  fingers inside the model's 0.15-10 um range (R15).
*   PC 1.1/1 um    PMOS cascode finger.
* A 32-unit memory, diode-connected, beside greg and cbias (hand op runs, tt / slow_cold /
* fast_hot): J 18.9 / 13.7 / 27.0 uA, G 404 / 360 / 455 uS, gate C 1.78 / 1.69 / 1.88 pF,
* output conductance g_out/G 0.11 / 0.11 / 0.29 % (1.6-1.7 % uncascoded, design review R14).
* Every device of the array is one instance with ng = n fingers (w = n x finger width): the
* kit's mismatch then scales with the whole copy's area, and every finger has the same width,
* so the narrow-width shift is common to memory and copies (R15).
.subckt gcopy vdda vss g d bn bp n=1
XMN xn g vss vss sg13_lv_nmos w={n*0.8u} l=6.4u ng={n}
XNC d bn xn vss sg13_lv_nmos w={n*1u} l=1u ng={n}
XMP xp g vdda vdda sg13_lv_pmos w={n*1.1u} l=2.2u ng={n}
XPC d bp xp vdda sg13_lv_pmos w={n*1.1u} l=1u ng={n}
.ends gcopy

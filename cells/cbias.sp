* cbias: cascode gate biases bn, bp for the cascoded SI cells of one leaf block, made on
* vdda from the kit's devices (no ideal source).  A 4-unit class AB diode (reference, node r)
* draws 4 units' current, which tracks the memories' J as greg moves vdda; a PMOS copy of it
* feeds a long NMOS diode (bn), an NMOS copy feeds a long PMOS diode (bp).  The reference
* is 8 fingers of the unit (cells/gcopy.sp): the same W/L and current as the 4 fingers of the
* 32-unit circuit's unit that it replaces, on the memories' L, so it tracks them in L too.  The long diodes
* put the memories' drains xn at 0.20 / 0.16 / 0.25 V above vss (node 0.375 / 0.402 /
* 0.361 V) and xp 0.23 / 0.19 / 0.26 V below vdda at tt / slow_cold / fast_hot (hand op runs
* of one memory beside greg; scratch decks, not in the repository).  Draws about 3 x 2.4 uA
* at typical.
.subckt cbias vdda vss bn bp
* reference: 8 units of the memory's N and P fingers, diode-connected
XRN r r vss vss sg13_lv_nmos w=4.08u l=10u ng=8
XRP r r vdda vdda sg13_lv_pmos w=6.88u l=2.83u ng=8
* bn: PMOS copy of the reference into one 0.5/2.75 um NMOS diode (at about 9 times the
* unit's current density): bn about 0.52 V, the N cascodes' gates
XP1 bn r vdda vdda sg13_lv_pmos w=6.88u l=2.83u ng=8
XN1 bn bn vss vss sg13_lv_nmos w=0.5u l=2.75u
* bp: NMOS copy of the reference out of one 1.5/4 um PMOS diode: bp = 0.13-0.24 V
XN2 bp r vss vss sg13_lv_nmos w=4.08u l=10u ng=8
XP2 bp bp vdda vdda sg13_lv_pmos w=1.5u l=4u
.ends cbias

* cbiast: cascode gate biases for the blocks whose memories carry the largest states (sh,
* cint2, cint3), made to hold the held currents at full scale at slow_cold (review R4's run).
* Cause it mends (hand static runs of one 32-unit memory and a 32-unit held copy beside
* cbias at vdda 0.932 / 0.871 / 0.824 V; scratch decks): a held memory that sinks a large
* current X while its node sits at the gate of the sampling memory that sources about X
* (node 0.27 V at X = 40 uA, slow_cold) has its NMOS at V_DS = xn = 0.11 V, out of
* saturation, and the cascode loses its gain: cbias (bn 0.521 V) loses -1.3 / -2.5 / -4.2 %
* of X = 20 / 30 / 40 uA at slow_cold, which compresses the whole filter at full scale.  The
* PMOS side likewise at bp 0.223 V (+0.9 % at X = -40 uA).  Swept with fixed gates at
* slow_cold, bn near 0.64-0.68 V and bp near 0.10 V leave under 0.35 % up to 30 uA; at
* fast_hot a bn over 0.52 V costs small-signal leak (the node sits at 0.36 V), so bn must
* follow the NMOS threshold, not the memory's current.
* Same reference and copies as cbias (8 units of the unit); bn from a stack of a 1/1 um diode over a wide 16/1 um
* diode in weak inversion (its V_GS follows V_TH, not J): bn 0.683 / 0.570 / 0.467 V at
* slow_cold / tt / fast_hot (op runs at greg's vdda).  bp from a 1.5/8 um PMOS diode: 0.114 /
* 0.079 / 0.065 V.  Same current as cbias.  Held error (static runs, X = -40 / -20 / +20 /
* +40 uA): slow_cold +0.33 / +0.17 / -0.22 / -0.64 %
* (cbias +0.89 / +0.20 / -1.31 / -4.17 %); tt +0.51 / +0.20 / -0.35 / -2.06 % (cbias +0.75 /
* +0.20 / -0.92 / -2.91 %); fast_hot +1.89 / +0.52 / -1.70 / -4.08 % (cbias +1.66 / +0.62 /
* -1.56 / -5.40 %).  cint1 takes cbiast too (its state doubled).  Four times the current (a stiffer
* bias against the kicks of full-scale steps on bn and bp) was tried and moved neither row
* of the full-scale run (tone_fs, slow_cold: -0.90 dB, -39.86 dBc): not kept.
* The figures above are review R4's, on the earlier units.  Review R23 (the fast, hot end):
* the reference and its copies on the re-split unit (cells/gcopy.sp) and bp from a 1.5/3 um
* diode (below).  Review R23, attempt 3 (doc/design-notes.md): XN1b is eight 4/1 um fingers
* (32 um), as cint1 draws it.  It was one 16/1 um finger here and eight 2/1 um fingers in
* the drawing (LVS merges parallel fingers); the narrow fingers' higher V_TH held the drawn
* cint1's bn 39-47 mV above this netlist's: 0.484 / 0.511 / 0.619 / 0.734 V against 0.445 /
* 0.471 / 0.576 / 0.687 V at ff_hot_lo / fast_hot / tt / slow_cold (benches/memhold.sp with
* the stack as drawn; 0.484 V in the front end's full-scale run).  Now bn 0.446 / 0.472 /
* 0.583 / 0.700 V here and in the drawing: near the best fixed bn of a static sweep at the
* hot corners and tt (benches/memhold.sp with fixed gates, scratch: about 0.42-0.47 /
* 0.46-0.48 / 0.58-0.60 V) and above it at slow_cold (0.66 V holds +40 uA to -0.41 %, 0.70 V
* to -0.58 %); the front end at full scale at ff_hot_lo with bn held by a source in the S/H
* and cint1 read its best at 0.435-0.45 V (-2.23 dB; 0.42 and 0.47 V -2.29 dB), so a bn
* from a replica of a held memory, which is a fixed bn at each corner, cannot close that
* row.  The stack's current is the copy XP1's: unchanged (a cbiast draws 7.57 uA from vdda
* at tt, its three branches, against 7.56 uA with the stack as drawn before).
.subckt cbiast vdda vss bn bp
XRN r r vss vss sg13_lv_nmos w=4.08u l=10u ng=8
XRP r r vdda vdda sg13_lv_pmos w=6.88u l=2.83u ng=8
* bn: PMOS copy of the reference into the stack XN1 over XN1b
XP1 bn r vdda vdda sg13_lv_pmos w=6.88u l=2.83u ng=8
XN1 bn bn m vss sg13_lv_nmos w=1u l=1u
* XN1b: wide and short, weak inversion: its V_GS is about V_TH, so bn follows the threshold.
* Eight 4 um fingers, as drawn.  At ff_hot_lo the kit's V_TH reads 0.178 V for eight 2 um
* fingers (16 um), 0.136 V for one 16 um finger (above the model's 10 um finger range) and
* 0.170 V for eight 4 um fingers, whose twice total width brings V_GS back to the one
* finger's (0.118 against 0.117 V); bn is within 13 mV of that one finger's at every corner
XN1b m m vss vss sg13_lv_nmos w=32u l=1u ng=8
* bp: NMOS copy of the reference out of a 1.5/3 um PMOS diode: bp 0.150 / 0.158 / 0.195 /
* 0.255 V at ff_hot_lo / fast_hot / tt / slow_cold (review R23; 1.5/8 um before, bp 0.06 /
* 0.06 / 0.07 / 0.11 V: with the wider PMOS cascode it left the held memory's P cascode in
* triode beside a high node, -1.7 % at -40 uA at fast_hot; swept with a fixed bp, 0.15-0.20 V
* was best at every corner, benches/memhold.sp)
XN2 bp r vss vss sg13_lv_nmos w=4.08u l=10u ng=8
XP2 bp bp vdda vdda sg13_lv_pmos w=1.5u l=3u
.ends cbiast

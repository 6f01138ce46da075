* cbias: cascode gate biases bn, bp for the cascoded SI cells of one leaf block, made on
* vdda from the kit's devices (no ideal source).  A 4-unit class AB diode (reference, node r)
* draws 4 units' current, which tracks the memories' J as greg moves vdda; a PMOS copy of it
* feeds a long NMOS diode (bn), an NMOS copy feeds a long PMOS diode (bp).  The long diodes
* put the memories' drains xn at 0.20 / 0.16 / 0.25 V above vss (node 0.375 / 0.402 /
* 0.361 V) and xp 0.23 / 0.19 / 0.26 V below vdda at tt / slow_cold / fast_hot (hand op runs
* of one memory beside greg; scratch decks, not in the repository).  Draws about 3 x 2.4 uA
* at typical.
.subckt cbias vdda vss bn bp
* reference: 4 units of the memory's N and P fingers, diode-connected
XRN r r vss vss sg13_lv_nmos w=3.2u l=6.4u ng=4
XRP r r vdda vdda sg13_lv_pmos w=4.4u l=2.2u ng=4
* bn: PMOS copy of the reference into one 0.5/2.75 um NMOS diode (at about 9 times the
* unit's current density): bn about 0.52 V, the N cascodes' gates
XP1 bn r vdda vdda sg13_lv_pmos w=4.4u l=2.2u ng=4
XN1 bn bn vss vss sg13_lv_nmos w=0.5u l=2.75u
* bp: NMOS copy of the reference out of one 1.5/4 um PMOS diode: bp = 0.13-0.24 V
XN2 bp r vss vss sg13_lv_nmos w=3.2u l=6.4u ng=4
XP2 bp bp vdda vdda sg13_lv_pmos w=1.5u l=4u
.ends cbias

* icore: one balanced double-sampling bilinear SI integrator core (Worapishet, final research
* report, 2004, section 2.3).  Side + is node cp with memories A+ (samples on phi1) and B+
* (samples on phi2) back to back; side - is cn with A- and B-.  The balanced input inp/inn
* is commutated: phi1 inp->cp, inn->cn; phi2 inp->cn, inn->cp.  The sampled current then
* accumulates with alternating sign in A and B, and an output taken as copies of A+ and B-
* (o+) and of A- and B+ (o-) is alpha(1 + 1/z) times the running sum: a bilinear integrator.
* The memory gates are ports (ga+, ga-, gb+, gb-) so that the cint cells hang their copies on them.
* bn, bp: cascode gate biases from the leaf's cbias.
.subckt icore vdda vss p1 p1e p2 p2e inp inn gap gan gbp gbn bn bp
* memories: 32 units each (gmemc), every copy a count of the same unit (baksif/synth.py)
XMAp vdda vss gap cp bn bp gmemc
XMBp vdda vss gbp cp bn bp gmemc
XMAn vdda vss gan cn bn bp gmemc
XMBn vdda vss gbn cn bn bp gmemc
* memory switches open on the early phases, before the input stops (architecture, clkgen);
* w=4u (design review R4): benches/memstep.sp, slow_cold, a 20 uA step with the node at its
* highest and 24 units of copies on the gate, settles to 45-51 uV of gate (15-17 nA, 0.08 %)
* in 70 ns for w = 2, 4 and 8 um alike; at half a phase 4u leaves 0.75 mV against 1.09 mV
* for 2u.  The tail left at 70 ns is the cell's own, not the switch's.
XSAp gap cp p1e vss nsw w=4u
XSBp gbp cp p2e vss nsw w=4u
XSAn gan cn p1e vss nsw w=4u
XSBn gbn cn p2e vss nsw w=4u
* commutating input switches: in series with current sources, so default size
XK1 inp cp p1 vss nsw
XK2 inn cn p1 vss nsw
XK3 inp cn p2 vss nsw
XK4 inn cp p2 vss nsw
XCM vdda vss cp cn bn bp cmc
.ends icore

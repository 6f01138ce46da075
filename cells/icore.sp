* icore: one balanced double-sampling bilinear SI integrator core (Worapishet, final research
* report, 2004, section 2.3).  Side + is node cp with memories A+ (samples on phi1) and B+
* (samples on phi2) back to back; side - is cn with A- and B-.  The balanced input inp/inn
* is commutated: phi1 inp->cp, inn->cn; phi2 inp->cn, inn->cp.  The sampled current then
* accumulates with alternating sign in A and B, and an output taken as copies of A+ and B-
* (o+) and of A- and B+ (o-) is alpha(1 + 1/z) times the running sum: a bilinear integrator.
* The memory gates are ports (ga+, ga-, gb+, gb-) so that the cint cells hang their copies on them.
* bn, bp: cascode gate biases from the leaf's cbias.
.subckt icore vdda vss p1 p1e p2 p2e inp inn gap gan gbp gbn bn bp wk=1u
* memories: 64 units each (gmemc), every copy a count of the same unit (baksif/synth.py)
XMAp vdda vss gap cp bn bp gmemc
XMBp vdda vss gbp cp bn bp gmemc
XMAn vdda vss gan cn bn bp gmemc
XMBn vdda vss gbn cn bn bp gmemc
* memory switches open on the early phases, before the input stops (architecture, clkgen);
* w=4u (design review R4): benches/memstep.sp by hand at slow_cold, a 20 uA step (node up
* 59 mV) with 18 units of copies on the gate, leaves 19 / 25 / 27 uV of gate (7-10 nA, under
* 0.05 %) at 70 ns for w = 2 / 4 / 8 um alike, and 0.81 / 0.50 / 0.37 mV at half a phase.
* R_on at slow_cold is 0.9-1.4 kOhm (quiescent node to full-scale peak): R_on*C 2.5-4 ns,
* over R4's tau/10 rule of thumb, but the step settles; 4u is taken for the margin at mid-phase
* without the injection of 8u.
XSAp gap cp p1e vss nsw w=4u
XSBp gbp cp p2e vss nsw w=4u
XSAn gan cn p1e vss nsw w=4u
XSBn gbn cn p2e vss nsw w=4u
* dummies, 2.4/0.3 um shorted on each gate, on while that memory holds (the other early
* phase): they take back the channel charge its switch leaves.  Same bench, opening at zero
* input and at the 20 uA step: the signal-dependent part, G x (difference) / 20 uA, is 0.77 %
* a transfer at slow_cold without dummies; with 2.4u dummies 0.00 / 0.17 / 0.30 % at
* slow_cold / tt / fast_hot (2u: 0.13 / 0.33 / 0.47 %).  The constant part (up to 0.3 mV of
* gate) is common to the balanced halves.
XDAp gap gap p2e vss nsw w=2.4u
XDBp gbp gbp p1e vss nsw w=2.4u
XDAn gan gan p2e vss nsw w=2.4u
XDBn gbn gbn p1e vss nsw w=2.4u
* commutating input switches, in series with the summed copies, width wk (8u in every
* integrator, cint1's drawing included, as two 4u fingers).  Current flowing INTO a high
* node is the hard case: the
* switch's source is then the node, and at slow_cold a 1/0.3 um switch with its gate at vdd
* cannot pass 20 uA into a node above 0.45 V (op runs: 1.64 V on the copy's side at 0.45 V),
* where a memory sinking 30-45 uA puts its node (0.50-0.56 V); the copies feeding it then
* leave their region and the input clips at the peaks.  8u: 31 mV of drop at 0.55 V, 20 uA.
XK1 inp cp p1 vss nsw w={wk}
XK2 inn cn p1 vss nsw w={wk}
XK3 inp cn p2 vss nsw w={wk}
XK4 inn cp p2 vss nsw w={wk}
XCM vdda vss cp cn bn bp cmc
.ends icore

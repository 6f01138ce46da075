* icore: one balanced double-sampling bilinear SI integrator core (Worapishet, final research
* report, 2004, section 2.3).  Side + is node cp with memories A+ (samples on phi1) and B+
* (samples on phi2) back to back; side - is cn with A- and B-.  The balanced input inp/inn
* is commutated: phi1 inp->cp, inn->cn; phi2 inp->cn, inn->cp.  The sampled current then
* accumulates with alternating sign in A and B, and an output taken as copies of A+ and B-
* (o+) and of A- and B+ (o-) is alpha(1 + 1/z) times the running sum: a bilinear integrator.
* The memory gates are ports (ga+, ga-, gb+, gb-) so that the cint cells hang their copies on them.
* bn, bp: cascode gate biases from the leaf's cbias.
.subckt icore vdda vss p1 p1e p2 p2e inp inn gap gan gbp gbn bn bp wk=1u wsw=3u wdum=1.8u ncm=8
* memories: 64 units each (gmemc), every copy a count of the same unit (baksif/synth.py)
XMAp vdda vss gap cp bn bp gmemc
XMBp vdda vss gbp cp bn bp gmemc
XMAn vdda vss gan cn bn bp gmemc
XMBn vdda vss gbn cn bn bp gmemc
* memory switches open on the early phases, before the input stops (architecture, clkgen).
* wsw = 3u (reviews R26, R27; doc/design-notes.md "The phase budget"): benches/phase.sp, the
* 64-unit memory with its 30 copy units, its partner, cmc, the S/H before it and the real
* clocks, reads the error a full-scale step leaves at the phase end (quarter state, core's
* own part) -0.60 / -0.45 / -0.16 % for w = 8 / 4 / 2 um at slow_cold with the old cmc, and
* w = 1u rings (a transfer gains 1.4 %).  The switch's resistance (0.8-1.5 kOhm for 4u at
* slow_cold, quiescent node to full-scale peak; x 4/3 for 3u) keeps the node's swing
* between the two memories' gate voltages off the gate while the node settles; a wide
* switch passes it on.  3u sits between 2u (best at slow_cold) and the 1u that rings.
XSAp gap cp p1e vss nsw w={wsw}
XSBp gbp cp p2e vss nsw w={wsw}
XSAn gan cn p1e vss nsw w={wsw}
XSBn gbn cn p2e vss nsw w={wsw}
* dummies, 0.6 of the switch (1.8/0.3 um), shorted on each gate, on while that memory holds
* (the other early phase): they take back the channel charge its switch leaves.  Sized on
* the 32-unit memory first (benches/memstep.sp: without dummies 0.77 % a transfer of
* signal-dependent charge at slow_cold, with 0.6 of the switch 0.00 / 0.17 / 0.30 % at
* slow_cold / tt / fast_hot).  Each dummy turns off on the edge that freezes its partner
* (review R27): driven instead from p1/p2, so that it lets go 2.5 ns after the partner has
* frozen, the phase bench read the same loss a transfer within 0.002 % at slow_cold
* (doc/design-notes.md "The phase budget").  The constant part is common to the halves.
XDAp gap gap p2e vss nsw w={wdum}
XDBp gbp gbp p1e vss nsw w={wdum}
XDAn gan gan p2e vss nsw w={wdum}
XDBn gbn gbn p1e vss nsw w={wdum}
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
* common-mode control, ncm = 8 units an array (16 of gate on each node where it was 32):
* the 16-unit arrays were 39 / 45 / 38 % of the node's capacitance at tt / slow_cold /
* fast_hot (AC at the quiescent point); halved, the common mode still decays to 0.73 of
* itself a period through the whole core's loops (linear phase model) and in benches/cmkick.sp
XCM vdda vss cp cn bn bp cmc n={ncm}
.ends icore

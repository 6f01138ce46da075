* icore: one balanced double-sampling bilinear SI integrator core (Worapishet, final research
* report, 2004, section 2.3).  Side + is node cp with memories A+ (samples on phi1) and B+
* (samples on phi2) back to back; side - is cn with A- and B-.  The balanced input inp/inn
* is commutated: phi1 inp->cp, inn->cn; phi2 inp->cn, inn->cp.  The sampled current then
* accumulates with alternating sign in A and B, and an output taken as copies of A+ and B-
* (o+) and of A- and B+ (o-) is alpha(1 + 1/z) times the running sum: a bilinear integrator.
* The memory gates are ports (ga+, ga-, gb+, gb-) so that the cint cells hang their copies on them.
.subckt icore vdda vss p1 p1e p2 p2e inp inn gap gan gbp gbn
XMAp vdda vss gap cp gmem
XMBp vdda vss gbp cp gmem
XMAn vdda vss gan cn gmem
XMBn vdda vss gbn cn gmem
* memory switches open on the early phases, before the input stops (architecture, clkgen);
* w=2u: R_on about 1 kOhm at typical against about 0.7 pF of gate and copies, inside tau
* (at slow_cold 1.5-4 kOhm, over R4's tau/10: doc/design-notes.md)
XSAp gap cp p1e vss nsw w=2u
XSBp gbp cp p2e vss nsw w=2u
XSAn gan cn p1e vss nsw w=2u
XSBn gbn cn p2e vss nsw w=2u
* commutating input switches: in series with current sources, so default size
XK1 inp cp p1 vss nsw
XK2 inn cn p1 vss nsw
XK3 inp cn p2 vss nsw
XK4 inn cp p2 vss nsw
XCM vdda vss cp cn cmc
.ends icore

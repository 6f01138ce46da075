* coreload: a load on vdda that draws a switched current like the filter core's
* Ports: vdda, vss, and the two clock phases p1, p2 (from a clkgen, as the core's switches).
* Parameter n: 1 for today's core (about 0.55 mA at typical), 2 for a core of twice the current.
* Built from the core's own unit (the memory's PMOS 24u/3u over NMOS 6u/3u, diode-connected,
* J = 8 uA at typical), in three groups:
*  - static: 62n units, always on (the core's bias current);
*  - bank A: 4n units whose NMOS sources return to vss through an NMOS switch on p1;
*  - bank B: 4n units, the same on p2.
* So the current steps down and up at every phase edge: 66n units in either phase and 62n in
* each non-overlap gap (a notch of 4n J, 32n uA at typical, for 2-3 ns), and each bank's node
* recharges from vdda when its switch closes.
* Sized against the first core's ripple: 0.021-0.036 % p-p on 600 pF in the tone bench
* (three corners), about 0.1-0.2 pC a phase.  A first cut with unequal banks (5n and 4n: a
* standing A/B step of one unit) read 0.149 % on 600 pF at n = 2, tt (greg_start), about
* three times the first core per mA, so the A/B step was dropped; the notch alone moves
* about 0.08n pC a phase (estimate: 32n uA x 2.5 ns) plus the banks' recharge.
* Written as single devices with m = count (one device a group): m= on a subcircuit with no
* parameters fails in ngspice once any subcircuit has them.
.subckt coreload vdda vss p1 p2 n=1
* static units
XSP ns ns vdda vdda sg13_lv_pmos w=24u l=3u m={62*n}
XSN ns ns vss vss sg13_lv_nmos w=6u l=3u m={62*n}
* bank A, on in phase 1
XAP na na vdda vdda sg13_lv_pmos w=24u l=3u m={4*n}
XAN na na sa vss sg13_lv_nmos w=6u l=3u m={4*n}
* switch: 1 um / 0.13 um a unit, about 30 mV across it at 8 uA (tt)
XAS sa p1 vss vss sg13_lv_nmos w=1u l=0.13u m={4*n}
* bank B, on in phase 2
XBP nb nb vdda vdda sg13_lv_pmos w=24u l=3u m={4*n}
XBN nb nb sb vss sg13_lv_nmos w=6u l=3u m={4*n}
XBS sb p2 vss vss sg13_lv_nmos w=1u l=0.13u m={4*n}
.ends coreload

* sh: balanced double-sampling SI sample-and-hold (Worapishet, final research report, 2004,
* section 2.2), one per path.  Pair U samples the input on phi1 and delivers it on phi2;
* pair L samples on phi2 and delivers on phi1, so the input always sees one sampling pair
* and the output always carries one held sample: out = -k*alpha1 * in(n-1), a pure delay,
* which keeps the filter's response the bilinear prototype's (baksif/synth.py).
* Each memory is a unit gmem plus an output copy of ratio 0.3208 that samples WITH it (its
* drain on the memory's node during sampling) and moves to the output while holding:
* the copy then carries 0.3208/1.3208 = 0.2429 = k*alpha1 of the sampled current.
* While holding, the rest of the pair (the gmem parts) is parked by shorting its two nodes:
* the differential held currents cancel there and the common mode goes into cmc.
.subckt sh vdda vss p1 p1e p2 p2e inp inn outp outn
* ---- pair U: samples on phi1 (gates on p1e), delivers on phi2
XMUp vdda vss gup up gmem
XCUp vdda vss gup cup gcopy a=0.3208
XMUn vdda vss gun un gmem
XCUn vdda vss gun cun gcopy a=0.3208
* gate switches, opened early; w=2u, R_on*C inside tau at typical (not yet R4's tau/10 at
* slow_cold: doc/design-notes.md)
XSGUp gup up p1e vss nsw w=2u
XSGUn gun un p1e vss nsw w=2u
* input onto the sampling pair
XSIUp inp up p1 vss nsw
XSIUn inn un p1 vss nsw
* copy drain: on the memory node while sampling, on the output while holding
XSCUp1 cup up p1 vss nsw
XSCUn1 cun un p1 vss nsw
XSCUp2 cup outp p2 vss nsw
XSCUn2 cun outn p2 vss nsw
* park the held gmem parts: short the pair's nodes while holding
XSPU up un p2 vss nsw w=2u
XCMU vdda vss up un cmc
* ---- pair L: samples on phi2 (gates on p2e), delivers on phi1
XMLp vdda vss glp lp gmem
XCLp vdda vss glp clp gcopy a=0.3208
XMLn vdda vss gln ln gmem
XCLn vdda vss gln cln gcopy a=0.3208
XSGLp glp lp p2e vss nsw w=2u
XSGLn gln ln p2e vss nsw w=2u
XSILp inp lp p2 vss nsw
XSILn inn ln p2 vss nsw
XSCLp1 clp lp p2 vss nsw
XSCLn1 cln ln p2 vss nsw
XSCLp2 clp outp p1 vss nsw
XSCLn2 cln outn p1 vss nsw
XSPL lp ln p1 vss nsw w=2u
XCML vdda vss lp ln cmc
.ends sh

* sh: balanced double-sampling SI sample-and-hold (Worapishet, final research report, 2004,
* section 2.2), one per path.  Pair U samples the input on phi1 and delivers it on phi2;
* pair L samples on phi2 and delivers on phi1, so the input always sees one sampling pair
* and the output always carries one held sample: out = -k*alpha1 * in(n-1), a pure delay,
* which keeps the filter's response the bilinear prototype's (baksif/synth.py).
* Each memory is 4 units of the cascoded unit (gcopy n=4, the S/H's own memory size) plus
* an output copy of 31 units that samples WITH it (its drain on the memory's node during
* sampling) and moves to the output while holding: the copy then carries 31/35 = 0.8857 of
* the sampled current, k1*alpha1 = 0.8845 to the nearest count (baksif/synth.py, k1 = 9.10).
* A gain near 1 needs the copy large against the memory.  The S/H's sampled noise rides
* with the signal, and at a given tau a smaller G samples less noise current: the pair's
* 35 units of 64 are 0.55 of a memory's G (baksif/budget.py part a'; the 32-unit circuit's
* 16 + 13 units of 32 were 0.91).
* While holding, the rest of the pair (the memory parts) is parked by shorting its two nodes:
* the differential held currents cancel there and the common mode goes into cmc.
.subckt sh vdda vss p1 p1e p2 p2e inp inn outp outn
* cascode biases for this block's cells: cbiast (cells/cbias.sp), whose bn follows the
* NMOS threshold, so a held memory keeps its current at full scale
* (its held copies drive cint1's node)
XB vdda vss bn bp cbiast
* ---- pair U: samples on phi1 (gates on p1e), delivers on phi2
XMUp vdda vss gup up bn bp gcopy n=4
XCUp vdda vss gup cup bn bp gcopy n=31
XMUn vdda vss gun un bn bp gcopy n=4
XCUn vdda vss gun cun bn bp gcopy n=31
* gate switches, opened early; w=4u (benches/memstep.sp); here the gate holds 35 units
* (memory and copy), less than the integrators' 94-101 (icore takes 3u and a lighter cmc,
* review R26; the S/H keeps 4u and the 16-unit cmc: its own settling, -0.5 to -0.8 % of a
* full-scale step at the phase end in benches/phase.sp, comes back two phases later and
* moves the band edges by under 0.04 dB: (1 - d) + d z^-2 with d = 0.8 %)
XSGUp gup up p1e vss nsw w=4u
XSGUn gun un p1e vss nsw w=4u
* dummies on the gates while holding (as in icore): take back the switches' channel charge
XDGUp gup gup p2e vss nsw w=2.4u
XDGUn gun gun p2e vss nsw w=2.4u
* input onto the sampling pair, 8u: the mixer's current flows INTO the node, so the switch's
* source is the node; at slow_cold a 1u switch drops 94 mV at 10 uA into a 0.45 V node and
* the Norton source's 200 kOhm then takes a share of the peaks (cells/icore.sp)
XSIUp inp up p1 vss nsw w=8u
XSIUn inn un p1 vss nsw w=8u
* copy drain: on the memory node while sampling, on the output while holding (4u on the
* output: the held copy sources into cint1's node at its peaks, 8.9 uA at full scale)
XSCUp1 cup up p1 vss nsw
XSCUn1 cun un p1 vss nsw
XSCUp2 cup outp p2 vss nsw w=4u
XSCUn2 cun outn p2 vss nsw w=4u
* park the held memory parts: short the pair's nodes while holding
XSPU up un p2 vss nsw w=2u
XCMU vdda vss up un bn bp cmc
* ---- pair L: samples on phi2 (gates on p2e), delivers on phi1
XMLp vdda vss glp lp bn bp gcopy n=4
XCLp vdda vss glp clp bn bp gcopy n=31
XMLn vdda vss gln ln bn bp gcopy n=4
XCLn vdda vss gln cln bn bp gcopy n=31
XSGLp glp lp p2e vss nsw w=4u
XSGLn gln ln p2e vss nsw w=4u
XDGLp glp glp p1e vss nsw w=2.4u
XDGLn gln gln p1e vss nsw w=2.4u
XSILp inp lp p2 vss nsw w=8u
XSILn inn ln p2 vss nsw w=8u
XSCLp1 clp lp p2 vss nsw
XSCLn1 cln ln p2 vss nsw
XSCLp2 clp outp p1 vss nsw w=4u
XSCLn2 cln outn p1 vss nsw w=4u
XSPL lp ln p1 vss nsw w=2u
XCML vdda vss lp ln bn bp cmc
.ends sh

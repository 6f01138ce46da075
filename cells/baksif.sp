* baksif: third-order complex channel filter in class AB switched currents, top level.
* Wiring and estimated wire loads only; every block is its own file.  Signs follow the
* connection table of baksif/synth.py: 'straight' joins + to +, 'swapped' + to -.
* Included by the benches (never listed as a cell): its leaves are the signed-off cells.
.subckt baksif vdd vss clk iip iin iqp iqn oip oin oqp oqn vdda
XCLK vdd vss clk p1 p1e p2 p2e clkgen
XREG vdd vss vdda greg
* S/H, one per path: inputs are the mixer's current nodes
XSHI vdda vss p1 p1e p2 p2e iip iin c1ip c1in sh
XSHQ vdda vss p1 p1e p2 p2e iqp iqn c1qp c1qn sh
* cint1: S/H straight into its inputs; its forward alpha2 copies go SWAPPED into cint2
XC1 vdda vss p1 p1e p2 p2e c1ip c1in c1qp c1qn c2in c2ip c2qn c2qp cint1
* cint2: backward alpha1 STRAIGHT into cint1; forward alpha3 SWAPPED into cint3
XC2 vdda vss p1 p1e p2 p2e c2ip c2in c2qp c2qn c3in c3ip c3qn c3qp c1ip c1in c1qp c1qn cint2
* cint3: backward alpha2 STRAIGHT into cint2; output alpha_out straight to the pins
XC3 vdda vss p1 p1e p2 p2e c3ip c3in c3qp c3qn c2ip c2in c2qp c2qn oip oin oqp oqn cint3
* estimated wire loads of the blocks not yet drawn: about 20 fF for each summing net that
* runs between blocks (a few hundred um of metal 2-3), and the clock wiring below.  Kit MIM
* capacitors; 3.6 um square is about 20 fF.  cint1 is drawn: its summing nodes c1* carry
* their extracted wiring (about 0.39 pF each) and have no estimate here.
XW5 c2ip vss cap_cmim w=3.6u l=3.6u
XW6 c2in vss cap_cmim w=3.6u l=3.6u
XW7 c2qp vss cap_cmim w=3.6u l=3.6u
XW8 c2qn vss cap_cmim w=3.6u l=3.6u
XW9 c3ip vss cap_cmim w=3.6u l=3.6u
XW10 c3in vss cap_cmim w=3.6u l=3.6u
XW11 c3qp vss cap_cmim w=3.6u l=3.6u
XW12 c3qn vss cap_cmim w=3.6u l=3.6u
XW13 oip vss cap_cmim w=3.6u l=3.6u
XW14 oin vss cap_cmim w=3.6u l=3.6u
XW15 oqp vss cap_cmim w=3.6u l=3.6u
XW16 oqn vss cap_cmim w=3.6u l=3.6u
* clock wires (review R25): the whole filter's clock wiring, about 0.9 pF a phase, less the
* 0.2 pF that cint1's extraction already carries (cint1 is simulated from it in every
* whole-filter bench): 0.7 pF a phase here, 21.55 um square MIM each (465 um2 x 1.5 fF/um2
* + 86 um x 0.04 fF/um, typical).  The clock wire of each block, from cint1's extraction
* (make extracted; p1 / p2 / p1e / p2e 0.198 / 0.193 / 0.198 / 0.200 pF, to ground and to
* the other nets, nearly all of it the clock spines that run the block's height on both
* sides, so it follows the block's size and not its switch count: p1e has twice p1's
* switches and the same wire) scaled by each block's device area (scripts/area.py):
*   cint2  0.198 pF x 33306 / 31380 um2 = 0.21 pF  (same switches as cint1: two cores, 8 um
*          commutating switches, 4 um gate switches and 2.4 um dummies)
*   cint3  0.198 pF x 32205 / 31380 um2 = 0.20 pF  (same switches)
*   two S/H 0.198 pF x 20356 / 31380 um2 = 0.13 pF, taken as 0.15 pF for the lanes to their
*          14 switches on p1 and p2 (cint1 has 8)
*   top routing: the four clocks as one shielded bundle from clkgen past the five blocks,
*          about 1.2 mm of Metal3 (the filter drawn as cint1 is about 1.3 mm2, review R29) at
*          about 0.12 fF/um (two neighbours at 0.7 um, 58 aF/um each, and ground): 0.15 pF
*   sum 0.71 pF, taken as 0.7 pF; with cint1's 0.2 pF the filter's clock wire is 0.9 pF a
*   phase (the review's figure is about 0.8 pF)
XW17 p1 vss cap_cmim w=21.55u l=21.55u
XW18 p1e vss cap_cmim w=21.55u l=21.55u
XW19 p2 vss cap_cmim w=21.55u l=21.55u
XW20 p2e vss cap_cmim w=21.55u l=21.55u
.ends baksif

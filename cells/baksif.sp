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
* runs between blocks (a few hundred um of metal 2-3), 0.2 pF on each clock phase that
* reaches every switch of the core.  Kit MIM capacitors; 3.6 um square is about 20 fF.
* cint1 is drawn: its summing nodes c1* carry their extracted wiring (about 0.39 pF each)
* and have no estimate here.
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
* clock wires: 0.2 pF a phase, 11.5 um square MIM each
XW17 p1 vss cap_cmim w=11.5u l=11.5u
XW18 p1e vss cap_cmim w=11.5u l=11.5u
XW19 p2 vss cap_cmim w=11.5u l=11.5u
XW20 p2e vss cap_cmim w=11.5u l=11.5u
.ends baksif

* cint1: first complex bilinear integrator, I and Q balanced cores with damping and the
* +/-alpha0 cross-coupling that shifts the low-pass to +1 MHz (Worapishet, final research
* report, 2004, section 3.2).  Inputs ini+/- and inq+/- are summing nodes: the S/H copies
* (k*alpha1) and the backward copies of cint2 (alpha1) drain into them.  Outputs fwi/fwq
* are the forward copies (alpha2) for cint2.  Coefficients: baksif/synth.py table.
* An output terminal o+ is a copy of A+ plus a copy of B-, o- of A- and B+ (see icore).
.subckt cint1 vdda vss p1 p1e p2 p2e inip inin inqp inqn fwip fwin fwqp fwqn
* cascode biases for this block's cells: cbiast (cells/cbias.sp), whose bn follows the
* NMOS threshold, so a held memory keeps its current at full scale: with k1 = 9.10 cint1's
* states reach 34 uA at full scale, slow_cold, near cint2's 39 uA (layout/cint1.py draws
* this netlist: cbiast, 8u switches as two 4u fingers, 64-unit counts)
XB vdda vss bn bp cbiast
* commutating switches 8u wide, as cint2 and cint3: the node rises to 0.5-0.56 V at full
* scale (cells/icore.sp)
XCI vdda vss p1 p1e p2 p2e inip inin giap gian gibp gibn bn bp icore wk=8u
XCQ vdda vss p1 p1e p2 p2e inqp inqn gqap gqan gqbp gqbn bn bp icore wk=8u
* damping, straight (o+ into in+): the prototype's source resistor, alpha1 = 0.0972:
* 6 units of 64 = 0.0938 (nearest count; the cascoded memories' leak adds 0.001-0.003)
XDIp1 vdda vss giap inip bn bp gcopy n=6
XDIp2 vdda vss gibn inip bn bp gcopy n=6
XDIn1 vdda vss gian inin bn bp gcopy n=6
XDIn2 vdda vss gibp inin bn bp gcopy n=6
XDQp1 vdda vss gqap inqp bn bp gcopy n=6
XDQp2 vdda vss gqbn inqp bn bp gcopy n=6
XDQn1 vdda vss gqan inqn bn bp gcopy n=6
XDQn2 vdda vss gqbp inqn bn bp gcopy n=6
* cross, alpha0 = 0.2521: 16 units of 64 = 0.2500; Q into I straight (-alpha0), I into Q
* swapped (+alpha0)
XXQIp1 vdda vss gqap inip bn bp gcopy n=16
XXQIp2 vdda vss gqbn inip bn bp gcopy n=16
XXQIn1 vdda vss gqan inin bn bp gcopy n=16
XXQIn2 vdda vss gqbp inin bn bp gcopy n=16
XXIQn1 vdda vss giap inqn bn bp gcopy n=16
XXIQn2 vdda vss gibn inqn bn bp gcopy n=16
XXIQp1 vdda vss gian inqp bn bp gcopy n=16
XXIQp2 vdda vss gibp inqp bn bp gcopy n=16
* forward to cint2, alpha2 k2/k1 = 0.1256: 8 units of 64 = 0.1250 (the top wires them
* swapped into cint2; k1 = 9.10, twice the 32-unit circuit's, review R13 attempt 3)
XFIp1 vdda vss giap fwip bn bp gcopy n=8
XFIp2 vdda vss gibn fwip bn bp gcopy n=8
XFIn1 vdda vss gian fwin bn bp gcopy n=8
XFIn2 vdda vss gibp fwin bn bp gcopy n=8
XFQp1 vdda vss gqap fwqp bn bp gcopy n=8
XFQp2 vdda vss gqbn fwqp bn bp gcopy n=8
XFQn1 vdda vss gqan fwqn bn bp gcopy n=8
XFQn2 vdda vss gqbp fwqn bn bp gcopy n=8
.ends cint1

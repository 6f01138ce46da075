* cint1: first complex bilinear integrator, I and Q balanced cores with damping and the
* +/-alpha0 cross-coupling that shifts the low-pass to +1 MHz (Worapishet, final research
* report, 2004, section 3.2).  Inputs ini+/- and inq+/- are summing nodes: the S/H copies
* (k*alpha1) and the backward copies of cint2 (alpha1) drain into them.  Outputs fwi/fwq
* are the forward copies (alpha2) for cint2.  Coefficients: baksif/synth.py table.
* An output terminal o+ is a copy of A+ plus a copy of B-, o- of A- and B+ (see icore).
.subckt cint1 vdda vss p1 p1e p2 p2e inip inin inqp inqn fwip fwin fwqp fwqn
XCI vdda vss p1 p1e p2 p2e inip inin giap gian gibp gibn icore
XCQ vdda vss p1 p1e p2 p2e inqp inqn gqap gqan gqbp gqbn icore
* damping, straight (o+ into in+): the prototype's source resistor, alpha1 = 0.0972 less
* half the integrator leak (0.045 at typical, baksif/synth.py LEAK_TT): 0.0522
XDIp1 vdda vss giap inip gcopy a=0.0522
XDIp2 vdda vss gibn inip gcopy a=0.0522
XDIn1 vdda vss gian inin gcopy a=0.0522
XDIn2 vdda vss gibp inin gcopy a=0.0522
XDQp1 vdda vss gqap inqp gcopy a=0.0522
XDQp2 vdda vss gqbn inqp gcopy a=0.0522
XDQn1 vdda vss gqan inqn gcopy a=0.0522
XDQn2 vdda vss gqbp inqn gcopy a=0.0522
* cross, alpha0 = 0.2521: Q into I straight (-alpha0), I into Q swapped (+alpha0)
XXQIp1 vdda vss gqap inip gcopy a=0.2521
XXQIp2 vdda vss gqbn inip gcopy a=0.2521
XXQIn1 vdda vss gqan inin gcopy a=0.2521
XXQIn2 vdda vss gqbp inin gcopy a=0.2521
XXIQn1 vdda vss giap inqn gcopy a=0.2521
XXIQn2 vdda vss gibn inqn gcopy a=0.2521
XXIQp1 vdda vss gian inqp gcopy a=0.2521
XXIQp2 vdda vss gibp inqp gcopy a=0.2521
* forward to cint2, alpha2 = 0.1414 (the top wires them swapped into cint2)
XFIp1 vdda vss giap fwip gcopy a=0.1414
XFIp2 vdda vss gibn fwip gcopy a=0.1414
XFIn1 vdda vss gian fwin gcopy a=0.1414
XFIn2 vdda vss gibp fwin gcopy a=0.1414
XFQp1 vdda vss gqap fwqp gcopy a=0.1414
XFQp2 vdda vss gqbn fwqp gcopy a=0.1414
XFQn1 vdda vss gqan fwqn gcopy a=0.1414
XFQn2 vdda vss gqbp fwqn gcopy a=0.1414
.ends cint1

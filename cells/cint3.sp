* cint3: third complex bilinear integrator (the prototype's load capacitor) with damping
* alpha3 (the load resistor), backward copies alpha2 for cint2 and the output copies
* alpha_out = 0.8006, which set 0 dB at +1 MHz with state scaling k = 2.5 (baksif/synth.py).
.subckt cint3 vdda vss p1 p1e p2 p2e inip inin inqp inqn bkip bkin bkqp bkqn oip oin oqp oqn
XCI vdda vss p1 p1e p2 p2e inip inin giap gian gibp gibn icore
XCQ vdda vss p1 p1e p2 p2e inqp inqn gqap gqan gqbp gqbn icore
* damping, straight: the load resistor, alpha3 = 0.0972 less half the integrator leak
* (0.045 at typical, baksif/synth.py LEAK_TT): 0.0522
XDIp1 vdda vss giap inip gcopy a=0.0522
XDIp2 vdda vss gibn inip gcopy a=0.0522
XDIn1 vdda vss gian inin gcopy a=0.0522
XDIn2 vdda vss gibp inin gcopy a=0.0522
XDQp1 vdda vss gqap inqp gcopy a=0.0522
XDQp2 vdda vss gqbn inqp gcopy a=0.0522
XDQn1 vdda vss gqan inqn gcopy a=0.0522
XDQn2 vdda vss gqbp inqn gcopy a=0.0522
* cross, alpha0 = 0.2521: Q into I straight, I into Q swapped
XXQIp1 vdda vss gqap inip gcopy a=0.2521
XXQIp2 vdda vss gqbn inip gcopy a=0.2521
XXQIn1 vdda vss gqan inin gcopy a=0.2521
XXQIn2 vdda vss gqbp inin gcopy a=0.2521
XXIQn1 vdda vss giap inqn gcopy a=0.2521
XXIQn2 vdda vss gibn inqn gcopy a=0.2521
XXIQp1 vdda vss gian inqp gcopy a=0.2521
XXIQp2 vdda vss gibp inqp gcopy a=0.2521
* backward to cint2, alpha2 = 0.1414 (wired straight at the top)
XBIp1 vdda vss giap bkip gcopy a=0.1414
XBIp2 vdda vss gibn bkip gcopy a=0.1414
XBIn1 vdda vss gian bkin gcopy a=0.1414
XBIn2 vdda vss gibp bkin gcopy a=0.1414
XBQp1 vdda vss gqap bkqp gcopy a=0.1414
XBQp2 vdda vss gqbn bkqp gcopy a=0.1414
XBQn1 vdda vss gqan bkqn gcopy a=0.1414
XBQn2 vdda vss gqbp bkqn gcopy a=0.1414
* output to the limiter, alpha_out = 0.8006, straight
XOIp1 vdda vss giap oip gcopy a=0.8006
XOIp2 vdda vss gibn oip gcopy a=0.8006
XOIn1 vdda vss gian oin gcopy a=0.8006
XOIn2 vdda vss gibp oin gcopy a=0.8006
XOQp1 vdda vss gqap oqp gcopy a=0.8006
XOQp2 vdda vss gqbn oqp gcopy a=0.8006
XOQn1 vdda vss gqan oqn gcopy a=0.8006
XOQn2 vdda vss gqbp oqn gcopy a=0.8006
.ends cint3

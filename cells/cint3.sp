* cint3: third complex bilinear integrator (the prototype's load capacitor) with damping
* alpha3 (the load resistor), backward copies alpha2 for cint2 and the output copies
* alpha_out, 7 units of 64 = 0.1094, which sets 0 dB at +1 MHz with cint3's states scaled
* by k3 = 18.3 (baksif/synth.py).
.subckt cint3 vdda vss p1 p1e p2 p2e inip inin inqp inqn bkip bkin bkqp bkqn oip oin oqp oqn
* cascode biases for this block's cells: cbiast (cells/cbias.sp), whose bn follows the
* NMOS threshold, so a held memory keeps its current at full scale
* (its states reach 49 uA at full scale, slow_cold)
XB vdda vss bn bp cbiast
* commutating switches 8u wide: the node rises to 0.5-0.56 V at full scale (cells/icore.sp)
XCI vdda vss p1 p1e p2 p2e inip inin giap gian gibp gibn bn bp icore wk=8u
XCQ vdda vss p1 p1e p2 p2e inqp inqn gqap gqan gqbp gqbn bn bp icore wk=8u
* damping, straight: the load resistor, alpha3 = 0.0972: 6 units of 64 = 0.0938 (nearest
* count; the cascoded memories' leak adds 0.001-0.003)
XDIp1 vdda vss giap inip bn bp gcopy n=6
XDIp2 vdda vss gibn inip bn bp gcopy n=6
XDIn1 vdda vss gian inin bn bp gcopy n=6
XDIn2 vdda vss gibp inin bn bp gcopy n=6
XDQp1 vdda vss gqap inqp bn bp gcopy n=6
XDQp2 vdda vss gqbn inqp bn bp gcopy n=6
XDQn1 vdda vss gqan inqn bn bp gcopy n=6
XDQn2 vdda vss gqbp inqn bn bp gcopy n=6
* cross, alpha0 = 0.2521: 16 units of 64 = 0.2500; Q into I straight, I into Q swapped
XXQIp1 vdda vss gqap inip bn bp gcopy n=16
XXQIp2 vdda vss gqbn inip bn bp gcopy n=16
XXQIn1 vdda vss gqan inin bn bp gcopy n=16
XXQIn2 vdda vss gqbp inin bn bp gcopy n=16
XXIQn1 vdda vss giap inqn bn bp gcopy n=16
XXIQn2 vdda vss gibn inqn bn bp gcopy n=16
XXIQp1 vdda vss gian inqp bn bp gcopy n=16
XXIQp2 vdda vss gibp inqp bn bp gcopy n=16
* backward to cint2, alpha2 k2/k3 = 0.0625: 4 units of 64 (wired straight at the top)
XBIp1 vdda vss giap bkip bn bp gcopy n=4
XBIp2 vdda vss gibn bkip bn bp gcopy n=4
XBIn1 vdda vss gian bkin bn bp gcopy n=4
XBIn2 vdda vss gibp bkin bn bp gcopy n=4
XBQp1 vdda vss gqap bkqp bn bp gcopy n=4
XBQp2 vdda vss gqbn bkqp bn bp gcopy n=4
XBQn1 vdda vss gqan bkqn bn bp gcopy n=4
XBQn2 vdda vss gqbp bkqn bn bp gcopy n=4
* output to the limiter, alpha_out = 0.1094: 7 units of 64, straight
XOIp1 vdda vss giap oip bn bp gcopy n=7
XOIp2 vdda vss gibn oip bn bp gcopy n=7
XOIn1 vdda vss gian oin bn bp gcopy n=7
XOIn2 vdda vss gibp oin bn bp gcopy n=7
XOQp1 vdda vss gqap oqp bn bp gcopy n=7
XOQp2 vdda vss gqbn oqp bn bp gcopy n=7
XOQn1 vdda vss gqan oqn bn bp gcopy n=7
XOQn2 vdda vss gqbp oqn bn bp gcopy n=7
.ends cint3

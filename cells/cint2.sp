* cint2: second complex bilinear integrator (the prototype's inductor), no damping.
* Inputs ini/inq sum cint1's forward copies (alpha2) and cint3's backward copies (alpha2).
* Outputs: fwi/fwq forward copies alpha3 for cint3, bki/bkq backward copies alpha1 for
* cint1 (each current carries its destination's coefficient, design review R1), each scaled
* by the per-integrator state scaling (baksif/synth.py: k1 = 9.10, k2 = 8.09, k3 = 18.3).
* No leak trim: the cascoded memories leave g_out/G at 0.11-0.29 % (cells/gcopy.sp).
.subckt cint2 vdda vss p1 p1e p2 p2e inip inin inqp inqn fwip fwin fwqp fwqn bkip bkin bkqp bkqn
* cascode biases for this block's cells: cbiast (cells/cbias.sp), whose bn follows the
* NMOS threshold, so a held memory keeps its current at full scale
* (its states reach 39 uA at full scale, slow_cold)
XB vdda vss bn bp cbiast
* commutating switches 8u wide: the node rises to 0.5-0.56 V at full scale (cells/icore.sp)
XCI vdda vss p1 p1e p2 p2e inip inin giap gian gibp gibn bn bp icore wk=8u
XCQ vdda vss p1 p1e p2 p2e inqp inqn gqap gqan gqbp gqbn bn bp icore wk=8u
* cross, alpha0 = 0.2521: 16 units of 64 = 0.2500; Q into I straight, I into Q swapped
XXQIp1 vdda vss gqap inip bn bp gcopy n=16
XXQIp2 vdda vss gqbn inip bn bp gcopy n=16
XXQIn1 vdda vss gqan inin bn bp gcopy n=16
XXQIn2 vdda vss gqbp inin bn bp gcopy n=16
XXIQn1 vdda vss giap inqn bn bp gcopy n=16
XXIQn2 vdda vss gibn inqn bn bp gcopy n=16
XXIQp1 vdda vss gian inqp bn bp gcopy n=16
XXIQp2 vdda vss gibp inqp bn bp gcopy n=16
* forward to cint3, alpha3 k3/k2 = 0.2198: 14 units of 64 = 0.2188 (wired swapped at the top)
XFIp1 vdda vss giap fwip bn bp gcopy n=14
XFIp2 vdda vss gibn fwip bn bp gcopy n=14
XFIn1 vdda vss gian fwin bn bp gcopy n=14
XFIn2 vdda vss gibp fwin bn bp gcopy n=14
XFQp1 vdda vss gqap fwqp bn bp gcopy n=14
XFQp2 vdda vss gqbn fwqp bn bp gcopy n=14
XFQn1 vdda vss gqan fwqn bn bp gcopy n=14
XFQn2 vdda vss gqbp fwqn bn bp gcopy n=14
* backward to cint1, alpha1 k1/k2 = 0.1094: 7 units of 64 (wired straight at the top)
XBIp1 vdda vss giap bkip bn bp gcopy n=7
XBIp2 vdda vss gibn bkip bn bp gcopy n=7
XBIn1 vdda vss gian bkin bn bp gcopy n=7
XBIn2 vdda vss gibp bkin bn bp gcopy n=7
XBQp1 vdda vss gqap bkqp bn bp gcopy n=7
XBQp2 vdda vss gqbn bkqp bn bp gcopy n=7
XBQn1 vdda vss gqan bkqn bn bp gcopy n=7
XBQn2 vdda vss gqbp bkqn bn bp gcopy n=7
.ends cint2

* cint2: second complex bilinear integrator (the prototype's inductor), no damping.
* Inputs ini/inq sum cint1's forward copies (alpha2) and cint3's backward copies (alpha2).
* Outputs: fwi/fwq forward copies alpha3 for cint3, bki/bkq backward copies alpha1 for
* cint1 (each current carries its destination's coefficient, design review R1).
.subckt cint2 vdda vss p1 p1e p2 p2e inip inin inqp inqn fwip fwin fwqp fwqn bkip bkin bkqp bkqn
XCI vdda vss p1 p1e p2 p2e inip inin giap gian gibp gibn icore
XCQ vdda vss p1 p1e p2 p2e inqp inqn gqap gqan gqbp gqbn icore
* leak trim, 0.045 = half the integrator leak at typical (baksif/synth.py LEAK_TT),
* swapped (o+ into in-): a negative damping that cancels the leak's damping
XTIn1 vdda vss giap inin gcopy a=0.045
XTIn2 vdda vss gibn inin gcopy a=0.045
XTIp1 vdda vss gian inip gcopy a=0.045
XTIp2 vdda vss gibp inip gcopy a=0.045
XTQn1 vdda vss gqap inqn gcopy a=0.045
XTQn2 vdda vss gqbn inqn gcopy a=0.045
XTQp1 vdda vss gqan inqp gcopy a=0.045
XTQp2 vdda vss gqbp inqp gcopy a=0.045
* cross, alpha0 = 0.2521: Q into I straight, I into Q swapped
XXQIp1 vdda vss gqap inip gcopy a=0.2521
XXQIp2 vdda vss gqbn inip gcopy a=0.2521
XXQIn1 vdda vss gqan inin gcopy a=0.2521
XXQIn2 vdda vss gqbp inin gcopy a=0.2521
XXIQn1 vdda vss giap inqn gcopy a=0.2521
XXIQn2 vdda vss gibn inqn gcopy a=0.2521
XXIQp1 vdda vss gian inqp gcopy a=0.2521
XXIQp2 vdda vss gibp inqp gcopy a=0.2521
* forward to cint3, alpha3 = 0.0972 (wired swapped at the top)
XFIp1 vdda vss giap fwip gcopy a=0.0972
XFIp2 vdda vss gibn fwip gcopy a=0.0972
XFIn1 vdda vss gian fwin gcopy a=0.0972
XFIn2 vdda vss gibp fwin gcopy a=0.0972
XFQp1 vdda vss gqap fwqp gcopy a=0.0972
XFQp2 vdda vss gqbn fwqp gcopy a=0.0972
XFQn1 vdda vss gqan fwqn gcopy a=0.0972
XFQn2 vdda vss gqbp fwqn gcopy a=0.0972
* backward to cint1, alpha1 = 0.0972 (wired straight at the top)
XBIp1 vdda vss giap bkip gcopy a=0.0972
XBIp2 vdda vss gibn bkip gcopy a=0.0972
XBIn1 vdda vss gian bkin gcopy a=0.0972
XBIn2 vdda vss gibp bkin gcopy a=0.0972
XBQp1 vdda vss gqap bkqp gcopy a=0.0972
XBQp2 vdda vss gqbn bkqp gcopy a=0.0972
XBQn1 vdda vss gqan bkqn gcopy a=0.0972
XBQn2 vdda vss gqbp bkqn gcopy a=0.0972
.ends cint2

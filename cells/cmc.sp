* cmc: Nauta-style common-mode control for one balanced pair of SI nodes np, nn, built from
* the unit cascoded cell (gcopy).  Each node gets a diode-connected and a cross-connected
* 16-unit array (a quarter of a 64-unit memory, G/4 each): node np sinks
* (G/4)(v_np + v_nn - 2 V0), a pure common-mode conductance of G/2 per node, and
* differential signals see none of it.  With the sampling memory's G beside it the common
* mode of a double-sampled node decays as a pole at -G/(G + G/2) = -0.67 a phase instead of
* sitting at z = -1 (design review R2).  Cascoded like the memories, so its output
* conductance adds no leak.  Costs J per pair (64 units).
.subckt cmc vdda vss np nn bn bp
XC1 vdda vss np np bn bp gcopy n=16
XC2 vdda vss nn np bn bp gcopy n=16
XC3 vdda vss nn nn bn bp gcopy n=16
XC4 vdda vss np nn bn bp gcopy n=16
.ends cmc

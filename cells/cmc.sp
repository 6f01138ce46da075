* cmc: Nauta-style common-mode control for one balanced pair of SI nodes np, nn, built from
* the unit cascoded cell (gcopy).  Each node gets a diode-connected and a cross-connected
* array of n units (n/64 of a memory's G each): node np sinks (n G/64)(v_np + v_nn - 2 V0),
* a pure common-mode conductance of G n/32 per node, and differential signals see none of
* it.  With the sampling memory's G beside it the common mode of a double-sampled node
* decays as a pole at -1/(1 + n/32) a phase instead of sitting at z = -1 (design review R2):
* -0.67 for n = 16 (the S/H), -0.8 for n = 8 (the integrator cores, icore: review R26, their
* arrays' gate was 39-45 % of the node's capacitance at 16).  Cascoded like the memories.
* Costs n/16 J per pair.
.subckt cmc vdda vss np nn bn bp n=16
XC1 vdda vss np np bn bp gcopy n={n}
XC2 vdda vss nn np bn bp gcopy n={n}
XC3 vdda vss nn nn bn bp gcopy n={n}
XC4 vdda vss np nn bn bp gcopy n={n}
.ends cmc

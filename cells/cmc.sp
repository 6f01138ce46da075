* cmc: Nauta-style common-mode control for one balanced pair of SI nodes np, nn.
* Each node gets a diode-connected and a cross-connected quarter-size class AB inverter:
* node np sinks (G/4)(v_np + v_nn - 2 V0), a pure common-mode conductance of G/2 per node;
* differential signals see none of it.  With the sampling memory's G beside it the common
* mode of a double-sampled node decays as a pole at -G/(G + G/2) = -0.67 a phase instead of
* sitting at z = -1 (design review R2).  Costs J per pair.
.subckt cmc vdda vss np nn
* quarter of gmem (W/4 at the same L): same trip point as the memories, G/4 each
XP1 np np vdda vdda sg13_lv_pmos w=6u l=3u
XN1 np np vss vss sg13_lv_nmos w=1.5u l=3u
XP2 np nn vdda vdda sg13_lv_pmos w=6u l=3u
XN2 np nn vss vss sg13_lv_nmos w=1.5u l=3u
XP3 nn nn vdda vdda sg13_lv_pmos w=6u l=3u
XN3 nn nn vss vss sg13_lv_nmos w=1.5u l=3u
XP4 nn np vdda vdda sg13_lv_pmos w=6u l=3u
XN4 nn np vss vss sg13_lv_nmos w=1.5u l=3u
.ends cmc

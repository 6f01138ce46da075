* nsw: NMOS switch for SI signal nodes (about 0.36-0.47 V above vss), gate driven to vdd.
* A PMOS switch never turns on at these nodes (architecture, switch drive); NMOS only.
* L = 0.3 um: threshold lower than at minimum length and still short enough for R_on
* (design review R4). Default W = 1 um for the current-routing switches, where R_on sits in
* series with a cascoded current source and costs no accuracy; memory gate switches pass
* w=3u in the integrator cores (benches/phase.sp, review R26, R27) and w=4u in the S/H.
.subckt nsw a b g vss w=1u
XM a g b vss sg13_lv_nmos w={w} l=0.3u
.ends nsw

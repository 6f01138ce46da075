* gmem: unit Nauta-Seevinck class AB memory transconductor (PMOS/NMOS inverter on vdda)
* Sampling: d tied to g through the memory switch; holding: g floats on its own gate
* capacitance (0.47 pF seen at the diode-connected node by .ac at typical, 0.66 pF of Cgg in
* tables/) and the cell sinks the sampled current from d.
* G = gm_n + gm_p = 180 uS at J = 8 uA (vdda 0.865 V, typical), set by greg through vdda.
.subckt gmem vdda vss g d
* L = 3 um: the longest that still settles in a phase at slow_cold; it leaves g_ds/G at
* 1.6 % (tables/), far over the 0.3 % budget: the integrators' leak that follows is trimmed
* in the coefficients (baksif/synth.py LEAK_TT, doc/design-notes.md).  Wp/Wn = 4 puts the
* node near 0.35 V, at the NMOS V_GS, so the NMOS switches keep about 0.4 V of overdrive.
XMP d g vdda vdda sg13_lv_pmos w=24u l=3u
XMN d g vss vss sg13_lv_nmos w=6u l=3u
.ends gmem

* gmem: unit Nauta-Seevinck class AB memory transconductor (PMOS/NMOS inverter on vdda)
* Sampling: d tied to g through the memory switch; holding: g floats on its own gate
* capacitance (about 0.47 pF at typical) and the cell sinks the sampled current from d.
* G = gm_n + gm_p = 180 uS at J = 8 uA (vdda 0.865 V, typical), set by greg through vdda.
.subckt gmem vdda vss g d
* L = 3 um: g_ds/G about 0.3 % (output-conductance gain error budget) and 0.47 pF of gate
* for the sampled noise; Wp/Wn = 4 puts the node near 0.35 V, at the NMOS V_GS, so the NMOS
* switches keep about 0.4 V of overdrive.
XMP d g vdda vdda sg13_lv_pmos w=24u l=3u
XMN d g vss vss sg13_lv_nmos w=6u l=3u
.ends gmem

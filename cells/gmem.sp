* gmem: unit Nauta-Seevinck class AB transconductor (PMOS/NMOS inverter on vdda), not
* cascoded.  It is greg's replica (G = gm_n + gm_p = 1/R sets vdda) and the benches' limiter
* input cell; the filter's memories are gmemc below, which track it at twice its W/L.
* G = 180 uS at J = 8 uA (vdda 0.87 V, typical).
.subckt gmem vdda vss g d
* L = 3 um, Wp/Wn = 4: the node sits near 0.35-0.4 V, the NMOS V_GS
XMP d g vdda vdda sg13_lv_pmos w=24u l=3u
XMN d g vss vss sg13_lv_nmos w=6u l=3u
.ends gmem

* gmemc: the filter's SI memory, 64 units of gcopy (cascoded N and P), holding on its own
* gate capacitance (no explicit capacitor).  Sampling: g tied to d through the memory switch;
* holding: g floats and the cell sinks the sampled current from d.
* The 64-unit memory of review R13, attempt 3 (twice the gate area of the 32-unit one at its
* total W/L), re-split for review R23: N at 0.82 of that W/L and P at 1.22, the same gate
* areas, so that its node sits higher at the same G and J, with cascodes twice as wide
* (cells/gcopy.sp).  Op runs beside greg, diode-connected, with cbiast (scratch decks of
* benches/memhold.sp with 2/1 um cascodes, 2026-12-21): gm_n + gm_p 429 / 385 / 473 uS, J
* 20.3 / 14.8 / 28.0 uA, node 0.389 / 0.413 / 0.378 V at tt / slow_cold / fast_hot (the R13
* memory: 431 / 388 / 466 uS, 20.4 / 14.9 / 28.2 uA, 0.373 / 0.399 / 0.358 V); with the
* 1/1 um cascodes kept, benches/memhold.sp: G 423 / 380 / 454 uS, node 0.389 / 0.413 /
* 0.378 V.  tau = C/G near 9 ns.  Its copies' gates add n/64 of its C each.
.subckt gmemc vdda vss g d bn bp
* 64 unit fingers of cells/gcopy.sp: every coefficient is a count out of 64 (baksif/synth.py M_MEM)
XMN xn g vss vss sg13_lv_nmos w=32.64u l=10u ng=64
XNC d bn xn vss sg13_lv_nmos w=64u l=1u ng=64
XMP xp g vdda vdda sg13_lv_pmos w=55.04u l=2.83u ng=64
XPC d bp xp vdda sg13_lv_pmos w=70.4u l=1u ng=64
.ends gmemc

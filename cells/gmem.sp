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
* The 64-unit memory keeps the total W/L of the 32-unit one it replaces (N 4, P 16, twice
* greg's replica) on twice the gate area (review R13, attempt 3).  The 32-unit memory read,
* in hand op runs beside greg, diode-connected, cascodes from cbias: tt J 18.9 uA, G 404 uS,
* gate C 1.78 pF; slow_cold 13.7 uA, 360 uS, 1.69 pF; fast_hot 27.0 uA, 455 uS, 1.88 pF.
* Both memories in the same scratch bench at each corner (greg's vdda copied onto the
* memory by a follower, so the node's admittance at 1 kHz is the memory's alone; not in the
* repository): this one J x 1.09 / 1.14 / 1.08 (21.0 uA at tt), G x 1.06 / 1.05 / 1.06
* (424 uS at tt), node capacitance x 2.22 / 2.23 / 2.17 (tt / slow_cold / fast_hot): tau =
* C/G near 9 ns.  Its copies' gates add n/64 of that C each.
.subckt gmemc vdda vss g d bn bp
* 64 unit fingers of cells/gcopy.sp: every coefficient is a count out of 64 (baksif/synth.py M_MEM)
XMN xn g vss vss sg13_lv_nmos w=36.16u l=9.04u ng=64
XNC d bn xn vss sg13_lv_nmos w=32u l=1u ng=64
XMP xp g vdda vdda sg13_lv_pmos w=49.92u l=3.12u ng=64
XPC d bp xp vdda sg13_lv_pmos w=35.2u l=1u ng=64
.ends gmemc

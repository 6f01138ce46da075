baksif memhold: one held 64-unit memory beside its partner, static (design review R23)
* Cell bench, run by hand at a corner (`signoff sim signoff/baksif.toml memhold --corner C`,
* or signoff/crossings.toml at a crossing), judged by no row.  On greg's rail (the real
* regulator from a steady supply) with the leaf blocks' cascode bias (cbiast), at each held
* current X = -40 / -20 / 0 / +20 / +40 uA (X sunk by the memory):
*   XA   a memory that sampled X (diode-connected, X forced into its node): its gate is
*        the held gate, and XA2 beside it at X + 0.2 uA gives the memory's G at X;
*   XP   its partner, sampling -X (the double-sampling core's other memory of the node,
*        cells/icore.sp, whose state has the other sign): its node is where the held
*        memory's drain sits;
*   XH   the held memory: XA's gate, its drain held at the partner's node (a follower and an
*        ammeter, bench parts), so its current against X is the static held error;
*   XO   as XH with its drain 1 mV lower: g_out, the held memory's output conductance there.
* Prints, for each X (names end m40 m20 z p20 p40): err_pct (held current against X, in %
* of X; at X = 0 err_na in nA), gout_pct (g_out against G_q, the memory's G at X = 0, the
* conductance that greg regulates), g_us (G at X), node_v (the partner's node) and xn_v (the
* held memory's NMOS drain, under its cascode); then vdda_v, bn_v, bp_v and G_q in g_q_us.
* Steady supply, a real operating point (no transient-op fallback; a failed op voids the run).
.include $ROOT/cells/gmem.sp
.include $ROOT/cells/cbias.sp
.param dv=1m di=0.2u

.subckt hold vdda bn bp x=0
IA 0 ga {x}
XA vdda 0 ga ga bn bp gmemc
IA2 0 ga2 {x+di}
XA2 vdda 0 ga2 ga2 bn bp gmemc
IP nd 0 {x}
XP vdda 0 nd nd bn bp gmemc
EH eh 0 nd 0 1
VH eh dh 0
XH vdda 0 ga dh bn bp gmemc
EO eo 0 nd 0 1
VO eo dout {dv}
XO vdda 0 ga dout bn bp gmemc
.ends hold

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
XR vdd 0 vdda greg
XB vdda 0 bn bp cbiast
Xm40 vdda bn bp hold x=-40u
Xm20 vdda bn bp hold x=-20u
Xz vdda bn bp hold x=0
Xp20 vdda bn bp hold x=20u
Xp40 vdda bn bp hold x=40u

.nodeset v(xr.xl.nb)=0.36 v(xr.xl.nc)=0.72 v(vdda)=0.88
.option method=gear reltol=1e-5 abstol=1e-14
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "memhold: operating point did not converge"
  quit 1
end
let gq = 0.2e-6/(v(xz.ga2) - v(xz.ga))
let gq_us = gq*1e6
let vdda_v = v(vdda)
let bn_v = v(bn)
let bp_v = v(bp)
echo "vdda_v = $&vdda_v"
echo "bn_v = $&bn_v"
echo "bp_v = $&bp_v"
echo "g_q_us = $&gq_us"
let gout_pct = 100*(i(v.xm40.vh) - i(v.xm40.vo))/1e-3/gq
let g_us = 1e6*0.2e-6/(v(xm40.ga2) - v(xm40.ga))
let node = v(xm40.nd)
let xn = v(xm40.xh.xn)
echo "gout_pct_m40 = $&gout_pct"
echo "g_us_m40 = $&g_us"
echo "node_v_m40 = $&node"
echo "xn_v_m40 = $&xn"
let gout_pct = 100*(i(v.xm20.vh) - i(v.xm20.vo))/1e-3/gq
let g_us = 1e6*0.2e-6/(v(xm20.ga2) - v(xm20.ga))
let node = v(xm20.nd)
let xn = v(xm20.xh.xn)
echo "gout_pct_m20 = $&gout_pct"
echo "g_us_m20 = $&g_us"
echo "node_v_m20 = $&node"
echo "xn_v_m20 = $&xn"
let gout_pct = 100*(i(v.xz.vh) - i(v.xz.vo))/1e-3/gq
let g_us = 1e6*0.2e-6/(v(xz.ga2) - v(xz.ga))
let node = v(xz.nd)
let xn = v(xz.xh.xn)
echo "gout_pct_z = $&gout_pct"
echo "g_us_z = $&g_us"
echo "node_v_z = $&node"
echo "xn_v_z = $&xn"
let gout_pct = 100*(i(v.xp20.vh) - i(v.xp20.vo))/1e-3/gq
let g_us = 1e6*0.2e-6/(v(xp20.ga2) - v(xp20.ga))
let node = v(xp20.nd)
let xn = v(xp20.xh.xn)
echo "gout_pct_p20 = $&gout_pct"
echo "g_us_p20 = $&g_us"
echo "node_v_p20 = $&node"
echo "xn_v_p20 = $&xn"
let gout_pct = 100*(i(v.xp40.vh) - i(v.xp40.vo))/1e-3/gq
let g_us = 1e6*0.2e-6/(v(xp40.ga2) - v(xp40.ga))
let node = v(xp40.nd)
let xn = v(xp40.xh.xn)
echo "gout_pct_p40 = $&gout_pct"
echo "g_us_p40 = $&g_us"
echo "node_v_p40 = $&node"
echo "xn_v_p40 = $&xn"
let e = 100*(i(v.xm40.vh) + 40e-6)/(-40e-6)
echo "err_pct_m40 = $&e"
let e = 100*(i(v.xm20.vh) + 20e-6)/(-20e-6)
echo "err_pct_m20 = $&e"
let e = 1e9*i(v.xz.vh)
echo "err_na_z = $&e"
let e = 100*(i(v.xp20.vh) - 20e-6)/20e-6
echo "err_pct_p20 = $&e"
let e = 100*(i(v.xp40.vh) - 40e-6)/40e-6
echo "err_pct_p40 = $&e"
.endc
.end

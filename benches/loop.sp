* loop: greg loop gain by Middlebrook double injection at the pass gate (loop closed at DC)
* gregl is greg with the pass gate brought out: ng (integrator node) and pg (pass gate).
* Vi (series voltage) and Ii (shunt current) inject there; DC 0, so the loop stays closed
* at DC and the operating point is greg's own. Middlebrook:
*   Tv = -v(ng)/v(pg) (voltage run), Ti = -i_ng/i_pg (current run), T = (Tv*Ti-1)/(Tv+Ti+2).
* Load: benches/coreload.inc at n = 2 (a core of twice today's current, about 1.1 mA at
* typical; the worst case for the pass device's headroom), held in phase 1 (p1 at vdd, p2 at
* vss) for the operating point.  At n = 1 the phase margin reads a few degrees lower (80 against
* 91 deg at ss/-10 C/1.08 V, rppd bcs, scratch run); both are far above 45.
* The operating point must be a real op: ngspice's transient-op fallback is switched off
* (optran step 0), so a failed op stops the run; the op is then asserted:
*   error current near 0: replica current J within 2 % of the core current I (the pump's two
*     inputs; 1.0-1.3 % over the corners from the mirrors' finite output resistance);
*   vdda inside 0.75 .. 1.0 V (the settled values of greg_start are 0.81-0.93 V);
*   integrator node between 0.45 V and vdd - 0.15 V (its linear range, not at a rail);
*   pass device saturated: |Vds| > |Vdsat| from its own operating point (printed as
*   pass_sat_mv = |Vds| - |Vdsat| in mV, which the crossings configuration holds as a row).
* A failed assertion prints why and exits with code 1, which voids the run: no pm_deg.
.param av=1 ai=0

* outside world: supply with 0.5 Ohm source resistance
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

Xg vdd 0 vdda ng pg gregl
* filter core load, phase 1 held
Xload vdda 0 vdd 0 coreload n=2
.include ../benches/coreload.inc

* injection: pg = ng + Vi ; Ii drives current into pg
Vi pg ng dc 0 ac {av}
Ii 0 pg dc 0 ac {ai}

.nodeset v(xg.nb)=0.36 v(xg.nc)=0.72 v(xg.pd)={vdd-0.58} v(vdda)=0.88 v(ng)={vdd-0.45}
.option method=gear reltol=1e-4

.control
set num_threads=1
* no transient-op fallback: a failed op is an error, never a silent tran solution
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "ASSERTION FAILED: operating point did not converge"
  quit 1
end
let vdd_v = v(vdd)
let vdda_v = v(vdda)
let vng = v(ng)
* replica current J and core current I (both NMOS 6u/3u, drain currents)
let j = @n.xg.xrep.xmn.nsg13_lv_nmos[ids]
let icore = @n.xg.xm1.nsg13_lv_nmos[ids]
let jerr = abs(j/icore - 1)
let g_rep = @n.xg.xrep.xmn.nsg13_lv_nmos[gm] + @n.xg.xrep.xmp.nsg13_lv_pmos[gm]
let vds_pass = abs(@n.xg.xmpass.nsg13_lv_pmos[vds])
let vdss_pass = abs(@n.xg.xmpass.nsg13_lv_pmos[vdss])
let i_pass = abs(@n.xg.xmpass.nsg13_lv_pmos[ids])
let i_own = abs(i(vsup)) - i_pass
let sat_mv = 1000*(vds_pass - vdss_pass)
set sat_s = "$&sat_mv"
let ipass_ma = 1000*i_pass
set ipass_s = "$&ipass_ma"
echo "op: vdd = $&vdd_v vdda = $&vdda_v v(ng) = $&vng"
echo "op: J = $&j I = $&icore |J/I-1| = $&jerr G_replica = $&g_rep"
echo "op: pass |Vds| = $&vds_pass |Vdsat| = $&vdss_pass Ipass = $&i_pass own current = $&i_own"
let bad = 0
if jerr > 0.02
  echo "ASSERTION FAILED: error current not near zero, |J/I-1| = $&jerr"
  let bad = 1
end
if vdda_v < 0.75
  echo "ASSERTION FAILED: vdda = $&vdda_v below its window 0.75 .. 1.0 V"
  let bad = 1
end
if vdda_v > 1.0
  echo "ASSERTION FAILED: vdda = $&vdda_v above its window 0.75 .. 1.0 V"
  let bad = 1
end
let ng_lo = 0.45
let ng_hi = vdd_v - 0.15
if vng < ng_lo
  echo "ASSERTION FAILED: integrator node $&vng below its linear range (pass gate at the rail)"
  let bad = 1
end
if vng > ng_hi
  echo "ASSERTION FAILED: integrator node $&vng above its linear range (pass device off)"
  let bad = 1
end
if vds_pass < vdss_pass
  echo "ASSERTION FAILED: pass device not saturated, |Vds| = $&vds_pass < |Vdsat| = $&vdss_pass"
  let bad = 1
end
if bad > 0
  quit 1
end
set vdda_s = "$&vdda_v"
let own_ua = i_own*1e6
set own_s = "$&own_ua"
let jerr_pct = jerr*100
set jerr_s = "$&jerr_pct"
* voltage injection
ac dec 40 10 1g
let tv = -v(ng)/v(pg)
* current injection (i(vi) flows from pg into the ng side)
alterparam av=0
alterparam ai=1
reset
ac dec 40 10 1g
let ti = i(vi)/(1 - i(vi))
let tv2 = ac1.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_u find tph at=ugf_hz
let pm = 180 + ph_u
let t0 = tmag[0]
echo "dc_loop_gain = $&t0"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm"
echo "vdda_v = $vdda_s"
echo "own_ua = $own_s"
echo "jerr_pct = $jerr_s"
echo "pass_sat_mv = $sat_s"
echo "ipass_ma = $ipass_s"
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

* greg_start: start-up and settling of the regulated rail, with the core's clock-rate load
* Two copies side by side in one transient:
*  1 (start_settle_us): vdd steady at {vdd} from t = 0 (no helpful edge). The operating point
*    holds greg in its zero-current state by .ic: the bias core's gate nodes off (nb at vss,
*    the PMOS mirror gate pd at vdd), the pass gate at vdd and vdda at 0. The transient
*    releases them; the start-up circuit must bring up the core and then the rail.
*  2 (ramp_settle_us): a normal start, vdd ramped 0 -> {vdd} in 100 ns.
* Load (each copy): benches/coreload.inc at n = 2, a core of twice today's current (about
* 1.1 mA at typical), switched by its own clkgen like the core: its current steps at every
* phase edge and dips in each non-overlap gap.  The clkgen runs from that copy's vdd and takes
* the outside-world 6.5 MHz clock (1 ns edges) through 200 Ohm.  The load draws nothing while
* vdda is still at zero.
* Supplies have 0.5 Ohm source resistance.
* Settling is read on phase-end samples: vdda is sampled every 76.92 ns (Ts, the end of each
* clock phase, 1 ns before the load switches), the final value is the mean of the last 13
* samples (1 us), and the settling time is the first sample after which every sample stays
* within 1 % of it. A rail that never starts (final value below 0.5 V) prints 1000 us.
* bias_start_us: copy 1's core NMOS gate (nb) reaches 90 % of its final value.
* ripple_pct: peak-to-peak of the continuous vdda of copy 2 over its last 2 us, in % of vdda.
* load_ma: mean current of copy 2's load over its last 2 us.
.include ../benches/coreload.inc

* --- outside-world bench clock: 6.5 MHz, 50 %, 1 ns edges, through 200 Ohm to each clkgen ---
Vck ck0 0 pulse(0 {vdd} 1n 1n 1n 75.923n 153.846n)
Rck1 ck0 ck1 200
Rck2 ck0 ck2 200

* --- copy 1: steady supply, core held off by .ic ---
Vsup1 vs1 0 {vdd}
Rsup1 vs1 vdd1 0.5
Xg1 vdd1 0 vdda1 greg
Xc1 vdd1 0 ck1 p11 p1e1 p21 p2e1 clkgen
Xl1 vdda1 0 p11 p21 coreload n=2
.ic v(xg1.xl.nb)=0 v(xg1.xl.nc)=0 v(xg1.xl.pd)={vdd} v(xg1.pg)={vdd} v(vdda1)=0

* --- copy 2: 100 ns supply ramp ---
Vsup2 vs2 0 pwl(0 0 100n {vdd})
Rsup2 vs2 vdd2 0.5
Xg2 vdd2 0 vdda2 greg
Xc2 vdd2 0 ck2 p12 p1e2 p22 p2e2 clkgen
Xl2 vdda2l 0 p12 p22 coreload n=2
* an ammeter in the load's supply (0 V source in series: a wire, not an ideal element)
Vil2 vdda2 vdda2l 0
* review R28: reltol 1e-3, trtol 20 and the KLU solver as in the filter's decks, and the run
* stopped at 12 us, 2 us past the 10 us row (15 us at reltol 1e-4 before: 222 s at tt);
* doc/design-notes.md, "CI time (review R28)"
.option method=gear reltol=1e-3 trtol=20 klu
.save v(vdda1) v(vdda2) v(vdd1) v(vdd2) v(xg1.xl.nb) i(vil2)

.control
set num_threads=1
* no transient-op fallback: the held-off operating point must be a real op
optran 1 1 1 0 10u 0
tran 76.923n 12u 0 2n
if $sim_status <> 0
  echo "FAILED: transient did not run"
  quit 1
end
* ripple and supply current on the continuous waveform
meas tran vpp2 pp v(vdda2) from=10u to=12u
meas tran vav2 avg v(vdda2) from=10u to=12u
let ripple_pct = 100*vpp2/vav2
set ripple_s = "$&ripple_pct"
meas tran il2 avg i(vil2) from=10u to=12u
let load_ma = il2*1000
set load_s = "$&load_ma"
* bias start of copy 1: the core's NMOS gate reaches 90 % of its final value
meas tran nbf find v(xg1.xl.nb) at=12u
let nb90 = 0.9*nbf
meas tran tbias when v(xg1.xl.nb)=$&nb90 rise=1
let bias_start_us = tbias*1e6
set bias_s = "$&bias_start_us"
* phase-end samples
linearize v(vdda1) v(vdda2)
let n = length(time)
let s1 = v(vdda1)
let s2 = v(vdda2)
let v0_1 = s1[0]
let fin1 = mean(s1[n-13,n-1])
let fin2 = mean(s2[n-13,n-1])
* copy 1
let last = -1
let k = n-1
while k >= 0
  if abs(s1[k]-fin1) > 0.01*fin1
    let last = k
    break
  end
  let k = k-1
end
let start_settle_us = time[last+1]*1e6
if fin1 < 0.5
  let start_settle_us = 1000
end
* copy 2
let last = -1
let k = n-1
while k >= 0
  if abs(s2[k]-fin2) > 0.01*fin2
    let last = k
    break
  end
  let k = k-1
end
let ramp_settle_us = time[last+1]*1e6
if fin2 < 0.5
  let ramp_settle_us = 1000
end
echo "vdda_t0_v = $&v0_1"
echo "start_vdda_v = $&fin1"
echo "ramp_vdda_v = $&fin2"
echo "start_settle_us = $&start_settle_us"
echo "ramp_settle_us = $&ramp_settle_us"
echo "ripple_pct = $ripple_s"
echo "bias_start_us = $bias_s"
echo "load_ma = $load_s"
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

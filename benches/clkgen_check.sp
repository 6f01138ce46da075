clkgen_check: non-overlap gaps, early-phase lead, edges and supply current of clkgen
* The outside world: supply ramp 0 -> vdd in 100 ns through 0.5 Ohm; bench clock 6.5 MHz,
* 50 %, 1 ns edges, through 200 Ohm. Each phase line carries its load: the filter's switch
* gates (L = 0.3 um, source and drain at 0.4 V) counted from cells/sh.sp and cells/icore.sp,
* p1 and p2 152 um each (two S/H 2 x 28 um, the commutating switches of cint1, cint2 and
* cint3, 8 um wide, two on each phase in each of two cores: 32 um a block), p1e and p2e 102.4 um each (gate switches and dummies, 12.8 um in
* each S/H and each of the six integrator cores), and the whole filter's clock wire, 0.9 pF
* a phase (review R25): cint1's extracted 0.2 pF and the top cell's estimate of 0.7 pF for
* the rest (cells/baksif.sp gives its basis), both as cap_cmim.
* Measured over four whole periods after 4 periods of start-up, at vdd/2 and 10-90 %:
*   gap12_ns  p2 rise - p1 fall, smallest     gap21_ns  p1 rise - p2 fall, smallest
*   early1_ns p1 fall - p1e fall, smallest    early2_ns p2 fall - p2e fall, smallest
*   lag1_ns   p1e rise - p1 rise, smallest    lag2_ns   p2e rise - p2 rise, smallest
*   rise_ns / fall_ns  worst 10-90 % edge of the four lines
*   idd_ma    average supply current over the four periods, loads included
*   high_drop_mv  worst vdd - (high line) and low_mv worst |low line|, a quarter period
*             after each clk edge (rail to rail swing)
*   overlap_v highest of min(p1, p2), min(p1e, p2), min(p2e, p1) from 150 ns to the end
*   overlap_ok 1 when overlap_v stays below vdd/2 (p1 and p2 never both above vdd/2)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/clkgen.sp
* {vdd} comes from the corner (signoff supplies .param vdd)
.param tper=153.846n

* supply: ramp, with a real source impedance
Vsup vsrc 0 PWL(0 0 100n {vdd})
Rsup vsrc vdd 0.5
* bench clock through 200 Ohm; rises at k*tper, falls at k*tper + tper/2 (edge midpoints)
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n {tper/2-1n} {tper})
Rclk clks clk 200

Xdut vdd 0 clk p1 p1e p2 p2e clkgen

* loads: the switch gates (source and drain on a 0.4 V node) and 0.9 pF of wire per line
Vsw vsw 0 0.4
XL1 vsw p1 vsw 0 sg13_lv_nmos w=1u l=0.3u m=152
XL2 vsw p2 vsw 0 sg13_lv_nmos w=1u l=0.3u m=152
XL3 vsw p1e vsw 0 sg13_lv_nmos w=0.8u l=0.3u m=128
XL4 vsw p2e vsw 0 sg13_lv_nmos w=0.8u l=0.3u m=128
* cint1's clock wire from its extraction (make extracted: 0.198 / 0.193 / 0.198 / 0.200 pF
* on p1 / p2 / p1e / p2e), as 0.2 pF: cap_cmim 11.5 um x 11.5 um, 132 um2 x 1.5 fF/um2 +
* 46 um x 0.04 fF/um (typical)
XW1 p1 0 cap_cmim w=11.5e-6 l=11.5e-6
XW2 p2 0 cap_cmim w=11.5e-6 l=11.5e-6
XW3 p1e 0 cap_cmim w=11.5e-6 l=11.5e-6
XW4 p2e 0 cap_cmim w=11.5e-6 l=11.5e-6
* the rest of the filter's clock wire, the top cell's estimate (cells/baksif.sp XW17-XW20):
* 0.7 pF, 21.55 um square
XW5 p1 0 cap_cmim w=21.55e-6 l=21.55e-6
XW6 p2 0 cap_cmim w=21.55e-6 l=21.55e-6
XW7 p1e 0 cap_cmim w=21.55e-6 l=21.55e-6
XW8 p2e 0 cap_cmim w=21.55e-6 l=21.55e-6

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(p1) v(p2) v(p1e) v(p2e) i(Vsup)

.control
set num_threads=1
* time step capped at 50 ps (20 ps before): the edges are stepped finer by the truncation
* error; gaps, leads and edges moved at most 3 ps at tt and fast_hot, in half the CPU
* (signoff sim clkgen_check, tt and fast_hot, 2026-12-21)
tran 10p 1240n 0 50p
let tp = 153.846e-9
meas tran vdd_v find v(vdd) at=600n
let vh = vdd_v/2
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
let g12 = 1
let g21 = 1
let e1 = 1
let e2 = 1
let l1 = 1
let l2 = 1
let tr = 0
let tf = 0
let dh = 0
let dl = 0
let k = 4
while k lt 8
  let ta = k*tp - 20e-9
  let tb = k*tp + tp/2 - 20e-9
  * clk rising: p2 and p2e fall, then p1 and p1e rise
  meas tran p2f when v(p2)=$&vh fall=1 td=$&ta
  meas tran p2ef when v(p2e)=$&vh fall=1 td=$&ta
  meas tran p1r when v(p1)=$&vh rise=1 td=$&ta
  meas tran p1er when v(p1e)=$&vh rise=1 td=$&ta
  * clk falling: p1 and p1e fall, then p2 and p2e rise
  meas tran p1f when v(p1)=$&vh fall=1 td=$&tb
  meas tran p1ef when v(p1e)=$&vh fall=1 td=$&tb
  meas tran p2r when v(p2)=$&vh rise=1 td=$&tb
  meas tran p2er when v(p2e)=$&vh rise=1 td=$&tb
  let dd = p1r - p2f
  let g21 = (dd lt g21)*dd + (dd ge g21)*g21
  let dd = p2r - p1f
  let g12 = (dd lt g12)*dd + (dd ge g12)*g12
  let dd = p1f - p1ef
  let e1 = (dd lt e1)*dd + (dd ge e1)*e1
  let dd = p2f - p2ef
  let e2 = (dd lt e2)*dd + (dd ge e2)*e2
  let dd = p1er - p1r
  let l1 = (dd lt l1)*dd + (dd ge l1)*l1
  let dd = p2er - p2r
  let l2 = (dd lt l2)*dd + (dd ge l2)*l2
  * 10-90 % edges of the four lines
  meas tran a when v(p1)=$&v10 rise=1 td=$&ta
  meas tran b when v(p1)=$&v90 rise=1 td=$&ta
  let dd = b - a
  let tr = (dd gt tr)*dd + (dd le tr)*tr
  meas tran a when v(p1e)=$&v10 rise=1 td=$&ta
  meas tran b when v(p1e)=$&v90 rise=1 td=$&ta
  let dd = b - a
  let tr = (dd gt tr)*dd + (dd le tr)*tr
  meas tran a when v(p2)=$&v10 rise=1 td=$&tb
  meas tran b when v(p2)=$&v90 rise=1 td=$&tb
  let dd = b - a
  let tr = (dd gt tr)*dd + (dd le tr)*tr
  meas tran a when v(p2e)=$&v10 rise=1 td=$&tb
  meas tran b when v(p2e)=$&v90 rise=1 td=$&tb
  let dd = b - a
  let tr = (dd gt tr)*dd + (dd le tr)*tr
  meas tran a when v(p1)=$&v90 fall=1 td=$&tb
  meas tran b when v(p1)=$&v10 fall=1 td=$&tb
  let dd = b - a
  let tf = (dd gt tf)*dd + (dd le tf)*tf
  meas tran a when v(p1e)=$&v90 fall=1 td=$&tb
  meas tran b when v(p1e)=$&v10 fall=1 td=$&tb
  let dd = b - a
  let tf = (dd gt tf)*dd + (dd le tf)*tf
  meas tran a when v(p2)=$&v90 fall=1 td=$&ta
  meas tran b when v(p2)=$&v10 fall=1 td=$&ta
  let dd = b - a
  let tf = (dd gt tf)*dd + (dd le tf)*tf
  meas tran a when v(p2e)=$&v90 fall=1 td=$&ta
  meas tran b when v(p2e)=$&v10 fall=1 td=$&ta
  let dd = b - a
  let tf = (dd gt tf)*dd + (dd le tf)*tf
  * levels a quarter period after each clk edge: high lines at vdd, low lines at vss
  let tq = k*tp + tp/4
  let th = k*tp + 3*tp/4
  meas tran h1 find v(p1) at=$&tq
  meas tran h2 find v(p1e) at=$&tq
  meas tran h3 find v(p2) at=$&th
  meas tran h4 find v(p2e) at=$&th
  meas tran z1 find v(p1) at=$&th
  meas tran z2 find v(p1e) at=$&th
  meas tran z3 find v(p2) at=$&tq
  meas tran z4 find v(p2e) at=$&tq
  meas tran vs1 find v(vdd) at=$&tq
  meas tran vs2 find v(vdd) at=$&th
  let dd = vs1 - h1
  let dh = (dd gt dh)*dd + (dd le dh)*dh
  let dd = vs1 - h2
  let dh = (dd gt dh)*dd + (dd le dh)*dh
  let dd = vs2 - h3
  let dh = (dd gt dh)*dd + (dd le dh)*dh
  let dd = vs2 - h4
  let dh = (dd gt dh)*dd + (dd le dh)*dh
  let dd = abs(z1)
  let dl = (dd gt dl)*dd + (dd le dl)*dl
  let dd = abs(z2)
  let dl = (dd gt dl)*dd + (dd le dl)*dl
  let dd = abs(z3)
  let dl = (dd gt dl)*dd + (dd le dl)*dl
  let dd = abs(z4)
  let dl = (dd gt dl)*dd + (dd le dl)*dl
  let k = k + 1
end
* average supply current over the four whole periods
let t0 = 4*tp
let t1 = 8*tp
meas tran iavg avg i(Vsup) from=$&t0 to=$&t1
let idd = -1000*iavg
* overlap: the lower of each pair of lines that must never be high together
let o12 = (v(p1) lt v(p2))*v(p1) + (v(p1) ge v(p2))*v(p2)
let o1e2 = (v(p1e) lt v(p2))*v(p1e) + (v(p1e) ge v(p2))*v(p2)
let o2e1 = (v(p2e) lt v(p1))*v(p2e) + (v(p2e) ge v(p1))*v(p1)
let ovl = (o12 gt o1e2)*o12 + (o12 le o1e2)*o1e2
let ovl = (ovl gt o2e1)*ovl + (ovl le o2e1)*o2e1
let ovmax = vecmax(ovl*(time gt 150e-9))
let ok = ovmax lt vh
let g12n = g12*1e9
let g21n = g21*1e9
let e1n = e1*1e9
let e2n = e2*1e9
let l1n = l1*1e9
let l2n = l2*1e9
let trn = tr*1e9
let tfn = tf*1e9
echo "gap12_ns = $&g12n"
echo "gap21_ns = $&g21n"
echo "early1_ns = $&e1n"
echo "early2_ns = $&e2n"
echo "lag1_ns = $&l1n"
echo "lag2_ns = $&l2n"
echo "rise_ns = $&trn"
echo "fall_ns = $&tfn"
echo "idd_ma = $&idd"
let dhm = dh*1000
let dlm = dl*1000
echo "high_drop_mv = $&dhm"
echo "low_mv = $&dlm"
echo "overlap_v = $&ovmax"
echo "overlap_ok = $&ok"
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

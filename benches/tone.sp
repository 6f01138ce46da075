baksif tone: the whole filter from a supply ramp, +1 MHz then -1 MHz complex tone at FS/2
* Architecture section 5, bench `tone`.  The supply rises from zero in 100 ns; the filter,
* its regulator and its clock generator start by themselves.  A +1 MHz complex tone
* (I = cos, Q = sin) at half full scale runs from the start; at t_sw it turns into a
* -1 MHz tone (Q = -sin).  The post script (benches/tone_post.py, measurement code in
* baksif/measure.py) samples the outputs at each phase end, 3 ns before the clock edge,
* on windows of 26 samples (2 us, design review R10): the last window before t_sw and
* the last one of the run, each checked against the window before it (R22: a window whose
* tone or THD still moves is refused, and the +1 MHz window must end at least 6 us after
* the rail settles).  The -1 MHz window ends 8 us after the switch: at 6 us the
* switching transient of the first circuit still moved the -33 dB residue by 0.77 dB
* between windows (signoff sim tone, tt, 2026-12-20).  It prints gain_db, thd_dbc,
* ibr_db, power_mw, settle_us and the output common mode and rail ripple (R2, R9).
* Start-up without the fast edge (second review, case 1): beside the filter a second greg,
* with a switched load like the core's, sits on a supply that is steady from t = 0; its
* bias core is held in the zero-current state by .ic and released by the transient.
* settle_us is the worse of the two rails' settling times, and a rail that never starts
* fails the run.
.include $ROOT/cells/baksif.sp
* t_sw and the 20 us stop time are also written in tone_post.py and in the tran line
.param tclk={2/13e6} t_sw=12u amp=10u
* supply: 100 ns ramp through 0.5 Ohm of source and wiring
Vsup vsup 0 PWL(0 0 100n {vdd})
Rsup vsup vdd 0.5
* clock: 6.5 MHz, 50 %, 1 ns edges, through 200 Ohm; first rising edge at 20 ns
Vck ckx 0 PULSE(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
Rck ckx clk 200
* mixer: Norton source per terminal, signal || 200 kOhm || 200 fF to the mixer's output
* common mode (0.35 V, the input nodes' level at typical, so no DC current there), which
* rises with the supply: the mixer shares it
Vcmx vcmx 0 PWL(0 0 100n 0.35)
* the signal currents follow the supply source too (no current into an unpowered chip)
Bip vcmx iip I = 0.5*{amp}*cos(2*pi*1e6*time)*v(vsup)/{vdd}
Bin vcmx iin I = -0.5*{amp}*cos(2*pi*1e6*time)*v(vsup)/{vdd}
Bqp vcmx iqp I = 0.5*{amp}*sin(2*pi*1e6*time)*(time < {t_sw} ? 1 : -1)*v(vsup)/{vdd}
Bqn vcmx iqn I = -0.5*{amp}*sin(2*pi*1e6*time)*(time < {t_sw} ? 1 : -1)*v(vsup)/{vdd}
Rip iip vcmx 200k
Rin iin vcmx 200k
Rqp iqp vcmx 200k
Rqn iqn vcmx 200k
Cip iip vcmx 200f
Cin iin vcmx 200f
Cqp iqp vcmx 200f
Cqn iqn vcmx 200f
XF vdd 0 clk iip iin iqp iqn oip oin oqp oqn vdda baksif
* limiter: one diode-connected class AB input cell per output terminal, on vdda;
* zero-volt sources read the output currents and the limiter's own supply current
Voip oip lip 0
Voin oin lin 0
Voqp oqp lqp 0
Voqn oqn lqn 0
Vlim vdda vlim 0
XLip vlim 0 lip lip gmem
XLin vlim 0 lin lin gmem
XLqp vlim 0 lqp lqp gmem
XLqn vlim 0 lqn lqn gmem
* forced start: steady supply, core held off at t = 0 (the same .ic as benches/greg_start.sp)
Vsup2 vs2 0 {vdd}
Rsup2 vs2 vdd2 0.5
XG2 vdd2 0 vdda2 greg
* its load switches like the core's (review R17): benches/coreload.inc at n = 2 (about
* 1.1 mA at typical), clocked by its own clock generator on the same steady supply, fed the
* bench clock through its own 200 Ohm
.include $ROOT/benches/coreload.inc
Rck2 ckx clk2 200
XCK2 vdd2 0 clk2 p12 p1e2 p22 p2e2 clkgen
XL2 vdda2 0 p12 p22 coreload n=2
.ic v(xg2.xl.nb)=0 v(xg2.xl.nc)=0 v(xg2.xl.pd)={vdd} v(xg2.pg)={vdd} v(vdda2)=0
* reltol 1e-3: the iq deck read the same I and Q amplitudes within 0.05 % as at 1e-4, in 60 % of the time
.option method=gear reltol=1e-3
.save v(vdda) v(vdda2) v(vdd) i(Vsup) i(Vlim) i(Voip) i(Voin) i(Voqp) i(Voqn)
.control
set num_threads=1
* no transient-op fallback: the held-off operating point must be a real op
optran 1 1 1 0 10u 0
* time step capped at 4 ns (2 ns before): the phase-end samples sit on flat tops, read by
* linear interpolation.  Against the 2 ns run at tt: gain 0.0005 dB, ibr 0.001 dB, THD
* 0.1 dB, settling 0 us apart, 14 % fewer time points, 7 % less CPU (72 % of the steps are
* cut by the switching edges, not by the cap); slow_cold and fast_hot read the last CI
* figures within 0.05 dB and 0.01 us (signoff sim tone, three corners, 2026-12-21)
tran 1n 20u 0 4n
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(vdda) v(vdda2) i(Vsup) i(Vlim) i(Voip) i(Voin) i(Voqp) i(Voqn)
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

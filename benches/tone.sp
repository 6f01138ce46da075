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
* settle_us is the rail's settling time from the supply ramp.  The start without the fast
* edge (second review, case 1: a held-off bias core on a steady supply, with a switched load
* like the core's) is the greg_start bench's, which runs the same regulator, clock
* generator and load alone (review R28: here it took a third of the deck's CPU time).
.include $ROOT/cells/baksif.sp
* t_sw and the 20 us stop time are also written in tone_post.py and in the tran line
.param tclk={2/13e6} t_sw=12u amp=10u
* supply: 100 ns ramp at the pins (review R28, attempt 3: through the 0.5 Ohm of source it
* had, one of 28 runs stopped on 'timestep too small' at vdd with trtol 100;
* doc/design-notes.md "CI time (review R28), attempt 3")
Vsup vdd 0 PWL(0 0 100n {vdd})
* clock: 6.5 MHz, 50 %, 1 ns edges, through 200 Ohm; first rising edge at 20 ns
Vck ckx 0 PULSE(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
Rck ckx clk 200
* mixer: Norton source per terminal, signal || 200 kOhm || 200 fF to the mixer's output
* common mode (0.35 V, the input nodes' level at typical, so no DC current there), which
* rises with the supply: the mixer shares it
Vcmx vcmx 0 PWL(0 0 100n 0.35)
* the signal currents follow the supply source too (no current into an unpowered chip)
Bip vcmx iip I = 0.5*{amp}*cos(2*pi*1e6*time)*v(vdd)/{vdd}
Bin vcmx iin I = -0.5*{amp}*cos(2*pi*1e6*time)*v(vdd)/{vdd}
Bqp vcmx iqp I = 0.5*{amp}*sin(2*pi*1e6*time)*(time < {t_sw} ? 1 : -1)*v(vdd)/{vdd}
Bqn vcmx iqn I = -0.5*{amp}*sin(2*pi*1e6*time)*(time < {t_sw} ? 1 : -1)*v(vdd)/{vdd}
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
* reltol 1e-3: the iq deck read the same I and Q amplitudes within 0.05 % as at 1e-4, in 60 % of the time.
* Review R28: trtol 20 and the KLU solver (doc/design-notes.md, "CI time (review R28)": 92 %
* of the CPU is device evaluation, so the cut is in time points and Newton iterations; the
* figures before and after are written there)
* review R28, attempt 3: trtol 100 (20 before).  The PULSE clock's breakpoints and the step
* cap set the steps at the edges and on the flat tops, and the truncation test binds little
* there: on the iq deck (tt, draw 1) 38 % fewer Newton iterations, I/Q mismatch and gain
* error within 0.0004 / 0.005 dB; the other benches at three corners in doc/design-notes.md
* ("CI time (review R28), attempt 3")
.option method=gear reltol=1e-3 trtol=100 klu
.save v(vdda) v(vdd) i(Vsup) i(Vlim) i(Voip) i(Voin) i(Voqp) i(Voqn)
.control
set num_threads=1
* no transient-op fallback: the operating point must be a real op
optran 1 1 1 0 10u 0
* time step capped at 4 ns (2 ns before): the phase-end samples sit on flat tops, read by
* linear interpolation.  Against the 2 ns run at tt: gain 0.0005 dB, ibr 0.001 dB, THD
* 0.1 dB, settling 0 us apart, 14 % fewer time points, 7 % less CPU (72 % of the steps are
* cut by the switching edges, not by the cap); slow_cold and fast_hot read the last CI
* figures within 0.05 dB and 0.01 us (signoff sim tone, three corners, 2026-12-21)
tran 1n 20u 0 4n
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(vdda) i(Vsup) i(Vlim) i(Voip) i(Voin) i(Voqp) i(Voqn)
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

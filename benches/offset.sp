baksif offset: the whole filter at zero input, with mismatch
* Architecture section 5, bench `offset`.  The supply rises from zero in 100 ns; no signal
* current flows (the mixer's Norton source is there, 200 kOhm || 200 fF, at zero).  signoff
* runs it with mismatch, one seed a sample.  The post script (benches/offset_post.py) reads
* the differential output currents at the two phase ends of the last clock period before
* 6 us, about 2.4 us after the rail settles (3.6 us at slow_cold, the latest), and prints
* offset_pct, the larger of the I and Q paths' |mean| as a share of full-scale peak (20 uA
* differential).  It refuses the read unless the period 1 us earlier agrees within 0.1 %
* of FS (design review R19: the read of the first circuit had settled by 5.5 us).
.include $ROOT/cells/baksif.sp
.param tclk={2/13e6}
* supply: 100 ns ramp at the pins (review R28, attempt 3: through the 0.5 Ohm of source it
* had, one of 28 runs stopped on 'timestep too small' at vdd with trtol 100;
* doc/design-notes.md "CI time (review R28), attempt 3")
Vsup vdd 0 PWL(0 0 100n {vdd})
Vck ckx 0 PULSE(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
Rck ckx clk 200
Vcmx vcmx 0 PWL(0 0 100n 0.35)
Rip iip vcmx 200k
Rin iin vcmx 200k
Rqp iqp vcmx 200k
Rqn iqn vcmx 200k
Cip iip vcmx 200f
Cin iin vcmx 200f
Cqp iqp vcmx 200f
Cqn iqn vcmx 200f
XF vdd 0 clk iip iin iqp iqn oip oin oqp oqn vdda baksif
Voip oip lip 0
Voin oin lin 0
Voqp oqp lqp 0
Voqn oqn lqn 0
XLip vdda 0 lip lip gmem
XLin vdda 0 lin lin gmem
XLqp vdda 0 lqp lqp gmem
XLqn vdda 0 lqn lqn gmem
* reltol 1e-3: the iq deck read the same I and Q amplitudes within 0.05 % as at 1e-4, in 60 % of the time
* trtol 20 (7 by default) with the 4 ns cap: the switching edges, which set most time
* points, are stepped less finely; at tt, two fixed draws, both offsets moved under
* 0.001 % of FS, in 38 % less CPU than with trtol 7 and a 2 ns cap (signoff sim offset,
* tt, --samples 2, 2026-12-21); at fast_hot draw 2 read 1.7300 % against 1.7312 % (draw 1
* not compared); slow_cold not run with this option
* review R28: the KLU solver (doc/design-notes.md, "CI time (review R28)")
* review R28, attempt 3: trtol 100 (20 before).  The PULSE clock's breakpoints and the step
* cap set the steps at the edges and on the flat tops, and the truncation test binds little
* there: on the iq deck (tt, draw 1) 38 % fewer Newton iterations, I/Q mismatch and gain
* error within 0.0004 / 0.005 dB; the other benches at three corners in doc/design-notes.md
* ("CI time (review R28), attempt 3")
.option method=gear reltol=1e-3 trtol=100 klu
.save v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
.control
set num_threads=1
optran 1 1 1 0 10u 0
* time step capped at 4 ns (2 ns before): the phase-end samples sit on flat tops, read by
* linear interpolation; at tt, two fixed draws, both offsets moved under 0.001 % of FS and
* the run took 17 % fewer time points (signoff sim offset, tt, --samples 2, 2026-12-21)
tran 1n 6u 0 4n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

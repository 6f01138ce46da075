baksif passband: the shape of the passband on transistors, six complex tones at once
* Project bench (design review R15).  The whole filter from a 100 ns supply ramp, fed with
* six complex tones of 1.5 uA differential peak each (I = cos, Q = sin of 2 pi f t + phase):
* +0.4, +1.0, +1.6 MHz (the band edges and the centre) and -0.4, -1.0, -1.6 MHz (their
* images).  Peaks stay near 5.3 uA per path, about a quarter of full scale.  The post script
* (benches/passband_post.py) samples the outputs at each phase end on one 130-sample
* window (10 us, 0.1 MHz bins: every tone on its own bin, double-sampling spurs too) from
* 8 to 18 us, and prints the gain at each tone and edge_err_db: the larger error of the two
* band edges against the ideal response (baksif/synth.py), the centre gain removed.
* The tone frequencies, phases and amplitude are also written in passband_post.py.
.include $ROOT/cells/baksif.sp
.param tclk={2/13e6} a=1.5u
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
.param ph1=0 ph2=1.9 ph3=4.2 ph4=0.9 ph5=3.1 ph6=5.4
.func zi(t) {cos(2*pi*0.4e6*t+ph1)+cos(2*pi*1e6*t+ph2)+cos(2*pi*1.6e6*t+ph3)+cos(-2*pi*0.4e6*t+ph4)+cos(-2*pi*1e6*t+ph5)+cos(-2*pi*1.6e6*t+ph6)}
.func zq(t) {sin(2*pi*0.4e6*t+ph1)+sin(2*pi*1e6*t+ph2)+sin(2*pi*1.6e6*t+ph3)+sin(-2*pi*0.4e6*t+ph4)+sin(-2*pi*1e6*t+ph5)+sin(-2*pi*1.6e6*t+ph6)}
Bip vcmx iip I = 0.5*{a}*zi(time)*v(vdd)/{vdd}
Bin vcmx iin I = -0.5*{a}*zi(time)*v(vdd)/{vdd}
Bqp vcmx iqp I = 0.5*{a}*zq(time)*v(vdd)/{vdd}
Bqn vcmx iqn I = -0.5*{a}*zq(time)*v(vdd)/{vdd}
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
* reltol 1e-3 as in the tone bench
* review R28: trtol 20 and the KLU solver, as the tone bench (doc/design-notes.md, "CI time
* (review R28)"); at tt the band edges read 0.553 dB (0.5475 before); with the
* 4 ns cap of the tone deck they read 0.610 dB, so the cap stays at 2 ns here
* review R28, attempt 3: trtol stays 20 here.  At slow_cold against a reference run (reltol
* 1e-4, trtol 7, 1 ns cap: edge_err_db 0.2888) trtol 20 reads 0.2778, 40 reads 0.2627 and
* 100 reads 0.2412 (the +1.6 MHz gain 0.004 dB off the reference at 20, 0.054 dB at 100):
* the band edges want finer steps than the other benches' reads (doc/design-notes.md "CI time
* (review R28), attempt 3")
.option method=gear reltol=1e-3 trtol=20 klu
.save v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
.control
set num_threads=1
optran 1 1 1 0 10u 0
* time step capped at 2 ns: the phase-end samples are read on flat tops
tran 1n 18u 0 2n
set wr_singlescale
set wr_vecnames
wrdata passband.dat v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

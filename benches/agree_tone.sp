baksif agree tone: the whole filter, +1 MHz at half full scale, one window against the model
* Deck of the agree bench (benches/agree_bench.py writes the run deck from this file, with
* the header and the blocks' netlist that signoff gives).  As the tone bench
* (benches/tone.sp) without the switch to -1 MHz and without the second regulator: the
* filter starts from a 100 ns supply ramp, a +1 MHz complex tone (I = cos, Q = sin) at half
* full scale runs from the start, and the run stops at 10 us.  The bench reads the outputs
* at each phase end on the 8-10 us window, refuses it if its tone moved against the
* 6-8 us window (review R22), and compares its centre gain with the model's at the same
* corner.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/baksif.sp
.param tclk={2/13e6} amp=10u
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
Bqp vcmx iqp I = 0.5*{amp}*sin(2*pi*1e6*time)*v(vdd)/{vdd}
Bqn vcmx iqn I = -0.5*{amp}*sin(2*pi*1e6*time)*v(vdd)/{vdd}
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
* trtol 20 and a 4 ns cap on the step: the offset and iq decks (two draws) and the tone deck
* read the same figures with them at tt in 27-38 % less CPU (signoff sim, 2026-12-21)
* review R28: the KLU solver (doc/design-notes.md, "CI time (review R28)")
* review R28, attempt 3: trtol 100 (20 before).  The PULSE clock's breakpoints and the step
* cap set the steps at the edges and on the flat tops, and the truncation test binds little
* there: on the iq deck (tt, draw 1) 38 % fewer Newton iterations, I/Q mismatch and gain
* error within 0.0004 / 0.005 dB; the other benches at three corners in doc/design-notes.md
* ("CI time (review R28), attempt 3")
.option method=gear reltol=1e-3 trtol=100 klu
.save v(vdda) i(Vsup) i(Voip) i(Voin) i(Voqp) i(Voqn)
.control
set num_threads=1
optran 1 1 1 0 10u 0
tran 1n 10u 0 4n
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

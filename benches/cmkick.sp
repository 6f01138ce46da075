baksif cmkick: the filter's common mode from unequal states (design review R2)
* Project bench, run by hand at each corner (`make cmkick`), not in a row.  The whole
* filter from a 100 ns supply ramp at zero differential input.  At 4 us the mixer's
* common mode kicks the two paths apart: 5 uA into each I input terminal and 5 uA out of
* each Q terminal for 200 ns (Norton sources, like the signal's), which leaves every
* integrator's I and Q halves in unequal common-mode states, the states that the +alpha0
* common-mode loop and the double-sampling pole at z = -1 would grow (review R2).  The
* post script (benches/cmkick_post.py) reads the output common mode of each path at every
* phase end and prints its peak after the kick and the time it takes to come back within
* 50 nA of its value before the kick.
.include $ROOT/cells/baksif.sp
.param tclk={2/13e6} t_k=4u kick=5u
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
* common-mode kick: I terminals both +kick, Q terminals both -kick, 200 ns, 10 ns edges
Ikip vcmx iip PULSE(0 {kick} {t_k} 10n 10n 180n 1)
Ikin vcmx iin PULSE(0 {kick} {t_k} 10n 10n 180n 1)
Ikqp iqp vcmx PULSE(0 {kick} {t_k} 10n 10n 180n 1)
Ikqn iqn vcmx PULSE(0 {kick} {t_k} 10n 10n 180n 1)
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
.option method=gear reltol=1e-3
.save v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
.control
set num_threads=1
optran 1 1 1 0 10u 0
tran 1n 9u 0 2n
set wr_singlescale
set wr_vecnames
wrdata cmkick.dat v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
rusage time
.endc
.end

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
* A second kick at 7 us goes straight onto the integrators' own nodes (review R26, R27: the
* first kick is largely taken by the S/H's common-mode control): 5 uA into each of cint2's
* I summing nodes and out of each Q node for 200 ns, so that cint2's halves, and through
* the forward and backward copies cint1's and cint3's, start apart.  To reach those nodes
* the top cell's blocks and wire loads are written out here, as in cells/baksif.sp
* (tests/test_posts.py holds the two alike).
.param tclk={2/13e6} t_k=4u kick=5u t_k2=7u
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
* the top cell (cells/baksif.sp), its vss on 0
XCLK vdd 0 clk p1 p1e p2 p2e clkgen
XREG vdd 0 vdda greg
XSHI vdda 0 p1 p1e p2 p2e iip iin c1ip c1in sh
XSHQ vdda 0 p1 p1e p2 p2e iqp iqn c1qp c1qn sh
XC1 vdda 0 p1 p1e p2 p2e c1ip c1in c1qp c1qn c2in c2ip c2qn c2qp cint1
XC2 vdda 0 p1 p1e p2 p2e c2ip c2in c2qp c2qn c3in c3ip c3qn c3qp c1ip c1in c1qp c1qn cint2
XC3 vdda 0 p1 p1e p2 p2e c3ip c3in c3qp c3qn c2ip c2in c2qp c2qn oip oin oqp oqn cint3
XW5 c2ip 0 cap_cmim w=3.6u l=3.6u
XW6 c2in 0 cap_cmim w=3.6u l=3.6u
XW7 c2qp 0 cap_cmim w=3.6u l=3.6u
XW8 c2qn 0 cap_cmim w=3.6u l=3.6u
XW9 c3ip 0 cap_cmim w=3.6u l=3.6u
XW10 c3in 0 cap_cmim w=3.6u l=3.6u
XW11 c3qp 0 cap_cmim w=3.6u l=3.6u
XW12 c3qn 0 cap_cmim w=3.6u l=3.6u
XW13 oip 0 cap_cmim w=3.6u l=3.6u
XW14 oin 0 cap_cmim w=3.6u l=3.6u
XW15 oqp 0 cap_cmim w=3.6u l=3.6u
XW16 oqn 0 cap_cmim w=3.6u l=3.6u
XW17 p1 0 cap_cmim w=21.55u l=21.55u
XW18 p1e 0 cap_cmim w=21.55u l=21.55u
XW19 p2 0 cap_cmim w=21.55u l=21.55u
XW20 p2e 0 cap_cmim w=21.55u l=21.55u
* the second kick, on cint2's summing nodes: I nodes +kick, Q nodes -kick
Ik2ip 0 c2ip PULSE(0 {kick} {t_k2} 10n 10n 180n 1)
Ik2in 0 c2in PULSE(0 {kick} {t_k2} 10n 10n 180n 1)
Ik2qp c2qp 0 PULSE(0 {kick} {t_k2} 10n 10n 180n 1)
Ik2qn c2qn 0 PULSE(0 {kick} {t_k2} 10n 10n 180n 1)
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
tran 1n 12u 0 2n
set wr_singlescale
set wr_vecnames
wrdata cmkick.dat v(vdda) i(Voip) i(Voin) i(Voqp) i(Voqn)
rusage time
.endc
.end

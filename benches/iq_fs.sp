baksif iq_fs: the S/H and cint1 at full scale, +1 MHz, nominal (design review R23)
* As benches/iq.sp (the S/H cells fed by the mixer's Norton source, cint1, cint2-like
* loads, the real regulator and clock generator), with the +1 MHz complex tone at full scale
* (20 uA differential peak) instead of half: cint1's states reach about 34 uA, where a held
* memory's node sits lowest beside its partner.  Run without mismatch at the fast, hot,
* low-supply crossing (signoff/crossings.toml, row core_fs_gain_err).  The post script
* (benches/iq_post.py --fs) reads the forward outputs at each phase end on the last 2 us and
* prints gain_err_db against the counts' ideal at full scale (and iq_mismatch_db).
* The cells around cint1 are included here, as in benches/iq.sp.
.include $ROOT/cells/clkgen.sp
.include $ROOT/cells/greg.sp
.include $ROOT/cells/sh.sp
.include $ROOT/cells/gmem.sp
.include $ROOT/cells/gcopy.sp
.include $ROOT/cells/nsw.sp
.include $ROOT/cells/cmc.sp
.include $ROOT/cells/cbias.sp
.param tclk={2/13e6} amp=20u
* supply: 100 ns ramp at the pins (review R28, attempt 3: through the 0.5 Ohm of source it
* had, one of 28 runs stopped on 'timestep too small' at vdd with trtol 100;
* doc/design-notes.md "CI time (review R28), attempt 3")
Vsup vdd 0 PWL(0 0 100n {vdd})
Vck ckx 0 PULSE(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
Rck ckx clk 200
XCLK vdd 0 clk p1 p1e p2 p2e clkgen
XREG vdd 0 vdda greg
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
XSHI vdda 0 p1 p1e p2 p2e iip iin c1ip c1in sh
XSHQ vdda 0 p1 p1e p2 p2e iqp iqn c1qp c1qn sh
XC1 vdda 0 p1 p1e p2 p2e c1ip c1in c1qp c1qn fip fin fqp fqn cint1
* the same estimated clock wire loads as the top cell, 0.2 pF a phase (cint1 is drawn: its
* summing nodes carry their extracted wiring and no estimate)
XW5 p1 0 cap_cmim w=11.5u l=11.5u
XW6 p1e 0 cap_cmim w=11.5u l=11.5u
XW7 p2 0 cap_cmim w=11.5u l=11.5u
XW8 p2e 0 cap_cmim w=11.5u l=11.5u
* cint2-like loads, read through zero-volt sources
Vfip fip lip 0
Vfin fin lin 0
Vfqp fqp lqp 0
Vfqn fqn lqn 0
XLip vdda 0 lip lip gmem
XLin vdda 0 lin lin gmem
XLqp vdda 0 lqp lqp gmem
XLqn vdda 0 lqn lqn gmem
* reltol 1e-3: the iq deck read the same I and Q amplitudes within 0.05 % as at 1e-4, in 60 % of the time
* trtol 20 (7 by default) with the 4 ns cap: the switching edges, which set most time
* points, are stepped less finely; at tt, two fixed draws, iq_mismatch_db moved under
* 0.001 dB and gain_err_db 0.007 dB, in 29 % less CPU than with trtol 7 and a 2 ns cap
* (signoff sim iq, tt, --samples 2, 2026-12-21); not run at other corners with this option
* review R28, attempt 3: trtol 100 (20 before).  The PULSE clock's breakpoints and the step
* cap set the steps at the edges and on the flat tops, and the truncation test binds little
* there: on the iq deck (tt, draw 1) 38 % fewer Newton iterations, I/Q mismatch and gain
* error within 0.0004 / 0.005 dB; the other benches at three corners in doc/design-notes.md
* ("CI time (review R28), attempt 3")
* KLU as in the other decks (review R28; left out when this deck was written)
.option method=gear reltol=1e-3 trtol=100 klu
.save v(vdda) i(Vfip) i(Vfin) i(Vfqp) i(Vfqn)
.control
set num_threads=1
optran 1 1 1 0 10u 0
* time step capped at 4 ns (2 ns before): the phase-end samples sit on flat tops; at tt,
* two fixed draws, iq_mismatch_db moved under 0.001 dB and the run took 16 % fewer time
* points (signoff sim iq, tt, --samples 2, 2026-12-21)
tran 1n 6u 0 4n
set wr_singlescale
set wr_vecnames
wrdata iq.dat v(vdda) i(Vfip) i(Vfin) i(Vfqp) i(Vfqn)
* analysis CPU time of this run, for the table of bench times (scripts/bench_times.py)
rusage time
.endc
.end

baksif model blocks: each block alone between its sources and loads, driven by staircases
* Deck of the model bench (benches/model_bench.py writes the run deck from this file: the
* header and the blocks' netlist that signoff gives, and stairs.inc with the staircases).
* The S/H pair and the three integrators are not joined: each input pair is fed by its own
* Norton source, whose current steps 2 ns after each clock edge with 2 ns edges and holds
* for the phase, as a sender's copy does: the S/H's as the mixer (200 kOhm || 200 fF per
* terminal), the integrators' as the senders' cascoded copies (10 MOhm || 50 fF; with
* 200 kOhm the source alone took 0.9 % of the node's current a phase, a leak that the
* filter does not have); I and Q get independent sequences, so the fit can tell the cross
* copies from the path's own.  Each output terminal drains into a diode-connected unit
* memory on vdda (the sampling memory that the next stage puts there), read through a
* zero-volt source.  The regulator and the clock generator are the real ones, started from
* a steady supply: the run starts from the operating point (rail, bias and cascode gates at
* their quiescent values), so that it does not spend the rail's 2.4-3.2 us start; the bench
* checks from the record that the rail has settled before the fit window.
* The post-processing (model_bench.py) reads each output at each phase end and fits the
* block's equations of baksif/model.py, per path.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tclk={2/13e6}
* supply: steady, through 0.5 Ohm of source.  Review R28, attempt 3: at the pins, as the
* other decks have it now, this deck's transient operating point stopped on 'timestep too
* small' with trtol 100 at slow_cold on one draw of ten (draw 8, CI of 5f90e26; it runs
* with the 0.5 Ohm, or with trtol 20; hand runs of that deck, 2026-12-22)
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vck ckx 0 PULSE(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
Rck ckx clk 200
XCLK vdd 0 clk p1 p1e p2 p2e clkgen
XREG vdd 0 vdda greg
* the top cell's estimated clock wire loads, 0.7 pF a phase (review R25; cells/baksif.sp)
XW1 p1 0 cap_cmim w=21.55u l=21.55u
XW2 p1e 0 cap_cmim w=21.55u l=21.55u
XW3 p2 0 cap_cmim w=21.55u l=21.55u
XW4 p2e 0 cap_cmim w=21.55u l=21.55u
* the Norton sources' common mode (the input nodes' level at typical)
Vcmx vcmx 0 0.35
* the blocks; node names: s = S/H, a = cint1, b = cint2, c = cint3; i/q path, p/n side
XSHI vdda 0 p1 p1e p2 p2e sip sin soip soin sh
XSHQ vdda 0 p1 p1e p2 p2e sqp sqn soqp soqn sh
XC1 vdda 0 p1 p1e p2 p2e aip ain aqp aqn afip afin afqp afqn cint1
XC2 vdda 0 p1 p1e p2 p2e bip bin bqp bqn bfip bfin bfqp bfqn bbip bbin bbqp bbqn cint2
XC3 vdda 0 p1 p1e p2 p2e cip cin cqp cqn cbip cbin cbqp cbqn coip coin coqp coqn cint3
* the top cell's estimated wire loads on cint2's and cint3's nodes and the outputs (cint1
* is drawn: its nodes carry their extracted wiring)
XWb1 bip 0 cap_cmim w=3.6u l=3.6u
XWb2 bin 0 cap_cmim w=3.6u l=3.6u
XWb3 bqp 0 cap_cmim w=3.6u l=3.6u
XWb4 bqn 0 cap_cmim w=3.6u l=3.6u
XWc1 cip 0 cap_cmim w=3.6u l=3.6u
XWc2 cin 0 cap_cmim w=3.6u l=3.6u
XWc3 cqp 0 cap_cmim w=3.6u l=3.6u
XWc4 cqn 0 cap_cmim w=3.6u l=3.6u
XWo1 coip 0 cap_cmim w=3.6u l=3.6u
XWo2 coin 0 cap_cmim w=3.6u l=3.6u
XWo3 coqp 0 cap_cmim w=3.6u l=3.6u
XWo4 coqn 0 cap_cmim w=3.6u l=3.6u
* Norton source impedances: the mixer's at the S/H, a copy's at the integrators
Rsip sip vcmx 200k
Rsin sin vcmx 200k
Rsqp sqp vcmx 200k
Rsqn sqn vcmx 200k
Raip aip vcmx 10Meg
Rain ain vcmx 10Meg
Raqp aqp vcmx 10Meg
Raqn aqn vcmx 10Meg
Rbip bip vcmx 10Meg
Rbin bin vcmx 10Meg
Rbqp bqp vcmx 10Meg
Rbqn bqn vcmx 10Meg
Rcip cip vcmx 10Meg
Rcin cin vcmx 10Meg
Rcqp cqp vcmx 10Meg
Rcqn cqn vcmx 10Meg
Csip sip vcmx 200f
Csin sin vcmx 200f
Csqp sqp vcmx 200f
Csqn sqn vcmx 200f
Caip aip vcmx 50f
Cain ain vcmx 50f
Caqp aqp vcmx 50f
Caqn aqn vcmx 50f
Cbip bip vcmx 50f
Cbin bin vcmx 50f
Cbqp bqp vcmx 50f
Cbqn bqn vcmx 50f
Ccip cip vcmx 50f
Ccin cin vcmx 50f
Ccqp cqp vcmx 50f
Ccqn cqn vcmx 50f
* the staircase currents (I sources from vcmx into each input terminal)
.include stairs.inc
* loads: one diode-connected unit memory per output terminal, read through 0 V sources
VLsoip soip lsoip 0
VLsoin soin lsoin 0
VLsoqp soqp lsoqp 0
VLsoqn soqn lsoqn 0
VLafip afip lafip 0
VLafin afin lafin 0
VLafqp afqp lafqp 0
VLafqn afqn lafqn 0
VLbfip bfip lbfip 0
VLbfin bfin lbfin 0
VLbfqp bfqp lbfqp 0
VLbfqn bfqn lbfqn 0
VLbbip bbip lbbip 0
VLbbin bbin lbbin 0
VLbbqp bbqp lbbqp 0
VLbbqn bbqn lbbqn 0
VLcbip cbip lcbip 0
VLcbin cbin lcbin 0
VLcbqp cbqp lcbqp 0
VLcbqn cbqn lcbqn 0
VLcoip coip lcoip 0
VLcoin coin lcoin 0
VLcoqp coqp lcoqp 0
VLcoqn coqn lcoqn 0
XLsoip vdda 0 lsoip lsoip gmem
XLsoin vdda 0 lsoin lsoin gmem
XLsoqp vdda 0 lsoqp lsoqp gmem
XLsoqn vdda 0 lsoqn lsoqn gmem
XLafip vdda 0 lafip lafip gmem
XLafin vdda 0 lafin lafin gmem
XLafqp vdda 0 lafqp lafqp gmem
XLafqn vdda 0 lafqn lafqn gmem
XLbfip vdda 0 lbfip lbfip gmem
XLbfin vdda 0 lbfin lbfin gmem
XLbfqp vdda 0 lbfqp lbfqp gmem
XLbfqn vdda 0 lbfqn lbfqn gmem
XLbbip vdda 0 lbbip lbbip gmem
XLbbin vdda 0 lbbin lbbin gmem
XLbbqp vdda 0 lbbqp lbbqp gmem
XLbbqn vdda 0 lbbqn lbbqn gmem
XLcbip vdda 0 lcbip lcbip gmem
XLcbin vdda 0 lcbin lcbin gmem
XLcbqp vdda 0 lcbqp lcbqp gmem
XLcbqn vdda 0 lcbqn lcbqn gmem
XLcoip vdda 0 lcoip lcoip gmem
XLcoin vdda 0 lcoin lcoin gmem
XLcoqp vdda 0 lcoqp lcoqp gmem
XLcoqn vdda 0 lcoqn lcoqn gmem
* trtol 20 and a 4 ns cap on the step: the offset and iq decks (two draws) and the tone deck
* read the same figures with them at tt in 27-38 % less CPU (signoff sim, 2026-12-21)
* review R28: the KLU solver (doc/design-notes.md, "CI time (review R28)")
* review R28, attempt 3: trtol 100 (20 before).  The PULSE clock's breakpoints and the step
* cap set the steps at the edges and on the flat tops, and the truncation test binds little
* there: on the iq deck (tt, draw 1) 38 % fewer Newton iterations, I/Q mismatch and gain
* error within 0.0004 / 0.005 dB; the other benches at three corners in doc/design-notes.md
* ("CI time (review R28), attempt 3")
.option method=gear reltol=1e-3 trtol=100 klu
.save v(vdda) i(VLsoip) i(VLsoin) i(VLsoqp) i(VLsoqn) i(VLafip) i(VLafin) i(VLafqp) i(VLafqn)
+ i(VLbfip) i(VLbfin) i(VLbfqp) i(VLbfqn) i(VLbbip) i(VLbbin) i(VLbbqp) i(VLbbqn)
+ i(VLcbip) i(VLcbin) i(VLcbqp) i(VLcbqn) i(VLcoip) i(VLcoin) i(VLcoqp) i(VLcoqn)
.control
set num_threads=1
* operating point: the standard one fails on the held gates (and at slow_cold so does
* the gmin and source stepping that ngspice tries next), so it is found directly by a
* transient with the sources steady (ngspice optran: 20 ns steps, up to 5 us; review R28:
* 20 ns steps to 20 us cost 26 s of a 124 s run at tt and left the signal nodes within
* 0.7 mV of where 5 us leave them, which the warm-up phases wipe; doc/design-notes.md, "CI
* time").  50 ns steps stalled at fast_hot on review R23's unit (over 12 CPU-minutes in the
* transient op, signoff sim model, 2026-12-21)
optran 0 0 0 20n 5u 0
* the stop time is written in by model_bench.py from the staircases' length
tran 1n $TSTOP 0 4n
set wr_singlescale
set wr_vecnames
wrdata blocks.dat v(vdda) i(VLsoip) i(VLsoin) i(VLsoqp) i(VLsoqn) i(VLafip) i(VLafin) i(VLafqp) i(VLafqn) i(VLbfip) i(VLbfin) i(VLbfqp) i(VLbfqn) i(VLbbip) i(VLbbin) i(VLbbqp) i(VLbbqn) i(VLcbip) i(VLcbin) i(VLcbqp) i(VLcbqn) i(VLcoip) i(VLcoin) i(VLcoqp) i(VLcoqn)
rusage time
.endc
.end

baksif model noise: each block's sampling memory, .noise and .ac with the clocks held
* Deck of the model bench (benches/model_bench.py writes the run deck from this file).  The
* same blocks and loads as benches/model_blocks.sp, each alone, on a steady supply with the
* bench clock held high: the clock generator holds phase 1, so each block's phase-1 memory
* is diode-connected through its gate switch and the other holds its gate, at the sample it
* took in the operating point's transient (the release below, finding N1).  .noise gives
* the differential gate noise of each sampling memory pair integrated over $FSTART to
* $FSTOP Hz (its own bandwidth is tens of MHz): the variance its switches freeze; the same
* analysis gives the gain from a current into the p terminal to that gate voltage, so that
* the bench can refer the noise to the node as a current.  An estimate
* from small-signal noise: ngspice has no periodic noise analysis.
* Every current into a sampling node counts (design review R24): the S/H's inputs come from
* the mixer's Norton source, and every integrator's inputs from the copies that feed that
* node in the filter as built (baksif/synth.py's connection table), the same unit cells
* with the same counts, so their channel noise reaches the sampled gates.  Their gates sit
* on a reference of their upstream block: a diode-connected 64-unit memory (gmemc) with its
* own cascode bias (cbiast), carrying the memory's quiescent current.  The p and n copies
* of a terminal pair share it, so its own noise is common mode there and leaves the
* differential gate noise that each analysis reads: an upstream memory's noise is counted
* where it is sampled (its own block's analysis, through the filter in baksif/model.py),
* not twice.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vsup vdd 0 {vdd}
Vck ckx 0 {vdd}
Rck ckx clk 200
XCLK vdd 0 clk p1 p1e p2 p2ex clkgen
* The phase-2 memories' sample (finding N1, doc/design-notes.md "Noise deck's held memories
* (finding N1)").  The clock generator's p2e output is left on p2ex; the blocks' p2e line
* comes from the release driver below.  The operating point is a transient (the optran
* command below) that starts from every node at 0 V and runs the circuit's own dynamics but
* holds every independent source at its time-0 value (a PWL clock stays where it starts:
* ngspice's optran keeps its time to itself), so the sample is timed by an RC: rel rises
* on vdd with tau = 5 us and crosses the first inverter's threshold near 3.5 us, when the
* circuit has settled from the start.  Until then p2e is high with p1 and p1e: both
* memories of every pair (and the S/H's phase-2 pair) are diode-connected on their node,
* where the running clock leaves them at zero input (each phase's sampling memory settles
* where its partner holds, and the cmc sets the node).  Then the three inverters (the clock
* generator's sizes) pull p2e to 0 and every phase-2 memory holds its sample through the
* analyses: held gates within 2.0 mV of the reference memory's gate at tt, slow_cold and
* fast_hot (scratch op runs, 2026-12-21), against 53-103 mV below it when they floated from
* the start.  Real devices on the bench's side of the blocks' p2e port: no source inside a
* block.
Rrel vdd rel 500k
Crel rel 0 10p
XRP1 rl1 rel vdd vdd sg13_lv_pmos w=1u l=0.13u
XRN1 rl1 rel 0 0 sg13_lv_nmos w=0.5u l=0.13u
XRP2 rl2 rl1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRN2 rl2 rl1 0 0 sg13_lv_nmos w=0.8u l=0.13u
XRP3 p2e rl2 vdd vdd sg13_lv_pmos w=20u l=0.13u
XRN3 p2e rl2 0 0 sg13_lv_nmos w=8u l=0.13u
XREG vdd 0 vdda greg
* the top cell's estimated clock wire loads, 0.7 pF a phase (review R25; cells/baksif.sp)
XW1 p1 0 cap_cmim w=21.55u l=21.55u
XW2 p1e 0 cap_cmim w=21.55u l=21.55u
XW3 p2 0 cap_cmim w=21.55u l=21.55u
XW4 p2e 0 cap_cmim w=21.55u l=21.55u
* the S/H's Norton sources' common mode (the input nodes' level at typical); the analyses'
* input sources return to it too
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
* the mixer's Norton source impedance on the S/H's input terminals
Rsip sip vcmx 200k
Rsin sin vcmx 200k
Rsqp sqp vcmx 200k
Rsqn sqn vcmx 200k
Csip sip vcmx 200f
Csin sin vcmx 200f
Csqp sqp vcmx 200f
Csqn sqn vcmx 200f
* the upstream blocks' references (see the head of this deck): r<blk>g is a quiescent
* memory gate of that block, r<blk>n / r<blk>p its cascode biases
XRBsi vdda 0 rsin rsip cbiast
XRMsi vdda 0 rsig rsig rsin rsip gmemc
XRBsq vdda 0 rsqn rsqp cbiast
XRMsq vdda 0 rsqg rsqg rsqn rsqp gmemc
XRBa vdda 0 ran rap cbiast
XRMa vdda 0 rag rag ran rap gmemc
XRBb vdda 0 rbn rbp cbiast
XRMb vdda 0 rbg rbg rbn rbp gmemc
XRBc vdda 0 rcn rcp cbiast
XRMc vdda 0 rcg rcg rcn rcp gmemc
* into cint1's summing nodes: the S/H's held copy, 31 units (k*alpha1; the copy of the pair
* that holds in phase 1, through its output switch, which is left out), and cint2's
* backward copies, 7 units of each of its two memories (alpha1 (backward))
XUSaip vdda 0 rsig aip rsin rsip gcopy n=31
XUSain vdda 0 rsig ain rsin rsip gcopy n=31
XUSaqp vdda 0 rsqg aqp rsqn rsqp gcopy n=31
XUSaqn vdda 0 rsqg aqn rsqn rsqp gcopy n=31
XUBaip1 vdda 0 rbg aip rbn rbp gcopy n=7
XUBaip2 vdda 0 rbg aip rbn rbp gcopy n=7
XUBain1 vdda 0 rbg ain rbn rbp gcopy n=7
XUBain2 vdda 0 rbg ain rbn rbp gcopy n=7
XUBaqp1 vdda 0 rbg aqp rbn rbp gcopy n=7
XUBaqp2 vdda 0 rbg aqp rbn rbp gcopy n=7
XUBaqn1 vdda 0 rbg aqn rbn rbp gcopy n=7
XUBaqn2 vdda 0 rbg aqn rbn rbp gcopy n=7
* into cint2's: cint1's forward copies, 8 units of each memory (alpha2 (forward)), and
* cint3's backward copies, 4 units of each (alpha2 (backward))
XUAbip1 vdda 0 rag bip ran rap gcopy n=8
XUAbip2 vdda 0 rag bip ran rap gcopy n=8
XUAbin1 vdda 0 rag bin ran rap gcopy n=8
XUAbin2 vdda 0 rag bin ran rap gcopy n=8
XUAbqp1 vdda 0 rag bqp ran rap gcopy n=8
XUAbqp2 vdda 0 rag bqp ran rap gcopy n=8
XUAbqn1 vdda 0 rag bqn ran rap gcopy n=8
XUAbqn2 vdda 0 rag bqn ran rap gcopy n=8
XUCbip1 vdda 0 rcg bip rcn rcp gcopy n=4
XUCbip2 vdda 0 rcg bip rcn rcp gcopy n=4
XUCbin1 vdda 0 rcg bin rcn rcp gcopy n=4
XUCbin2 vdda 0 rcg bin rcn rcp gcopy n=4
XUCbqp1 vdda 0 rcg bqp rcn rcp gcopy n=4
XUCbqp2 vdda 0 rcg bqp rcn rcp gcopy n=4
XUCbqn1 vdda 0 rcg bqn rcn rcp gcopy n=4
XUCbqn2 vdda 0 rcg bqn rcn rcp gcopy n=4
* into cint3's: cint2's forward copies, 14 units of each memory (alpha3 (forward))
XUBcip1 vdda 0 rbg cip rbn rbp gcopy n=14
XUBcip2 vdda 0 rbg cip rbn rbp gcopy n=14
XUBcin1 vdda 0 rbg cin rbn rbp gcopy n=14
XUBcin2 vdda 0 rbg cin rbn rbp gcopy n=14
XUBcqp1 vdda 0 rbg cqp rbn rbp gcopy n=14
XUBcqp2 vdda 0 rbg cqp rbn rbp gcopy n=14
XUBcqn1 vdda 0 rbg cqn rbn rbp gcopy n=14
XUBcqn2 vdda 0 rbg cqn rbn rbp gcopy n=14
* the staircase currents (I sources from vcmx into each input terminal)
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
* the noise analyses' input sources (no DC): 1 A AC into each block's p terminal
Isip vcmx sip DC 0 AC 1
Isin vcmx sin DC 0
Isqp vcmx sqp DC 0
Isqn vcmx sqn DC 0
Iaip vcmx aip DC 0 AC 1
Iain vcmx ain DC 0
Iaqp vcmx aqp DC 0
Iaqn vcmx aqn DC 0
Ibip vcmx bip DC 0 AC 1
Ibin vcmx bin DC 0
Ibqp vcmx bqp DC 0
Ibqn vcmx bqn DC 0
Icip vcmx cip DC 0 AC 1
Icin vcmx cin DC 0
Icqp vcmx cqp DC 0
Icqn vcmx cqn DC 0
.control
set num_threads=1
* operating point: the standard one fails on the held gates (and at slow_cold so does
* the gmin and source stepping that ngspice tries next), so it is found directly by a
* transient with the sources steady (ngspice optran: 20 ns steps, up to 5 us; review R28:
* 20 us cost 152 s of CPU at tt against 59 s and moved each block's noise under 0.1 %, the
* snr 0.005 dB; 50 ns steps failed at xclk.ckb).  Each analysis runs it anew, from 0 V:
* the release (above) samples the phase-2 memories near 3.5 us of it
optran 0 0 0 20n 5u 0
* each analysis: the differential gate noise of the phase-1 memory pair (A+ against A-),
* integrated; then, from its spectrum plot, the gain from the p terminal's current to that
* differential gate voltage at the lowest frequency (the node's impedance per side)
noise v(xshi.gup, xshi.gun) Isip dec 10 $FSTART $FSTOP
echo "sh_vn = $&onoise_total"
setplot previous
let sh_z = onoise_spectrum[0]/inoise_spectrum[0]
echo "sh_z = $&sh_z"
noise v(xc1.giap, xc1.gian) Iaip dec 10 $FSTART $FSTOP
echo "cint1_vn = $&onoise_total"
setplot previous
let cint1_z = onoise_spectrum[0]/inoise_spectrum[0]
echo "cint1_z = $&cint1_z"
noise v(xc2.giap, xc2.gian) Ibip dec 10 $FSTART $FSTOP
echo "cint2_vn = $&onoise_total"
setplot previous
let cint2_z = onoise_spectrum[0]/inoise_spectrum[0]
echo "cint2_z = $&cint2_z"
noise v(xc3.giap, xc3.gian) Icip dec 10 $FSTART $FSTOP
echo "cint3_vn = $&onoise_total"
setplot previous
let cint3_z = onoise_spectrum[0]/inoise_spectrum[0]
echo "cint3_z = $&cint3_z"
rusage time
.endc
.end

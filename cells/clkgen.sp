* clkgen: non-overlapping two-phase clock generator with early phases, on vdd
* clk (6.5 MHz, 50 %) -> p1 = clk high, p2 = clk low, never both above vdd/2;
* p1e, p2e: as p1, p2 but falling one delay element (about 2 ns) earlier.
* Cross-coupled NOR latch: each phase's NOR waits for the other phase's loaded output line
* to fall (feedback from the lines themselves, so no load or buffer skew can make them
* overlap). Behind each NOR a delay element of two long-channel inverters sets both the
* non-overlap gap and the early lead: the early phase pe = AND(n, d) rises with the phase
* (on the delayed d) and falls one delay element earlier (on the undelayed n).
* Delay per inverter stage (fanout 1, simulated; slow_cold / tt / fast_hot):
*   L = 0.13 um: 44 / 28 / 20 ps (spread 2.2x); L = 1 um: 450 / 395 / 377 ps (1.2x);
*   L = 2 um: 2385 / 2211 / 2170 ps (1.1x). A long channel is cold-fast and hot-slow, which
* cancels the process and supply spread between slow_cold and fast_hot, so the gap is set by
* L (swept 1.3 / 1.5 / 1.7 / 1.8 um: fast_hot gap 1.36 / 1.60 / 1.90 / 2.05 ns).
* Each line: NAND2 pre-driver, then three inverters tapered by about 3 (P/N 2/0.8, 6/2.4,
* 20/8 um) for about 1.5 pF a phase (review R25): the switch gates of the whole filter (152 um
* on p1 and p2, 102.4 um on p1e and p2e, L = 0.3 um) and 0.9 pF of wire (cint1's extracted
* 0.2 pF and the top cell's 0.7 pF estimate, cells/baksif.sp).  One inverter of 5/2 um gave
* 2.6 ns edges on that load and a 4.2 / 4.6 ns gap at slow_cold / ss_hot_lo; one of 15/6 um
* fed by the pre-driver kept the gap at 3.8 ns at ss_hot_lo (the pre-driver's slow edge on
* its larger gate; a larger pre-driver loads the long-channel delay element and lengthens
* the gap more).  The taper keeps the delay element's load as before.
.subckt clkgen vdd vss clk p1 p1e p2 p2e

* --- input buffer: clk arrives through 200 Ohm with 1 ns edges ---
* small gates: a few fF on the 200 Ohm source; two stages give both polarities
XMPI1 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u    $ 2x the NMOS for a mid-rail threshold
XMNI1 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ min-size class input, fast enough for 1 ns edges
XMPI2 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u     $ same as the first stage
XMNI2 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ same as the first stage

* --- phase 1: n1 = NOR(ckb, p2), high while clk high and p2 has fallen ---
XMP1A n1x ckb vdd vdd sg13_lv_pmos w=2u l=0.13u    $ series pull-up pair: 2x width for the stack
XMP1B n1 p2 n1x vdd sg13_lv_pmos w=2u l=0.13u      $ p2 input nearest the output: last to switch
XMN1A n1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ parallel pull-downs, light load
XMN1B n1 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u    $ 0.5 um: a small gate on the p2 line
* delay element: two long-channel inverters
XMP1C r1 n1 vdd vdd sg13_lv_pmos w=1u l=1.8u    $ L = 1.8 um: two stages give the lead and a 2 ns gap at fast_hot
XMN1C r1 n1 vss vss sg13_lv_nmos w=0.5u l=1.8u  $ long L: delay moves little between slow_cold and fast_hot
XMP1D d1 r1 vdd vdd sg13_lv_pmos w=1u l=1.8u    $ second delay stage, same size
XMN1D d1 r1 vss vss sg13_lv_nmos w=0.5u l=1.8u  $ narrow: a few uA of shoot-through on the slow edges
XMP1E p1b d1 vdd vdd sg13_lv_pmos w=1u l=0.13u     $ first buffer gate is about 6 fF: 1 um is ample
XMP1F p1b vdd vdd vdd sg13_lv_pmos w=1u l=0.13u    $ dummy, off: same drain load as in the p1e NAND
XMN1E p1b d1 p1s vss sg13_lv_nmos w=1u l=0.13u     $ stacked pull-down pair, 1 um each
XMN1F p1s vdd vss vss sg13_lv_nmos w=1u l=0.13u    $ always on: same stack as in the p1e NAND
* buffer: two inverters tapered by 3 into the output inverter (the polarity of p1b kept)
XMP1K p1c p1b vdd vdd sg13_lv_pmos w=2u l=0.13u    $ a few fF on the pre-driver
XMN1K p1c p1b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ 2.5x narrower than the PMOS (mobility)
XMP1L p1d p1c vdd vdd sg13_lv_pmos w=6u l=0.13u    $ 3x the stage before
XMN1L p1d p1c vss vss sg13_lv_nmos w=2.4u l=0.13u  $ as the PMOS, 2.5x narrower
XMP1G p1 p1d vdd vdd sg13_lv_pmos w=20u l=0.13u   $ about 1.5 pF load: 10-90 % rise 0.88 ns at slow_cold (limit 1.5); wider is no faster
XMN1G p1 p1d vss vss sg13_lv_nmos w=8u l=0.13u    $ 2.5x narrower than the PMOS: fall 0.59 ns at slow_cold
* p1e line: NAND2(n1, d1): rises on d1 (with p1), falls on n1 (one delay element early)
XMP1H p1eb n1 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ as the p1 pre-driver
XMP1I p1eb d1 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ as the p1 pre-driver
XMN1H p1eb n1 p1es vss sg13_lv_nmos w=0.8u l=0.13u $ n1 high long before d1 rises; 0.8 um: p1e rises just after p1
XMN1I p1es d1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ d1 at the bottom, narrower than in the p1 NAND: p1e never rises before p1
XMP1M p1ec p1eb vdd vdd sg13_lv_pmos w=2u l=0.13u    $ same buffer as p1
XMN1M p1ec p1eb vss vss sg13_lv_nmos w=0.8u l=0.13u  $ as p1
XMP1N p1ed p1ec vdd vdd sg13_lv_pmos w=6u l=0.13u    $ as p1
XMN1N p1ed p1ec vss vss sg13_lv_nmos w=2.4u l=0.13u  $ as p1
XMP1J p1e p1ed vdd vdd sg13_lv_pmos w=20u l=0.13u  $ nearly p1's load (lighter gates, same wire): same driver
XMN1J p1e p1ed vss vss sg13_lv_nmos w=8u l=0.13u   $ as above

* --- phase 2: n2 = NOR(ck, p1), high while clk low and p1 has fallen (mirror of phase 1) ---
XMP2A n2x ck vdd vdd sg13_lv_pmos w=2u l=0.13u     $ as phase 1
XMP2B n2 p1 n2x vdd sg13_lv_pmos w=2u l=0.13u      $ as phase 1
XMN2A n2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u    $ as phase 1
XMN2B n2 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u    $ as phase 1
XMP2C r2 n2 vdd vdd sg13_lv_pmos w=1u l=1.8u    $ as phase 1
XMN2C r2 n2 vss vss sg13_lv_nmos w=0.5u l=1.8u  $ as phase 1
XMP2D d2 r2 vdd vdd sg13_lv_pmos w=1u l=1.8u    $ as phase 1
XMN2D d2 r2 vss vss sg13_lv_nmos w=0.5u l=1.8u  $ as phase 1
XMP2E p2b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u     $ as phase 1
XMP2F p2b vdd vdd vdd sg13_lv_pmos w=1u l=0.13u    $ as phase 1
XMN2E p2b d2 p2s vss sg13_lv_nmos w=1u l=0.13u     $ as phase 1
XMN2F p2s vdd vss vss sg13_lv_nmos w=1u l=0.13u    $ as phase 1
XMP2K p2c p2b vdd vdd sg13_lv_pmos w=2u l=0.13u    $ as phase 1
XMN2K p2c p2b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ as phase 1
XMP2L p2d p2c vdd vdd sg13_lv_pmos w=6u l=0.13u    $ as phase 1
XMN2L p2d p2c vss vss sg13_lv_nmos w=2.4u l=0.13u  $ as phase 1
XMP2G p2 p2d vdd vdd sg13_lv_pmos w=20u l=0.13u   $ as phase 1
XMN2G p2 p2d vss vss sg13_lv_nmos w=8u l=0.13u    $ as phase 1
XMP2H p2eb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ as phase 1
XMP2I p2eb d2 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ as phase 1
XMN2H p2eb n2 p2es vss sg13_lv_nmos w=0.8u l=0.13u   $ as phase 1
XMN2I p2es d2 vss vss sg13_lv_nmos w=0.8u l=0.13u    $ as phase 1
XMP2M p2ec p2eb vdd vdd sg13_lv_pmos w=2u l=0.13u    $ as phase 1
XMN2M p2ec p2eb vss vss sg13_lv_nmos w=0.8u l=0.13u  $ as phase 1
XMP2N p2ed p2ec vdd vdd sg13_lv_pmos w=6u l=0.13u    $ as phase 1
XMN2N p2ed p2ec vss vss sg13_lv_nmos w=2.4u l=0.13u  $ as phase 1
XMP2J p2e p2ed vdd vdd sg13_lv_pmos w=20u l=0.13u  $ as phase 1
XMN2J p2e p2ed vss vss sg13_lv_nmos w=8u l=0.13u   $ as phase 1
.ends clkgen

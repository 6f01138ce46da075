baksif phase: one integrator core, the error left at each phase end (design review R26, R27)
* Cell bench, run by hand at each corner (`signoff sim signoff/baksif.toml phase --corner C`),
* judged by no row.  One balanced integrator core (icore: four 64-unit memories, their gate
* switches and dummies, the 8 um commutating switches, cmc) with its real copies on each
* memory gate (ncp units, cint1 30, cint3 33, cint2 37; their drains held at vcp and read
* through zero-volt sources), cbiast, the regulator and the clock generator (the phase lines
* carry the rest of the filter's switch gates and 0.9 pF of wire, as the top cell and
* benches/clkgen_check.sp).  Its input is a real S/H (cells/sh.sp) fed by the mixer's Norton
* source, so the S/H's held copy and its drain's swing onto the summing node come in the
* same phase as the core's sampling.  No damping copy: the core is a lossless integrator,
* so a sampled state stays and each memory re-samples its partner every phase with the node
* swinging between the two memories' gate voltages.
* Stimulus, full scale 20 uA differential at the S/H (8.86 uA a side into the core, 31/35):
*   segment 1, phase j1: one phase of full scale (state 8.9 uA, about a quarter of the
*     largest), then nine phases of zero input (the state is held and passed on);
*   segment 2, phase j1 + 10: three more phases of full scale (state 35.4 uA, cint1's state
*     at full scale), then eleven phases of zero input.
* Each input step rises 2 ns after a clock edge with 2 ns edges, as a sender's copy does.
* The deck runs the same stimulus twice: at the bench clock (tclk) and at a clock kslow times
* slower, whose phases settle fully, with the same edges, gaps and charge injection (the
* clock generator's delays do not scale with the period).  Their difference, phase by phase,
* is what the phase's time leaves unsettled.  benches/phase_post.py reads each memory's held
* current (its copy's over ncp/64) 1 ns before its partner's early phase falls and prints:
*   step_err_pct   error left at the phase end by each full-scale step (fast against slow),
*                  worst of segment 2's three steps, in % of the step
*   eps_fs_pct     loss a transfer, holding the full-scale state (segment 2), bench clock
*   eps_q_pct      the same, holding the quarter state (segment 1)
*   eps_fs_slow_pct, eps_q_slow_pct  the same at the slow clock (injection, leak, the
*                  dummies' race: what the phase's time does not change)
*   settle_fs_pct, settle_q_pct      eps minus eps_slow: the settling loss a transfer
*   tsamp_ns       the memory switch's on-time (p1e above vdd/2), shortest
* Parameters for hand sweeps (signoff sim ... --at NAME=VALUE, or a scratch copy): ncp, wsw,
* wdum (the icore's gate switch and dummy), ncm (cmc units an array), cw (cwire of a phase).
* csum: wiring on each summing node (the top cell's estimate 20 fF; the drawn cint1 has 0.53 pF
* there and 0.65 pF on each core node, which the summing node joins while it samples)
.param tclk={2/13e6} kslow=4 ncp=30 csum=20f wsw=3u wdum=1.8u ncm=8 a=20u vcp=0.4
.param j1=56 js=10 tk={tclk}
* the phase length th and the first input phase jj of the running clock (alterparam tk, jj)
.param th={tk/2} jj=j1
.csparam tclk={tclk} kslow={kslow} j1={j1} js={js}
* supply: 100 ns ramp through 0.5 Ohm (a steady supply leaves the held gates without an
* operating point at slow_cold); the input comes after the rail has settled (3.2 us at
* slow_cold in the tone bench)
Vsup vsup 0 PWL(0 0 100n {vdd})
Rsup vsup vdd 0.5
* clock: 50 %, 1 ns edges, through 200 Ohm; first rising edge at 20 ns
Vck ckx 0 PULSE(0 {vdd} 20n 1n 1n {th-1n} {tk})
Rck ckx clk 200
XCLK vdd 0 clk p1 p1e p2 p2e clkgen
XREG vdd 0 vdda greg
* the rest of the filter on the phase lines (benches/clkgen_check.sp: 152 um on p1 and p2,
* 102.4 um on p1e and p2e, less this core's 16 um and 12.8 um and this S/H's 28 um and
* 12.8 um), source and drain on a 0.4 V node, and the top cell's 0.9 pF of wire a phase
* (review R25; the phase budget of doc/design-notes.md was read with 0.2 pF)
Vsw vsw 0 0.4
XL1 vsw p1 vsw 0 sg13_lv_nmos w=1u l=0.3u m=108
XL2 vsw p2 vsw 0 sg13_lv_nmos w=1u l=0.3u m=108
XL3 vsw p1e vsw 0 sg13_lv_nmos w=0.8u l=0.3u m=96
XL4 vsw p2e vsw 0 sg13_lv_nmos w=0.8u l=0.3u m=96
XW1 p1 0 cap_cmim w=21.55u l=21.55u
XW2 p2 0 cap_cmim w=21.55u l=21.55u
XW3 p1e 0 cap_cmim w=21.55u l=21.55u
XW4 p2e 0 cap_cmim w=21.55u l=21.55u
* mixer: Norton source per terminal (200 kOhm || 200 fF to 0.35 V), full scale in steps
Vcmx vcmx 0 0.35
Ia1 vcmx iip PULSE(0 {a/2} {20n+jj*th+2n} 2n 2n {th-2n} 1)
Ia2 iin vcmx PULSE(0 {a/2} {20n+jj*th+2n} 2n 2n {th-2n} 1)
Ib1 vcmx iip PULSE(0 {a/2} {20n+(jj+10)*th+2n} 2n 2n {3*th-2n} 1)
Ib2 iin vcmx PULSE(0 {a/2} {20n+(jj+10)*th+2n} 2n 2n {3*th-2n} 1)
Rip iip vcmx 200k
Rin iin vcmx 200k
Cip iip vcmx 200f
Cin iin vcmx 200f
XSH vdda 0 p1 p1e p2 p2e iip iin sop son sh
* the S/H's output current into the core's summing nodes, read
VSp sop inp 0
VSn son inn 0
* the summing nodes' own capacitance: the copies' drains that meet there and a short wire
* (drawn cint1: 0.53 pF of wiring on each; the schematic cells carry none)
Csp inp 0 {csum}
Csn inn 0 {csum}
* the core and its bias
XB vdda 0 bn bp cbiast
XC vdda 0 p1 p1e p2 p2e inp inn gap gan gbp gbn bn bp icore wk=8u wsw={wsw} wdum={wdum} ncm={ncm}
* the real copies on each memory gate, drains held near the node's level, read
XLAp vdda 0 gap dap bn bp gcopy n={ncp}
XLAn vdda 0 gan dan bn bp gcopy n={ncp}
XLBp vdda 0 gbp dbp bn bp gcopy n={ncp}
XLBn vdda 0 gbn dbn bn bp gcopy n={ncp}
VAp dap vc 0
VAn dan vc 0
VBp dbp vc 0
VBn dbn vc 0
Vc vc 0 {vcp}
.option method=gear reltol=1e-4
.save v(vdda) v(p1e) v(p2e) i(VAp) i(VAn) i(VBp) i(VBn) i(VSp) i(VSn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* from 0 V at t = 0 (ngspice takes a transient operating point there)
* bench clock: 26 phases from j1
let tstop = 20e-9 + (j1 + 28)*tclk/2
tran 0.1n $&tstop 0 0.5n
wrdata phase_fast.dat v(vdda) v(p1e) v(p2e) i(VAp) i(VAn) i(VBp) i(VBn) i(VSp) i(VSn)
rusage time
* the slow clock: the same stimulus, phase for phase
let tks = kslow*tclk
let jss = js
alterparam tk=$&tks
alterparam jj=$&jss
reset
let tstop = 20e-9 + (js + 28)*tks/2
tran 0.1n $&tstop 0 0.5n
wrdata phase_slow.dat v(vdda) v(p1e) v(p2e) i(VAp) i(VAn) i(VBp) i(VBn) i(VSp) i(VSn)
rusage time
.endc
.end

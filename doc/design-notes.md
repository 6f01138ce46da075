# Design notes

Each design failure met while building baksif, with its cause and fix, newest block last.
Figures name the run that made them; "dbg" runs were hand ngspice decks outside the
project (ideal clocks and a fixed 0.865 V rail around the real core), kept out of the
repository.

## Signs of the leapfrog

Not a failure, the reasoning the netlists follow.  An SI copy sinks what its memory sinks,
so a copy drained into a receiver's + input ("straight") gives -alpha, and one drained into
its - input ("swapped") gives +alpha.  In the double-sampling bilinear core (memories A and
B back to back on each side, inputs commutated) the running sum w obeys w(n) = d(n) +
w(n-1), and an output made of copies of A+ and B- (o+) and of A- and B+ (o-) is
-a(1 + 1/z)w: an inverting bilinear integrator.  Writing the ladder's states as
X_k = (1 + 1/z)W_k, the prototype's signs ask for: damping straight; forward (cint1 to
cint2, cint2 to cint3) swapped; backward straight; Q into I straight and I into Q swapped
for the +j*w0 shift.  `baksif/synth.py` prints this table and `baksif/model.py` simulates
the memories phase by phase with it: 0.00 dB at +1 MHz and -32.67 dB at -1 MHz, the ideal
values (tests/test_synth.py).

## S/H output: held sample only

A first plan let both S/H pairs' copies feed cint1 all the time.  Their sum is
(1 + 1/z)u, which tilts the passband by 0.6 dB between 0.4 and 1.6 MHz (2 cos(pi f Ts))
and would leave the model's ideal response off the prototype's bilinear transform.  Fix:
each S/H memory's output copy samples together with it (its drain on the memory node) and
moves to the output only while holding, so the S/H gives one held sample, a pure delay.
The copy then carries w_c/(w_m + w_c) of the current: 0.3208 of the unit gives k*alpha1
= 0.2429.

## Integrator leak: centre gain -5.6 dB at typical

First whole core (dbg run, tt, 4 us, +1 MHz at half full scale): centre gain -5.57 dB.
The S/H alone (dbg, 1 MHz): 0.2299 of the input against k*alpha1 = 0.2429 (-0.48 dB, half
of it the mixer's 200 kOhm).  cint1 alone behind the two S/H cells (dbg): 0.226 of the input
at +1 MHz against 0.353 ideal.  The phase model with a leak L (a holding memory keeps
(1 - L) of its current each phase) matches both with L = 0.09: -5.14 dB for the whole
filter, plus the S/H's -0.5 dB.
Cause: in the double-sampling core the two memories of one node hold currents of opposite
sign, so each phase the held memory's drain jumps by about 2s/G (up to 0.2 V); its output
conductance (g_ds/G = 1.6 % at L = 3 um, tables/) and its gate-drain capacitance against its
own gate charge (about 1 %) turn that jump into a loss of the held current.  The
architecture's budget assumed g_ds/G <= 0.3 %.
Tried: longer memories at the same W/L.  L = 4.5 um: -4.30 dB; L = 6 um: -5.84 dB (its
2.6 pF of gate no longer settles in a phase at 180 uS).  Not enough.
Fix (first cut, typical only): the leak acts as extra damping of about L/2 on every
integrator, so cint1's and cint3's damping copies are trimmed from 0.0972 to 0.0522 and
cint2 gets a swapped self-copy of 0.045 (negative damping).  In the phase model this brings
the gain to -0.05 dB and the ideal image rejection to 32.0 dB (from 27.4 dB untrimmed).
The trim is one number at typical (`LEAK_TT` in baksif/synth.py); the leak moves with
g_ds/G and the gate charge over the corners, so centre gain and image rejection at
slow_cold and fast_hot stayed open until the leak itself was cut: see "Integrator leak cut
at its cause" below.

## Bench run time

The first whole-core transient took 80 s of CPU per simulated microsecond: `tran 0.2n`
also caps ngspice's largest step at 0.2 ns.  Fix: `tran 1n T 0 2n` (largest step 2 ns);
the same dbg run then took 18.5 s/us with the same gain (-5.56 against -5.57 dB) and image
bin (-28.0 dBc both).

## Bench mechanics

- `X... gmem m=68` fails ("0 formal but 1 actual params") once any subcircuit of the deck
  has parameters (gcopy, nsw): ngspice then reads m= as a parameter.  The 68-unit load is
  written as one P and one N device with m=68.
- Parameters in braces are not expanded on a `tran` line inside `.control`: the stop time
  is written as a number there (and in the post script).
- Phase-end samples need fs = 13 MHz exactly: a 76.923 ns phase made the 1 MHz tone
  non-coherent (f*n/fs = 1.999998) and the measurement refused it.  The decks' clock
  period is now {2/13e6} and baksif/measure.py uses Ts = 1/13 MHz.

- The plot of the tone record showed the rail at -0.11 V at t = 0, before the supply ramp:
  the mixer's Norton source drove its full signal current (and its 0.35 V common mode)
  into the unpowered chip, pushing the input nodes outside the rails and through the
  junctions.  Fix: in tone and iq the signal currents follow the supply source and the
  common-mode source rises with it over the same 100 ns (offset: the common mode only).
  The rail now starts at 0 V; the tt tone reads the same gain and rejection within
  0.001 dB, THD -55.2 against -53.7 dBc and settling 2.40 against 2.48 us
  (`signoff sim ... tone --corner tt`, before and after).

## Regulator (greg)

1. Replica mirror clipped: P4/P5 at 8u/10u carried only 19 uA, the loop lost control and
   vdda went to 1.12 V with the pass device in triode.  Fix: 32u/4u.
2. Bias core off target: with K = 3 and Rs = 2R, G was 196 uS at tt (+8 %), since in
   moderate inversion gm*Rs sits between the square-law and weak-inversion values.  Fix:
   K = 2.6 gives 180.6 uS.
3. Pass device in triode at slow_cold: at W = 200 um, |Vds| 0.128 V against |Vdsat| 0.18 V.
   Fix: W = 800 um gives 0.149 V against 0.119 V.
4. Phase margin 33 deg at 2.75 MHz: Rz = 25 kOhm with the pass gate's capacitance made a
   pole near 1.6 MHz.  Fix: Rz = 1.6 kOhm, Ci = 94 pF, the zero on the vdda pole: 82-85 deg.
5. Ripple 0.305 % at fast_hot with 503 pF (cap_cmim bcs is -10 %).  Fix: 600 pF, 0.265 %.
6. Bench: an ideal +/-30 uA switched-load source pulled vdda to 0.255 V with vdd at 0.
   Fix: an rppd switched by an NMOS.
7. Bench: echoing vectors after `ac` or `linearize` raised an error that voided the run
   (the current plot had changed).  Fix: values kept in shell variables first.
8. Bench: the loop bench needs the pass gate brought out; `gregl` is listed as a cell.
9. Pass device in triode at ss, -10 C, 1.08 V with rppd and MIM at bcs (review R16):
   |Vds| 0.112 V against |Vdsat| 0.126 V at W = 800 um; with twice the core current 0.150 V,
   and 1.6 mm still read 0.125 V.  Cause: only 0.11 V is left across the pass device there
   (vdda 0.968 V), and a PMOS's |Vdsat| has a weak-inversion floor near 4 kT/q, about
   0.1 V, so width alone runs out.  Fix: W = 4.8 mm in 10 um fingers at L = 0.5 um: 8.4 mV
   of margin there at 1.02 mA and 5.8 mV at ss, 70 C, 1.08 V; phase margin 98-103 deg at
   every crossing (`signoff sim signoff/crossings.toml loop`, each crossing).  A real
   margin needs a lower vdda from the memory cell (open).
10. Error current 2.1 % once the pass device was widened (ss, -10 C, bcs).  Cause: the
   J-sense mirror P4/P5 was one 32 um finger, outside the model's 0.15-10 um finger range;
   its V_SG read 0.68 V and left MC3 in triode.  Fix: four 8 um fingers: 0.8-1.8 % over
   all corners and crossings.
11. Decoupling too large (review R20): 600 pF of MIM was sized on a +/-30 uA square load,
   while the first core's own ripple was 0.021-0.036 %.  Fix: a switched core load
   (benches/coreload.inc) and 200 pF of NMOS gate capacitance (12.5 fF/um^2 against 1.5
   for MIM).  Ripple with a load of twice the first core is 0.115 / 0.151 / 0.196 % p-p at
   slow_cold / tt / fast_hot (`signoff sim ... greg_start`).  The integrator's 94 pF of
   MIM stays (an NMOS capacitor there would tie it to vss instead of vdd).
12. Bench: a first coreload with unequal phase banks (a standing A/B step of one unit)
   read 0.149 % on 600 pF at n = 2, tt, about three times the first core per mA.  Fix:
   equal banks, so the current dips only in the gaps and at the banks' recharge.

## Clock generator (clkgen)

1. Gap 4.24 ns at slow_cold with an RC delay element (23 kOhm rppd into 0.1 pF between two
   small inverters); weak inverters loaded by oversized NANDs made gate delay dominate.
   Shrinking the loads left 3.58 ns, 11 % margin.  Fix: two long-channel inverters
   (L = 1.8 um), which get faster in the cold and slower in the heat and so cancel the
   process and supply spread: 2.05 ns (fast_hot) to 2.85 ns (slow_cold).
2. Output drivers of 5/12 um gave 0.23 ns edges and needless shoot-through.  Fix: 2/5 um,
   0.65 ns at slow_cold.
3. p1e rose 18 ps before p1 at fast_hot.  Fix: the early line's NAND pull-down 0.8 um with
   d at the bottom: the early phase now lags by 0.018-0.073 ns.
4. Bench: `<` and `>` in control `let` lines are file redirections in ngspice.  Fix: lt/gt.
5. Bench: `meas ... max` on a vector made with `let` fails.  Fix: vecmax() over a mask.
6. Bench: a `.param vdd=1.2` in the deck came after signoff's and overrode it at every
   corner.  Fix: removed.
7. Crossings: no failure.  The tightest gap is 1.65 ns at ff, -10 C, 1.32 V (the
   long-channel delay elements are cold-fast), the largest 3.34 ns at ss, 70 C, 1.08 V;
   both kept as rows in signoff/crossings.toml.

## Tone windows read the switching transient (review R22)

With the +1 MHz window moved to 10-12 us (6 us and more after the rail settles) and each
window checked against the one before, the tt tone (`signoff sim signoff/baksif.toml tone
--corner tt`, 2026-12-20, first circuit) passed the +1 MHz checks but refused the -1 MHz
window at 16-18 us: the -33 dB residue moved 0.77 dB against the 14-16 us window.  Cause:
the step from +1 to -1 MHz at 12 us excites the filter at full signal level, and its
slowest poles (about 0.8 us) leave a transient of the order of the residue 4-6 us later.
Fix: the run stops at 20 us, so the -1 MHz window ends 8 us after the switch.

## Offset bench from an operating point (tried, not taken; review R19)

To shorten the offset bench, the supply and the mixer's common mode were made steady from
t = 0 and the run started from a true operating point (no transient-op fallback), reading
at 3 us with a check read at 2 us.  Two mismatch draws at tt (`signoff sim` with a
scratch configuration, first circuit): both refused, the offset moving 0.19 % of FS
between the reads, and still 10-15 nA away from the ramped bench's settled values at 3 us
(the ramped bench read the same draw within 6 nA between 5 and 6 us).  The clocks start
only after the operating point, and the regulator and the integrators settle from there
as from the ramp, so little time is saved.  Kept: the ramped bench, stopped at 6 us
instead of 7.5 us, with the read at 6 us checked against the one at 5 us (0.1 % of FS).

## Layout of cint1

1. LU.a on tall PMOS rows: the first trial, on the first circuit's 24 um PMOS fingers, had
   a tap strip only below each row, so the top of the active was more than 20 um from an
   NWell tie.  Fix: a second tap strip above any row taller than about 16 um.
2. V1.b and M2.d/M2.b at the tap rail: the tap strip's vias sat 0.15 um from the dummies'
   gate vias, and the rail stopped short of the first dummy's gate.  Fix: tap vias keep
   0.6 um clear of dummy gate straps, and the rail spans the whole row.
3. Summing nodes unequal between I and Q: with one spine per summing node the cross lanes
   crossed the axis, and inip and inqp differed by 10-16 % in wiring.  The cross-coupling
   is a quarter-turn renaming (inip to inqp to inin to inqn), so no single spine per net can
   be mirrored.  Fix: each summing node has a spine on both sides, joined above the cores,
   all eight of one length: the I/Q difference fell to 0.1 %.
4. Memory-node wiring: the first cascoded drawing put 0.92 pF on cp/cn and 0.61 pF on the
   summing nodes, with lanes 0.3 um apart.  Fix: lanes 0.6 um apart, spines 0.7 um apart,
   each block beside the spines: 0.52 and 0.39 pF, at 20 % more area (142,000 to 171,095
   um^2).  What remains comes mostly from the L = 6.4 um unit's 7.7 um column pitch.
5. Two centroids slightly off: with counts 3 and 7 the middle row always holds an odd
   number of both, so an exact common centroid is impossible; the damping copies sit
   1.28 um (N) and 0.58 um (P) off centre, the forward copies 0.55 and 0.25 um.
6. The extracted netlist ran too slowly: Magic extracts each drawn finger as its own
   transistor, 2,130 of them where the schematic has about 100 multi-finger devices, and
   one nominal iq run took about 16 CPU-minutes against 2.6 on the schematic.  Fix:
   scripts/reduce_extracted.py merges the fingers in parallel (same nets, model and
   geometry) into one device with m = count, keeping every wiring capacitance; signoff
   takes it as the project's extraction (`extracted`), checks it against the schematic and
   Magic's capacitance (pex passes), and the iq run takes 2.8 CPU-minutes.

7. The two phases of the double-sampling pairs differed.  The model bench fits the
   samples ending phase 1 and phase 2 apart: the extracted cint1 read rho' 0.851 against
   0.800 (tt), the schematic 0.0002 apart.  The first suspect, the A- memory's gate running
   354 um beside its own node's spine (22.2 fF, every other gate 0.4-3.2 fF, A and B gates
   15-18 fF to each other), was not the cause: shielding the gates alone left the spread
   at 0.054.  Found by moving groups of extracted coupling capacitors to ground in copies
   of the block deck: the p2e clock spine ran beside the cascode bias spine bn (51.8 fF),
   so every p2e edge kicked bn, and the phase-2 memories sampled with a disturbed cascode
   gate (p1 also had 29 fF onto vdda).  Fix: the four clock spines together between two
   vss shields in mirror order (p1e p1 p2 p2e), their Metal2 bridges between the
   supplies, away from bn and bp; each memory gate spine between vss shields, and in the
   switch row each gate lane between shield lanes, the node lanes next to the devices.
   After: gate to own node 1.33-1.49 fF, to the other node 0.29-0.68 fF, gate to gate
   0.35 fF or less, p2e to bn 0.07 fF; the phases' spread 0.0004, the fit's residual
   0.83 % -> 0.06 %, the model's mirror -48 -> -83 dB; area 171,095 -> 179,175 um^2
   (359.67 x 498.16 um); DRC and LVS clean, the layout fault still caught.  Rule: a clock
   or a held gate never runs beside a bias, node or gate spine without a shield, and the
   two phases' wires get mirror-equal neighbours.

## Offset: the copies' error, counted right (review R12)

First circuit (CI, worst of 5 draws): 4.06 / 3.49 / 4.55 % of FS at tt / slow_cold /
fast_hot against 2 %.  Cause: each copy's threshold error against its memory, through its
destination's DC gain (cint3's cross copies 41 % at fast_hot, cint2's forward copies 16 %).
The budget counted two copies per connection where each path has four (o+ = copies of A+
and B-, o- = copies of A- and B+, each its own instance and draw), and mixed the memory's
own error (a state offset that the integrators' DC loops absorb) with the copies'.  Fix in
the budget (baksif/budget.py part c): four draws per connection, the memory as a separate
line; it predicts the first circuit's CI figures 1.17 / 1.24 / 1.14 times high (median
worst of the 10 path values) with the review's shares, so slow_cold sits just outside
the 20 % aimed at.
Attempts (budget sigma a path at fast_hot unless said):
1. Cascoded unit N 0.5/4, P 1.5/3 um, memory 32 units (G 390 uS at tt), k = 5.8 / 2.6 /
   5.8: 411 nA (3.8 % median worst); not simulated.  Cause: k2 small, so cint2's node
   errors reach the output large; and G doubled raises every copy's error as sqrt(G).
2. Count pairs (2, 7) and (2, 7), alpha_out = 6/32 (k = 3.0 / 4.7 / 10.7): 278 nA; the
   N-heavy split of the same gate capacitance (N area over P area = A_VTn/A_VTp = 1.8,
   unit N 0.8/6.4, P 1.1/2.2 um): 216 nA.  Not simulated.
3. alpha_out = 4/32 (k = 4.55 / 7.08 / 16.0, cint3 at its class AB range) and a 16-unit
   S/H memory with a 13-unit copy: budget 140 / 125 / 157 nA at tt / slow_cold /
   fast_hot.  Simulated (`signoff sim ... offset --samples 5`, schematic, worktree of the
   cell redesign): tt without the switch dummies 0.75 / 0.38 / 0.84 / 0.59 / 0.58 %;
   slow_cold with dummies 0.85 / 1.75 / 1.02 / 0.86 / 0.23 %; fast_hot with dummies
   0.99 / 2.11 / 1.31 / 1.26 / 0.15 % (seed 2 over 2 %); fast_hot without dummies 0.85 /
   0.44 / 0.96 / 0.65 / 0.60 %.  The draws, not the corner, decide the worst: adding the
   dummies changes which device each seed's draw lands on; the dummies' own charge
   mismatch is estimated at 15-30 nA at the output.  The dummies stay (they cut the
   signal-dependent injection, below), and the CI run is the record.
Open: at about 150 nA a path the 15 locked draws pass with odds near 90 % and no margin;
margin needs a structural cancellation of the copies' error (for example copies chopped
at fs/4 on cint2 and cint3), an architecture change that needs its own review and a cell
bench first.  Not built in this issue.

## Integrator leak cut at its cause: cascoded memories, no typical trim (review R14)

First circuit: g_ds/G 1.6-1.7 % (NMOS at L = 3 um, V_DS = V_GS) trimmed in the damping at
tt only (LEAK_TT = 0.09).  Fix: every memory, copy and cmc cell cascoded, N and P
(cells/gcopy.sp), biases made per leaf block by cells/cbias.sp from the kit's devices on
vdda.  First bias try (NMOS cascode finger 0.5/1 um, bias diode 0.5/8 um): the NMOS drain
at 0.11 V, the memory NMOS in triode (g_ds/G of that device 18 %).  Cause: a long bias
diode at a fixed current does not follow the node, which falls 60 mV from slow_cold to
fast_hot.  Fix: a wide, short cascode finger (1/1 um, small V_GS) and a 0.5/2.75 um bias
diode: hand operating-point runs beside greg give g_out/G 0.11 / 0.11 / 0.29 % (tt /
slow_cold / fast_hot), the memory NMOS's drain at 0.20 / 0.16 / 0.25 V under a node at
0.375 / 0.402 / 0.361 V.  LEAK_TT and every trim copy are gone; across the three corners'
leak the phase model moves the image residue by 0.23 dB with the counts as built
(tests/test_synth.py).

## Ratios as finger counts (review R15)

First circuit: copies were scaled widths (0.58 um NMOS next to a 6 um memory; a 24 um
single-finger PMOS outside the model's finger range), off their ratio by the narrow-channel
effect.  Fix: one unit (N 0.8/6.4, NC 1/1, P 1.1/2.2, PC 1.1/1 um); a memory is 32 units,
each copy n units written as one instance with w = n x finger, ng = n.  alpha0 = 8/32
(-0.8 %) and the damping 3/32 (-3.5 %, the nearest count) are fixed; the state scaling
moves the rest to exact counts (2, 7, 2, 7, 4 and the S/H's 13 on 16).  As built (phase
model, baksif/synth.py): +1 MHz +0.39 dB, image rejection 32.9 dB, band edges within
0.14 dB of the ideal shape with the centre removed.  tests/test_ratios.py reads every
ratioed instance in cells/ and holds it to the table.

## Memory gate switch and its injection (review R4)

R_on of the 4/0.3 um gate switch at slow_cold is 0.9-1.4 kOhm (quiescent node to
full-scale peak), R_on*C 2.5-4 ns, over the review's tau/10 rule of thumb.  The rule is a
proxy for settling: benches/memstep.sp (by hand, slow_cold, 20 uA step, 18 copy units on
the gate) leaves 19 / 25 / 27 uV of gate at 70 ns for w = 2 / 4 / 8 um, so settling does not
bind; at half a phase 0.81 / 0.50 / 0.37 mV.  The same bench opening the switch at zero
input and at 20 uA: the signal-dependent charge is 0.77 % of the signal a transfer for 4u
without dummies, as large as the leak the cascodes removed.  Fix: a 2.4/0.3 um dummy on
each memory gate, on while that memory holds: 0.00 / 0.17 / 0.30 % at slow_cold / tt /
fast_hot (a 2u dummy left 0.13 / 0.33 / 0.47 %).  Centre gain at tt moved from +0.11 to
-0.39 dB (the injection had acted as a negative leak).  The whole filter at full scale at
slow_cold is the project's rows fs_gain_slow_cold and fs_thd_slow_cold.

## SNR below the row in the budget (review R13, open)

R13's 54.2 / 55.5 / 52.8 dB counted only the sampled memories, through (1/(2 k alpha))^2 of
one path.  Counted with both paths' states through the filter, the held memory's channel
noise, the copies into each node, cmc, the gate switches and the 200 kOhm source
(baksif/budget.py part a'), the circuit as built reads 50.2 / 51.5 / 48.7 dB (tt /
slow_cold / fast_hot; the sampled memories alone 54.8 / 56.2 / 53.3 dB), below the 55 dB
row and the 58 dB design target.  Cause: with k set by the class AB range, SNR goes as the
gate capacitance at a given tau, so as the core's current; cint1 (k1 = 4.55) takes 57 %.
Not fixed: +5 dB needs about three times the gate capacitance and current (over the 2 mW
row).  A 64-unit memory of half-width fingers (count pairs (7, 8) and (4, 14), k1 = 8)
gains 1.8 dB in the budget; not built.  The snr row itself is judged on the model, which
is not built yet (signoff/pending).

## Area (review R20)

The regulator's decoupling is now 200 pF of NMOS gate capacitance (regulator about
0.085 mm^2 of devices, from 0.47 mm^2); its integrator keeps 94 pF of MIM.  The drawn cint1
is 171,095 um^2 (signoff, cint1.area_um2), about eight times scripts/area.py's device
estimate for it: the common-centroid rows of 32-unit memories at L = 6.4 um, with a lane
channel above and below each row, are sparse.  With cint2, cint3 and the two S/H cells
drawn alike the filter would come to about 0.8 mm^2, over the 0.3 mm^2 aimed at (the
README's area table).  Not fixed here: a denser drawing (shared diffusion, fewer lanes)
and a shorter unit are the levers, and the unit's L is set by offset and noise.

## Full scale at slow_cold compresses (review R4's run): three attempts, met

Attempt 1 (`signoff sim signoff/baksif.toml tone_fs --corner slow_cold`, 2026-12-20,
extracted cint1): gain -1.63 dB and THD -39.2 dBc at full scale (20 uA), steady between
windows, against -0.56 dB and -53.4 dBc at half scale.  Suspected then: cint3's largest
state (about 43 uA at full scale) against the class AB range 0.75*4J = 41 uA.

Attempt 2, the cause separated (hand runs at slow_cold, one memory and one held copy, then
whole-filter runs): neither cause was the class AB range.
1. Gain loss: a held memory sinking 20-40 uA beside a low node (0.27-0.35 V) has its NMOS
   out of saturation under cbias's fixed bn of 0.521 V (V_DS 0.131 V against V_Dsat
   0.188 V at 20 uA), so the cascode loses its gain: -1.3 / -2.5 / -4.2 % of the held
   current at 20 / 30 / 40 uA (0.55 % at 10 uA).  Fix: `cbiast` (cells/cbias.sp) for sh,
   cint2 and cint3, where bn comes from a 1/1 um NMOS diode stacked on a wide 16/1 um diode
   in weak inversion, so it follows the threshold: bn 0.683 / 0.570 / 0.467 V and bp
   0.114 / 0.079 / 0.065 V at slow_cold / tt / fast_hot, at cbias's current (cint1 keeps
   cbias, as drawn).  Alone: -0.88 dB and -39.96 dBc.
2. THD: current flowing into a high node through a 1u/0.3u NMOS switch (the node is the
   switch's source) cannot pass 20 uA above 0.45 V at slow_cold, and full-scale nodes reach
   0.50-0.56 V, so the peaks clip (H3 -40.8 dBc, H5 -47.8 dBc).  Cleared: cint1 with
   cbiast (-39.87 dBc) and a bias four times stiffer (-39.86 dBc).
Attempt 3, the fix: the commutating switches 8 um in cint2 and cint3 (icore `wk`; cint1
keeps 1 um, as drawn), the S/H's input switches 8 um and copy-to-output switches 4 um.
Result (`tone_fs --corner slow_cold`, extracted cint1, 2026-12-21): -0.18 dB and
-60.2 dBc (H3 -60.3 dBc); `offset --corner fast_hot --samples 2`: worst 1.85 % (the new
bias devices reorder the draws; the budget's sigma does not move).  The switches add about
96 um of gate to each of p1 and p2: benches/clkgen_check.sp now carries the filter's
counted switch gates (124 um on p1 and p2, 102.4 um on p1e and p2e, from 40 um each), and
the gaps read 2.38 / 3.05 / 2.13 ns at tt / slow_cold / fast_hot (limits 1.5-4 ns).
Not separated: what the bias change adds once the switches are wide.  One bias device of
cbiast is a single 16 um finger, above the model's 10 um finger range (as simulated).

## Common mode from unequal states (review R2, recorded run)

`signoff sim signoff/baksif.toml cmkick --corner tt,slow_cold,fast_hot` (2026-12-20,
extracted cint1): 5 uA of common-mode current into each I input terminal and out of each Q
terminal for 200 ns at 4 us.  The output common mode of either path moved at most 9.6 /
9.5 / 9.2 nA from its value before the kick (tt / slow_cold / fast_hot) and never left the
50 nA band, so cm_back_us reads 0.  No growth at any corner.  What this run does not show:
the kick is largely absorbed by the S/H's common-mode control before it reaches the
integrators, and the states inside were not read; a kick placed on the integrators' own
nodes was not run.

Review R26's lesser point (the integrators' own loop had no kick of its own): the bench now
also kicks cint2's summing nodes at 7 us (5 uA into each I node and out of each Q node for
200 ns, so cint2's halves and through its copies cint1's and cint3's start apart).  On the
filter of reviews R23, R26 and R27 (8-unit cmc arrays in the cores; `make cmkick`, i.e.
`signoff sim cmkick` at each corner, 2026-12-21): the S/H-input kick moved the output common
mode 9.4 / 9.6 / 9.2 nA (tt / slow_cold / fast_hot), back at once; the kick on cint2's nodes
moved it 0.153 / 0.155 / 0.152 uA, back within 50 nA in 0.25 us at every corner, and it did
not grow.

## A tone run timed out in CI (bench mechanics)

The second clean-clone CI run voided the tt tone: "ngspice had not finished after 40
minutes", signoff's wall-clock limit for the bench (`minutes`).  The tone run takes about
29 CPU-minutes (20 us of the whole filter with the extracted cint1 and the held-off
regulator's clocked load), and that run shared the 8 cores with three hand runs of the
cmkick bench and the other configurations' checks.  Fix: the limits now leave room for a
loaded machine (tone 90, passband and tone_fs 60, offset 45 minutes); CI runs alone.

## The model's block decks (benches/model_bench.py)

The model (baksif/model.py) takes its parameters from one deck of the four blocks, each
alone between Norton sources that step once a phase and diode-connected loads, fitted per
path and per block to the model's equations.  Failures met while building it, each at tt
with `signoff sim signoff/baksif.toml model` or a hand run of its deck:

1. Damping and leak are one loss to the samples.  The first fit had rho, g, d and c free:
   the least-squares answer was rho = d = -1 (the fit explaining y[m] by itself).  The
   integrator (1 - rho/z) Y = (1 + 1/z)(g N - d Y + c Yq) has one pole, so only
   rho' = (rho - d)/(1 + d), g' = g/(1 + d) and c' = c/(1 + d) can be read; the model
   carries that form (d = 0), and `model.equivalent_damping` turns it back into a damping
   coefficient for tables.
2. The bench's source leaked the node.  With the mixer's 200 kOhm || 200 fF on every
   integrator input, cint2 (no damping) read rho' = 0.9826, a loss of 1.7 % a phase, and
   the model's centre gain was -0.97 dB against -0.36 dB on the whole filter.  The source
   takes 5 uS of a node's 400 uS, 1.25 % a phase, a leak the filter's nodes (fed by
   cascoded copies) do not have.  Fix: the integrators' sources are 10 MOhm || 50 fF, a
   copy's output; cint2 then reads 0.9944 (0.56 % a phase: the cascoded memories' own
   leak), and the model's centre gain -0.26 dB.
3. The rail start costs more than the fit.  From a 100 ns supply ramp the deck spent
   2.4 us (tt) to 3.2 us (slow_cold) on the rail before its fit window: 457 s at tt.  It
   now starts from the operating point with a steady supply (the standard op fails on the
   held gates, and ngspice's transient-op fallback finds it in about a minute).  The
   rail jumps 0.45 % as the clocks start and settles in about 0.7 us: with 6 warm-up
   phases the fit window saw 0.24 % of drift and the bench refused it (limit 0.2 %); 10
   phases are kept.
4. The extracted cint1's two phases differ.  Its single fit left 2.5 % of the output
   unexplained (the schematic cint1, cint2 and cint3: 0.04-0.05 %).  Fitted apart, the
   samples ending phase 1 and phase 2 read rho' 0.845 and 0.799 (schematic: 0.0002
   apart).  The fit now takes the two phases apart and the model keeps their mean (the
   transfer functions) and their half-difference (Path.par, time-domain runs: the
   double-sampling spur).  The cause was in the layout, the p2e clock spine beside the
   cascode bias spine (see "Layout of cint1", item 7); with it shielded the phases agree
   within 0.0004 and the fit leaves 0.06-0.2 % unexplained.
5. The noise deck: ngspice's `onoise_total` is the integrated noise in V rms, not V^2
   (checked on an RC: 64.4 uV for 1 pF).  Each .noise analysis redoes the operating
   point (about a minute with the held gates), so the deck has four analyses, one per
   block, each giving both the integrated gate noise and, from its spectrum plot, the
   gain from a node current to that gate; the noise runs at the nominal point only (no
   mismatch draw moves it), where snr is judged.

First figures (`signoff sim signoff/baksif.toml model --corner tt --samples 0`, main
worktree, 2026-12-21, extracted cint1): centre gain -0.274 dB (the tone bench's transistors:
-0.36 dB), image-band rejection 32.47 dB (transistors 32.5 dB), band edges 0.43 dB from
the ideal with the centre removed (the passband bench's transistors: 0.46 dB, review R15),
SNR 50.86 dB (the budget's part a' at tt: 50.2 dB, review R6), in-band noise from cint1
58 %, cint2 24 %, the S/H 12 %, cint3 6 % (the budget: cint1 57 %).

## SNR (review R13): attempt 2, on the model

The model at tt (run above) puts the SNR at 50.86 dB against 55.  Scaling its measured
noise sources (each block's sampled noise goes as 1/C at a fixed tau, cint1's as 1/k1^2
through the state scaling): cint1's state doubled (k1 x 2, cint1's state at full scale
34 uA against 0.75*4J = 41 uA at slow_cold) 53.3 dB; every C doubled 53.9 dB; every C
tripled 55.6 dB; k1 doubled with the S/H's, cint1's and cint2's C doubled 55.9 dB; no
cint1 noise at all 54.6 dB.  So 55 dB needs both the state scaling and about twice the
gate capacitance and current in three blocks (the core's current up by about half: near
the 2 mW row), and a new drawing of cint1 (its counts move).  Not built; the row stays
missed with its best figure (signoff/pending).  (Attempt 3 below found this study's premise
wrong: at a fixed tau a memory's noise current grows with C, so twice the units at the same
tau lose; twice the C at the same G is the route that gains.)

## CI over its time budget (review R19): time steps

Where the tone deck's time goes (tt, 20 us, 29,370 time points, counted from the run's
record): 28 % of the steps sit at the 2 ns cap and cover 83 % of the simulated time, but
72 % are cut short by the switching edges, almost all within 8 ns after a clock edge
(about 81 a phase, 11,138 of them between 10 and 100 ps).  Steps at the cap are cheap (few
Newton iterations on the flat tops), so raising the cap alone saves far less CPU than
points.  Attempts, each against the deck as it was (`signoff sim`, 2026-12-21, on a
machine shared with other runs, so CPU times are noisy; comparisons on fixed draws use
`--samples 2`, since signoff refuses `--samples 1`):

- A: cap 2 ns -> 4 ns.  tone at tt 2069 -> 1915 s (gain -0.3620 -> -0.3615 dB, ibr
  32.473 -> 32.472 dB, THD -61.79 -> -61.69 dBc, settling unchanged), and at slow_cold and
  fast_hot within 0.01 dB, 0.05 dB and 0.01 us of the last CI; offset and iq at tt 10-17 %
  less CPU.  Kept for tone.
- B: cap 4 ns and trtol 20 (ngspice's default 7).  offset at tt 948 -> 583 s (the two
  draws 0.2260 / 1.5203 -> 0.2266 / 1.5195 % of FS), at fast_hot one draw 567 -> 359 s
  (1.7312 -> 1.7300 %); iq at tt 442 -> 315 s (0.0261 / 0.0410 -> 0.0256 / 0.0405 dB).
  Kept for offset and iq (not run at slow_cold; iq not run at the other corners).  On tone
  it held at tt (2069 -> 1508 s, gain 0.007 dB apart) but was not run at the other
  corners, so tone keeps A.  The model bench's block deck and the agree bench's tone use B.
- C: clkgen_check's cap 20 ps -> 50 ps: 96 -> 50 s at tt, 89 -> 48 s at fast_hot, gaps and
  edges within 3 ps.  Kept.

Projected from the last CI's bench times and these ratios: about 214 CPU-minutes for the
benches that CI ran before the model, still over 150; the model, agree and ideal benches
add to it (README, CPU time).

## Offset at 3 sigma (long record, open)

`make mc` on the model bench's runs of the CI run of commit 2509a2a (1000 draws a corner,
each fitted parameter drawn from the spread of the ten locked draws, independently): the
model's offset has a mean of 1.00 / 0.86 / 1.07 % of full scale and a sigma of 0.54 / 0.48
/ 0.56 % (tt / slow_cold / fast_hot), 3 sigma at 2.6 / 2.3 / 2.7 %, over the 2 % row.  The
transistors' 15 locked draws of the same run read a mean of 0.72 % and a sigma of 0.30 %
(worst 1.33 %), 3 sigma near 1.6 %: the model's offset spreads 1.8 times wider.  Not
separated: the model draws each block's fitted constant on its own, from a sigma that ten
draws know to about 25 %, and its offset is not held to the transistors as its gain is.
Either way the row holds at the locked draws with less margin at 3 sigma than a product
wants; the cure review R12 names (the copies' threshold error chopped at fs/4 in cint2 and
cint3, proven on a cell bench first) is not built.

## The model's circuit fault (a figure the bench can read)

The first fault aimed at the model (tests/faults/top_sh_outputs_swapped.patch, the S/H
outputs joined to each other's cint1 inputs) makes the filter see +1 MHz as -1 MHz; its
+1 MHz output is then a residue that moved 17 dB between windows, the agree bench refuses
such a record, and signoff counts a row with no value as not caught (CI of 2509a2a).  Cause:
a slip that conjugates the complex signal leaves no steady tone to read.  A slip that keeps
the filter linear in the complex signal does: the same change in both paths.  Read first on
the model (baksif.model with the counts as built): each loop connection turned by +-j or
negated puts a pole on or outside the unit circle (largest |z| 1.000-1.019), so the whole
filter would not hold a tone either; a backward copy joined to its own integrator's node
instead of the one before damps that integrator and opens the loop, with every pole inside
(cint2's into c2*: largest |z| 0.87, centre gain +2.9 dB; cint3's into c3*: 0.92, +1.6
dB).  Fix: tests/faults/top_backward_into_own_node.patch (cint2's backward copies on its
own summing nodes, as if its first four node names had been copied into the last four), a
[[fault]] on model_agreement.  Run on a patched copy (`signoff sim agree`, 2026-12-21): tt
transistor gain 2.62 dB against the model's -0.05 dB (gain_err_db 2.67, window moved
0.006 dB); slow_cold 2.62 against -0.07 (2.69); fast_hot 1.45 against -0.90 (2.35).
The swapped S/H outputs stay on signoff/pending as a listed miss.  Review R28 retired this
fault and its patch (three whole-filter tones a rerun) for tests/faults/cint3_output_count.patch
on the model bench's nominal row model_gain (note "CI time (review R28)").

## SNR (review R13): attempt 3, met

Cause, as found here.  A memory's sampled noise as node current is e^2 = S_i G/(4 C): the
current-noise density on its node (S_i, which goes as the G of everything draining into the
node) integrated over the node's bandwidth G/(4C), held through G.  At a fixed tau = C/G it
goes as G^2/C = G/tau, that is as C, not as 1/C: more units at the same tau add noise current
in proportion and gain nothing unless the states grow with them.  Attempt 2's scaling study
took each block's noise as 1/C at a fixed tau; its figures hold only for C raised at the
same G, which is the route taken here.

What was tried (model bench at tt with the schematic cint1, a scratch copy of
signoff/baksif.toml without cint1's layout and extraction keys; `signoff sim ... model
--corner tt --samples 0` unless named; worktree wG, 2026-12-21):

0. The circuit as committed, schematic cint1: snr 50.02 dB, gain -0.07 dB, in-band noise
   sh 10 %, cint1 62 %, cint2 22 %, cint3 5 % (the CI's 50.79 dB was on the extracted cint1).
1. Route (a), k1 doubled with the S/H's, cint1's and cint2's memories and copies at twice
   the units of the old unit (cint1 and cint2 64 units; S/H 7 + 51 units for k1*alpha1 =
   0.879; cmc doubled; cint1 on cbiast and 8 um switches; scratch only): snr 49.52 dB, worse.
   The blocks' noise as node current rose from 48.9 / 52.8 / 52.1 nA rms (sh / cint1 /
   cint2) to 71.4 / 83.2 / 73.5 nA: power x 2.1 / 2.5 / 2.0, as G.  Its current, counted
   from the units, adds about 0.74 mA (about 0.9 mW: about 2.3 mW in all, over the 2 mW row).
2. Route (b), the memory made of 64 units of a new unit, W/L halved at the same area
   (N 0.8/6.4 -> 0.565/9.04 um, P 1.1/2.2 -> 0.78/3.12 um, cascode fingers halved): the
   memory's total W/L stays, its gate area doubles.  Op runs of one memory beside greg
   (the same scratch bench for both memories, greg's vdda on a follower): J +9 / +14 / +8 %, G +6 / +5 / +6 %, node
   capacitance x 2.22 / 2.23 / 2.17 (tt / slow_cold / fast_hot; the longer fingers' threshold
   moves J).  The finer count gives k1 x 2 with the pair (8, 7) of 64 (at 32 units only
   (2, 7) and (1, 14) make the loop product); the S/H becomes a 4-unit memory beside a
   31-unit copy (31/35 = 0.886 = k1 alpha1 + 0.1 %), 0.55 of a memory's G where it was
   0.91; cint1 gets cbiast and 8 um commutating switches (its state at full scale,
   slow_cold, doubles to 34 uA).  snr 55.32 dB at tt, gain -0.07 dB, noise sh 12 %,
   cint1 37 %, cint2 41 %, cint3 10 %; at fast_hot 54.96 dB (missed by 0.04 dB).
3. Route (b) with C x 3 instead of x 2 (unit N 0.69/11.04, P 0.95/3.8 um, tau near 13 ns;
   scratch only): snr 56.90 dB, but the fit left 1.06 % of the outputs unexplained (0.18 % at
   x 2, 0.06 % before), the mirror rose to -40.1 dB at the nominal point and the band edges
   moved 1.90 dB from the ideal: at 5 tau a phase the class AB memory's settling, whose G
   moves with the signal, is no longer a gain.  Not kept.
4. Route (b) with cint2's and cint3's states up by 8/7 (pair (7, 8), alpha_out 7 of 64:
   k1 9.10, k2 8.09, k3 18.3).  The 64-unit memory's J is 14 % higher at slow_cold, so the
   class AB range 0.75*4J is 46 uA there: cint2 reaches 39 uA and cint3 49 uA at full scale
   (6 % over, as cint3 was before, 43 against 41 uA).  Kept (commit 9dc0cba on wG).

Figures of the kept circuit (route (b) with item 4), schematic cint1, 2026-12-21:
- model, nominal: snr 55.88 / 56.96 / 55.53 dB (tt / slow_cold / fast_hot), noise at tt
  sh 13 %, cint1 42 %, cint2 36 %, cint3 9 %; gain -0.07 / -0.03 / -1.09 dB; image-band
  rejection 32.76 / 32.76 / 32.18 dB; band edges 0.29 / 0.25 / 1.14 dB from the ideal.
  The settling of tau near 9 ns: each fitted gain against its copy ratio is as before or
  0.2-0.5 % higher, I and Q apart by at most 0.35 % (cint2's cross copy; before 0.08 %),
  mirror at the nominal point -58.8 dB (before -65.7 dB), fits leave 0.17-0.23 % (before
  0.06 %).
- budget (python3 -m baksif.budget, part a'): 56.5 / 57.9 / 54.9 dB; offset sigma at
  fast_hot 88 nA a path (its S/H copy line corrected: the S/H's memory's own gm, and memory
  and copy sampling together; the old circuit reads 146 nA with the same correction, 157
  without).
- whole filter, `signoff sim <copy> tone --corner tt`: gain -0.16 dB, image-band
  rejection 32.93 dB, THD -65.0 dBc (half scale), power 1.401 mW, rail settled in 2.33 us
  (the extracted circuit before, CI: -0.10 dB, 32.62 dB, -68.2 dBc, 1.386 mW).
- whole filter, `tone --corner fast_hot`: gain -1.31 dB (the extracted circuit before, CI:
  -1.05 dB; 0.19 dB left to the row), image-band rejection 32.10 dB, THD -56.9 dBc (before
  -61.1 dBc), power 2.09 mW (the power row is judged at tt only).  The loss at fast_hot is
  the cascoded memories' leak there (cint2's fitted hold factor 0.987 against 0.999 at tt);
  the model puts it 0.19 dB deeper than the extracted circuit's model did (-1.09 against
  -0.90 dB).
- whole filter at full scale, `tone_fs --corner slow_cold`: gain -0.27 dB, THD -58.5 dBc
  (the extracted circuit before: -0.18 dB, -60.2 dBc).
- route (b) alone (item 2), `tone --corner tt`: gain -0.14 dB, image-band rejection
  32.95 dB, THD -68.0 dBc, power 1.400 mW (the extracted circuit before: -0.10 dB,
  32.62 dB, -68.2 dBc, 1.386 mW).

Not run: the model's mismatch draws (image_rejection), offset, iq, passband, loop and the
clock generator's check on the new circuit; every figure above is the schematic cint1
(its drawing, layout/cint1.py, is the old unit, counts, cbias and 1 um switches, so
signoff/baksif.toml with the extracted cint1 and signoff/cint1.toml's LVS do not match
these cells until cint1 is drawn anew).  cint1's 8 um commutating switches add 28 um of
gate to each of p1 and p2 (152 um where benches/clkgen_check.sp counts 124 um).  The
schematic cint1's summing nodes carry no wire load in the top cell (cells/baksif.sp gives
them none since cint1 was drawn; the extraction had about 0.39 pF each).

Since then (main, 2026-12-21): cint1 is drawn anew for these cells (next note), the clock
check carries 152 um on p1 and p2 (gaps 2.42 / 3.11 / 2.15 ns, leads 2.48 / 2.82 / 2.33 ns,
`signoff sim clkgen_check` at the three corners), and the model on the extracted cint1
reads snr 56.18 / 57.23 / 55.77 dB (`signoff sim model --samples 0` at each corner).

## cint1 drawn anew for the 64-unit cells

With three rows a group (as before), the 64-unit memories of the new unit came to 770 x 479
um (368,532 um^2): the N rows were 340-350 um a half and the P rows 145-150 um, because the
N finger is 9.04 um long against P's 3.12 um.  Cause: the row count was set for a unit
whose N and P fingers were nearer in length (6.4 and 2.2 um).  Fix: each group's N fingers
over six rows, a-b-a-a-b-a (each half a-b-a, the second mirrored, the upper three flipped,
so the centroid stays on the centre), and the cmc's N over four: 439 x 676 um, 296,905
um^2, DRC clean and LVS matched (`signoff run signoff/cint1.toml --only drc,lvs,pex`),
iq_mismatch 0.024-0.039 dB over two draws at tt.  cbiast's node between its two stacked
NMOS diodes (`bm`) has its own spine one pitch left of the axis.  The drawing's wiring
costs cint1 0.28 dB of gain in the iq bench at tt, nominal (-0.767 dB extracted against
-0.490 dB schematic); removing the wiring capacitance of one group of nets at a time gives
back 0.18 dB on the commutating nodes cp/cn (about 1.1 pF each, 0.25 pF of it to bn),
0.11 dB on the summing nodes (0.91 pF) and 0.07 dB on the memory gates (0.51 pF): settling
losses from about 3.6 mm of Metal2 lane per node.

## cint1's node wiring: the drawing's settling loss

The first drawing of the 64-unit cint1 ran every node in about 30 Metal2 lanes 0.6 um from
its neighbours: cp/cn carried 1.11-1.15 pF of wiring (0.25 pF of it to bn, beside which
cp's lane sat in every N row) and the summing nodes 0.91 pF.  The extracted cint1 lost
0.28 dB in the iq bench against the schematic, the model's fits left 1.06 % of the block
outputs unexplained, and the model read a mirror of -40.5 dB at the nominal point that the
transistors do not have (the whole filter's tone at fast_hot: -86.5 dB).  Fix, in two
steps (worktree wJ, 2026-12-21): the node lanes on Metal4 and Metal5 in turn, each between
Metal2 lanes of other nets, with an empty place beside each node spine: cp/cn 0.65 pF,
summing nodes 0.53 pF, cp to bn 0.03 pF; but the gain did not come back (-0.772 dB against
-0.767), because each memory gate's coupling to its own commutating node rose from 2 to
7-9 fF (grounding just those 16 capacitors in a netlist copy gave back 0.12 dB).  Second
fix: a grounded Metal3 plate on each group row's rail over the gate channel and unit
fingers: that coupling 2.9 fF, each gate +0.13 pF to the plate.  Result: iq gain_err
-0.680 dB at tt nominal (schematic -0.490), the model's fit residual 0.76 % and mirror
-43.0 dB at tt, area 314,924 um^2 (+6 %).  Judge a wiring change by a gate's coupling to
its own node as well as by total capacitance.  Still open: shorter lanes and the last
2.9 fF.

## Band edges after the SNR fix (review R15's row, open)

The passband bench at tt (extracted cint1) read 0.606 dB from the ideal at the band edges,
centre removed, after the SNR fix (0.35 dB before; the row holds 0.5 dB): +0.4 MHz 0.45 dB
low and +1.6 MHz 0.61 dB high, so the band tilts upward.  With the node wiring cut (note
above) it reads 0.548 dB (+0.4 MHz -1.12 dB, +1.0 MHz -0.23 dB, +1.6 MHz -0.18 dB against
-0.49 / 0 / -0.49 dB; `signoff sim passband`, tt, 2026-12-21).  Cause, as far as the runs
show: the 64-unit memories' tau near 9 ns (twice the old) and cint1's drawn wiring leave
each phase at 4-5 tau, and the settling left lags each integrator's transfer; the model
on the schematic cint1 put the edges at 0.29 dB, on the drawn one at 0.42 dB.  Not mended
yet (one attempt, the wiring): shorter node lanes, or the S/H's and integrators' inputs
settled faster, are the levers; the row stays on signoff/pending.

Closed by reviews R26 and R23 (notes "The phase budget" and "The fast, hot end" below): the
lighter cmc and 3 um gate switches took the tilt out at tt and slow_cold (0.112 / 0.104 dB),
and the fast, hot end's loss was the held memories' leak, not settling; on the unit kept the
band edges read 0.146 / 0.278 / 0.376 dB at tt / slow_cold / fast_hot (`signoff sim
passband`, extracted cint1, 2026-12-21), and the row is judged at every corner.

## The S/H and cint1 at the fast, hot, low-supply crossings (open)

After the SNR fix the crossings' shortest front-end bench (iq, nominal: the S/H and the
extracted cint1 against the counts' ideal) reads -1.90 dB at ff_hot_lo and -1.67 dB at
ff_hot_lo_bcs, over the 1.5 dB row (before: -1.11 dB at the lowest; `signoff sim iq` at
each crossing, 2026-12-21).  The clock generator's and the regulator's crossing rows still
hold at all eleven (gaps 1.75-3.6 ns; `signoff sim clkgen_check` and `loop`, same day).
Cause, as far as the runs show: the settling loss of the 64-unit memories (tau near 9 ns)
with cint1's drawn wiring, deepest where the devices are fast but the supply low.  Not
mended; listed on signoff/pending with the band edges, which share the cause.

Closed by review R23 (note "The fast, hot end"): the cause was the held memories' leak
beside a low node, not settling.  On the unit kept the front end reads -1.16 / -1.04 /
-0.45 dB at ff_hot_lo / ff_hot_lo_bcs / ss_cold_lo_bcs, and -0.47 / -0.55 dB at sf / fs
(`signoff sim signoff/crossings.toml iq`, nominal, 2026-12-21).  At full scale at
ff_hot_lo (benches/iq_fs.sp, row core_fs_gain_err) it reads -2.33 dB: open, on
signoff/pending.

Since the SNR fix (64-unit memories, twice the gate area; `make mc` on the CI run of
b7465d5): the model's offset at 3 sigma is 1.76 / 1.57 / 1.89 % (tt / slow_cold /
fast_hot), under the row; one path at a time the model's own draws spread 0.48 / 0.43 /
0.52 % rms against the transistors' 0.36 / 0.32 / 0.39 %, and the Monte Carlo's
independent draws add about a quarter on top of that.  The transistors' worst of five draws
is 0.61-0.67 %.

## Clocks with their real load (review R25)

The benches gave the whole filter 0.2 pF of clock wire a phase, which is what the drawn
cint1 alone carries.  Read from its extraction (`make extracted`, build/extracted/cint1.spice,
the sum of every capacitor on the net, to ground and to other nets): p1 / p2 / p1e / p2e
0.198 / 0.193 / 0.198 / 0.200 pF, of which 84 fF p1-p2, 77 fF each phase to its early line,
and 23-24 fF (p1, p2) or 99-106 fF (p1e, p2e, beside the shields) to vss.  It is nearly all
the four clock spines that run the block's height on both sides, so it follows the block's
size, not its switch count (p1e has twice p1's switches and the same wire).  The estimate
for the rest, scaled by device area (scripts/area.py) and written in cells/baksif.sp:
cint2 0.21 pF, cint3 0.20 pF (same switches as cint1), the two S/H cells 0.13 pF by area,
taken as 0.15 pF for the lanes to their 14 switches on p1 and p2 (cint1 has 8), the top
routing 0.15 pF (about 1.2 mm of shielded Metal3 bundle at about 0.12 fF/um): 0.7 pF in the
top cell, 0.9 pF a phase with cint1's extraction (the review's figure is about 0.8 pF).
cells/baksif.sp, benches/iq.sp, model_blocks.sp and model_noise.sp carry the 0.7 pF (cint1 is
simulated from its extraction there); benches/clkgen_check.sp carries 0.2 + 0.7 pF with the
switch gates.

With that load and the old drivers (one 5/2 um inverter a line behind the NAND pre-driver)
the gap missed its 4 ns row at slow_cold and at two crossings, and the edges ran to 2.66 ns
against the clock generator's own 1.5 ns limit.  Attempts, on scratch ngspice decks of
clkgen_check with the same corner libraries (schematic, 2026-12-21; they reproduce signoff's
figures to the digit):

1. One output inverter of 15/6 um, pre-driver as before: edges 0.99 ns, but the gap 3.80 ns
   at ss_hot_lo (1.86 ns at ff_cold_hi): the 1 um pre-driver's slow edge on the larger gate.
   12/4.8, 18/7.2 and 21/8.4 um gave 3.86 / 3.83 / 3.91 ns there.
2. The pre-driver doubled (and 1.5x with an 18/7.2 um output): 4.15 / 3.97 ns at ss_hot_lo;
   its gates load the long-channel delay element, which sets the gap.  Widening only the
   pre-driver's NMOS stack: 3.80-3.83 ns.
3. Taken: the pre-driver kept, then three inverters tapered by about 3 (P/N 2/0.8, 6/2.4,
   20/8 um), so the delay element sees the load it had.  A wider output PMOS (24-40 um) gave
   no faster rise (0.92-0.96 ns at slow_cold against 0.88).  With 0.3 pF more on each line
   (1.2 pF of wire) the worst edge is 1.10 ns and the gap 3.20 / 3.66 / 1.77 ns at
   slow_cold / ss_hot_lo / ff_cold_hi (scratch runs).

`signoff sim signoff/baksif.toml clkgen_check` and `signoff sim signoff/crossings.toml
clkgen_check` at each corner, 2026-12-21, schematic clkgen, 0.9 pF of wire a phase with the
switch gates; before = old drivers, after = the taper (gaps gap12 / gap21 alike to 0.001 ns;
edges the worst 10-90 % rise / fall of the four lines; idd with the loads):

| corner | gap before | gap after | early1/2 after | rise / fall before | rise / fall after | idd before / after mA |
|---|---|---|---|---|---|---|
| tt | 2.98 | 2.37 | 2.38 / 2.38 | 1.78 / 1.77 | 0.56 / 0.41 | 0.040 / 0.043 |
| slow_cold | **4.19** | 3.05 | 2.69 / 2.70 | 2.60 / 2.66 | 0.88 / 0.59 | 0.037 / 0.039 |
| fast_hot | 2.48 | 2.11 | 2.24 / 2.24 | 1.26 / 1.39 | 0.39 / 0.33 | 0.043 / 0.047 |
| ss_cold_lo_bcs | 3.95 | 2.96 | 2.69 / 2.70 | 2.24 / 2.29 | 0.76 / 0.52 | 0.032 / 0.034 |
| ss_cold_lo_wcs | **4.19** | 3.05 | 2.69 / 2.70 | 2.60 / 2.66 | 0.88 / 0.59 | 0.037 / 0.039 |
| ff_hot_lo | 3.26 | 2.71 | 2.78 / 2.78 | 1.69 / 1.91 | 0.55 / 0.44 | 0.036 / 0.039 |
| ff_hot_lo_bcs | 3.20 | 2.69 | 2.78 / 2.78 | 1.57 / 1.77 | 0.51 / 0.41 | 0.034 / 0.037 |
| ff_hot_hi_wcs | 2.57 | 2.14 | 2.24 / 2.24 | 1.44 / 1.60 | 0.44 / 0.38 | 0.049 / 0.053 |
| ff_cold_hi | 2.10 | 1.72 | 1.81 / 1.81 | 1.25 / 1.33 | 0.39 / 0.31 | 0.045 / 0.049 |
| ss_hot_lo | **4.56** | 3.52 | 3.30 / 3.30 | 2.58 / 2.63 | 0.86 / 0.60 | 0.034 / 0.037 |
| sf | 2.88 | 2.37 | 2.37 / 2.37 | 1.56 / 1.92 | 0.50 / 0.44 | 0.039 / 0.043 |
| fs | 3.08 | 2.38 | 2.39 / 2.39 | 1.98 / 1.66 | 0.63 / 0.39 | 0.040 / 0.043 |
| sf_cold_lo | 3.25 | 2.57 | 2.47 / 2.47 | 1.74 / 2.25 | 0.58 / 0.51 | 0.034 / 0.037 |
| fs_cold_lo | 3.50 | 2.61 | 2.51 / 2.52 | 2.25 / 1.90 | 0.75 / 0.44 | 0.035 / 0.038 |

After: every clock row met at the three corners and all eleven crossings (gaps 1.72-3.52 ns
against 1.5-4, early leads 1.81-3.30 ns, no overlap), edges at most 0.88 ns against 1.5, and
the generator draws 0.034-0.053 mA with its loads against its 0.15 mA budget (0.043 mA at
tt).  Before the fix the early lines rose up to 15 ps ahead of their phases at the fast
corners (lag1 -0.015 ns at fast_hot; with the old 0.2 pF load too); the taper's delay puts
them 6-56 ps after.  The clock generator's device-area estimate is 792 um^2 (278 before;
scripts/area.py).  The planted fault tests/faults/clkgen_short_delay.patch had its context
regenerated (the pre-driver's comment is one of its lines; same change) and, applied to a
scratch copy, still fails clkgen_gap21: 1.471 / 1.195 ns at tt / fast_hot (signoff sim,
2026-12-21).  Not run: the whole-filter and block benches with the heavier clock wire (tone,
passband, iq, agree, model); their edges are now faster than with the old drivers and 0.2 pF
(worst 0.88 ns against 1.07 ns at slow_cold) and the gaps 0.04-0.07 ns shorter at the three
corners, so their figures should move little, but that is not a run.

## Noise counted in full (review R24)

Cause.  benches/model_noise.sp ran each block alone between 200 kOhm Norton sources and
diode loads, so the channel noise of the copies that feed one block from another reached no
sampled gate: the S/H's held copy (31 units) and cint2's backward copies (7 + 7) into each
cint1 input, cint1's forward (8 + 8) and cint3's backward copies (4 + 4) into each cint2
input, cint2's forward copies (14 + 14) into each cint3 input.

Fix.  The noise deck drives each integrator input with those copies (cells/gcopy.sp, the
counts of baksif/synth.py's connection table: 45 / 24 / 28 units a terminal) in place of
the Norton sources; the S/H keeps the mixer's 200 kOhm source.  The copies' gates sit on a
reference of their upstream block, a diode-connected 64-unit memory (gmemc) with its own
cbiast, carrying the memory's quiescent current (0.373 / 0.399 / 0.357 V at tt /
slow_cold / fast_hot, scratch op runs); the p and n copies of a terminal pair share it, so
its own noise is common mode there and drops out of the differential gate noise each
analysis reads (an upstream memory's noise is counted where it is sampled, through the
filter in baksif/model.py, not twice).  The deck's structure and outputs are as before.
benches/model_bench.py checks the deck against the connection table before it runs it
(check_noise_deck: the units into every input terminal from every upstream block, and no
resistor left on an input); tests/test_model.py holds that check to the deck and to four
broken copies of it, runs a noise log through simulate_noise and build_params into the
model (22 % more gate noise power on cint1 raises the in-band noise by 22 % of cint1's
part, and that part is cint1's node transfer from Model.response), and checks the model's
(1 + 1/z) node weighting against a seeded time-domain run (within 8 %; over seeds the
estimate spreads by about 3 %).

Runs: `signoff sim signoff/baksif.toml model --corner C --samples 0`, extracted cint1,
2026-12-21, worktree wnoise; before = the same command on commit 0fda6f9 at tt (snr_db
56.1993, the CI of b7465d5 to the digit; slow_cold and fast_hot before are that CI's).
Noise as node current is the bench's "sampled noise of the differential state" (nA rms a
sample); the split is the bench's in-band noise by block (sh / cint1 / cint2 / cint3).

| corner | snr_db before | after | sh | cint1 | cint2 | cint3 | split after |
|---|---|---|---|---|---|---|---|
| tt | 56.20 | 55.85 | 28.07 -> 28.07 | 38.29 -> 40.55 | 38.37 -> 39.82 | 42.32 -> 44.10 | 13 / 37 / 40 / 10 % |
| slow_cold | 57.26 | 56.95 | 24.90 | 35.63 | 35.01 | 38.80 | 13 / 37 / 40 / 9 % |
| fast_hot | 55.78 | 55.47 | 31.06 | 41.79 | 39.40 | 43.40 | 14 / 37 / 38 / 10 % |

At tt the blocks' noise power rose by 12.2 / 7.7 / 8.6 % (cint1 / cint2 / cint3: gate noise
power +14.6 / +10.3 / +11.0 %, the node's impedance +1.1 % without the 200 kOhm shunts),
against the review's hand count of +22 / +12 / +14 %, which weighed drain-noise conductance
alone (3.2 G a node); the deck's figure also holds the gate switches' noise and the held
memories at the deck's operating point (below), so the copies' share of it is smaller.
Not separated further.  The SNR fell 0.35 / 0.31 / 0.31 dB; the snr row (55 dB) holds at
every corner, 0.47 dB above it at fast_hot.  Every other figure of the runs (gain, residue,
mirror, image rejection, band edges, fits) is unchanged to the printed digit.

Found on the way (not R24's; finding N1, mended on the bench since: "Noise deck's held
memories (finding N1)" below, where the leakage reading is corrected).  With the clocks held the noise deck's
held memories (the phase-2 pair of every integrator) float from the start of the
transient operating point and settle where the off switch's leakage leaves them: gates at
0.31 / 0.32 V at tt against the quiescent 0.373 V, 0.28-0.29 against 0.357 V at fast_hot
(scratch op runs of the run decks).  Each held memory then holds a current that its
node's sampling memory takes up 37-58 mV of gate above quiescent (0.41-0.42 V), where its
G is lower (the node impedance at fast_hot reads 2006 Ohm against 1841 at quiescent).  Scratch copies of
the run decks with each held gate held at the reference memory's gate voltage (a 0.3729 V
source at tt, a 0 V tie to the reference's gate at slow_cold and fast_hot: ideal sources
inside the blocks, which is why it is not in the bench; ngspice `-b`, the kit's corner
libraries as signoff writes them): blocks' noise power
+2.5 / +6.0 / +5.6 % at tt, -0.9 / +3.1 / +2.6 % at slow_cold, +25 / +31 / +32 % at
fast_hot (cint1 / cint2 / cint3; the S/H's unchanged, its held pair is parked off its
node); put into the model with each run's fitted parameters, snr 55.69 / 56.90 / 54.52 dB:
the row missed by 0.48 dB at fast_hot.  What it would take (python3 -m baksif.budget, part
a''): the integrators' C (J/G)^2 x 1.13 at fast_hot, that is 13 % more units (+0.13 mA at tt,
about 1.56 mW in all) or J x 1.065 at the same C and G.  The bench's operating point wants a
decision first: a bench-only tie of the held gates (a source inside the IP's blocks, which
the specification's bench rule does not allow) or another way to start the held pairs at
their quiescent sample.

The budget's design target and the stretch (python3 -m baksif.budget, part a'', from the
figures above): SNR goes as C (J/G)^2 with tau = C/G held near 9 ns, and the S/H's share
(13-14 %) rides with the input, whose full scale is fixed, so only the integrators' C (J/G)^2
can move it (the ceiling is 64 dB at fast_hot).  58 dB needs it x 2.06 at fast_hot: by units
of the same unit (route A) the integrators' and the S/H's output copies' current x 2.06,
+1.01 mA at tt (about 2.62 mW against the 2 mW row), 8.1 pF a memory (3.95 now; 195 pF in
the 24 integrator memories), integrators 0.20 mm^2 estimated or 2.0 mm^2 drawn as cint1 is;
with J x 1.15 first (stronger inversion at the same C and G, about all that the slow_cold
headroom of 0.98 V against the 0.932 V rail allows, square-law estimate) units x 1.57,
+0.76 mA (2.32 mW), 6.2 pF a memory, 1.5 mm^2 drawn alike.  60 dB needs x 4.05: units x 4.05,
+2.92 mA (4.9 mW), 16 pF a memory, 3.9 mm^2 drawn alike; with J x 1.15 first x 3.09, +2.43 mA.
Inside the 2 mW row units alone reach x 1.52, 57.0 dB at the worst corner.  With the held
memories at quiescent (scratch above) 58 dB needs x 2.66.  Recorded, not built: the cells
are unchanged.

Not run: the model's mismatch draws (no draw moves the noise deck, which runs at the
nominal point only), and agree, which does not use the noise deck.

## Noise deck's held memories (finding N1)

Cause.  benches/model_noise.sp holds the bench clock high, so the clock generator holds
phase 1 from the first step of the deck's operating point, a transient (ngspice `optran`)
from every node at 0 V.  The phase-2 memory of every pair (gates gibp, gibn, gqbp, gqbn of
each integrator core; the S/H's glp, gln) never samples: its gate switch is off from the
start, and the gate stays near where the supply's start coupled it, drifting after that
by leakage at about 0.06 mV/us at tt (scratch transient of the deck from 0 V: 0.2936 V at
5 us, 0.2940 V at 12 us).  The gates are therefore left by the start, not by a balance
of leakage as the R24 section read it.  A held memory then holds less than its quiescent
current, and the phase-1 memory on the same node samples the rest, 47-95 mV of gate
above its quiescent point.

What ngspice's optran does with a clock (ngspice-45, scratch deck, checked before choosing
the fix): it integrates the circuit with a time of its own and leaves the circuit's time
at 0, so every independent source holds its time-0 value throughout.  A PWL from 0 to 1 V
at 1 us read 0 V after a 5 us optran, while an RC (1 us) on a DC source read 0.9933 V
(1 - e^-5); a following `op` gave the same, so each analysis redoes the optran from 0 V.
A PWL or PULSE clock that samples and then releases is therefore held at its first value.
A timing made of real R and C works.  One phase-2 sample alone does not set the pair
either: the split of a node's current between its two memories is the integrator's
state.  B samples what A does not hold, and A then takes back what it held, so nothing
but the cmc (about 0.7 of itself a period with the clock running) brings the pair back.
Scratch runs with the bench clock input ramped up by an RC, so that phase 2 came first,
left the held gates at 270 mV (ramp of 1 us, sampled before the circuit had settled) or
at 401 mV (ramp of 2 us) against the reference's 389 mV at tt.

Fix (benches/model_noise.sp; no change to any cell).  The blocks' p2e line no longer comes
from the clock generator, whose p2e output is left on its own node.  It comes from a
release driver on the bench: rel rises on vdd through 500 kOhm and 10 pF (tau 5 us) into
three inverters of the clock generator's sizes (the last 20/8 um, driving the p2e wire's
0.7 pF).  Until rel crosses the first inverter's threshold, near 3.5 us of the 5 us
transient, p2e is high together with p1 and p1e: both memories of every pair, and the
S/H's phase-2 pair on its own node, are diode-connected.  The node then settles where the
running clock leaves it at zero input, since in each phase the sampling memory settles
beside a partner that holds the same gate.  p2e then falls to 0 and every phase-2 memory
holds its sample through the analyses.  These are real devices on the bench's side of the
blocks' p2e port, not a source inside a block.  model_bench.check_noise_deck refuses a
deck whose blocks share the clock generator's p2e, and tests/test_model.py holds it to
that.  The deck's outputs (`<blk>_vn`, `<blk>_z`) and what the model reads are unchanged.

Operating point (scratch: the committed deck as signoff writes it at each corner, with
the analyses replaced by `optran 0 0 0 20n 5u 0` and `op`, ngspice-45, 2026-12-21).
Gates in mV.  A = the phase-1 (sampling) gates, B = the held gates, over the three
integrators; ref = the reference memory's gate (the diode-connected 64-unit memory the
copies hang on, at quiescent current):

| corner | ref, before / after | A before | B before | A after | B after | B - ref after | S/H held pair, before / after |
|---|---|---|---|---|---|---|---|
| tt | 389.1 / 389.2 | 449.4-465.6 | 303.4-321.3 | 389.5-389.9 | 388.1-388.3 | -0.8 to -1.1 | 322.7 / 386.6 |
| slow_cold | 412.0 / 412.2 | 458.6-478.1 | 336.7-358.8 | 413.3-413.6 | 410.1-410.4 | -1.7 to -2.0 | 359.3 / 409.1 |
| fast_hot | 377.1 / 377.1 | 463.1-472.6 | 274.0-287.9 | 377.3-378.1 | 375.5-376.0 | -1.1 to -1.6 | 291.2 / 374.1 |

Check against the running clock (scratch: the run deck before the fix at tt and fast_hot,
Vck a 6.5 MHz PULSE after the same operating point, `tran 1n 4u 0 4n`, phase-end
samples).  From the old point the pairs come back at about 0.7 of their offset a period
(the split between A and B, 162 mV at tt at the start: 7.5 mV after 8 periods, 1.6 mV
after 12).  After 24 periods (3.7 us) the
gates sit at 388.8-389.3 mV at tt and 376.3-377.3 mV at fast_hot, A and B alike, within
1.7 mV of the released deck's.  The release's timing is settled too: releasing at
2.8 us, or at 4.2 us, or at 3.5 us with a 6 us transient moved each block's noise by at
most 0.5 % at any corner.  The variant kept reads within 0.35 % of the 6 us one.

Runs: `signoff sim signoff/baksif.toml model --corner C --samples 0 --out build/signoff/m_C`
at tt, slow_cold and fast_hot, extracted cint1, 2026-12-21, worktree wn1.  Before = the
same command on the bench before the fix (out build/signoff/base_C, same day), which
reads the CI of 87305aa's snr to the digit.  Noise is the bench's sampled noise of the
differential state as node current (nA rms a sample), before -> after.  The split is the
bench's in-band noise by block (sh / cint1 / cint2 / cint3):

| corner | snr_db before | after | sh | cint1 | cint2 | cint3 | split after |
|---|---|---|---|---|---|---|---|
| tt | 56.15 | 55.77 | 27.83 -> 27.84 | 39.09 -> 40.91 | 38.80 -> 40.96 | 43.16 -> 45.60 | 13 / 37 / 40 / 10 % |
| slow_cold | 57.29 | 57.09 | 24.49 -> 24.51 | 34.14 -> 34.84 | 34.04 -> 35.07 | 37.86 -> 39.02 | 13 / 37 / 40 / 10 % |
| fast_hot | 56.08 | 54.48 | 31.27 -> 31.28 | 38.67 -> 47.28 | 36.89 -> 46.14 | 40.73 -> 51.33 | 12 / 38 / 40 / 10 % |

The integrators' noise power rose by 9.5 / 11.4 / 11.6 % at tt, 4.1 / 6.1 / 6.2 % at
slow_cold and 49.5 / 56.5 / 58.8 % at fast_hot (cint1 / cint2 / cint3); the S/H's is
unchanged (its held pair is parked off its node).  The integrated gate noise hardly moves
(cint1 at fast_hot: 87.2 -> 87.8 uV).  The node's impedance falls at the quiescent point
(2256 -> 1856 Ohm for cint1 at fast_hot, 2214 -> 2040 at tt), and the noise as node
current goes as its inverse.  Every other figure of the runs (gain, residue, mirror, image
rejection, band edges, fits, rail drift) is unchanged to the printed digit: the block deck
is not touched.  The noise deck's analyses took 40.4 / 38.7 / 44.5 CPU-seconds against
52.0 / 66.4 / 53.8 before (noise.log, `rusage time`).

Against the scratch method of the R24 section (the held gates tied to the reference's gate
by 0 V sources, on this unit; scratch runs at tt and fast_hot), the release reads 2.0-3.1 %
less integrator noise power.  A tie grounds the held gate to the reference in AC; the
release leaves it on its own capacitance, as a held memory is.  The figures on the unit
before R23 (55.69 / 56.90 / 54.52 dB, ties) and these agree on the outcome.

Outcome: the snr row (55 dB) is missed at fast_hot, 54.48 dB, by 0.52 dB; it is met at tt
(55.77) and slow_cold (57.09).  Nothing in the design was changed to move it.  What it
would take (`python3 -m baksif.budget`, part a'', from the figures above; estimates, not
built):

- the row: the integrators' C (J/G)^2 x 1.15 at fast_hot, that is 1.15 times their units
  (+0.13 mA at tt, about 1.50 mW against the 2 mW row, 4.49 pF a memory, 1.24 mm^2 of
  integrators drawn as cint1 is, against 1.08), or J x 1.071 at the same C and G (inside
  the square-law headroom bound of J x 1.14 at slow_cold; +0.06 mA);
- 58 dB: x 2.71, units x 2.71 (+1.52 mA, 3.17 mW), or J x 1.14 and units x 2.07 (+1.22 mA,
  2.80 mW).  Neither route fits the 2 mW row now (before the fix J x 1.14 and units x 1.34
  did, at 1.91 mW).  Units alone inside the row (x 1.62) reach 56.3 dB at the worst
  corner;
- 60 dB: x 5.48 (units x 5.48, 6.1 mW; or J x 1.14 and x 4.18, 5.4 mW).

signoff/pending: `noise_held_gates` removed; `baksif:spec:snr` added with this analysis;
`snr_budget` with these figures.

Not run: the model's mismatch draws (no draw moves the noise deck, which runs at the
nominal point only), agree (it does not use the noise deck), the crossings, and the CI.
The tables of README.md and doc/datasheet.md still carry the CI of 87305aa's snr (56.15 /
57.29 / 56.08 dB, "met") until the next CI run writes them; their text points here.

Seen on the way, not changed: the block deck (benches/model_blocks.sp) starts its PULSE
clock low, so its own operating point holds phase 2, and its phase-1 memories start off
their quiescent gate in the same way.  The running clock brings them back at about 0.7 a
period during N_WARM's 18 phases (9 periods), before the fit window.  The offset is
common to a pair's p and n sides, so it does not reach the differential outputs to first
order.

## CI time (review R28): where the cost per simulated microsecond went

The review found the tone runs at about 100 CPU-seconds a simulated microsecond, against
18.5 for the first whole core, and all of CI at 366-426 CPU-minutes.  Profile (hand runs of
signoff's own tone deck at tt, the first 3 us from the supply ramp, `rusage all`, one
thread each on a shared machine, 2026-12-21):

| variant of the tone deck (3 us) | CPU s | time points | Newton iterations |
|---|---|---|---|
| as it was (gear, trtol 7, Sparse 1.3, second regulator) | 216 | | |
| KLU solver | 197 | | |
| no second regulator (greg, clkgen and coreload beside the filter) | 145 | | |
| both | 134 | | |
| both, trtol 20 | 95 | 2696 (512 rejected) | 12,866 |
| both, trtol 20, abstol 1e-10 | 109 | 2690 | 12,783 |
| both, trtol 20, step cap 8 ns | 104 | 2435 | 12,358 |
| both, trtol 20, cint1 schematic instead of its extraction | 102 | 2894 | 13,778 |
| both, trtol 20, the clock generator replaced by ideal pulses (diagnosis only) | 86 | 3389 | 10,451 |
| both, trtol 20, trapezoidal integration | 63 | 1678 | 7,875 |

92 % of the CPU is device evaluation (matrix load 88 s of 95 s): 872 PSP transistors at
about 7.8 us each, 4.8 Newton iterations a time point, about 900 points a simulated
microsecond, most of them in the few nanoseconds after each clock edge.  So the cost was
not the extraction (the schematic cint1 costs the same), nor the clock generator's fast
internal edges (ideal clocks take more points, fewer iterations), but three things: the
second regulator with its own clock generator and switched load that the tone deck
carried for the held-off start (a third of the deck), the truncation tolerance (trtol 7 in
tone, passband and tone_fs), and the Sparse solver (KLU is 9 % faster on this matrix).
The tolerances' other knobs (abstol, the step cap) changed nothing.  Trapezoidal
integration took a third less again but was not kept: on the model bench's block deck
the S/H fits left 61 % (I) and 84 % (Q) of their outputs unexplained (gear: 0.03 %),
and the iq bench's two draws moved by up to 0.014 dB of I/Q mismatch and 0.09 dB of gain
against gear.

Cuts (attempt 1 of this review; the three time-step attempts of review R19 came before):

1. tone: the second regulator out.  The held-off start (second review, case 1) is the
   greg_start bench's own first copy (the same greg, clkgen and coreload n = 2 on a supply
   steady from t = 0, .ic holding the bias core off), so row start_held_off now reads
   greg_start.start_settle_us; greg_start runs at reltol 1e-3, trtol 20 and KLU and stops
   at 12 us, 2 us past the row (222 s at tt at reltol 1e-4 to 15 us; 64-78 s now).
2. KLU in every transient deck (not the noise deck: KLU breaks .noise); trtol 20 in tone,
   passband and tone_fs as in the others, and in tone the 4 ns step cap it had.  The 4 ns
   cap was tried on passband and tone_fs too and not kept: the band edges read 0.610 dB
   at tt against 0.5475 (0.553 with trtol 20 and the 2 ns cap, hand runs of signoff's
   deck), and the full-scale gain at slow_cold -0.414 dB against -0.449.
3. The model's block deck finds its operating point by a transient of 5 us in 50 ns
   steps (20 us in 20 ns steps cost 26-29 s of a 124 s run at tt and left the signal
   nodes within 0.7 mV of where 5 us leave them; the ten warm-up phases follow either
   way).  The noise deck keeps 20 ns to 20 us: with 50 ns to 5 us its .noise operating
   point failed ('timestep too small' at xclk.ckb).
4. The model's circuit fault aimed at a short row: tests/faults/cint3_output_count.patch
   (cint3's output copies typed with 14 units instead of 7) fails the project's row
   model_gain (the model's centre gain at the nominal point, +-1.5 dB), judged on the
   model bench's three nominal runs that the snr row makes anyway; on a patched copy the
   model read +5.86 dB at tt (`signoff sim model --samples 0`, 2026-12-21).  The earlier
   fault on model_agreement (cint2's backward copies into its own nodes in the top cell,
   three whole-filter tones of the agree bench, 26 CPU-minutes) is retired with its patch.

Before and after (before: the CI of b7465d5, the same circuit, unless named; after:
`signoff sim` of each bench on this change, 2026-12-21, extracted cint1):

| bench, corner | before | after | CPU a run, after |
|---|---|---|---|
| tone tt: gain / ibr / THD / settle / power | -0.2686 dB / 32.91 dB / -65.47 dBc / 2.402 us / 1.407 mW | -0.2647 / 32.913 / -65.52 / 2.402 / 1.407 | 580 s (about 2000 s before) |
| tone slow_cold | -0.2374 / 32.97 / -75.98 / 3.171 | -0.2375 / 32.970 / -76.28 / 3.171 | |
| tone fast_hot | -1.308 / 32.16 / -56.96 / 1.864 | -1.2975 / 32.172 / -56.81 / 1.864 | |
| greg_start start_settle_us tt / slow_cold / fast_hot | 2.018 / 2.71 / 1.556 (tone's second regulator) | 2.000 / 2.692 / 1.538 | 64-78 s |
| model, nominal, tt: gain / residue / mirror / snr / fit residual | -0.1685 dB / -32.642 / -42.989 / 56.197 dB / 0.7649 % (run on 178d445) | -0.1687 / -32.642 / -42.992 / 56.197 / 0.7648 % | blocks 87-95 s (124 s) |
| model slow_cold | -0.17 / -32.56 / -41.2 / 57.26 | -0.1718 / -32.563 / -41.165 / 57.264 | |
| model fast_hot | -1.05 / -32.18 / -44.5 / 55.78 | -1.0515 / -32.184 / -44.498 / 55.778 | |
| agree gain_err_db tt / slow_cold / fast_hot | 0.0965 / 0.0633 / 0.2458 | 0.0963 / 0.0641 / 0.2453 | |
| passband tt edge_err_db (2 ns cap) | 0.5475 | 0.5530 | 618 s (1170 s) |
| iq tt, draws 1 and 2 | 0.0083 / 0.0417 dB, gain_err -0.6883 / -0.5882 dB (run on 178d445) | the same to 0.0001 dB | 91 s (163 s in the CI of b7465d5) |
| offset tt, draws 1 and 2 | 0.6692 % (the CI's worst of five) | 0.6692 / 0.4583 % | 200 s (251 s) |

Tolerance stated for the cuts: 0.02 dB on gains and image rejection, 0.5 dB on THD (0.2 dB
above -60 dBc), 0.02 us on settling, 0.001 % of full scale on offset; every figure above is
inside it.  Not run before and after: the S/H and cint1 crossings (iq at three
crossings), cmkick (not in CI).

Tried and not taken:
- The iq deck from a true operating point on a steady supply (transient-op, 5 us): the
  I amplitude rose from 10.01 to 10.89 uA between windows ending at 2.5 and 4.5 us, where
  the ramped deck reads 10.90 uA at 6 us: it settles no sooner than from the ramp (as the
  offset attempt of review R19 found).
- The model's fit on 18 phase ends instead of 22 (a 29-phase block deck).  Refitting the last
  18 of the 22 phase ends of the same records moved the gain under 0.001 dB and the image
  rejection 0.02 dB at tt and fast_hot, but the shorter deck draws another staircase from
  the named sequence, and on it the model read at tt a gain of -0.127 dB (-0.169), image
  rejection 32.70 dB (32.26), a mirror of -56.4 dB (-43.0) and a fit residual of 0.33 %
  (0.76 %) (`signoff sim model --samples 0`, 2026-12-21): the fit depends on its staircase
  by more than the tolerance while its residual is 0.7-0.9 % (review R26), so 22 stays.
- A shorter tone: the -1 MHz residue against the window before moves 0.49 dB when the
  run stops 6 us after the switch (the post script's limit is 0.3 dB), 0.05 dB at 7 us,
  0.007 dB at 8 us; and the +1 MHz THD stays above -60 dBc, where it must agree with the
  window before within 1 dB, until the window ending at 9 us.  Switch and stop kept.

## The phase budget (review R26, R27)

The bench, `benches/phase.sp` (`make phase`, judged by no row): one integrator core (icore:
four 64-unit memories, gate switches and dummies, the 8 um commutating switches, cmc) with
30 units of real copies on each memory gate (cint1's load; cint2 carries 37), cbiast, the
regulator and the clock generator with the rest of the filter's switch gates and 0.2 pF on
each phase line, and a real S/H before it fed by the mixer's Norton source.  No damping
copy: a sampled state stays, and each phase the sampling memory takes over its partner's
current while the node swings between the two memories' gate voltages.  Full-scale steps
(20 uA at the S/H) build a quarter state (8.9 uA a side) and then the largest (about 33 uA);
the same run on a clock four times slower (the clock generator's edges and gaps do not
scale) settles fully, and the difference phase by phase is what the phase's time leaves.
`benches/phase_post.py` prints it (tests/test_posts.py holds it to a synthetic record).
Scratch AC decks (one balanced sampling pair at its quiescent point, node admittance at
1 MHz; a 64-unit cell's drain current against its gate) and op runs of the switch gave the
terms; not in the repository.  Every figure: 2026-12-21, schematic core.

The budget before (4/0.3 um gate switches, 2.4 um dummies, cmc of 16-unit arrays), tt /
slow_cold / fast_hot:
- gaps and edges: the memory switch is on 71.96 / 70.91 / 72.40 ns of the 76.92 ns phase.
- switch R_on (4u, node at 0.375 to 0.48 V): 0.49-0.67 / 0.77-1.51 / 0.42-0.50 kOhm; times
  the gate (memory and 30 copy units, about 4.2 / 3.3 / 4.8 pF): 2.1-2.8 / 2.6-5.0 /
  2.0-2.4 ns.
- the cell's own lag (cascode nodes and channel charge; phase of a 64-unit cell's drain
  current against its gate at 1-10 MHz): 3.6 / 3.8 / 3.9 ns.
- class AB G at the quiescent point: 430 / 387 / 468 uS a node; holding 32 uA it is 1.6 /
  1.6 / 2.9 % lower, so G does not bind.
- node capacitance (at 1 MHz, the lags above taken off it): 4.81 / 3.90 / 5.54 pF, so C/G =
  11.2 / 10.1 / 11.8 ns; of it the cmc's gate 1.86 / 1.76 / 2.12 pF (39 / 45 / 38 %; review
  R26 counted a quarter), the 30 copy units 1.36 / 1.08 / 1.56 pF (37 units: +0.3 pF).
- the S/H in series (its held copy, fast against slow, in the phase the core takes the
  step): -0.56 / -0.74 / -0.52 % of a full-scale step.
- the core's own error left by the step, quarter state: -0.33 / -0.45 / -0.34 %; the
  settling loss a transfer holding the quarter state 0.27 / 0.31 / 0.30 %; the same step on
  the largest state -3.8 / -5.6 / -3.0 % (much of it a lag that comes back in the next
  phases; the regulator's rail also droops 10 mV at slow_cold under the large state).
- not settling: the loss a transfer on the slow clock (output conductance, injection) 0.45 /
  0.40 / 2.01 % holding the quarter state, 1.18 / 0.56 / 2.96 % holding the largest.

The dominant settling term is the node's own charge: each phase the node swings between
the two memories' gate voltages (0.31 to 0.48 V at the largest state, slow_cold), and when
the sampling memory's switch closes, the charge on the node's capacitance (the cmc's gate
first) goes onto the gate.  At slow_cold, full scale, the memory's current went from 24.4
to 34.3 and down to 10.2 uA within 8 ns of the switch closing, a 22 uA excursion on a 33 uA
state, and recovered with a time constant near 12 ns, still 0.1-0.2 uA short at the phase
end; in the filter the integrators settle in series in one phase (each forward copy of a
sampling memory feeds the next sampling node), so the shortfall is several times the one
core's.  The passband bench reads it as a tilt: the current phase's input short, the rest
arriving a phase late (in the model, weights (1 - x) and (1 + x) on N[m] and N[m-1] give
+0.28 dB at 1.6 MHz per 1 % of x).  At fast_hot the hold loss (2 % a transfer) is the largest
term of all and is not settling: the held memories' output conductance there (review R23).

Attempts on the core at slow_cold (phase bench; core's own step error at the quarter
state, settling loss a transfer, loss a transfer on the slow clock):
| variant | step | settle | slow |
|---|---|---|---|
| 4u switch, 2.4u dummy, cmc 16 (as built) | -0.45 % | 0.31 % | 0.40 % |
| 8u / 4.8u | -0.60 % | 0.43 % | 0.40 % |
| 2u / 1.2u | -0.16 % | 0.04 % | 0.40 % |
| 1u / 0.6u | +0.34 % | -1.42 % (a transfer gains: the loop rings) | 0.39 % |
| cmc 8 | -0.15 % | 0.04 % | 0.37 % |
| cmc 8, 2u / 1.2u | -0.08 % | -0.01 % | 0.37 % |
| cmc 8, 3u / 1.8u (taken) | -0.12 % | 0.02 % | 0.37 % |
| 4u, dummies on p1/p2 (freed 2.5 ns after the partner froze) | -0.43 % | 0.31 % | 0.40 % |
The switch's resistance keeps the node's swing off the gate while the node settles (the
memory holds its old current meanwhile, which is the new one but for the step): a wide
switch passes the charge straight on, a 1u one leaves the gate too far behind and the loop
rings.  3u was taken between the best (2u) and the 1u that rings; at fast_hot the 2u core
read -0.01 % and 0.0 %.  The cmc halved: its 16 units of gate on each node (32 before) are
27 / 37 / 26 % of the node's capacitance, C/G 8.1 / 6.1 / 8.7 ns (AC, as above).  Its loop
still holds: the common mode decays to 0.73 of itself a period through the whole core's
connections (a linear phase-by-phase model of the 24 memories, scratch; 0.56 with 16-unit
arrays, 1.0 without cmc), and benches/cmkick.sp now also kicks cint2's own nodes.

The dummies, on the taken core (R27).  Each dummy turns off on the edge that freezes its
partner; driven from p1/p2 instead (it lets go 2.5 ns after the partner froze) the loss a
transfer on the slow clock moved by 0.002 % at slow_cold (4u core) and 0.001 % at fast_hot
(taken core): the race costs nothing measurable.  Without dummies (0.15 um, the smallest)
the loss a transfer on the slow clock falls from 0.37 to 0.24 % at slow_cold and from 1.89 to
1.46 % at fast_hot: the 1.8u dummy takes 0.13 / 0.43 % a transfer of the switch's charge
back.  benches/memstep.sp on the taken core (64-unit memory, 30 copy units, cbiast, 3u
switch; scratch copy), the gate's shift on opening at a 20 uA step against zero input,
times G over 20 uA: 0.115 / 0.049 / 0.013 % at slow_cold and 0.49 / 0.24 / 0.10 % at
fast_hot for no dummy / 1.2u / 1.8u, each a gain (the gate ends higher with the signal).
So the 1.8u dummy leaves a little of the switch's charge, it does not overshoot, and the
dummy-less core's smaller loss is that charge standing in for the output conductance's
leak, a trim that moves with the corner (review R14's lesson): not taken.  The 1.8u dummy
stays (0.6 of the switch); at fast_hot the slow-clock loss, 1.89 %, is the leak itself.
The S/H keeps its 4u switches and 16-unit cmc: its own settling (-0.5 to -0.8 % of a step)
comes back two phases later, (1 - d) + d z^-2, and moves the band edges by under 0.04 dB.

The taken core (3u / 1.8u, cmc 8) at tt / fast_hot (phase bench): core's step error at the
quarter state -0.04 / -0.04 %, settling loss a transfer 0.03 / -0.01 %, the S/H's share
-0.61 / -0.53 %, on the largest state -2.7 / -1.3 %; loss a transfer on the slow clock 0.41 /
1.89 % (quarter), 1.12 / 2.81 % (largest).  cint1 is drawn with them (layout/cint1.py:
CMC 8, W_GATE_SW 3.0, W_INJ 1.8; its via cuts now centred on the grid, since a 3 um finger
put eight cuts 2.5 nm off it), `signoff run signoff/cint1.toml --only drc,lvs,pex`: DRC
clean, LVS matched; area unchanged (the cmc's rows are not the widest).

The filter (`signoff sim signoff/baksif.toml passband`, extracted cint1, this worktree):
| corner | before | after |
|---|---|---|
| tt | 0.548 dB (CI of b7465d5) | 0.112 dB (+0.4 MHz -0.11, +1.6 MHz +0.05 dB) |
| slow_cold | 0.759 dB (+0.4 -0.46, +1.6 +0.76) | 0.104 dB |
| fast_hot | 0.853 dB (+0.4 -0.85, +1.6 -0.21) | 0.550 dB (both edges 0.55 dB low) |
At fast_hot both edges sit equally low, a leak's mark: the hold loss of 1.9 % a transfer.

## The fast, hot end (review R23)

The failure: at fast_hot a memory's node sits at the NMOS V_GS (0.358 V quiescent, 0.27 to
0.32 V beside a partner sourcing 40 to 20 uA), which held neither the memory NMOS's nor its
cascode's V_Dsat: a held memory leaked (g_out/G 1.5 % at +20 uA) and the whole filter at
full scale read -2.12 dB there (review R23's run), -1.94 dB after reviews R26 and R27
(`signoff sim tone_fs --corner fast_hot`, extracted cint1, 2026-12-21).  The pending reason
had blamed settling, which the slow_cold figures rule out.

The bench: `benches/memhold.sp` (by hand, judged by no row): one held 64-unit memory on
greg's rail with cbiast, its drain held at the node of its partner sampling the opposite
current, static; it prints the held error at -40 / -20 / 0 / +20 / +40 uA, g_out, G, the
node and the NMOS drain under the cascode.  The fix, at the cause: the N finger in stronger
inversion (0.565/9.04 -> 0.51/10 um, 0.82 of the W/L at the same gate area: the node rises
16-20 mV), the P finger re-split to keep G and J (0.78/3.12 -> 0.86/2.83 um, the same area),
wider cascodes (lower V_Dsat and V_GS under the node) and cbiast's bp from a 1.5/3 um diode
(0.15-0.25 V, where a sweep of a fixed bp held best at every corner; the 1.5/8 um diode
left the wider P cascode in triode beside a high node).  cells/gcopy.sp carries the held
errors of old and new unit at four corners.  Attempts on the whole filter (extracted cint1,
each with the layout redrawn: DRC clean, LVS matched; `signoff sim`, 2026-12-21):

| unit | band edges slow_cold / fast_hot | full scale at fast_hot | held error +40 uA, fast_hot |
|---|---|---|---|
| old (after R26, R27) | 0.104 / 0.550 dB | -1.94 dB, -46.5 dBc | -4.25 % |
| re-split, cascodes 2/1 and 2.2/1 um | 0.454 / 0.324 dB | -1.18 dB, -46.4 dBc | -2.57 % |
| re-split, cascodes 1/1 and 1.1/1 um (kept) | 0.278 / 0.376 dB | -1.36 dB, -47.2 dBc | -2.91 % |

The wider cascodes' drains add capacitance on every summing node: at 2/1 um the band
tilted at slow_cold (0.454 dB, 0.05 dB inside the row), so the middle width was kept, which
leaves both rows about 0.13 dB inside.  The front end at ff_hot_lo (S/H and extracted cint1
against the counts' ideal, half scale) moved from -1.62 to -1.04 dB with the 2/1 um
cascodes.  cint1 is 349,190 um^2 (314,924 before): the wider cascode rows.  Rows added:
`fs_gain_fast_hot` and `fs_thd_fast_hot` (tone_fs at fast_hot) and, in
signoff/crossings.toml, `core_fs_gain_err` (benches/iq_fs.sp: the S/H and cint1 at full
scale at ff_hot_lo, where vdda and the node are lowest).  Not done: bn from a replica of a
held memory at its lowest node (the review's other lever); cbiast's bn was left as it is,
within 0.03 V of the best fixed bn of a static sweep at the hot corners (the schematic's;
the drawn stack sat 39-47 mV higher, and no bn closes the row: attempt 3, the last note).

## CI time (review R28), attempt 2: the clock's breakpoints

Where the time points went, after attempt 1: ngspice makes every corner of a PULSE or PWL
source a breakpoint, and on the step after one it drops to first order and cuts the step to
a tenth of the gap to the next breakpoint: the bench clock's 1 ns edges (four corners a
period) restarted the step at 0.1 ns and less four times a period, and the model's
staircases added two more a phase.  Hand runs of signoff's iq deck at ff_hot_lo, nominal
(S/H and extracted cint1, 6 us; one thread each, a machine with other runs on it, 2026-12-21),
cint1's gain against the counts' ideal:

| clock source, step cap | CPU s | time points | gain_err_db | off the reference |
|---|---|---|---|---|
| PULSE, 4 ns (as built) | 154 | 5918 | -1.6245 | 0.036 dB |
| PULSE, reltol 1e-4, 1 ns (reference) | 520 | 27,987 | -1.6603 | |
| tanh of a sine (no breakpoints), 4 ns | 67 | 2232 | -1.6035 | 0.057 dB |
| tanh of a sine, 3 ns | 86 | 3171 | -1.6386 | 0.022 dB |
| tanh of a sine, 2.5 ns | 108 | 4856 | -1.6489 | 0.011 dB |
| tanh of a sine, 2 ns | 131 | 5726 | -1.6568 | 0.004 dB |
| tanh of a sine, reltol 1e-4, 1 ns | 532 | 27,755 | -1.6604 | |
| PULSE, 4 ns, minbreak 2 ns | 154 | 5918 | -1.6245 | 0.036 dB |

The clock's shape does not move the figure (the two references agree to 0.0001 dB; the
edges 1.3 ns 10-90 % against PULSE's 1 ns); the step cap sets the error of the phase-end
reads, and without breakpoints the cap sets most steps.  trtol 7 or 10 at 4 ns read
-1.631 dB: the cap, not the truncation tolerance.  The model bench at tt with the smooth
clock, a 3 ns cap and its staircases as B sources read the same figures as before within
0.013 dB of gain and 0.01 dB of image rejection.

Not taken: with the smooth clock and a 3 or 4 ns cap the whole-filter decks stopped on
'timestep too small' at vdd near a clock edge (tone at tt, nominal, at 4.10 us; offset at
tt, both of two draws; iq, one of two; agree), and a 4 ns cap, itl4 = 100, the Sparse
solver, or edges of 3 and 6 ns (tanh of 20 and 8 sines) did not clear it on the offset
draw that failed; with a 2 ns cap that draw ran (0.8132 % against 0.8170 % with PULSE and
4 ns).  A bench that stops on some draws cannot gate CI, and the cause is not found, so
every deck keeps its PULSE clock.

Taken in this attempt: the noise deck's transient operating point stops at 5 us (20 us
before, 20 ns steps both), and the deck fell from 152 to 59 CPU-seconds at tt with each
block's sampled noise within 0.07 % and snr 56.118 against 56.113 dB (`signoff sim model
--samples 0`, tt, the model's staircases as B sources in the shorter run; 2026-12-21). The
staircases as B sources alone, with the PULSE clock, took the block deck from 162.5 to 158.1
CPU-seconds: not kept.

On review R23's unit two settings of the model bench had to move back (signoff sim model
--samples 0, 2026-12-21): the block deck's transient operating point stalled at fast_hot
with 50 ns steps (over 12 CPU-minutes without finishing), so it takes 20 ns steps to 5 us
as the noise deck does; and the rail drifted 0.213 % over the fit window at slow_cold after
14 warm-up phases (limit 0.2 %), so N_WARM is 18 (0.093 / 0.120 % at tt / slow_cold), four
phases more a block deck.

The CI after both attempts (`.ci/run` on a fresh clone of 87305aa, 2026-12-21): 55 minutes
on 8 cores and 360 CPU-minutes by `time` (80 and 426 in the CI of b7465d5), with review
R23's unit and the runs that reviews R23 and R26 added (passband at two more corners,
tone_fs at fast_hot, iq_fs at ff_hot_lo, four more warm-up phases in every block deck).
The per-bench table is in the README; the largest are the model bench's 33 runs (95
CPU-minutes of analysis), offset's 15 (58), tone's 3 (45) and passband's 3 (38).  Still
over the 150 CPU-minutes (signoff/pending, `ci_time`).

Leads left for the next attempt (hand runs, 2026-12-21, not in the product): on the offset
draw that failed, the smooth clock with trapezoidal integration and a 3 ns cap ran (114
CPU-s, offset 0.8126 %), but on the iq deck trapezoidal integration stopped the same way
with a 2 ns cap, and with 3 ns it read cint1's gain 0.011 dB off the reference and an I/Q
mismatch of 0.0082 dB where the reference reads 0.0002 dB (48.6 CPU-s); backward Euler
(maxord 1) ran the offset draw but took 678 CPU-s (PULSE and gear: about 200 s alone).  So
the stop is not gear's alone, and the smooth clock stays a lead, not a fix.

## The fast, hot end (review R23), attempt 3

The row: `core_fs_gain_err` (signoff/crossings.toml), the S/H and the extracted cint1 at
full scale at ff_hot_lo against the counts' ideal, -2.33 dB against +-1.5 dB after attempts
1 and 2 (note above).  The lever the architecture names (section 4, "Headroom (fast_hot
and ff at 1.08 V)"): bn from a replica of a held memory at its lowest node, not from the
quiescent reference.  Analysed before building, since cbiast's bn already sat near the best
fixed bn of a static sweep.

**The bound on any bn.**  A replica sets one bn at each corner, so a fixed bn swept over
its range bounds what a replica can do.  benches/memhold.sp (scratch copies of signoff's
run folder, cbiast's bn output left open and bn from a source), held error at -40 / -20 /
+20 / +40 uA:

| bn | ff_hot_lo | fast_hot |
|---|---|---|
| 0.40 V | -2.21 / -0.39 / -1.78 / -3.95 % | -1.61 / -0.55 / -1.93 / -3.35 % |
| 0.42 V | -1.84 / -0.34 / -1.56 / -3.92 % | -1.32 / -0.41 / -1.63 / -3.04 % |
| 0.44 V | -1.62 / -0.34 / -1.42 / -4.11 % | -1.15 / -0.33 / -1.39 / -2.87 % |
| 0.46 V | -1.51 / -0.36 / -1.34 / -4.46 % | -1.05 / -0.30 / -1.20 / -2.85 % |
| 0.48 V | -1.46 / -0.42 / -1.30 / -4.90 % | -1.00 / -0.31 / -1.08 / -2.98 % |
| 0.50 V | -1.45 / -0.51 / -1.29 / -5.32 % | -1.00 / -0.34 / -1.01 / -3.19 % |
| cbiast (0.445 / 0.471 V) | -1.59 / -0.34 / -1.39 / -4.19 % | -1.02 / -0.30 / -1.12 / -2.91 % |

No bn takes the +40 uA error near half of cbiast's: a lower bn gives the cascode the
volts and takes them from the memory NMOS under it, and the +-20 uA and -40 uA states lose.
The row's own figure with bn held by a source (scratch copies of the iq_fs run folder at
ff_hot_lo, a source on bn inside the S/H's cbiast and inside the extracted cint1):

| bn | 0.40 | 0.42 | 0.435 | 0.445 | 0.45 | 0.455 | 0.46 | 0.47 | 0.50 V | cbiast as drawn |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_err_db | -2.456 | -2.288 | -2.236 | -2.230 | -2.235 | -2.243 | -2.255 | -2.287 | -2.413 | -2.328 |

The best any bn does is -2.23 dB, at cbiast's schematic level: a replica cannot close the
row, and none was built (signoff/pending `bn_held_replica`).

**What the sweep found.**  With cbiast's own bn the run read -2.33 dB, as at 0.48-0.49 V:
the drawn cint1's bn sat at 0.484 V (saved in a scratch run), not the 0.445 V of the
schematic.  XN1b, the weak-inversion diode under bn, was one 16/1 um finger in
cells/cbias.sp and eight 2/1 um fingers in the drawing (LVS merges parallel fingers, W
adds); the narrow fingers' higher V_TH (0.178 against 0.136 V at ff_hot_lo, the kit's
operating point) lifted the drawn bn 39-47 mV at every corner:
0.484 / 0.511 / 0.619 / 0.734 V against 0.445 / 0.471 / 0.576 / 0.687 V at ff_hot_lo /
fast_hot / tt / slow_cold (memhold with the stack as drawn).  The S/H, cint2 and cint3 run
the schematic.  (The 16 um finger was also above the model's 10 um finger range, note
"Full scale at slow_cold compresses".)

**The change, kept.**  XN1b is eight 4/1 um fingers (32 um), in cells/cbias.sp (`ng=8`) and
in the drawing (layout/cint1.py `BIAS`; V_TH 0.170 V, twice the width bringing V_GS back):
bn 0.446 / 0.472 / 0.583 / 0.700 V in both, within 13 mV of the old schematic's at every
corner (sixteen 2 um fingers, 32 um, read 0.454 / 0.479 / 0.593 / 0.712 V: the
narrow-finger shift stays).  The stack's current is the copy
XP1's: a cbiast draws 7.57 uA at tt (7.56 uA before), no power added.  cint1 is 2 um
taller for the 4 um fingers, 350,175 um^2 (349,190); DRC, LVS and extraction pass
(`signoff run signoff/cint1.toml --only drc,lvs,pex`).  Figures (2026-12-21, nominal,
extracted cint1):

| figure | before | attempt 3 |
|---|---|---|
| core_fs_gain_err, iq_fs at ff_hot_lo | -2.3284 dB | -2.2298 dB |
| core_gain_err, iq at ff_hot_lo (half scale) | -1.16 dB | -1.1499 dB |
| core_gain_err at ss_cold_lo_bcs / ff_hot_lo_bcs | -0.45 / -1.04 dB | -0.3397 / -1.0449 dB |
| fs_gain / fs_thd at slow_cold, tone_fs | -0.40 dB / -58.47 dBc | -0.354 dB / -58.09 dBc |
| fs_gain / fs_thd at fast_hot, tone_fs | -1.363 dB / -47.23 dBc | -1.371 dB / -47.22 dBc |
| passband_edges tt / slow_cold / fast_hot | 0.146 / 0.278 / 0.376 dB | 0.140 / 0.238 / 0.386 dB |
| memhold +40 uA held, ff_hot_lo / fast_hot / tt / slow_cold | -4.19 / -2.91 / -1.19 / -0.50 % | -4.20 / -2.91 / -1.17 / -0.57 % |

(memhold runs the schematic, which moved only by up to 13 mV; its figures are the
S/H's, cint2's and cint3's, whose bn rose that much at slow_cold.  "Before" for the whole
filter is the CI of 87305aa; core_fs_gain_err's before is this branch's run before the
change.)  What moved is cint1's bn, 34-39 mV lower: at slow_cold, where it sat 0.07 V or
more above its best, full scale and the band edges gain 0.05 and 0.04 dB (THD 0.4 dB
higher, still 18 dB inside) and the cold crossing's front end 0.11 dB; at fast_hot both
lose about 0.01 dB; the row gains 0.10 dB, as the source at 0.445 V had read.

**Why the row stays open: the headroom budget.**  The held memory of memhold, by the
kit's PSP operating point (V_TH and saturation voltage vdss of the 10 um N finger and of
its 1 um cascode; the node is the partner's; run before the change, bn 0.445 / 0.471 /
0.576 / 0.687 V):

| corner | V_TH, N finger | X = 0: vdss N + NC against the node | X = +40 uA |
|---|---|---|---|
| slow_cold | 0.260 V | 0.164 + 0.102 = 0.266 V, node 0.413 V | 0.232 + 0.119 = 0.351 V, node 0.307 V |
| tt | 0.193 V | 0.200 + 0.118 = 0.318 V, node 0.389 V | 0.263 + 0.131 = 0.394 V, node 0.298 V |
| fast_hot | 0.120 V | 0.248 + 0.136 = 0.384 V, node 0.378 V | 0.312 + 0.147 = 0.459 V, node 0.295 V |
| ff_hot_lo | 0.120 V | 0.233 + 0.134 = 0.367 V, node 0.354 V | 0.306 + 0.146 = 0.452 V, node 0.260 V |

The node is the sampling NMOS's V_TH plus its overdrive; the held NMOS at +X needs its own
overdrive, higher by about 2X/G, and the cascode's vdss on top.  So the stack holds while
V_TH is above about 2X/G + vdss_NC: 0.30 V for cint1's peak state (34 uA at full scale)
at G = 406 uS, where the long N finger has 0.12 V at ff, 70 C (0.26 V at slow_cold).  At
+40 uA at ff_hot_lo the held memory's NMOS sits at V_DS 0.189 V (vdss 0.306 V) and its
cascode at 0.071 V (vdss 0.146 V), both in triode; bn only chooses how that deficit is
split, which is why its sweep is flat.  Other levers, each with memhold at ff_hot_lo
(held error at -40 / +40 uA) and where run the row's scratch deck:

- bp held by a source at 0.10 / 0.20 V (cbiast 0.150 V): -1.65 / -3.97 %, -1.50 / -4.91 %;
  iq_fs -2.367 / -2.482 dB.
- The N cascode finger 1/0.5, 1/0.7, 1/2, 2/2 um: +40 uA -4.08 / -4.08 / -4.47 / -4.34 %;
  2/1 with the P cascode 2.2/1 um (attempt 1) -0.94 / -3.83 % (iq_fs -2.18 dB, recorded).
- The N/P split at the same L: N 0.42 um with P 1.0 um -2.53 / -3.58 % (G 391 uS); N 0.65,
  P 0.72 um -1.12 / -5.44 %: a split moves the deficit between the two stacks.
- More J and G at the same states (greg's rppd shorter by k; G, J and vdda rise): k = 0.9 /
  0.8 / 0.7: -1.19 / -3.31, -0.90 / -2.60, -0.69 / -2.05 % (G 436 / 471 / 513 uS, J 25.9 /
  29.7 / 34.7 uA, vdda 0.800 / 0.833 / 0.872 V; 406 uS, 22.9 uA, 0.773 V now); iq_fs
  -2.011 / -1.725 / -1.485 dB.  That is the headroom the row asks for: about 0.1 V more vdda
  at ff_hot_lo (G x1.26, J x1.51).  The same k everywhere puts slow_cold's vdda at 0.997 V
  (0.931 V now; the architecture's ceiling 0.98 V for the pass device at 1.08 V) and tt's
  J at 30.6 uA a memory (20.2 uA), about 1.5 times the core's current against the 2 mW
  row: not built.
- Smaller states (iq_fs with the tone at 5 / 10 / 13 / 16 / 20 uA, gain against the ideal at
  that amplitude): -0.82 / -1.16 / -1.46 / -1.81 / -2.33 dB.  The row holds to about 13 uA
  (cint1's states about 22 uA), and the design aim of +-1.0 dB is missed even at 5 uA at
  this corner: about -0.8 dB of the loss is there at small states, where the held error is
  small; it was not traced in this attempt.

Leads for a next attempt (not tried): a rail that rises where V_TH is low and not at
slow_cold (greg's G target following the NMOS threshold, or greg holding the quiescent node
instead of G: about +0.1 V at ff_hot_lo, none at slow_cold), or cint1's states smaller
against G in the synthesis (a noise cost).

Not run on the change: the tone bench (power, centre gain, THD; the power is the same by
the stack's current), the model's decks (snr, image rejection), offset, agree, cint1's
iq_mismatch, the crossings' regulator and clock rows (greg and clkgen are unchanged).

Commands (2026-12-21, this branch):

    signoff sim signoff/crossings.toml iq_fs --corner ff_hot_lo --out build/signoff/x_iqfs
    (before the change: the same, --out build/signoff/x_iqfs_base)
    signoff sim signoff/crossings.toml iq --corner ff_hot_lo --samples 0
    signoff sim signoff/crossings.toml iq --corner ss_cold_lo_bcs,ff_hot_lo_bcs --samples 0
    signoff sim signoff/baksif.toml tone_fs --corner slow_cold,fast_hot
    signoff sim signoff/baksif.toml passband --corner slow_cold,fast_hot
    signoff sim signoff/baksif.toml passband --corner tt
    signoff sim signoff/crossings.toml memhold --corner ff_hot_lo
    signoff sim signoff/baksif.toml memhold --corner tt,slow_cold,fast_hot
    make extracted; signoff run signoff/cint1.toml --only drc,lvs,pex
    signoff run signoff/cint1.toml --only faults     (the layout fault still caught)

The sweeps are scratch decks, not in the repository: copies of the run folders that
`signoff sim ... memhold` and `... iq_fs` leave under build/signoff/NAME/spec, edited (bn
or bp from a source; greg's two rppd lengths times k; the gmemc and reference fingers; the
deck's `amp`), run with `ngspice -b run.sp` beside signoff's .spiceinit
(SPICE_USERINIT_DIR=build/signoff/NAME/spice) and read by `SIGNOFF_DIR=folder python3
benches/iq_post.py --fs`; the device figures are memhold's held memory's PSP operating
point (`@n.xp40.xh.xmn.nsg13_lv_nmos[vdss]` and the like).

## SNR after finding N1 (attempt 4): stronger inversion

The miss: the model's SNR at fast_hot is 54.48 dB against the 55 dB row (finding N1).  The
plan was the architecture's lever, stronger inversion of the memory unit: a smaller W/L at
the same gate area, so that greg's rail, holding G = 1/R, would give more J at the same G
and C (the budget's J x 1.071).  Not met; the design is unchanged (R23's unit).

Cause, in three parts.
- greg regulates its own replica (gmem, 6/3 and 24/3 um), not the unit: the unit's W/L
  leaves vdda where it is, so J and G of every memory move together.  N 0.51/10 ->
  0.46/10 and P 0.86/2.83 -> 0.90/3.28 um (0.90 of each W/L; N is at the model's 10 um, so
  N's lost area goes to P) read J/G +0.9 % at fast_hot, G -9.9 % (table below).
- With the finger counts fixed, the full-scale currents are the specification's and do
  not scale with J: the noise as node current goes as G sqrt(kT/C), so the SNR goes as
  C/G^2 = tau/G.  J/G counts only with the states scaled by J (the counts' k), which the
  budget's route B assumes (inversion_bound).  The lowered G did buy the SNR: +0.87 dB at
  tt, +0.88 dB at fast_hot.
- Each of C/G^2's levers hits another row.  tau at slow_cold: the band edge error there
  grows by about 0.075 dB per % of tau (0.278 dB now, row 0.5 dB: about 3 % left, worth
  about 0.26 dB of SNR).  J at fast_hot: a held memory beside a low node (review R23)
  loses more with less J, and full scale there reads -1.49 dB at J -9 % (row -1.5 dB).
  vdda: making greg's vdda rise (replica and core W x b) gives the J back but the
  crossing ss_cold_lo_bcs has 8.4 mV of pass-device saturation left (row
  greg_pass_saturated), and b = 0.9 already takes it to -2.6 mV.

Static runs (scratch copies of `signoff sim signoff/baksif.toml memhold --corner C`, one
diode-connected memory beside greg and cbiast added for J, 2026-12-22).  G and J of a
64-unit memory at zero current, vdda; held error of a +40 uA state at fast_hot:

| unit (N; P um), greg | G tt / slow_cold / fast_hot uS | J uA | vdda V | held +40 uA, fast_hot |
|---|---|---|---|---|
| 0.51/10; 0.86/2.83 (R23, kept) | 423.0 / 380.1 / 453.6 | 20.17 / 14.69 / 27.82 | 0.869 / 0.931 / 0.817 | -2.91 % |
| 0.46/10; 0.90/3.28 (4a) | 382.0 / 341.5 / 408.9 | 18.28 / 13.21 / 25.31 | 0.869 / 0.931 / 0.817 | -3.42 % |
| 0.51/10; 1.15/3.78 (4b, P area +1.9 um^2) | - / 377.9 / 449.0 | - / - / 27.43 | as kept | -3.02 % |
| 0.413/10; 0.916/3.72, greg W x 0.8 | 381.3 / 335.7 / 407.6 | 19.67 / 13.80 / 27.82 | 0.904 / 0.955 / 0.866 | -2.91 % |

The last row is the brief's point (J kept at fast_hot, G -10 %, J/G +11 %), reached only
with greg's replica and core at 0.8 of their W: vdda +25 mV at slow_cold and G -12 % there
(tau +13 %).  greg's loop deck at ss_cold_lo_bcs (scratch copies of `signoff sim
signoff/crossings.toml loop --corner ss_cold_lo_bcs`, replica, M1, M2 and their copies
at b times their W): pass |Vds| - |Vdsat| 8.4 / 3.7 / -2.6 / -21.4 mV, vdda 0.966 / 0.971 /
0.977 / 0.995 V at b = 1 / 0.95 / 0.9 / 0.8.

Whole filter, each unit with cint1 redrawn and extracted (`make layout extracted`;
`signoff sim signoff/baksif.toml BENCH --corner C`, 2026-12-22; before = the CI figures and
the R23 unit's runs of finding N1):

| figure | before | 4a: 0.90 of the W/L | 4b: P on 25 % more area |
|---|---|---|---|
| model snr_db tt | 55.77 | 56.64 (gain 0.004 dB, ibr 32.80 dB) | 56.63 (gain 0.086 dB, ibr 32.78 dB) |
| model snr_db fast_hot | 54.48 (rerun here: 54.475, gain -0.679 dB, ibr 32.56 dB) | no value; 55.35 by scratch (below) | no value |
| passband edge_err_db slow_cold | 0.278 | 1.075 (+0.4 MHz -0.95, +1.6 MHz +0.46 dB against -0.49) | 2.028 (-1.12, +1.46) |
| tone_fs fast_hot gain, thd | -1.363 dB, -47.2 dBc | -1.487 dB, -45.7 dBc | not run |

The model at fast_hot gave no value for either unit: the noise deck's transient operating
point (optran, 20 ns steps to 5 us) stopped on 'timestep too small' at the clock
generator's xclk.ckb (killed after 16 and 9 CPU-minutes of retries).  A scratch copy of
4a's noise deck with 10 ns steps ran; with 4a's block deck it reads 55.35 dB at fast_hot
(gain -0.615 dB), each block's noise as node current 28.28 / 42.80 / 41.62 / 46.32 nA
against 31.28 / 47.28 / 46.14 / 51.33 (sh / cint1 / cint2 / cint3; -18 % in power; the
model bench's own code on the run's files, /tmp scratch).  The same scratch with 10 ns
steps on the kept unit reads 54.475 dB, as the bench does with 20 ns.  The integrated
gate noise hardly moved (cint1 87.76 -> 87.90 uV); the node's impedance rose with 1/G
(1856 -> 2054 Ohm).  The noise deck's step is a
fragility a changed unit must expect; it was not changed here.

What would meet the row, not tried: settling at slow_cold freed (the band edges' tau
sensitivity; "Band edges after the SNR fix"), so that G may fall there; or the hold at
the fast, hot end made independent of J (bn from a replica of a held memory at its lowest
node, `bn_held_replica`), after which smaller units at the same tau (SNR as 1/G) or a
lower G cost only the class AB range.  A greg whose vdda rises at the fast, hot corners
alone would do the same for J.  Each is a change of the architecture's plan, for review.

Not run (no unit kept): tone at tt and fast_hot, passband at tt and fast_hot, offset,
tone_fs at slow_cold, model at slow_cold, `signoff run signoff/cint1.toml` on either
redrawn cint1 (both drew and extracted without error; the kept drawing is rebuilt).

## CI time (review R28), attempt 3: the smooth clock's stops, and the truncation test

The smooth clock (attempt 2's lead) was taken up first, and is not taken.  Hand runs of
signoff's own decks (one thread each on a machine shared with other runs, so Newton
iterations are the measure where CPU seconds are noisy; `rusage all`; 2026-12-22):

- Where it stops.  Saving the clock nodes up to the stop (the offset draw of attempt 2, and
  the iq deck at tt, draw 1) showed the same thing both times: one accepted step of 2.7-3 ns
  crosses a whole clock edge (the input clk from 1.20 V to 0.02-0.59 V, the clock
  generator's first stages half-way), and every later step fails down to 4e-21 s.  The clock
  generator's input gates swing about 2 fC, under the charge floor of ngspice's truncation
  test (chgtol 1e-14 C, times trtol), so no truncation error saw the edge; the PULSE's
  breakpoints are what keep a step from crossing one.
- What was tried against it, each on a deck that had stopped: chgtol 1e-15 (the offset draw
  with a 100 pF supply capacitor ran, 0.8135 % against 0.8137 %; the iq deck through the
  0.5 Ohm supply stopped at 2.25 us at vdd, the offset deck at 2.79 us); 1 pF across the
  ideal clock source, whose charge puts each edge in the truncation test (2 % more
  iterations on the iq deck; passband at tt ran, tone_fs at slow_cold stopped at 11.56 us
  and tone at slow_cold at 0.56 us, both at clk); the supply at the pins instead of through
  0.5 Ohm (the iq and offset decks ran; passband at tt stopped at 7.56 us at iip, tone_fs at
  slow_cold at 3.87 us at clk); a breakpoint 1 ns before each mid-edge from a dummy
  triangle source (three decks that had stopped stopped again); abstol 1e-10 and vntol 1e-5
  (stopped); trtol 7 or a 2 ns cap (ran, at no less CPU than PULSE).  A clock that stops
  some runs cannot gate CI, so every deck keeps its PULSE clock.

Taken: the truncation test's tolerance.  With PULSE's breakpoints at each clock edge and the
cap on the flat tops, the truncation test sets few of the steps that matter to a read.  The
iq deck at tt, draw 1 (S/H and extracted cint1, PULSE, 4 ns cap; reference: reltol 1e-4,
trtol 7, 1 ns cap, 99,246 Newton iterations):

| trtol, cap | Newton iterations | time points | iq_mismatch_db | gain_err_db | off the reference |
|---|---|---|---|---|---|
| reference | 99,246 | | 0.0139 | -0.5679 | |
| 20, 4 ns (as built) | 29,622 | 6096 | 0.0133 | -0.5329 | 0.035 dB |
| 40, 4 ns | 21,366 | 4235 | 0.0141 | -0.5308 | 0.037 dB |
| 100, 4 ns (taken) | 18,420 | 3249 | 0.0137 | -0.5377 | 0.030 dB |
| 40, 3 ns | 22,227 | 4629 | 0.0140 | -0.5473 | 0.021 dB |
| 100, 3 ns | 19,435 | 3694 | 0.0138 | -0.5544 | 0.014 dB |
| reltol 2e-3, trtol 20, 4 ns | 20,961 | 4239 | 0.0141 | -0.5309 | 0.037 dB |

(The smooth clock with a 3 ns cap, trtol 20 and the supply at the pins: 18,660 iterations,
-0.5351 dB.)  The band edges are the exception: passband at slow_cold against a reference
run (reltol 1e-4, trtol 7, 1 ns cap, 2400 CPU-s) reads edge_err_db 0.2888 there, trtol 20
0.2778, trtol 40 0.2627 and trtol 100 0.2412 (the +1.6 MHz gain -0.3786 / -0.3828 /
-0.4018 / -0.4324 dB): the error grows with trtol and flatters the row, so passband keeps
trtol 20.

With trtol 100 one of 28 transient runs stopped the same way at vdd (the iq deck at tt,
draw 2, at 2.48 us, 2.3 ns after a clock edge, through the 0.5 Ohm supply source; signoff
sim, three corners of every bench, 2026-12-22).  With the supply at the pins (the source on
vdd, as the noise deck has always had it) none of 49 runs stopped: the ten iq draws at tt
(draw 2 among them), the model's eleven block decks at tt and its nominal ones at slow_cold
and fast_hot, five offset draws at fast_hot and two at tt and slow_cold, tone, agree (its
block deck and its tone), tone_fs and passband at their corners and the three crossing runs.  The 0.5 Ohm was the bench's
own choice (the architecture gives benches a real source impedance for signals and clocks,
none for the supply); the figures below show what it moved.  Cause of the stop not found
beyond a Newton failure at vdd from which no smaller step recovers.

Taken in this attempt: trtol 100 in the tone, tone_fs, offset, iq, iq_fs, agree-tone and
model block decks, each with its cap as it was (passband keeps trtol 20); the supply at the
pins in those decks and passband (the model's block deck went back to its 0.5 Ohm after the
first CI, below); the model's staircases as piecewise-linear functions of
time in B sources (the same steps, without two breakpoints a phase); KLU in iq_fs, which
lacked it.  Before: the CI of 87305aa; after: `signoff sim` of each bench on this change
(extracted cint1 of review R23's unit, before the bn diode's redrawing), 2026-12-22.  CPU
seconds are of one run (or the sum of a command bench's decks), on a loaded machine:

| bench, corner | before | after | CPU s, before -> after |
|---|---|---|---|
| tone, tt | -0.1936 / 32.8638 / -69.5031 / 1.3444 / 2.479 | -0.1971 / 32.8631 / -69.5729 / 1.3459 / 2.479 | 929 -> 543 |
| tone, slow_cold | -0.1893 / 32.893 / -73.538 / 0.9034 / 3.3252 | -0.1997 / 32.8818 / -73.8984 / 0.9051 / 3.3252 | 855 -> 393 |
| tone, fast_hot | -0.8049 / 32.4019 / -59.6777 / 1.9963 / 1.9406 | -0.8129 / 32.3976 / -59.7451 / 1.9987 / 1.9406 | 904 -> 416 |
| tone_fs, slow_cold | -0.4001 / -58.4695 | -0.4126 / -58.4584 | 504 -> 289 |
| tone_fs, fast_hot | -1.3633 / -47.2266 | -1.371 / -47.2152 | 638 -> 335 |
| agree, tt | 0.0967 | 0.094 | 623 -> 299 |
| agree, slow_cold | 0.0934 | 0.0934 | 495 -> 269 |
| agree, fast_hot | 0.1271 | 0.1241 | 543 -> 277 |
| model, tt | -0.0978 / 32.7637 / 56.1516 / 0.2938 | -0.1043 / 32.7593 / 56.1502 / 0.2885 | 192 -> 149 |
| model, tt draw 1 | -0.0759 / 32.7971 / 0.3242 | -0.0838 / 32.7902 / 0.3171 | 182 -> 143 |
| model, tt draw 2 | -0.0949 / 32.7717 / 0.2623 | -0.1109 / 32.7586 / 0.2571 | 170 -> 148 |
| model, slow_cold | -0.0954 / 32.7227 / 57.2878 / 0.3679 | -0.1051 / 32.7071 / 57.2844 / 0.36 | 168 -> 114 |
| model, fast_hot | -0.6786 / 32.5573 / 56.0757 / 0.209 | -0.689 / 32.5491 / 56.0743 / 0.2069 | 216 -> 112 |
| offset, tt draw 1 | 0.817 | 0.8162 | 266 -> 129 |
| offset, tt draw 2 | 0.5909 | 0.59 | 264 -> 95 |
| offset, slow_cold draw 1 | 0.7077 | 0.7078 | 196 -> 105 |
| offset, slow_cold draw 2 | 0.5438 | 0.5437 | 195 -> 113 |
| offset, fast_hot draw 1 | 0.8641 | 0.8623 | 230 -> 234 |
| offset, fast_hot draw 2 | 0.5878 | 0.5871 | 246 -> 258 |
| offset, fast_hot draw 3 | 0.2942 | 0.2941 | 237 -> 216 |
| offset, fast_hot draw 4 | 0.2681 | 0.2667 | 236 -> 191 |
| offset, fast_hot draw 5 | 0.2843 | 0.2848 | 231 -> 237 |
| iq, tt draw 1 | 0.0133 / -0.5329 | 0.0137 / -0.5377 | 133 -> 126 |
| iq, tt draw 2 | 0.0405 / -0.4963 | 0.0402 / -0.5081 | 130 -> 108 |
| iq, ff_hot_lo | 0.0007 / -1.1615 | 0.0001 / -1.1582 | 96 -> 53 |
| iq, ss_cold_lo_bcs | 0.003 / -0.4526 | 0.0032 / -0.4583 | 94 -> 55 |
| iq_fs, ff_hot_lo | -2.3284 | -2.3225 | 97 -> 51 |
| passband (trtol 20, supply at the pins), tt | 0.1463 | 0.1467 | 764 -> 796 |
| passband (trtol 20, supply at the pins), slow_cold | 0.2778 | 0.279 | 678 -> 680 |
| passband (trtol 20, supply at the pins), fast_hot | 0.3757 | 0.3749 | 818 -> 811 |

Columns: tone gain_db / ibr_db / thd_dbc / power_mw / settle_us; tone_fs gain_db / thd_dbc;
model gain_db / ibr_db / snr_db / fit_residual_pct (a draw has no snr); offset offset_pct;
iq iq_mismatch_db / gain_err_db; iq_fs gain_err_db; passband edge_err_db; agree gain_err_db.
The other eight iq draws at tt moved at most 0.0008 dB of I/Q mismatch and 0.008 dB of gain
error, the other eight model draws at most 0.015 dB of gain and 0.013 dB of image rejection.
Tolerance stated for this cut: 0.02 dB on gains and image rejection, 0.5 dB on THD, 0.02 us
on settling, 0.005 % of full scale on offset, 0.01 mW on power; every figure above is
inside it (the largest: the model's gain at tt draw 2, 0.016 dB; THD at slow_cold, 0.36 dB
at -73.9 dBc).  The CPU seconds are of runs that shared the machine with up to twenty
others; the whole filter's decks took about half their time, the iq decks 10-45 % less.
Not compared before and after: cint1's own iq_mismatch row (the same deck as baksif's iq;
in the CI of 87305aa its ten draws read the same figures as baksif's to the digit),
greg_start, loop and clkgen_check (unchanged decks), cmkick, phase and memhold (not in CI;
they keep their PULSE and 0.5 Ohm).  The figures in the CI that follows also carry review
R23's attempt 3 (cbiast's bn diode drawn as simulated) and finding N1.

The first CI of this attempt (`.ci/run` on a fresh clone of 5f90e26, 2026-12-22) stopped in
`signoff run signoff/baksif.toml` after 38 minutes on 8 cores: the model's block deck at
slow_cold, draw 8, failed its transient operating point ('timestep too small' at the
initial time point, at clk), so image_rejection had no value there; every other run of
baksif's configuration ran (the benches' analysis 193 CPU-minutes against 310 in the CI
of 87305aa; cint1 and crossings did not run).  Hand runs of that draw's deck: with trtol
100 and the supply at the pins the operating point stops; with trtol 20, or with the
0.5 Ohm source back, it runs (an `option trtol=20` before `optran` does not help: the
transient operating point runs inside the `tran` that follows).  The block deck keeps its
0.5 Ohm (the ten draws and the nominal run at slow_cold and fast_hot then ran, and at tt
the nominal one; `signoff sim model`, 2026-12-22), and the CI was run again.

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
slow_cold and fast_hot stay open (signoff/pending) until the leak itself is cut (cascoded or
grounded-gate memories, next issue).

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

## Offset over the limit with unit memories (open)

The CI runs of 2026-12-20 (commits 85ae07f and 67a2319, 5 mismatch draws a corner): worst 4.06 % (tt),
3.49 % (slow_cold) and 4.55 % (fast_hot) of full scale; 9 of the 15 draws are over the 2 %
row.  Cause: every memory and copy is the 18 um^2
unit (NMOS); the copy-to-memory threshold mismatch on cint3 and its feeders is 2-3 mV
(budget, part c), where the review's R7 asks for at most 1.5 mV.  Not fixed in this first
cut: the memories grow (budget: up to 76-213 um^2 on cint3) together with the settling and
noise sizing of the corners' issue; the row stands on signoff/pending with its figure.

## Memory switch against review R4 (open)

The memory gate switch (NMOS 2/0.3 um) was sized at typical.  An operating-point run of it
alone at slow_cold (mos_ss, -10 C, gate at 1.08 V, source and drain at the node) gives
R_on = 1.5 kOhm with the node at 0.35 V, 4.2 kOhm at 0.5 V (a full-scale state above the
quiescent 0.36 V) and 21 kOhm at 0.6 V: with about 1 pF of gate and copies that is
1.5-4 ns, against the review's R_on*C <= tau/10 = 0.6 ns.  The half-full-scale tone at
slow_cold still reads -0.11 dB and -48.5 dBc (CI run), but the rule is not met: the switch
is resized with the full-scale slow_cold tone of the crossing runs (signoff/pending).

## Regulator area (open)

The regulator's decoupling (600 pF on vdda, for 0.3 % ripple at fast_hot) and its
integrator (94 pF) are about 0.46 mm^2 of MIM, larger than the filter core.  The ripple the
tone bench reads with the real core as load is 0.024-0.036 % (sim tone, three corners),
a tenth of the budget, so the decoupling can shrink once the layout gives the core's real
switching current; the area row comes with the datasheet.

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

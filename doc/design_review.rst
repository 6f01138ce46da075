Design review table
===================

The project's record of its design reviews: the review of the architecture before any
circuit (R1 to R11), the second review of the plan (case C1), the review of the first
whole circuit (R12 to R22), and the review of the landed filter (R23 to R29, with N1, found
while fixing R24, and the review's lesser points L1 to L5), and D1, a later finding on
the documents.  For each finding: the failing case, its severity, the fix,
and the test or run that covers it.  "CI" means the check runs in every ``.ci/run``
(``make test``); a recorded run names where its result is written.  Severity: *high*
breaks a row of the specification or voids a sign-off figure; *medium* leaves a row
without margin or a check that cannot fail; *low* costs time, area or clarity.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - R1
     - Backward coefficients on the wrong paths: loop products 0.0200 and 0.0094 instead
       of 0.0137; centre gain -0.6 dB, ideal rejection 32.0 dB.
     - high
     - Each current entering an integrator carries that integrator's coefficient;
       ``baksif/synth.py`` prints one row a connection and asserts the loop products.
     - ``tests/test_synth.py``: loop products, destination coefficients on the backward
       rows, the ideal response (0.0 dB at +1 MHz, -0.5 dB at the edges, 32.7 dB), the
       R1 slip itself read by the phase model.
     - CI
   * - R2
     - Common mode uncontrolled: the +alpha0 common-mode loop and the z = -1 pole of the
       double-sampling pairs grow a 10 nA residue to 10 uA in about 1 us.
     - high
     - Common-mode control (``cells/cmc.sp``, cascoded unit cells) on every balanced
       memory pair.
     - ``tone`` prints the output common mode at every corner (CI); ``benches/cmkick.sp``
       (``make cmkick``): a 5 uA common-mode kick into the I inputs and out of the Q
       inputs, run at each corner: the output common mode moved at most 9.6 nA and did
       not grow (doc/design-notes.md, which also says what the run does not show).
     - CI; recorded run
   * - R3
     - Image rejection blind to I/Q mismatch: the mirror that I/Q error puts on +1 MHz
       was not counted.
     - high
     - ``ibr_db`` counts residue and mirror; the model keeps I and Q apart.
     - ``tests/test_measure.py``: a 6 % I-only and Q-only gain error read as a -30.5 dB
       mirror in both orders.  ``tests/test_model.py``: the model (two real paths) given a
       6 % gain error on one path's S/H alone, I and Q in turn, reads the predicted mirror
       eps/(2 + eps) within 0.2 dB and its rejection falls; a 2 % error on one cross copy
       gives a -45.7 dB mirror.  The model bench's ``ibr_db`` (row ``image_rejection``,
       10 draws at each corner) counts residue and mirror.
     - CI
   * - R4
     - Memory switch near cut-off at slow_cold full-scale peaks.
     - high
     - Gate switches sized on a full-scale single-cell step at slow_cold
       (``benches/memstep.sp``), with injection dummies.  At full scale two more causes
       (doc/design-notes.md): held memories' NMOS out of saturation under a fixed cascode
       bias (``cbiast``, a bias that follows the threshold, in sh, cint2 and cint3), and
       1 um commutating and S/H switches unable to pass 20 uA into a node above 0.45 V
       (8 um in cint2, cint3 and the S/H inputs, 4 um on the S/H outputs).
     - Project rows ``fs_gain_slow_cold`` and ``fs_thd_slow_cold``: the whole filter at
       full scale at slow_cold (``benches/tone_fs.sp``); -0.18 dB and -60.2 dBc after the
       fix (``signoff sim``, 2026-12-21), from -1.63 dB and -39.2 dBc.
     - CI
   * - R5
     - Regulator loop bench with no operating point: the phase margin read at a false one.
     - high
     - Loop closed at DC with Middlebrook injection; operating point asserted; transient-op
       fallback off.
     - ``benches/loop.sp`` at every corner and every crossing (CI); the recorded run with
       the loop unbalanced (doc/design-notes.md, regulator).
     - CI; recorded run
   * - R6
     - SNR budget left out the 1/alpha noise gain.
     - high
     - Noise weights through each state's transfer; shares by block.
     - ``baksif/budget.py`` and ``tests/test_budget.py``.  Side by side at tt: the budget's
       part a' 50.2 dB with cint1 57 % of the noise; the model bench (``signoff sim ...
       model --corner tt``, 2026-12-21, doc/design-notes.md) 50.86 dB with cint1 58 %.
     - CI; recorded run
   * - R7
     - Offset budget missed copy mismatch.
     - high
     - A copy-mismatch line per connection in the budget.
     - The ``offset`` row, 5 draws at every corner (CI); the budget's per-connection lines.
     - CI
   * - R8
     - CI time over budget.
     - medium
     - Each bench's CPU time measured; shorter benches; faults on short benches.
     - README's table of bench CPU times from the CI run (``scripts/bench_times.py``).
     - CI run, README
   * - R9
     - Ripple budget used the whole settling band.
     - medium
     - Ripple at most 0.3 % p-p; settling read on phase-end samples.
     - ``tone`` prints ``settle_us`` and ``ripple_pct`` at every corner.
     - CI
   * - R10
     - Odd-length tone windows put double-sampling spurs into harmonic bins.
     - medium
     - Windows of 26 n samples; THD on harmonic bins 2 to 6 only.
     - ``tests/test_measure.py``: a 5.5 MHz spur stays out of THD; odd windows refused.
     - CI
   * - R11
     - Mismatch split set at typical; slow_cold has the largest copy error.
     - medium
     - Split designed at slow_cold with 1.5 dB of margin.
     - The model's ``image_rejection`` row at every corner, 10 draws each (the model's
       parameters from block decks at that corner and draw); ``make mc`` carries it to
       1000 draws a corner from the locked draws' spread (README).
     - CI; long record by make target
   * - C1
     - The supply ramp's fast edge can start the regulator's bias core by itself.
     - medium
     - A second regulator in ``tone`` on a steady supply, its core held off by ``.ic``.
     - Project row ``start_held_off`` (CI); the held-off regulator now drives a switched
       load like the core's (``benches/coreload.inc``, R17).
     - CI
   * - R12
     - Offset 4.06 / 3.49 / 4.55 % of FS against 2 %: copies' threshold error against
       their memories; growing the memories alone cannot fix it.
     - high
     - Budget corrected (four copies a connection, the memory term apart) and calibrated
       on the first circuit's CI draws; cascoded memories of 32 unit fingers, N-heavy
       split, per-integrator state scaling (k3 = 16), a 16-unit S/H memory.
     - The ``offset`` row, 5 draws at every corner (CI); each sizing attempt and its
       figures in doc/design-notes.md.
     - CI: met at all 15 draws, worst 1.73 % (fast_hot), little margin
   * - R13
     - SNR under 55 dB with the first capacitances.
     - high
     - Budget's SNR line extended to the copies, cmc, switches and source; state scaling.
     - ``python3 -m baksif.budget`` prints the SNR at each corner; the model's ``snr`` row
       (``model`` bench, nominal run at each corner) in CI.  Attempt 3
       (doc/design-notes.md): every memory 64 units of a unit with half the W/L at the
       same area (twice the gate capacitance at the same G and current), cint1's state
       doubled, cint1 drawn anew.
     - CI: the row met on the model; the budget's 58 dB design target not (pending
       ``snr_budget``)
   * - R14
     - Integrator leak (g_ds/G 1.6 %) trimmed at typical only.
     - high
     - Memories, copies and cmc cells cascoded (N and P, ``cells/gcopy.sp``, bias from
       ``cells/cbias.sp``); no trim left.
     - ``tests/test_synth.py``: no trim in the table and the image residue's move over the
       corners' leak under 0.3 dB; ``passband_edges`` and the tone rows at every corner.
     - CI
   * - R15
     - Passband low on transistors (1.6 MHz at -1.36 dB): narrow copies off their ratio;
       nothing ties typed ratios to the synthesis.
     - high
     - One unit finger for every memory, copy and cmc cell, each ratio a finger count.
     - ``tests/test_ratios.py`` reads every ratioed device in cells/ against
       ``baksif/synth.py``; project bench ``passband`` and row ``passband_edges`` (band
       edges within 0.5 dB of the ideal, centre removed, tt).  The model reproduces the
       shape: its ``edge_err_db`` (model bench) against the transistors' (passband bench)
       at tt, 0.43 against 0.46 dB in the first runs (doc/design-notes.md).
     - CI
   * - R16
     - Regulator pass device out of saturation at ss, -10 C, 1.08 V with rppd and MIM at
       bcs.
     - high
     - Pass device 4.8 mm in 10 um fingers; replica mirror in fingers.
     - ``signoff/crossings.toml``: eleven crossing corners, rows on the regulator's loop
       (phase margin, pass saturation, error current), the clock generator and cint1 with
       its S/H (iq bench); run in CI.
     - CI
   * - R17
     - Clock generator and start-up judged by no row; the held-off regulator drove a
       static load.
     - medium
     - Rows on the gaps, early leads and no overlap; switched core load.
     - Project rows ``clkgen_gap12``, ``clkgen_gap21``, ``clkgen_early1``,
       ``clkgen_early2``, ``clkgen_no_overlap`` at every corner; planted fault
       ``tests/faults/clkgen_short_delay.patch`` (caught by ``clkgen_gap21``).
     - CI
   * - R18
     - Measurement paths without tests: max turned into min passed every test; sampling
       after the edge passed.
     - medium
     - Worst-of choices in ``baksif/measure.py``; tolerance a tenth of a sample.
     - ``tests/test_paths.py`` (unequal pairs in both orders, a stepped record),
       ``tests/test_posts.py`` (each post script on a synthetic record with known
       figures), ``tests/test_measure.py`` (settling to a tenth of a sample).
     - CI
   * - R19
     - CI time near its budget; the offset read had settled by 5.5 us.
     - medium
     - Offset bench stopped at 6 us with a read 1 us earlier that must agree within 0.1 %
       of FS; cint1's extraction with parallel fingers merged.
     - README's table of bench CPU times from the CI run; time-step attempts (4 ns cap,
       trtol 20, clkgen_check's 50 ps cap) in doc/design-notes.md.
     - CI time over the budget (pending ``ci_time``)
   * - R20
     - Area dominated by the regulator's 600 pF of MIM decoupling.
     - low
     - Decoupling sized on a switched core load: 200 pF of NMOS gate capacitance.
     - ``make area`` (``scripts/area.py``) prints each block's estimate; cint1's drawn area
       comes from signoff (``cint1.area_um2``); both in the README.  The SNR fix (R13)
       doubled the memories' gate area: cint1 alone is now 0.31 mm^2.
     - recorded; over the 0.3 mm^2 aim (pending ``area``)
   * - R21
     - Documents drift: two folders, split review table, stale comments.
     - low
     - One folder doc/; this table; comments brought back to the runs.
     - This table; doc/design-notes.md.
     - done
   * - R22
     - THD read the start-up transient (the window ended 4.4 us after the rail settled).
     - high
     - Tone windows end at least 6 us after the measured rail settling; each window
       refused if its tone or THD moved against the window before.
     - ``benches/tone_post.py`` with ``measure.tone_still_moving``; ``tests/test_posts.py``
       refuses a growing tone and a window too soon after the rail.
     - CI
   * - R23
     - The NMOS memory stack had no headroom at the fast, hot end: a held memory's node sat
       at the NMOS V_GS, both NMOS devices near triode; full scale at fast_hot read
       -2.12 dB (row +-1.5 dB), the front end -1.90 dB at ff_hot_lo; full scale was run at
       slow_cold only, and the pending reason blamed settling.
     - high
     - The unit re-split at the same gate areas (N 0.51/10 um, stronger inversion; P
       0.86/2.83 um keeps G and J), cascodes twice as wide (1/1, 1.1/1 um), cbiast's bp
       from a 1.5/3 um diode; cint1 redrawn.  Held error at +40 uA, fast_hot: -2.91 %
       (-4.25 % before).  Attempts (cascodes 4x and 2x) in doc/design-notes.md, "The fast,
       hot end".  Not done: bn from a replica of a held memory (pending
       ``bn_held_replica``); attempt 3 ("The fast, hot end (review R23), attempt 3") bounds
       it with bn from a source (best -2.23 dB) and draws cbiast's XN1b as eight 4 um
       fingers, as its schematic now states (the drawn bn sat 39-47 mV high).
     - ``benches/memhold.sp`` (recorded runs at four corners, cells/gcopy.sp); rows
       ``fs_gain_fast_hot`` and ``fs_thd_fast_hot`` (tone_fs at fast_hot) and, in
       crossings, ``core_fs_gain_err`` (``benches/iq_fs.sp``, the front end at full scale
       at ff_hot_lo); ``centre_gain``, ``offset`` and ``core_gain_err`` rerun on the new
       unit.
     - CI; met at fast_hot (full-scale centre gain -1.38 dB, band edges 0.385 dB, CI of
       e28e3d8); the front end at full scale at ff_hot_lo open (pending
       ``crossings:spec:core_fs_gain_err``, -2.23 dB after attempt 3; -2.33 dB before)
   * - R24
     - The SNR estimate left out the noise of every copy that feeds one block from another
       (about 0.5 dB, fast_hot near 55.2 dB against 55).
     - high
     - ``benches/model_noise.sp`` drives each integrator's inputs from its upstream copies
       (the same units and counts, gates on a diode-connected reference memory of the
       upstream block); ``model_bench.check_noise_deck`` holds the deck to synth's
       connection table.
     - ``tests/test_model.py`` (the deck against the table, a missing or stray copy
       refused, the noise log's path into the model, the (1 + 1/z) weighting); row ``snr``
       at every corner.
     - CI
   * - N1
     - Found while fixing R24: in the noise deck the held memories' gates settle where the
       off switches' junction leakage leaves them (0.28-0.32 V against 0.36-0.40 V
       quiescent); scratch decks with them at quiescent put the SNR at fast_hot 0.48 dB
       under the row.
     - high
     - ``benches/model_noise.sp`` drives the blocks' p2e from a release driver on the bench
       (an RC on vdd into three inverters): p2e is high with p1 and p1e through the first
       3.5 us of the operating point's transient, both memories of each pair diode-connected,
       then falls, so the held memories keep their quiescent sample (held gates within
       2 mV of the reference at the three corners).  ngspice's optran holds a PWL clock at
       its first value, so the timing is real R and C.  The snr row then misses at
       fast_hot: 54.51 dB (55.79 / 57.11 at tt / slow_cold; CI of e28e3d8).  Attempt 4
       on the row (doc/design-notes.md, "SNR after finding N1 (attempt 4)"): a unit of
       lower W/L
       at the same gate area lowers G (greg regulates its own replica, not the unit)
       and reached the row on the model only with the band edges at slow_cold far over
       theirs; design unchanged.
     - ``model_bench.check_noise_deck`` refuses a deck whose blocks take the clock
       generator's p2e (``tests/test_model.py``); row ``snr`` at every corner; op and
       clocked scratch runs in doc/design-notes.md, "Noise deck's held memories (finding
       N1)".
     - mended on the bench; the snr row is on pending (``baksif:spec:snr``)
   * - R25
     - The clocks carried a quarter of their wire (0.2 pF a phase; the drawn cint1 alone
       carries 0.2 pF).
     - medium
     - 0.9 pF a phase (cint1's extracted 0.2 pF and a 0.7 pF estimate for the rest) in the
       top cell, the block decks and clkgen_check; the phase drivers tapered to 20/8 um.
     - Rows ``clkgen_gap12``, ``clkgen_gap21``, ``clkgen_early1``, ``clkgen_early2``,
       ``clkgen_no_overlap`` at the three corners and, in crossings, at all eleven
       (gaps 1.72-3.52 ns in the runs of doc/design-notes.md, "Clocks with their real
       load").
     - CI
   * - R26
     - The passband was held at tt only (0.548 dB against 0.5) and its miss not explained;
       the model's fit residual (0.7-0.9 %) adds a mirror the transistors lack.
     - high
     - A phase budget from a cell bench (``benches/phase.sp``: one core with its real
       copies, cmc, switches and clocks, the S/H before it; error left at each phase end
       against a clock four times slower); the integrators' cmc halved (8-unit arrays)
       and their gate switches 3 um.  Band edges 0.112 / 0.104 / 0.550 dB at tt /
       slow_cold / fast_hot on the old unit (0.548 / 0.759 / 0.853 before), then R23's
       unit.  The model's fit residual: 0.29 / 0.37 % at tt /
       slow_cold on the unit kept (0.76 / 0.93 % before), its mirror at tt -55.6 dB (-43.0 dB
       before); signoff sim model, nominal, 2026-12-21.
     - ``make phase`` (recorded runs, doc/design-notes.md, "The phase budget"); row
       ``passband_edges`` at every corner.
     - CI; met at every corner (0.140 / 0.240 / 0.385 dB, CI of e28e3d8)
   * - R27
     - The memory gate switch and its dummy were sized on the 32-unit memory; each dummy
       turns off on the edge that freezes its partner.
     - medium
     - Switch and dummy re-sized on the 64-unit memory with its copies and cmc (3 um and
       1.8 um); the dummies driven from p1/p2 instead (released 2.5 ns after the partner
       froze) moved the loss a transfer by 0.002 % at slow_cold and 0.001 % at fast_hot:
       the race costs nothing measurable, kept as drawn.
     - ``benches/phase.sp`` (recorded runs) and a scratch copy of ``benches/memstep.sp`` on
       the 64-unit cell with its copies (doc/design-notes.md, "The phase budget").
     - recorded run
   * - R28
     - CI could not land on a two-core machine (366-426 CPU-minutes, 71-80 minutes on 8
       cores).
     - high
     - Attempt 1: KLU, trtol 20, the second regulator out of tone, the model's block
       deck's operating point in 5 us, the model's fault on a nominal row.  Attempt 2: the
       bench clock's PULSE corners found to set most time points (a smooth clock, tanh of
       a sine, took 44-56 % less CPU with a 3-4 ns cap on the iq deck) but not taken: with
       it and a 3-4 ns cap the whole-filter decks stopped on 'timestep too small' in some
       runs, cause not found; the noise deck's operating point in 5 us taken.  CI
       after both: 360 CPU-minutes by ``time``
       and 55 minutes on 8 cores (CI of 87305aa; 426 and 80 in the CI of b7465d5).
       Attempt 3: the smooth clock's stop traced to one step crossing a whole clock edge
       (the input gates' charge is under the truncation test's floor); chgtol, a
       capacitor across the clock source, the supply at the pins and a breakpoint before
       each edge each left some runs stopping: not taken.  Taken: trtol 100 in every
       deck but passband (against a reference run its band edges at slow_cold read 0.011
       dB off with trtol 20 and 0.048 dB with 100, flattering the row), the supply at the
       pins (through 0.5 Ohm one of 28 runs stopped at vdd with trtol 100; the model's
       block deck keeps the 0.5 Ohm, whose transient operating point stopped once at the
       pins), the model's staircases without breakpoints, KLU in iq_fs; every figure
       within the stated tolerance at three corners.  CI after it: 260 CPU-minutes by
       ``time`` and 47 minutes on 8 cores (CI of e28e3d8; the first CI of the
       attempt, 5f90e26, stopped on that operating point).
     - README's table of bench CPU times from the CI run; doc/design-notes.md, "CI time
       (review R28)".
     - open (pending ``ci_time``)
   * - R29
     - cint1 is drawn at a few per cent of device density (0.31 mm^2).
     - medium
     - Deferred to the next issue, once the unit cell is settled (it changed here, R23:
       350,175 um^2 now, with cbiast's bn diode drawn as simulated); the layout script
       draws the unit kept, DRC and LVS clean.
     - ``signoff run signoff/cint1.toml`` (DRC, LVS, extraction) in CI.
     - open (pending ``area``)
   * - L1
     - Lesser: the integrators' own common-mode loop had no kick on their nodes.
     - low
     - ``benches/cmkick.sp`` also kicks cint2's summing nodes (5 uA, I up and Q down).
     - ``make cmkick``: after cint2's nodes are kicked apart (5 uA for 200 ns) the output
       common mode peaks at 0.153 / 0.155 / 0.152 uA and is back within 50 nA in 0.25 us
       at tt / slow_cold / fast_hot (the S/H-input kick: 9.4 / 9.6 / 9.2 nA; signoff sim
       cmkick, 2026-12-21)
     - recorded run
   * - L2
     - Lesser: the front end's iq at sf and fs was last run before the 64-unit change.
     - low
     - Run again on the unit kept.
     - ``signoff sim signoff/crossings.toml iq --corner sf`` and ``fs``: -0.47 / -0.55 dB against the counts'
       ideal, I/Q mismatch 0.0017 dB (nominal, 2026-12-21; tt's two draws -0.50 and
       -0.53 dB)
     - recorded run
   * - L3
     - Lesser: greg holds G = 1/R on its replica; at the skewed corners the core's G
       follows only as far as the memories' gm_n and gm_p track the replica's.
     - low
     - Measured, not changed.
     - ``benches/memhold.sp`` at sf and fs (a 64-unit memory's G at zero current beside
       greg): G 425.5 / 422.0 uS at sf / fs
       against 423.0 uS at tt (380.2 / 453.8 uS at slow_cold / fast_hot): at the skewed
       corners the memory's G stays within 0.6 % of tt's (signoff sim, 2026-12-21)
     - recorded run
   * - L4
     - Lesser: the pass device drops about 0.37 mW at tt; the power at fast_hot is over
       2 mW.
     - low
     - None: the power row is the specification's at tt (met); the fast_hot figure is
       printed by every tone run.
     - ``tone`` at fast_hot prints ``power_mw`` (CI): 2.00 mW at fast_hot, 0.91 mW at
       slow_cold, the row's 1.346 mW at tt (CI of e28e3d8)
     - recorded
   * - L5
     - Lesser: at slow_cold, full scale, the memory NMOS drain jumps about 0.5 V for about
       4 ns at each p1e rise, and nothing looks at it.
     - low
     - None: it settles inside the phase; its effect is in the phase-end error that
       ``benches/phase.sp`` reads (core's own step error at the quarter state -0.12 % at
       slow_cold on the 3 um switch).
     - ``make phase`` (recorded runs, doc/design-notes.md, "The phase budget").
     - recorded run
   * - D1
     - The tables did not say how gain, THD and band edges are read.
     - low
     - README and datasheet: phase-end samples against the Norton current; the continuous
       current's sinc and settling; passband's six 1.5 uA tones.
     - doc/datasheet.md, "Performance".
     - documented

Second review of the plan, case 1 (C1)
--------------------------------------

Held for the plan.  The constant-gm core of ``greg`` has a stable zero-current state; the
only planned start was the ``tone`` bench's 100 ns supply ramp, whose fast edge can pull the
PMOS mirror on through its gate capacitance and start the core without the start-up circuit.

Run (tt, ``signoff sim`` of ``benches/greg_start.sp`` on a copy of ``cells/greg.sp`` outside
the project with the start-up kick device MS3 removed): the ramped regulator settled in
3.15 us, against 2.38 us with the kick, and would pass the 10 us row; the regulator on a
steady supply with its core held at zero current only began at 7.1 us, on leakage, and
settled at 9.38 us.

Kept as a run of the product: ``greg_start`` runs the regulator on a supply steady from
t = 0, with its bias core held at zero current by ``.ic`` (the operating point is a true
one: the transient-op fallback is off) and released by the transient, driving the switched
core load (``benches/coreload.inc``) from its own clock generator; a rail that never starts
prints 1000 us.  The project's own row ``start_held_off`` in ``signoff/baksif.toml`` holds
its ``start_settle_us`` to 10 us at every corner (CI).  Until review R28 the same
regulator rode beside the filter in ``tone``, where it cost a third of the deck's CPU.

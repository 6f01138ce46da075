# Review table

The project's record of the design review of the architecture (findings R1 to R11) and of
the second review of the plan (cases C1 onwards): for each, the test or run that covers it,
or "not yet" and why.  "CI" means the check runs in every `.ci/run`; a recorded run names
where its result is written.

| # | Finding | Covered by | State |
|---|---|---|---|
| R1 | Backward coefficients on the wrong paths | `tests/test_synth.py`: loop products 0.0137 asserted (also by `python3 -m baksif.synth`), the backward rows carry the destination's coefficient, the ideal response (0.0 dB at +1 MHz, -0.5 dB at the edges, -12.9 dB at DC, 32.7 dB rejection), and the R1 fault itself (sender's coefficient on the backward rows) read as -0.6 dB and 32.0 dB by the phase model | CI |
| R2 | Common mode uncontrolled | every balanced node pair of the S/H and the integrator cores has `cells/cmc.sp` (quarter-size Nauta common-mode inverters, pole -0.67 a phase); `tone` prints the output common mode (`ocm_pos_ua`, `ocm_neg_ua`) at every corner | CI for the print; the recorded run from unequal common-mode states at each corner is **not yet** (next issue, with the corners) |
| R3 | Image rejection blind to I/Q mismatch | `baksif/measure.py` `image_rejection` counts residue and mirror; `tests/test_measure.py` reads a 6 % I-only and a 6 % Q-only gain error as a -30.46 dB mirror (within 0.2 dB of -30.5) in both orders | CI; the model test (an I-only coefficient error lowers the model's rejection) is **not yet**: the model with measured coefficients is next issue's |
| R4 | Switch near cut-off at slow_cold peaks | switches are L = 0.3 um NMOS (`cells/nsw.sp`), memory gate switches W = 2 um; an operating-point run of that switch at slow_cold gives R_on*C of 1.5-4 ns against tau/10 = 0.6 ns, so the rule is **not met** yet (doc/design-notes.md) | the recorded full-scale tone at slow_cold and the resizing are **not yet** (crossing runs, next issue; signoff/pending `switch_r4`) |
| R5 | Regulator loop bench with no operating point | `benches/loop.sp`: loop closed at DC, Middlebrook injection at the pass gate, operating point asserted (error current, vdda window, pass device saturated), transient-op fallback off; runs at every corner in CI | CI; recorded run with the loop unbalanced (reference resistor at a third and at three times its value, copies outside the project): the assertions fired and ngspice exited 1 (doc/design-notes.md, regulator) |
| R6 | SNR budget left out the 1/alpha noise gain | `baksif/budget.py` weights each block's memory noise by (1/(2 k alpha))^2 with shares 10/35/20/35 % (`tests/test_budget.py`) | budget in CI; the comparison with the model's SNR is **not yet** (the noise model is next issue's) |
| R7 | Offset budget missed copy mismatch | `baksif/budget.py` prints a copy-mismatch offset line per block at fast_hot; the `offset` row runs 5 draws at every corner | CI (figures in README) |
| R8 | CI time over budget | README's table of each bench's CPU time, from the CI run | CI run recorded in README |
| R9 | Ripple budget used the whole settling band | `tone` prints `settle_us` (phase-end samples) and `ripple_pct` at every corner; cap_cmim on vdda sized for 0.3 % | CI |
| R10 | Odd-length tone windows | windows of 26 samples; `thd_dbc` sums harmonic bins 2-6 only; `tests/test_measure.py` keeps a 5.5 MHz spur out of THD and refuses odd or non-coherent windows | CI |
| R11 | Mismatch split set at typical | the `image_rejection` row at every corner, once the model lands | **not yet** (model, next issue) |
| C1 | The 100 ns supply ramp can start the regulator's bias core by itself | `tone` carries a second regulator on a supply steady from t = 0 with its bias core held at zero current by `.ic` and released by the transient (operating point without the transient-op fallback); `settle_us` is the worse of the two rails and the post script fails the run if that rail never starts; the project's own row `start_held_off` in signoff/baksif.toml holds `start_settle_us` to 10 us at every corner; `benches/greg_start.sp` runs the same start alone (doc/design_review.rst) | CI |

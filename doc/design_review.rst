Second review of the plan
=========================

Cases found by reading the plan and the specification, each checked here by the shortest
simulation that would show it.  The project's full review table, with the first review's
findings, is docs/review.md.

Case 1: the supply ramp starts the regulator's bias core by itself
------------------------------------------------------------------

Held for the plan.  The constant-gm core of ``greg`` has a stable zero-current state; the
only planned start was the ``tone`` bench's 100 ns supply ramp, whose fast edge can pull the
PMOS mirror on through its gate capacitance and start the core without the start-up circuit.

Run (tt, ``signoff sim`` of ``benches/greg_start.sp`` on a copy of ``cells/greg.sp`` outside
the project with the start-up kick device MS3 removed): the ramped regulator settled in
3.15 us, against 2.38 us with the kick, and would pass the 10 us row; the regulator on a
steady supply with its core held at zero current only began at 7.1 us, on leakage, and
settled at 9.38 us.

Kept as a run of the product: ``tone`` now carries a second regulator, loaded like the
first, on a supply steady from t = 0, with its bias core held at zero current by ``.ic``
(the operating point is a true one: the transient-op fallback is off) and released by the
transient.  ``settle_us`` is the worse of the two rails' settling times, the post script
fails the run when that rail never starts, and the project's own row ``start_held_off`` in
``signoff/baksif.toml`` holds ``start_settle_us`` to 10 us at every corner.

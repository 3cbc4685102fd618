Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. A second reading of the plan and the specification added the cases S1 to S5. Each row gives the failing case, its severity, the fix and the test or run that covers it. A row marked pending names the work it waits for, and its rows stand in ``signoff/pending``.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tank sits at vdd, so a varactor gate on the tank never inverts, varactor junctions on the tank forward-bias at each peak, and an off coarse switch with its drain at vdd sees over 2 V gate to drain.
     - high
     - Varactor gates AC-coupled through cap_mim_m3_1 and biased low through res_high_po, control on source and drain. Off coarse drains held near mid-rail. Swing 0.35 to 0.55 V.
     - Bench blocks: every group's step at every corner (range_low, range_high, band_overlap, varactor_q) and stress_v (device_stress).
   * - R2
     - A tracking span of drift plus one coarse step leaves each half with half the drift, so a ramp from −40 °C saturates the bank between 42 and 92 °C and the loop slips.
     - high
     - 32 tracking units of 4 to 6 MHz, so each half of the span covers the whole drift and the band search's residual.
     - Bench blocks prints the tracking step. ramp_slips from each end of the range is pending on the model.
   * - R3
     - A proportional step of a whole fine unit with a two-edge latency and a truncated integrator gives a limit cycle near 2 ps rms, and a bandwidth that depends on the test amplitude.
     - high
     - Proportional group of 0.03 to 0.1 MHz, first-order sigma-delta on the integrator's fraction, codes decoded ahead of a single register, bandwidth defined with the loop's device noise.
     - Bench loop prints the cycle at which the banks first move (one edge after the sample). jitter and bandwidth are pending on the model.
   * - R4
     - The relock budget left out the 64-cycle lock window, and the first feedback edge after wake lands 0.3 to 1.5 ns late.
     - medium
     - Divider preset from the divider's latency, acquisition until the first phase zero crossing, and a budget of 1.64 µs.
     - Pending: relock_time waits for the model, the standby logic and the divider latency bench.
   * - R5
     - Only the reference is buffered into the StrongARM, and one unmatched kit inverter is 36 to 120 ps at the corners against a 20 ps row.
     - high
     - Identical replica buffers with matched loads on fb and fbb inside the sampler.
     - Bench sampler: static_phase_error over 30 mismatch samples, and the nominal reference-to-replica skew at every corner.
   * - R6
     - A standby during the band search keeps a half-resolved band, an unreachable reference ends the search like a valid one, and a 4 MHz beat toggles the lock flag.
     - medium
     - Standby only in tracking, lock needs no bank at an end and 64 ± 1 feedback edges, saturation re-runs the search once, and a search that ends out of reach is a failure.
     - Pending: the sequencer, band search and lock detector are not built.
   * - R7
     - Hand-offs during acquisition show a residual of about one whole equivalent, so learning from them throws the equivalent off and later hand-offs hit the phase by up to 594 ps.
     - medium
     - Refine the equivalent only in tracking gear with lock asserted and no other hand-off in the window.
     - Pending: the equivalent is fixed at its design value until the refinement is built.
   * - R8
     - The blocks bench as first planned cost about 22 minutes a corner and CI 240 core-minutes.
     - medium
     - Codes stepped inside one running transient, independent runs as parallel single-threaded jobs, every bench budgeted as runs × steps.
     - .ci/run prints its wall time, and each bench's log gives its runs and steps.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After a wake with 300 ps of error and 10 °C of drift, the first phase crossing arrives with the integrator 3 MHz wrong. Tracking gains then let the phase run away, while a 64-cycle window of 32 early and 32 late decisions still asserts lock.
     - high
     - The gear shifts and lock is asserted only after a window with repeated sign changes and no long run of one sign. Loss of lock returns the filter to acquisition gear. Both lock rows are timed to a phase that stays settled.
     - Pending: lock detection and the wake sequence are not built. The loop filter shifts gear at the first crossing, which holds only because the loop bench starts near lock.
   * - S2
     - The divider preset is matched to each corner in the model, but a chip holds one value, which can be 1 ns wrong across corners. div_cml has no preset, so the preset moves in 625 ps steps, and the oscillator's phase at start adds ±156 ps.
     - medium
     - The preset is found on chip at cold start by stepping it until the first sampler decision changes sign, and held through standby. The model includes that search, the 625 ps step and a random starting phase.
     - Pending: the wake logic and the model are not built.
   * - S3
     - A standby requested during relock marks the band invalid, so the next wake repeats a 36.9 µs band search although the saved codes were good.
     - medium
     - A band stays valid once a search has succeeded. A standby before relock restores the codes saved in the last tracking state. The RTL bench runs this sequence.
     - Pending: the sequencer and the standby logic are not built.
   * - S4
     - A hand-off with a 5% error in its equivalent leaves 0.15 MHz for the integrator, which needs about 150 one-sided cycles, so lock drops, refinement (allowed only in lock) never runs, and ramp_slips still reads 0.
     - medium
     - ramp_slips counts every drop of the lock flag as well as every slip. Refinement uses the residual after any hand-off without a cycle slip, even with lock dropped.
     - Pending: refinement, lock detection and the model's ramp are not built. Bench loop prints the phase excursion of one hand-off on transistors.
   * - S5
     - A lumped bias resistor in every varactor unit would need about 4 MΩ (4.4 mm of res_high_po) for a Q of 40, and its own capacitance makes it a lossy line.
     - high
     - One coupling capacitor and one bias resistor per side for each bank, with the proportional units on the fine bank's node. The resistor is split into sections with their capacitance in the schematic.
     - Bench blocks: varactor_q at every corner.

Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. A second reading of the plan and the specification added the cases S1 to S5. The first loop, which locked at no corner, was then reviewed from its netlists, benches and logs with reruns of the loop and the oscillator (R9 to R13, R19), and the revised plan was worked through by hand once more (R14 to R18). The drawn oscillator in the loop was reviewed from a CI run, reruns of the model and a quick synthesis of the RTL (R20 to R34). Each row gives the failing case, its severity, the fix and the test or run that covers it. A row marked pending names the work it waits for, and its rows stand in ``signoff/pending``.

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

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - With codes held the oscillator drifted 1.1 MHz (tt) and 1.2 MHz (ss_hot) between 20 and 240 ns as the bank gate nodes, vvar and the coarse drains settled, and the loop was released at 33 ns, about four fine units from where the oscillator would settle.
     - high
     - Every closed-loop run starts from settled node voltages and measures its presets there. The model carries the start transient into cold start and wake.
     - Bench loop prints the free-running drift over the 20 cycles before release (under a tenth of a fine step). relock_time and lock_time (model) use the start transient measured by bench blocks.
   * - R10
     - The gear shifted at the first sign change. At ss_hot the phase crossed zero at cycle 13 with megahertz of error left, and tracking gains ran it away to 426 ps.
     - high
     - Acquisition gains until a 32-cycle window holds at least 8 sign changes and no run longer than 8, and back to acquisition on loss of lock.
     - Bench logic case with 2 MHz left at the first crossing. lock_typical and lock at every corner.
   * - R11
     - The whole top on transistors costs about 10 minutes of one core for 70 reference cycles idle and 34 to 38 under CI's load, so a settled lock exceeds 30 minutes a corner.
     - high
     - Two runs in CI: the settling run with behavioural oscillator and dividers fitted at that corner, and twenty transistor cycles started in lock. The full transistor settling is ``make loop-full``.
     - divide_count and decision_sign at every corner. .ci/run prints its wall time.
   * - R12
     - The start-up margin was 1.77 at ss_hot at the low codes and 2.79 at the high codes, because the tail followed a res_high_po reference that runs 19% low there.
     - medium
     - A reference whose g_m does not follow the poly, and a tail trimmed with the band where needed.
     - startup_margin and startup_margin_high at ss_hot. device_stress at ff_cold.
   * - R13
     - The loop deck drove the code ports from ideal bridges with no source resistance.
     - low
     - Every logic output reaches the analog ports through 1 kΩ and 50 ps edges, as in the oscillator bench.
     - The loop decks (benches/loop_*.sp).
   * - R14
     - A wake at ss_hot 470 ps late and 3 MHz slow, with the acquisition gains of the first loop, settles near cycle 210, about 2.4 µs with the start.
     - high
     - Wake gains of at least 10 ps pull-in and 0.1 MHz slew a cycle. The first edge falls within half a div_cml period plus half an oscillator period, and the preset search accepts only an early-to-late change on the rising feedback edge.
     - relock_time (model) with 470 ps and 10 °C either way. Bench logic wake cases.
   * - R15
     - A hand-off equivalent 5% wrong leaves runs of 15 to 19 decisions of one sign, so lock drops and a refinement that waits for lock never runs.
     - high
     - The equivalent is measured at cold start by one tracking step each way and refined after any hand-off without a slip, in either gear. Loss of lock has hysteresis.
     - ramp_slips (model, counting lock drops) from each end. Bench logic hand-off cases.
   * - R16
     - A standby accepted in acquisition, or a second standby 1 µs into a wake, leaves the next wake 6 to 15 MHz away.
     - medium
     - Standby is entered only from tracking gear. A request in any other state is held and shown as pending.
     - Bench logic: standby in every state, 50 cycles after the search and 1 µs into a wake, each followed by 10 °C.
   * - R17
     - Ten transistor cycles in tracking gear from 10 ps leave every decision late, so a detector stuck at late or an inverted proportional group would pass.
     - medium
     - Ten cycles in acquisition gear and ten in tracking gear, each half needing decisions and corrections of both signs. The stand-ins take each step's measured sign.
     - decision_sign at every corner. The fault inverted_prop, caught by decision_sign at every corner in ci10 and now stopped earlier by the code sweep, which refuses a group step of the wrong sign.
   * - R18
     - The tuning curves cost about 24 minutes a corner under load, and the loop bench would repeat them.
     - medium
     - The loop fits its stand-ins from a short sweep near lock, and the blocks bench's curves are cut.
     - Each bench prints its runs, steps, CPU and wall seconds. .ci/run prints its wall time.
   * - R19
     - The loop deck ran with device bypass. The oscillator then climbed 6 MHz over 850 ns at ss_hot with codes held, a drift the circuit does not have.
     - high
     - No device bypass in any deck.
     - The hand-off run on the project's oscillator bench at ss_hot.

Review of the logic as built
----------------------------

The logic departs from the plan in its gear sequence (wake, acquisition, tracking, with a balanced-window condition on each shift), its wake gains (16 fine units and 192/256 unit a cycle), a sixth count of the band search at the chosen band, a preset search over all 16 presets, an equivalent measured over 64-cycle blocks, a tighter feedback-count loss and a TIMING register. A reviewer with only the specification, the plan and the RTL worked cases through these changes with the twin on a simple plant of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The preset search needs some preset's first rising edge after the sampled reference edge, so release to first edge plus the divider's ripple plus the counter's capture offset must exceed one 625 ps preset step. At 0.5 ns the cold start ends in the failure state.
     - medium
     - None in the search, which is correct. The condition is stated in ``rtl/README.md``. The divider bench measures 1.27, 1.59 and 1.05 ns at tt, ss_hot and ff_cold.
     - The model's divider measurement at every corner (bench blocks), cold start in the model.
   * - A2
     - The first edge at wake can land up to 940 ps late or 310 ps early, and the wake proportional step clips at the fine bank's end, so relock reached 2.12 µs.
     - medium
     - Wake gear has 16-unit hand-off zones, allows hand-offs 8 cycles apart while pulling in, and shifts on a 16-decision window.
     - relock_time (model) with the first edge at −310, +470 and +940 ps and ±10 °C. Bench logic wake cases with the integrator near either zone.
   * - A3
     - At the worst band alignment the band search leaves 6.5 MHz, and cold start took 52.5 to 53.1 µs.
     - medium
     - The loop starts in wake gear after the preset search.
     - Bench logic cold starts at the worst alignment at ss_hot and ff_cold. lock_time (model).
   * - A4
     - After a wake the lock flag came 1.4 to 3.7 µs after the request while the phase had settled in 1.1 to 1.65 µs.
     - medium
     - The first lock block starts two cycles later, the first lock after a wake allows runs up to 24 with 4 sign changes, and an automatic shift loads the integrator with the mean code of the shift window.
     - Bench logic wake cases. relock_time (model), with the lock flag logged.
   * - A5
     - The measured equivalent's error grew with the design value's error, to 8 to 10% at 37% off.
     - low
     - The equivalent is measured in acquisition gear.
     - Bench logic cold starts with EQUIV written to 1580 and 4120 beforehand.
   * - A6
     - With a proportional step of 0.03 MHz and 0.2 ps a cycle of oscillator walk, steady lock dropped.
     - low
     - The proportional step must stay at or above about 0.045 MHz. It is 0.068 to 0.083 MHz on the schematic.
     - Bench blocks prints the proportional step at every corner. ramp_slips (model) counts every drop.

The reviewer also found sound the band search's timing and trim, an unreachable reference ending in the failure state with no lock flag, the preset search given a late-rising preset, standby in every state, the gear rule's residual error, a beat near lock, the equivalent's arithmetic, a ramp run 33 times faster than specified, the jitter terms and the TIMING defaults.

Review of the drawn oscillator in the loop
------------------------------------------

The oscillator was drawn, extracted and run back in the loop. A clean clone was run through CI, the model's ramp was rerun at ss_hot from that run's parameters with single sources removed, and three reviewers read the logic, the model and the benches. A reviewer with only the specification and the revised plan then worked the fixes through by hand (R28 to R31), a quick synthesis of the RTL added R32, and a reviewer worked R32's restructure through the RTL's arithmetic (R33, R34). Rows marked pending wait for the work named in them and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - With nominal devices the whole detector decides late above −12.5 ps (tt, ff_cold) and −14.5 to −19.5 ps (ss_hot), because fbb falls 9 to 12 ps ahead of fb. The sampler bench drives fb and fbb from ideal complementary sources, so static_phase_error leaves that offset out.
     - high
     - fb and fbb leave the last div_tspc within 2 ps of each other at every corner. The sampler bench drives them from that stage, with div_tspc among its cells, and the nominal detector offset stays within ±5 ps.
     - Bench sampler: static_phase_error over 30 samples with fb and fbb from a last div_tspc, which is among the bench's cells, and the nominal threshold and skew (threshold_ps, judged as detector_threshold at every corner, and fb_skew_ps). Bench loop: detector_threshold_ps and fbb_skew_ps from its threshold run on the transistor divider, at every corner.
   * - R21
     - model_agreement compares the model with the settling run, whose oscillator and divider are the model's own linear fit, so it reads 0% at every corner.
     - high
     - The model is compared with the transistor run's response to a reference phase step, from the same state with the same gains.
     - Bench loop: model_agreement from the transistor run's step half, with the model started from the run's state, gains and step and both crossings interpolated (``doc/lock_transient.png``).
   * - R22
     - decision_sign signs each correction with steps fitted inside the same 20 cycles, and at ss_hot the tracking half started 5 ps past the threshold and held early decisions for all ten cycles.
     - high
     - Corrections are signed with the steps of the bench's own code sweep. The tracking half starts from the settled lock state and the acquisition half follows a reference phase step.
     - Bench loop: decision_sign at every corner, the corrections signed with the code sweep's prop step and the run's own fit refusing a sign that disagrees. The inverted_prop fault, which the code sweep's sign check now stops before the transistor run.
   * - R23
     - early updates at the falling reference edge and passes through the lock windows, the gear shift, a multiply, three wide adds, two clamps and the decoder before the code flops. A rising-edge input delay would time it over a whole period.
     - high
     - early's input delay is set from the falling edge, and the next-state arithmetic is computed for both decisions from registered state, so early only selects.
     - The quick synthesis (``make timing-quick``, early's input delay from the falling edge, ss_100C_1v60, 5% derate, no wires): early's slack is given in ``rtl/README.md``. flow_setup with the same delay waits for the logic's flow.
   * - R24
     - In lock the feedback edge sits on the reference edge, so the Gray synchroniser samples the count as it changes, and the refinement's exact count fails about half the time on silicon.
     - high
     - Lock detection and refinement read a second synchroniser that samples on the falling reference edge.
     - Bench logic case "ramp of hand-offs with the feedback edges on the rising clock edge" (feedback edges written before, with and after the clock in one time step), every hand-off refined. The unit tests of the twin's falling-edge count.
   * - R25
     - The bias reference's flicker reaches the tail through an unfiltered 72:1 mirror, −68 dBc/Hz at 100 kHz and −98 at 1 MHz at ss_hot, 21 dB above the tank's own sources. The ss_hot ramps drop lock 157 and 171 times with no slip, and none without that source.
     - high
     - A low-pass filter on the tail gate of the kit's resistors and capacitors keeps the bias reference at least 10 dB below the tank's own sources at 1 MHz. The model prints phase noise by source and the ramps' slips and drops apart.
     - Bench blocks at every corner: phase noise by source and bias_margin_db (model), ramp_slips from each end with slips and lock drops printed apart.
   * - R26
     - The tracking gear's integral step and the proportional swing give ζ near 0.38 at tt and 0.31 at ss_hot and about 7 MHz of bandwidth with 7.6 dB of peaking.
     - high
     - Tracking gains set for ζ of at least 0.7 and 2 to 4 MHz once the flicker is filtered, with each gear's gains, the detector's jitter, the linear bandwidth and ζ printed at every corner.
     - bandwidth, jitter and ramp_slips from the model at every corner, and the gear table with each gear's gains, the detector's jitter, the linear bandwidth and ζ (``model/README.md``).
   * - R27
     - A tail filter with a 5 µs time constant that standby discharges makes the tail and the frequency creep for about 15 µs after a wake, against a 2 µs relock.
     - high
     - A switch across the filter's resistor at enable and at wake (R29). The start transient runs until the frequency holds within a tenth of a fine step after the switch opens.
     - Bench blocks: the start transient's hold time and drift after the switch opens (start_hold_ns, start_open_drift_mhz), carried into relock_time and lock_time (model).
   * - R28
     - ζ of 0.7 cuts the tracking integral to about 0.005 MHz a cycle, so a gear shift that leaves 0.3 MHz settles 1.45 µs later, the R14 wake takes about 7 µs, and cold start passes 50 µs if the design equivalent is 12% off.
     - high
     - In tracking gear a run of more than 8 decisions of one sign uses the acquisition integral step until the sign changes.
     - relock_time and lock_time from the model at every corner. Bench logic cases with 0.3 MHz at the shift both ways and the wake 470 ps late and 3 MHz slow. The boost's give-back, and the lock window's 12 cycles in tracking gear that the 0.3 MHz case needed, are in ``doc/failures.rst``.
   * - R29
     - The tail filter cannot be held through standby: the keep-alive bias moves the diode's voltage 45 to 90 mV, an isolated capacitor leaks about 10 mV in 10 ms at 105 °C, and a cold start with no bypass needs 24 µs to charge it, while every band trim kicks the filtered gate.
     - high
     - A switch across the filter's resistor, driven by the sequencer's bias_bypass, closed from bias enable through the oscillator start and the whole band search, and at a wake from enable until the divider is released.
     - Bench logic case on bias_bypass through a cold start, a second band search and a wake. The start transient as in R27. startup_margin at ss_hot.
   * - R30
     - In 20 transistor cycles the integral moves the phase by 4.4 ps of a 31 to 36 ps step, so a missing or doubled integral passes a 20% comparison, and a tracking half that starts 2 ps off the threshold holds one sign.
     - high
     - The compared half overrides the gains so that the integral dominates, with a step near 13 ps crossing after edge 8. The tracking half starts at the bench's own measured threshold.
     - Bench loop: the step half gives model_err_pct only with its first crossing after edge 8, and the tracking half starts at the threshold run's threshold, found in 0.5 ps steps.
   * - R31
     - A single pole at 30 kHz gives 30.5 dB at 1 MHz, under 10 dB below the tank, and the gate filter does nothing for the tail device's own flicker.
     - medium
     - At least 35 dB at 1 MHz, and the tail device printed as a source of its own.
     - Bench blocks at every corner: phase noise by source (model), the filter's attenuation at 1 MHz from the noise bench.
   * - R32
     - The integrator's next state runs from the integral through the stepped sum, the clamps, the sigma-delta, the proportional add and the decoder in one cycle: 41.7 ns at ss_100C_1v60 against 10 ns.
     - high
     - The proportional path keeps its latency and the integral path takes one more edge, with the tracking code and the hand-off flag delayed by exactly that edge.
     - The quick synthesis (``make timing-quick``, figures in ``rtl/README.md``). flow_setup at the slow and fast corners waits for the logic's flow.
   * - R33
     - Computed a cycle ahead, the gear-shift correction and the hand-off shift one edge late or fire twice, and the equivalent is then never refined after cold start.
     - high
     - shift, shift_late and the old gear's kp are registered and applied one edge later, the zone is tested per decision or on the registered integral, and holdoff loads from the registered flag.
     - Bench logic cases "first gear shift on the newest decision of the window" and "hand-offs at the zone edges with either decision, each refined", with the twin compared at every edge.
   * - R34
     - Merged adds change the clamp order, so at integral 16379 with a late decision the residue and the dither differ from the RTL's from then on.
     - medium
     - Base and residue come from the merged sum only when the integrator did not clamp.
     - Bench logic case "integrator at both ends of the fine bank, with the residue", with the twin compared at every edge.

Open after these reviews
------------------------

The tail-gate filter, its bypass and the model's spectral sources (R25, R27, R29, R31) are built, and the bias reference lies 18.6 to 31.3 dB below the tank's own sources at 1 MHz (ci10, the CI run of 68bc8d1). The logic is restructured for 10 ns at the slow corner (R23, R32 to R34), with the falling-edge count (R24) and the tracking gear of R26 and R28. In ci10 the model gives no slip or lock drop in any ramp, cold-start lock in 39.2 to 41.2 µs, relock in 1.11 to 1.44 µs and a jitter-transfer bandwidth of 3.82 MHz at tt (3.03 at ss_hot, 3.68 at ff_cold). The relock needed the shift into tracking gear to wait for a sign change of the decision (``doc/failures.rst``), since the CI run of 4cdd103 gave 2.38 µs at ss_hot. Bench logic compares the RTL with the twin at every edge in every case without a difference. The whole detector decides within 4.2 ps of the reference edge and fbb crosses within 1.51 ps of fb at every corner (R20), the transistor run decides both signs in both halves at every corner with no wrong correction (R22, R30), the model meets its first zero crossing within 1.95% (R21), and inverted_prop gives 14, 22 and 16 wrong cycles at tt, ss_hot and ff_cold (all ci10). The quick synthesis of the final RTL leaves 1.037 ns register to register at ss_100C_1v60, short of the 1.5 ns kept for wires (R32), and the routed timing (flow_setup) is judged by the logic's flow, which is not yet run in CI.

The drift over the 20 held cycles before the transistor run's release is 0.11 of a fine step at tt, over the tenth that R9 asks. The restart leaves a few coarse drains and vbias 0.1 to 3 mV off their operating point, and no run has isolated whether that sets the drift.

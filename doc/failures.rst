Design failures
===============

Each failure met while the blocks and the loop were brought up, with its cause and its fix. Figures are from schematic runs at the corner named.

Oscillator
----------

Range lost at the capacitance corners with a MIM fixed capacitor
   About three quarters of the tank would have been MIM, so its ±15% spread moved the whole range by more than the coarse bank could cover. The fixed capacitance is now inverted nfet gates on the tank.

2.35 V gate to drain on the coarse drains' pull device at tt
   Off coarse drains started at 0 V and swung to −0.55 V after switching. Both drains of every coarse bit are now held at 0.35 vdd through 100 kΩ of poly in either state, so no pull transistor is needed.

Start-up margin of 0.87 at ss_hot with a 24 µm pair
   The pair ran in strong inversion (g_m/I_D of 3.5). It was widened to 138 µm.

Start-up margin of 1.77 to 2.79 at ss_hot across the codes
   With the bias cell and the high-resistance corner the least margin over the code range was 1.77 at the low codes (2.97 GHz), where the coil's loss is highest, and the largest 2.79 at the high codes. The tail followed a res_high_po reference whose current runs about 19% low at this corner. The bias is now a constant-g_m reference, and each coarse bit switches a tail segment of its own, so the tail is 72 + 2.25 (31 − band) reference units. The margin at ss_hot is 2.33 to 2.59 over every band with the other banks at both ends.

Coarse step of 0.5 to 3 MHz at bands 8, 16 and 24 with two tail segments
   The first band trim switched two tail segments with band[4:3]. The frequency falls about 18 MHz per milliampere of tail current, so the current steps at those carries cancelled most of the coarse step. One segment per coarse bit keeps the tail linear in the band code.

Start-up margin still 2.19 to 2.70 across the bands at ss_hot
   A trim of 1.5 reference units per coarse unit left the margin rising with the band. 2.25 units flatten it.

Varactors at 2.2 V and +3.2 MHz after a wake
   vvar collapsed in standby because the lower leg of its divider stayed connected, and on enable the bank nodes recharged through their 100 ns chains. The lower leg now opens in standby and a 5 µA divider of the same ratio holds vvar.

Code-edge kick of 1.958 V at ff_cold
   Larger coarse inverters raised the kick at code edges, and the same kick on the fine, tracking and proportional outputs (1.95 to 1.96 V) had never been measured, because stress was read only in the band sweep. Every inverter output now carries a MIM capacitor (75 fF coarse and tracking, 20 fF fine, 35 fF proportional), and stress is read on one unit at each end of every bank.

Tracking unit step read −2.2 MHz after a 32-unit jump
   Minimum tracking inverters loaded by 75 fF settled in about 5 ns at ss_hot. They are now twice minimum, the tuning run walks the code upward, and the one large jump gets 10 ns to settle.

Start drift of +23.6 MHz at ss_hot
   The drift was first read from 20 ns after enable, while the swing was still building. It now starts 25 ns after the swing reaches half its final value.

Swing of 0.63 V in band 31
   The tank's parallel resistance rises with the square of frequency and the coarse bank's loss vanishes at the top band. The tail was reduced to 4.4 mA.

Fine step 0.33 to 0.56 MHz and tracking step 4.3 to 7.2 MHz across the code
   The coupling capacitor was comparable to the bank node, so each unit's step depended on how many others were on. The coupling capacitors are now 2 pF (fine) and 4 pF (tracking) a side.

Varactor gate-source voltage of 1.94 V at tt
   With vvar at 0.45 to 0.5 V the gate dipped below 0 V at the top band's swing. vvar was raised to 0.55 V, which the bias cell now gives.

Miller overshoot to 1.973 V on the proportional control inverter at ff_cold
   50 ps code edges drove lightly loaded inverter outputs. The coarse inverters are minimum size and the proportional inverter's output carries a 2 × 2 µm MIM.

Proportional step of 0.02 to 0.03 MHz, then 0.10 MHz
   The proportional units' low control level was first too close to vdd and then too far from it. It is set at 0.7 vdd by a poly divider.

Band steps misread by up to 8 MHz
   The minimum control inverter took about 3 ns to swing the gate of the bit-4 switch, and 4 ns after a carry the frequency was still creeping about 0.3 MHz/ns. The coarse inverters now grow with the bit's weight and settle in 2 ns.

Oscillator layout
-----------------

Figures in this section are from `signoff sim signoff/osc.toml osc --corner tt` on the extracted netlist, unless another run is named.

MIM capacitors over the generator's 30 µm limit
   The bias, vvar and coupling capacitors (31.5 to 44.6 µm square) and the coarse bit with 16 units (a 59.8 µm capacitor) could not be drawn. The large capacitors are now two or four equal squares of the same total area, and the upper coarse bit is two bits of 8 units (XB4A and XB4B) on band4, each with its own switch, tail segment and inverter.

Range 2.790 to 3.046 GHz at tt once extracted, against 3.030 to 3.410 GHz on the schematic
   The estimated wire loads (40 fF on each tank node, 5 and 10 fF on the bank gate buses) were far too small. Extraction put about 580 fF on each tank node (89 fF to vbias beside the fixed capacitors, 85 fF to the substrate, 40 fF to the tail, 38 fF to the other tank node, and 91 and 182 fF in parallel with the fine and tracking coupling capacitors) and 250 to 360 fF on each bank gate bus, which divides the bank steps down. The fixed capacitors were first cut from 810 to 520 µm, which gave 3.080 to 3.448 GHz at tt, 40 MHz of margin at the low end against 168 at the high end. At 576 µm the least margin at every corner is the band overlap, 9.8 to 10.4 MHz (`signoff run signoff/osc.toml`).

Bench osc stopped with no coarse-bank instance on band4
   The two halves of the upper coarse bit are interchangeable, so the sign-off's match could not give their inner nets the schematic's names, and the benches' probes of xb4a and xb4b found nothing. The coarse bit now labels its dp, dn, gate and seg nets, and the top cell names them by instance (xb4a_gate and so on).

Every oscillator run four times slower on the extracted netlist
   Magic lists one device a finger, so the core alone became 484 transistors where the schematic has eight, and the osc bench took 8 min 10 s a corner against 2 min. `make extracted` now merges each transistor's parallel fingers into one device of the same total width and junction area (scripts/merge_fingers.py) and both configurations simulate that netlist, which keeps every extracted capacitor. The bench takes about 3 minutes a corner.

The proportional fault no longer reached the simulated netlist
   With osc drawn, the benches simulate its extraction, so a slip planted in the schematic alone changed nothing but the match. The planted slip now sits in the schematic and the drawing alike.

Resistors lost from the extraction and the GDS
   In one Magic session, a GDS write or a full-rules DRC before an extraction left the res_high_po arrays with no device, and a second GDS write dropped the resistor implant. The layout script draws, saves and writes the GDS once, and extraction runs in a separate session.

Sampler, retime and output buffer
---------------------------------

StrongARM offset of +29 to +37 ps at tt, beyond +40 ps at ss_hot
   With full-swing replica inputs the late side's input device turns off during evaluation, so the latch could finish only on whichever input was high at the end and followed the late input. A bleed nfet (W 7 µm, gate at vdd) beside each input device, with a larger tail and cross pairs, brought the offset to +1.25, +7.25 and −6.25 ps (tt, ss_hot, ff_cold).

Non-monotonic decision near the flip point
   Near the flip the decision read early at 12 ps and late at 8 ps, and depended on the previous cycle. The NAND SR latch loaded the StrongARM outputs by an amount that depended on its held state, and regeneration was weak. Inverters now sit between the StrongARM and a NOR latch, and the cross pairs are stronger.

Flip point moved 4 ps with the time step
   ngspice's default truncation-error tolerance is too loose for a latch near metastability. The sampler bench runs with ``trtol=1`` and ``reltol=1e-4``, which agree within 0.25 ps with runs at a 1 ps maximum step.

Static phase error blind to the feedback edges
   The sampler bench drove fb and fbb from ideal complementary sources, so its 7.25 ps (worst of 30 samples at tt) left out the last divider stage, which the loop bench's threshold runs include. The bench now drives fb and fbb from the last div_tspc, clocked by the stage before it, and feeds the reference and loads the retime flop as the analog top does. The phase error is read at the sampler's pins, and div_tspc is among the bench's cells, so its mismatch is sampled. With the output stage of the divider note below, the nominal threshold reads −0.08 ps (tt), +0.66 ps (ss_hot) and −3.73 ps (ff_cold), and the worst of 30 samples 5.69 ps at tt (8.74 ps at ss_hot, 7.55 ps at ff_cold).

Output buffer swing twice the design value
   The kit's res_high_po model uses ``mult`` only in its mismatch term, so ``mult=2`` was silently ignored and the load was twice the intended resistance. The parallel loads are now two separate instances.

Oscillator benches
------------------

Start-up margin of 0.85 to 1.35 at ss_hot on the first core
   g_m was 8.4 mS against a G_p + g_o of 9.9 mS, of which the coil alone is 7.7 mS a side at 2.97 GHz. The pair had been sized for a margin of 2.5 with the differential and half-circuit conductances confused by a factor of 2. The pair was widened to W 120 µm.

Divider and bias
----------------

CML divider did not divide at 3.2 GHz at tt
   The tails sat near triode (0.17 V) and the cross pair's g_m R was about 1.3. The tails are 0.8 mA with a denser clock replica to raise the clock's common mode, and the input and cross pairs are wider.

CML divider failed at 3.4 GHz and below at ss_hot with 200 mV
   The latch swing was only 0.18 V because the clock pair switched half the current and the cross pair's gain was low. The clock pair went from W 8 to 16 µm, the cross pair from 8 to 12 µm and the loads from 808 to 970 Ω.

Bias settling of 322 ns
   The varactor bias resistors drew charge from vvar's 22 kΩ source. vvar now comes from a divider of about 6 kΩ with 0.8 pF.

Divider drew 0.58 mA and then 0.15 mA with rst_n low
   The reset pull-down fought the load resistor, and later the converter's clamps fought the mirror through the input pair. The reset device now steers the slave's tail current, and the first converter gates are NORs with the reset (5.5 nA in standby).

fb led fbb by 29 ps
   The pass gate on one side was faster than the small first inverter on the other. A smaller pass gate and a larger first inverter leave +1.4 and −6.5 ps at tt.

fbb fell 9.5 ps ahead of fb at ss_hot
   The loop bench's threshold runs on the transistor divider put the detector's threshold at −12.47 ps (tt), −14.47 ps (ss_hot) and −12.52 ps (ff_cold). A deck of the last two div_tspc stages on the detector of the analog top and its routes read fb's rise 11.2, 9.5 and 12.4 ps after fbb's fall (tt, ss_hot, ff_cold), with fb rising in 94, 112 and 83 ps and fbb falling in 59, 82 and 45 ps. q came from z through a pass gate and an inverter with a 2 µm pfet, qb through two inverters. With only the output stage changed (one inverter on z, then a pass gate towards qb and an inverter towards q, the drivers and a cross pair on q and qb) the same deck reads +0.2, −1.5 and +1.2 ps, fb rising in 52, 62 and 44 ps and fbb falling in 50, 65 and 39 ps. The divider bench's highest input is the same before and after (9 GHz at tt, 7 GHz at ss_hot, above 10 GHz at ff_cold, in steps of 0.5 to 1 GHz).

Tail bias filter
----------------

Figures in this section are from the bias cell alone with a 567 µm tail device (l 0.5 µm) as its load, enabled at 5 ns with the bypass closed and opened 320 ns later, at tt unless another corner or run is named.

Filter charged at 65 µA with a pfet passing pg to the copies
   The first bypass passed pg to the switched copies of XMpo through a pfet. pg sits at 0.40 V at tt, and the pfet could not pull the copies' gates below 0.70 V, so only XMpo charged the filter and the tail carried 0.19 mA 300 ns after the enable. With an nfet in the pfet's place and nothing else changed, it carried 5.85 mA.

Diode 6.8 mV low with the bypass closed
   The copies of XMro were first one device of seven fingers. At the same bias the kit model gave it 45.1 µA a finger against 42.1 µA in the single-finger XMro, so with the bypass closed the diode sat at 0.8216 V against 0.8284 V with it open (operating points of the same deck), and the filter would have crept back over its own time constant after the opening. The copies are now separate single-finger instances, and the same operating points give 0.828374 and 0.828375 V.

Divider and buffer bias 35 mV low for 50 ns at the opening
   The copies of XMpo were then kept on pg and switched at their drains. At the opening their drains rose to vdd and kicked pg through the gate-drain capacitance, so vbn_div and vbn_buf fell by 35 mV for about 50 ns, just when a wake releases the divider, and the bias settling bench read 364 ns at tt. The start transient of the extracted oscillator at tt with that cell jumped 0.55 MHz at the opening and came back within a tenth of a fine step 80 ns later. With the copies switched at their gates again, through an nfet pass, and nothing else changed, the references stayed within 0.9 mV after the opening at every corner and the settling bench read 78 ns at tt. The start transient with the cell as built moves by 0.008 MHz at most after the opening.

Filter 0.30 mV low after the opening at ff_cold
   With the copies leaving on the same edge as the switch, the pfet copies stopped at once while the diode copies still sank current and the switch still conducted, and the filter was left 0.30 mV low (a tail 19.6 µA low) at ff_cold. With the pfet copies leaving about 1 ns later, through a long inverter, the same run left 0.06 mV.

Filter resistor's noise missing from the noise bench
   The kit model of res_xhigh_po keeps its body in a voltage-dependent expression, which ngspice turns into a behavioural source with no noise. A res_xhigh_po_0p35 of 100 µm alone under an AC test current gave 1.9 nV/√Hz, its two heads' share, where its 0.74 MΩ should give 110 nV/√Hz at 27 °C. The noise bench now compares each kit resistor of the bias cell with a plain resistor at the corner and adds the missing thermal noise beside it. The 3.9 MΩ filter resistor then makes 96% of the bias reference's noise at the tail node at 1 MHz (the noise bench at tt on the extracted oscillator).

Loop
----

The loop hung at t = 0 inside the Icarus shim of d_cosim
   The shim passes each port as one 32-bit word, and a wider port with more than about eight bits changing at once looped for ever. The loop bench compiles a wrapper that splits the output vector into slices of at most 32 bits in the same bit order, and klavik_ctrl keeps its single vectors.

The first aligned start was 9 ps instead of 60 ps
   The reference ramp was aligned from its start rather than from its half-supply crossing. Half the 100 ps edge is now subtracted.

A 150-cycle stand-in run grew to 2.4 GB
   Every node was saved. The loop deck saves only the probed signals.

Transistor loop preset 16 MHz slow
   The presets came from the oscillator bench, whose tank carries the next stages but not the analog top's wire estimates and bias, and the loop ran 16 MHz below 3.2 GHz at them (open-loop analog top at tt, 3.185 GHz). The phase error grew by 50 ps a cycle, far beyond what acquisition can pull in. The loop bench now runs the analog top open-loop at the sweep's presets, corrects the fine and tracking codes by the measured offset, and starts within 0.2 MHz of 3.2 GHz at every corner.

The transistor loop did not lock: released inside the start drift, with device bypass on
   With the corrected presets the loop still failed at every corner. At tt the analog top's frequency fell by 2 MHz between 14 and 34 ns, after the open-loop run had measured it, because the bank gate nodes, vvar and the coarse drains settle with a time constant near 100 ns after the oscillator starts, and the loop was released at 33 ns, about four fine units slow. The acquisition gains needed 25 cycles to catch up, by which time the phase error had grown from 60 to 155 ps, and the decision never changed sign. At ss_hot and ff_cold the frequency climbed 7 MHz and fell 2.7 MHz over 600 ns after the first hand-off. That slow drift was first put on the oscillator, but it came from the loop deck's ``.options bypass=1``: the same oscillator deck at ss_hot with the codes held and the hand-off applied climbed 6 MHz over 850 ns with device bypass and settled within 0.7 MHz of its start without it, taking the hand-off as a clean +1.24 MHz step. Device bypass is now set in no deck, every closed-loop run starts from settled node voltages and prints the free-running drift over the 20 cycles before release, and the gear shifts only after a window with repeated sign changes.

Restart with uic left 80 to 280 kHz of slow offset
   ngspice ignores .ic lines on the kit models' internal body nodes, so a restart from saved node voltages kicked vbias by 0.36 mV and the coarse drains further. Each restart of the loop bench now runs a 14 ns probe and shifts every slow oscillator and bias node so its average over whole cycles sits at its operating point, in three rounds, with a reach of 100 mV and a node that ignores its shift put back.

Settling from the operating point with codes held took too long
   The top drifted 1.5 MHz over 400 ns and was still moving about 0.1 MHz per 200 ns, which would cost more than the whole CI budget. The compensated restarts replace it. The drift over the 20 held cycles before release is still 0.21 fine step at tt and 0.10 at ss_hot against a tenth, from a few coarse drains and vbias left 0.1 to 3 mV off their operating point.

Presets up to 0.78 MHz off
   The fine step read 1 to 3.5 ns after a code step was 12% (tt) to 25% (ff_cold) above the settled step. The presets are now measured on the settled top and corrected with the settled step.

Settling run at 0.23 s of CPU a nanosecond
   The first stand-in divider, flip-flops of B-sources with 3 ps time constants, needed 28 000 steps per 100 ns. The stand-in divider now counts the stand-in oscillator's phase and copies the transistor divider's measured edges (0.05 s/ns).

Transistor run decided late for all 20 cycles
   The whole top's detector turns from early to late near −15 ps, where the symmetric stand-in divider had given −7 ps, because fbb falls 9 to 12 ps ahead of fb and fb rises in 83 to 112 ps. The stand-in divider now takes the measured edges and the transistor run starts 10 ps from the measured threshold.

Tracking half of the transistor run one-sided
   With the product acquisition gains the run left acquisition 8 ps past the threshold, and tracking gear did not cross back within ten cycles (10 sign errors). The acquisition half uses the register block's test gains (two fine units proportional, no integral).

Tracking half one-sided again with the tracking gear of one prop unit
   The transistor run now starts in tracking gear at the threshold run's threshold, and one prop unit moves the phase only 0.07 to 0.1 ps a cycle, so the start must lie within a few tenths of a picosecond of the detector's real threshold. On the stand-in divider the threshold run gave −14.47 ps at ss_hot against −18.98 ps fitted in the transistor run, and every one of the ten tracking decisions was late (bench loop at ss_hot, 2026-12-23). A deck of the threshold run on the transistor divider gave −19.93 ps with the former div_tspc, so the stand-in's fitted edges were the cause. With the threshold run on the transistor divider and the new div_tspc, its 2 ps steps put the threshold at −0.81 ps while the run was still early at −0.2 ps, and all ten tracking decisions were early again. The same bench with 0.5 ps steps from +6 to −6 ps found −0.06 ps, and the tracking half decided EEELEELEEL with no wrong cycle (bench loop at ss_hot, 2026-12-23). The reference source of the transistor run also leads by the ref node's measured lag of about 1.5 ps.

Time reversal in the Icarus shim at ff_cold
   A time step rejected at 0.66 ns fell behind the shim's time when the sequencer-state outputs switched as the logic took over from the boot script. Every output bit now has a held value.

Hand-off equivalent 20% above the bank's ratio
   The first loop filter assumed 5 MHz over 0.4 MHz (12.5 units). The tuning curves at tt give 4.75 MHz over 0.45 MHz near the tracking bank's centre, so the design value is now 10.5 units.

Presets 0.62 MHz low in the transistor run at ss_hot
   The verify run takes the settled fine step as the difference between its own frequency and the code sweep's base, which comes from another restarted run. In the CI run of 8ba0fba it read 0.222 MHz at ss_hot against 0.375 MHz within the sweep, The hold run at the presets then ran at 3.199292 GHz against 3.199909 GHz predicted, and all 20 decisions of the transistor run were late. The same bench on cf3d565, before the tail filter, read 0.713 MHz and left the hold run 0.32 MHz off (`signoff sim signoff/klavik.toml loop --corner ss_hot`, 2026-12-23). The two runs disagree by several tenths of a megahertz in either design. Whether the filter's slow node adds to it was not isolated. Not fixed.

Logic
-----

Tracking gear ran away after a gear shift taken on the sign-change window alone
   The window rule let the integrator sit several fine units off at the shift, and relock took 2.2 to 3.6 µs. The gear now runs wake, acquisition and tracking, and a shift also needs 14 to 18 early decisions of 32 after at least 32 cycles in the gear. At each automatic shift the integrator takes the mean code applied over the window.

Equivalent measurement off by 7% and more
   Measured in 16-cycle blocks, the step response's ringing entered the result. In tracking gear, a design value 37% low or 60% high left the measurement 15 to 33% off, because tracking gear answers a large step with an oscillation that hardly decays. The equivalent is now measured in acquisition gear, over 64-cycle blocks and 128-cycle settled sums, and comes within 1.6% for design values from 47% low to 45% high.

Preset search failed at ff_cold for one seed
   An edge within the sampler's offset of the reference read late although the feedback counter had already counted it. Each trial is now classed by the feedback count.

Feedback counter X in Icarus
   With rst_n low from the start and no fb edge, the fb-domain counter stayed unknown. It is also held in reset while the divider is.

Lock stayed flagged for 170 cycles after a 120 MHz jump
   The feedback-count limit of two edges from 64 was too loose. Lock is lost when a 64-cycle block counts more than one edge away from 64.

Lock after a wake lagged the settled phase by 1 to 4 µs
   The first 64-cycle feedback count read 62 or 63 edges because the synchroniser shows the count two cycles late, and settled tracking meets the lock window (runs up to 8, at least 16 sign changes) in only about 42% of windows. The first block now starts two cycles later, and the first lock after a wake allows runs up to 24 with 4 sign changes. Lock also needs 32 cycles without the wake gains, since a GEAR override from wake to tracking gains had flagged lock 47 to 73 ps off.

Wake proportional step clipped at the fine bank's end
   With the integrator near the upper hand-off zone before standby, a late decision added only 9 or 10 units, and the integrator landed 8 units off. Wake gear now has 16-unit hand-off zones.

UNOPTFLAT missed by lint
   ``verilator --lint-only`` did not report two ``always_comb`` blocks that read each other's outputs. They are assigns now, and lint runs with ``--cc -Wall``.

Bench logic on several cores
   NumPy's thread pool inside the simulator's embedded Python took several cores. The driver holds every thread pool to one.

Lock dropped and came late after the integral path took one more edge
   On the restructured logic, bench logic failed 10 checks (2026-12-23): lock drops in three cold starts, in the hand-off with a 5% wrong equivalent and after 0.3 MHz left at the shift, and wakes that settled or flagged lock after 200 cycles. Each cause below was isolated by running the twin alone on the same cases with one change at a time (seeds as in the bench, and for the wakes the wake case on seeds 100 to 115, three corners and four wakes each, 192 wakes).

   - The case files' noise had been measured before the tail-gate filter was built. With their bias source through the filter's 1.3 kHz pole (``model/cases.py --tail-filter 1300``) and nothing else changed, the cold starts at ss_hot and ff_cold and the worst band alignment at ff_cold held lock, and 5 checks still failed.
   - The hand-off cases drive the oscillator 400 Hz a cycle toward a zone. The tracking gear's integral step is about 1.2 kHz a cycle, so it follows that drift only with two decisions of one sign to one of the other, and the 64-decision window fell to 15 early ones, past the loss limit of 16. Loss limits of 8 and 56 early ones keep the flag. With every other change below and the old limits the 5% case still drops it for 58 cycles.
   - The wake gear's integral step of 768/1024, sized before the extra edge, left the integrator up to 3 units off at the shift to acquisition (the mean code over the 16-decision window carries the phase's pull-in), and 26 of the 192 wakes flagged lock at 200 cycles or later, the latest at 290. With 576 none did (latest 192), with 512 none of 120, and with 640 18 of 192 (before the next change).
   - With 0.3 MHz left at the shift into tracking gear, lock was flagged 2 edges after the shift from a window of acquisition decisions, and the run that followed (up to 33 decisions) dropped it. The lock window now also needs 12 cycles in tracking gear. Lock then comes 151 and 164 cycles after the shift and holds. With 32 cycles, 31 of the 192 wakes flagged lock after 200 cycles. With 8 the fast case still flagged lock 8 edges after the shift and dropped it. With 0.5 MHz left, beyond the case, 2 of 8 seeds (200 to 207) still drop the flag with 12 cycles.

Relock took 2.38 µs at ss_hot after a shift at the peak of the acquisition limit cycle
   In the CI run of 4cdd103 the relock after −10 °C with the first edge 940 ps late settled after 238 cycles at ss_hot (limit 200), and the same case took 179 at ff_cold. The shift into tracking gear came with the phase 6 to 7 ps off, at the top of the acquisition gear's limit cycle, and with the integrator half a fine unit low. The tracking gear removes a phase offset at about 0.13 ps a cycle, so the phase ran to +16 ps, a run of 32 late decisions dropped the first lock, and the loop fell back to acquisition. The shift into tracking gear now also needs the newest decision to differ from the one before it, where the limit cycle's phase is near zero. The model on the measurements of that CI run, with only this change, gave a worst relock of 111, 144 and 123 cycles (tt, ss_hot, ff_cold) against 138, 238 and 179, and with noise seeds 2 and 3 at most 168 against 234. A longer dwell in acquisition gear (40 to 64 cycles) or a bound on the early count of each half of the window left worst cases of 121 to 359 cycles.

Logic flow
----------

Figures in this section are from runs of ``flow/orfs.tcl`` on 2026-12-23, timed by OpenSTA, unless another run is named.

early ahead of the loop filter's adjustment adders
   The flow's synthesis left the adjustment registers 2.44 ns short of setup at ss_100C_1v60 before placement (its netlist with ideal clocks), on a path from early through a select of lock_detect's decoded shift into the correction adders, where the quick synthesis of the same RTL keeps 2.10 ns on early. Yosys's resource sharing (``share``) had merged the two decision candidates' corrections into one behind an early select: in the flow's canonical design early lies in the input cone of ``outcome[0].correction`` after the coarse synthesis, and with ``synth -noshare`` it does not. The flow reads the RTL with its hierarchy kept and purges it before the flattening synthesis, which the quick synthesis does not. The quick synthesis's own script on the RTL read and purged that way gives −3.33 ns on early as well. The flow now synthesises with ``-noshare`` and without the full-adder extraction, which gave 1.18 ns on early and 2.38 ns between registers before placement.

Clock-tree buffers lost from the final SPEF
   The final report read its own SPEF with 1231 names not found, every one a buffer of the clock trees, which CTS names after in_vec[0] and in_vec[3], so that each name ends in a bus index. The buffers' pins dropped out of the clock nets' parasitics. ``flow/post_cts.tcl`` renames them, and the final report and the slack and power sessions now read the SPEF without a warning.

Model
-----

Tuning fit took 200 sweeps
   Alternating least squares left 640 Hz of residual after 30 sweeps. The fit is Gauss-Newton on all tables at once (0.07 s a corner).

Impulse-sensitivity run took 904 s
   It ran 200 steps a cycle with 40 kicks from 30 ns. The amplitude settles by 14 ns, so 22 kicks start at 15 ns at 100 steps a cycle, which gave the same ISF within 0.3% rms because the kicked and kick-free oscillators share every time step.

StrongARM noise read at the clock's 50% crossing
   With the tail barely on it gave 288 nV/√Hz. It is read at 90% of the clock, with the tail fully on (61 nV/√Hz).

Slips miscounted in the model
   Counting periods without exactly one feedback edge was wrong, because a phase crossing zero legitimately gives none or two. A slip is now a change in the index of the feedback edge nearest each reference edge.

Filtered bias spectrum missed by the flicker processes
   A one-pole low-pass on 1/f noise falls as 1/f³ above its pole, and no sum of first-order processes falls faster than 1/f². On the synthetic filtered bias source at ss_hot (the committed case file with a pole at 10 kHz), first-order processes alone missed the density by up to 94% of it, −12.2 to +4.7 dB between 10 kHz and 1 MHz. Second-order processes at the same poles were added, and the fit is now within 2.4%.

Lock drops in the ss_hot ramps put on the smaller bank steps
   After the layout the pending list put the ramps' misses on the extracted oscillator's smaller bank steps. In the CI run of cf3d565 the ss_hot ramps dropped the lock flag 157 and 171 times with no cycle slip, and the tracking code ended at 17 and 20, so the bank never ran out. The up-ramp rerun from that run's parameters with the bias reference's source left out dropped lock 0 times, and with the reference floor left out still 89. The bias reference's flicker through the tail was the cause. With the tail-gate filter the same ramps drop the flag once (bench blocks at ss_hot, 2026-12-23).

One lock drop a ramp after a hand-off
   With the filter the up-ramp still drops the lock flag once at tt (21.5 °C) and at ss_hot (20.6 °C), with no cycle slip (CI of 8ba0fba). At tt the drop comes 34 decisions after a hand-off to tracking code 18: every decision after it is late while the integrator climbs from 5103 to 5487 (1.5 fine units) at the tracking gear's 12/256 unit a cycle, and the run passes the loss limit of 32. The equivalent was 11.95 units. The same ramp from that run's parameters drops none with the tracking table made uniform over the same span, none with every noise kind left out, and still one with any single kind left out (oscillator, divider, sampler or reference; 21.3 to 22.3 °C). At ss_hot the drop likewise comes 33 decisions after a hand-off (integrator 4924 to 5320, equivalent 11.25 units), but the uniform table still drops once, at 22.0 °C, so nothing isolated it there. A boost to the acquisition integral step (24/256 unit) after 8 decisions of one sign, tried in the twin with today's gains, lost lock in steady tracking (814 drops in 2^19 cycles at ss_hot) and no cold start settled. The new tracking gear with the run-length boost and its give-back (the notes below) drops none in either ramp at tt or ss_hot on the same parameters, with only the logic changed. The ramps without a noise kind can be repeated with ``scripts/model_corner.py --ramps``; the uniform table and the traces came from a throwaway script around ``model.blocks.ramp``, which is not committed.

Temperature correction missed the end bands by 6 MHz
   The correction c0 + c1 u + c2 S (F + P) + c3 T met the spot points of the middle band within about 1 MHz, but missed bands 0 and 31 by 2.4 to 8.3 MHz, 1.9 MHz rms at 27 °C and 2.9 MHz rms at 105 °C at ff_cold (bench blocks at ff_cold, 2026-12-23), which the bound of 1 MHz refused. The correction moves every band alike, while the measured end bands drift against the middle ones. A term in u^2 brings the same points to 0.56 and 0.73 MHz rms.

Bandwidth of 8.5 MHz at tt
   The jitter-transfer bandwidth is set by the proportional path (0.24 ps a cycle against 0.99 ps of detector input jitter) with the strong tracking integral adding 7 dB of peaking, which a linear loop with the two-cycle latency reproduces (8.7 MHz). Three attempts were recorded in the model: the proportional step scaled down (0.054 MHz gave 6.9 MHz), the tracking integral gain cut from 12 to 3 (7.4 MHz), and a grid of both, in which nothing below 5.6 MHz held lock. The oscillator's flicker FM, 98.5% of it from the bias reference through the tail, meets the reference floor near 4.6 MHz, so a narrower loop lets the slow phase error outgrow the detector's white noise and lock drops. In the model, a tail-gate filter at 30 kHz or lower, a tracking gear that drops to an integral gain of 1 and half the proportional gain after 256 cycles, and wider loss limits give 2.95 MHz with 0.51 ps of jitter and no lock drops. The filter is now built, with its pole at 1.3 kHz, and the model on the extracted oscillator gives 7.2 MHz at tt (bench blocks of 2026-12-23) against 6.5 MHz before it. The tracking gear's gains were then set with the logic's new latency (the next two notes).

Run-length boost limit-cycled in steady tracking
   With one prop unit of swing, steady tracking at tt gives runs of one sign longer than 8 about 14 to 35 times in 10^4 cycles (model on the parameters of the CI run of 8ba0fba, tracking integral step 3 or 4/1024, no boost). A boost to the acquisition's integral step (96/1024 a cycle) on those runs turned into a relaxation oscillation of about ±7 ps and 50 cycles: the cold start of the same run never settled within the 15 ps spread. The boost adds a frequency ramp that the proportional step (±0.04 MHz) cannot hold, and at the sign change the integrator sits as far past the right code as it started before it. Giving back half of the boosted steps at the sign change left the same limit cycle, because the phase grows for the 8 decisions before the boost and the decision's latency, so the turn comes earlier than halfway through the ramp. Giving back the steps past the estimated turn, T^2 / (2 (T + 11)) of a ramp of T steps, settles the cold start at 3884 cycles, with no run longer than 22 in 2^16 cycles of tracking and 0.40 ps of jitter against 0.38 without the boost (the same model runs, only the give-back changed).

Tracking bandwidth of 1.5 MHz with one prop unit of swing
   With the swing halved from two prop units to one, as the integral step had to fall for a damping factor of 0.7, the model gave 1.5 to 1.9 MHz at tt for integral steps of 2 to 4/1024, and with two units 3.8 to 4.4 MHz (model on the parameters of the CI run of 8ba0fba). The prop bank has no step in between, so 72/1024 of a fine unit now rides on the sigma-delta's input as well, whose signal transfer is one, and the model gives 3.39 MHz at tt, 2.80 at ss_hot and 3.58 at ff_cold.

Mismatch samples ranked below the loop's chain passed the sampler's time limit
   In the first CI with the blocks part inside bench loop (ci12, clean clone of cd70496) the sampler's 30 mismatch samples took core slots at the sampler's rank, several at once, from 19:44 to 20:23, and bench loop ran past its 90 minutes at ff_cold (5181 and 5392 s at tt and ss_hot). The samples were then ranked with the blocks part, below the loop's chain. In the CI of 88b51b8 (ci13), whose only change to the benches was that rank, bench loop finished at every corner (4398, 5014 and 4937 s), but all 30 samples and the nominal run at ff_cold passed the sampler's limit of 10 minutes while they waited for slots, and the faults group passed 60 minutes for both circuit faults. The rank is restored. On that machine neither ranking kept every bench within its limit, and ci13 took about 16 hours of CPU (971 min of user time in the processes that .ci/run waited for).

A fault that stops its bench is not counted as caught
   With the code sweep's check of each group's sign, inverted_prop stopped bench loop at its code sweep at every corner in the CI of 22630ce (ci14; a prop step of −0.0603 MHz at ss_hot), and signoff reported that no item of spec:decision_sign went from pass to fail, since decision_sign had no value at any corner. signoff counts a fault only where a row's figure goes from pass to fail. The whole bench loop under the fault, which gave decision_sign a failing figure in ci10, passed signoff's 60 minutes for a fault in ci13. inverted_prop stands in ``signoff/pending``; a circuit fault aimed at a figure that a short run gives is not built.

The loop's chain waited for core slots beside the blocks part
   In the CI of 22630ce (ci14) the chain's code sweep took 2461 to 2642 s of wall time for 417 to 442 s of ngspice CPU, while the blocks part's start transient, noise, divider and sampler runs waited for core slots at the chain's rank and each run held its slot until it ended; the chain at tt took 4342 s, and under inverted_prop the chain at tt and ff_cold was still at its code sweep after 15 minutes. ci15 (clean clone of 691cd28) ranked the chain above every run of the blocks part, together with the next note's change: the chains took 2595 to 3003 s, but the blocks part's start transients began only 47 to 53 minutes in, and the blocks part at ff_cold was still in its model after 76 minutes. The ranks are back as in ci14, since ci15 did not finish.

A nominal sampler run started from the mismatch samples' window at ss_hot
   The mismatch samples start from ±150 ps around the first aim, which lies about 50 ps off at tt (read from ci13's survey). In ci15 the blocks part's nominal sampler run took the same window at every corner, and at ss_hot it found every decision late (no single early-to-late flip across the sweep, LLLLLLLLLLLLLLLLLLLLL), so bench loop failed at ss_hot. ci13's surveys put the first aim 203 ps off at ss_hot and 58 ps off at ff_cold. The blocks part's run keeps its survey; only the samples, all at tt, start from the window.

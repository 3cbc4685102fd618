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

Start-up margin of 1.77 at ss_hot, still open
   With the bias cell and the high-resistance corner the least margin over the code range is 1.77 at the low codes (2.97 GHz), where the coil's loss is highest, against at least 2. The tail follows the bias reference, whose res_high_po current is about 19% low at this corner. A reference that does not follow the poly, or a core whose margin varies less across the band, is needed. The row stays on the pending list.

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
   The minimum control inverter takes about 3 ns to swing the gate of the bit-4 switch. The tuning bench settles 4 ns after a band step.

Sampler, retime and output buffer
---------------------------------

StrongARM offset of +29 to +37 ps at tt, beyond +40 ps at ss_hot
   With full-swing replica inputs the late side's input device turns off during evaluation, so the latch could finish only on whichever input was high at the end and followed the late input. A bleed nfet (W 7 µm, gate at vdd) beside each input device, with a larger tail and cross pairs, brought the offset to +1.25, +7.25 and −6.25 ps (tt, ss_hot, ff_cold).

Non-monotonic decision near the flip point
   Near the flip the decision read early at 12 ps and late at 8 ps, and depended on the previous cycle. The NAND SR latch loaded the StrongARM outputs by an amount that depended on its held state, and regeneration was weak. Inverters now sit between the StrongARM and a NOR latch, and the cross pairs are stronger.

Flip point moved 4 ps with the time step
   ngspice's default truncation-error tolerance is too loose for a latch near metastability. The sampler bench runs with ``trtol=1`` and ``reltol=1e-4``, which agree within 0.25 ps with runs at a 1 ps maximum step.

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

Hand-off equivalent 20% above the bank's ratio
   The first loop filter assumed 5 MHz over 0.4 MHz (12.5 units). The tuning curves at tt give 4.75 MHz over 0.45 MHz near the tracking bank's centre, so the design value is now 10.5 units.

Design failures
===============

Each failure met while the blocks and the loop were brought up, with its cause and its fix. Figures are from schematic runs at the corner named.

Oscillator
----------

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

Divider
-------

Loop
----

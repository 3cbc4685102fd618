Crossings of the ranges
=======================

``make crossings`` (``scripts/crossings.py``) runs each block's shortest bench once at six crossings of the
specification's process, supply, temperature and passive ranges, outside CI. osc is simulated from its extracted
netlist, ``build/extracted/osc_fingers.spice`` as ``make extracted`` writes it, in place of ``cells/osc.spice`` and
``cells/osc_banks.spice``, as bench blocks does through signoff. Every other cell is simulated from its schematic in
``cells/``, the bias cell with its tail-gate filter. The script stops with an error when the extracted netlist is
missing, and its first line names the netlist that it used.

Crossings
---------

Slow transistors are paired with low passives at 105 °C and fast transistors with high passives at −40 °C, each at
both ends of the supply. The two crossings with typical passives put slow transistors at the cold end and fast
transistors at the hot end with the low supply.

==================================  =====  =====  ====  ===========
Crossing                            proc.  vdd    °C    res / cap
==================================  =====  =====  ====  ===========
slow_cold                           ss     1.71   −40   typ / typ
fast_hot_low_supply                 ff     1.71   105   typ / typ
slow_hot_passives_low               ss     1.71   105   low / low
slow_hot_passives_low_high_supply   ss     1.89   105   low / low
fast_cold_passives_high_low_supply  ff     1.71   −40   high / high
fast_cold_passives_high             ff     1.89   −40   high / high
==================================  =====  =====  ====  ===========

Benches
-------

Each crossing runs the benches below one after another, and the crossings run side by side. Every run is one
single-threaded ngspice run that holds a core slot (``benches/cores.py``), so ``KLAVIK_CORES`` caps the runs on the
machine. Mismatch is off and no deck carries a random source, so a rerun gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Runs
     - Figures
   * - band sweeps (extracted osc)
     - The two band sweeps of bench osc (``bands_low`` and ``bands_high`` of ``benches/osc_bench.py``), every band at
       both ends of the fine and proportional groups, tracking bank at its centre code, filter bypass closed, at the
       crossing's own temperature
     - range_low_ghz, range_high_ghz, band_overlap_pct, coverage_margin_mhz, swing_mv, stress_v
   * - tank (extracted osc)
     - ``benches/tank_ac.sp`` at the oscillator's DC point, every band at both ends of the other groups and inner
       codes on three bands
     - startup_margin, startup_margin_max, tank_q, varactor_q
   * - bias
     - The bias cell from its enable with the bypass closed until a wake would release the divider, then disabled
     - settling time, supply current while off
   * - divider
     - The divider chain on a sine of 200 mV peak a side from 3.3 to 8.0 GHz, and its latency at 3.2 GHz
     - highest input, its margin above the crossing's own highest frequency, latency
   * - sampler
     - The sampler bench's sweeps with nominal devices
     - static phase error, offset, reference-to-replica skew
   * - outbuf
     - The output buffer on a fixed 3.2 GHz tank drive of 0.4 V peak a side, loaded by the serializer's input pair
     - swing and duty cycle at the serializer input, supply current

The swing is the larger side's peak swing about its own mean, the largest over every step of both band sweeps. The
stress is the largest voltage across two terminals of any probed device in both band sweeps. Bench blocks reads both
over its group sweep as well, which the crossings do not run.

Run of 2026-12-23
-----------------

The run started at 22:02 UTC on 5e0f034, with the work tree holding the changes of ``scripts/crossings.py`` for the
extracted osc, the six crossings and the band sweeps, and ``KLAVIK_CORES=3``. No more than three ngspice runs ran at
any time. The run took 29 min 16 s of wall time and 87 min 6 s of CPU (5226 s, of which 5199 s in ngspice), and each
crossing took 24.5 to 29.3 min, since the six shared the three slots. The band sweeps took 236 to 308 s of CPU a
crossing and the tank deck 88 to 215 s. The machine ran one other single-threaded job throughout. In this run the
script called the sampler's sweeps three times a crossing, once for each figure it kept, and the repeated sweeps are
identical. The script now calls them once, which changes no figure and shortens the run. Every bench ran through at
every crossing.

Figures
-------

The columns follow the crossings table. Figures of the band sweeps and the tank are from the extracted osc, the
others from schematics. A figure outside its row is in bold. The start-up margin rows are stated at ss_hot, where the
core is sized for them, and are set here against the crossings as well.

.. list-table::
   :header-rows: 1
   :widths: 27 9 9 9 9 9 9 19

   * - Figure (bench)
     - slow_cold
     - fast_hot_low_supply
     - slow_hot_passives_low
     - slow_hot_passives_low_high_supply
     - fast_cold_passives_high_low_supply
     - fast_cold_passives_high
     - Row
   * - Lowest frequency, GHz (band sweeps)
     - 3.046
     - 3.011
     - 3.092
     - 3.057
     - 2.938
     - 2.927
     - at most 3.12
   * - Highest frequency, GHz (band sweeps)
     - 3.373
     - 3.358
     - 3.398
     - 3.372
     - 3.315
     - 3.303
     - at least 3.28
   * - Least band overlap, % of a fine span (band sweeps)
     - 49.3
     - 52.8
     - 59.5
     - 58.1
     - 43.5
     - 45.6
     - at least 10
   * - Range covered, least margin, MHz (band sweeps)
     - 7.42
     - 9.28
     - 11.42
     - 10.55
     - 6.18
     - 6.67
     - at least 0 (``signoff/osc.toml``)
   * - Largest swing, mV, band 0 (band sweeps)
     - 418
     - 496
     - 593
     - 770
     - 272
     - 297
     - none
   * - Least swing, mV (band sweeps)
     - 327
     - 386
     - 469
     - 583
     - 206
     - 216
     - none
   * - Largest device voltage, V (band sweeps)
     - 1.744
     - 1.738
     - 1.748
     - **1.989**
     - 1.735
     - 1.918
     - at most 1.95, stretch
   * - Start-up margin, least (tank)
     - 2.55
     - 2.33
     - 2.57
     - 2.93
     - 2.06
     - 2.11
     - 2 to 3 at ss_hot
   * - Start-up margin, largest (tank)
     - 2.93
     - 2.72
     - 2.91
     - **3.27**
     - 2.47
     - 2.59
     - at most 3 at ss_hot
   * - Tank Q (tank)
     - 5.99
     - 5.91
     - 6.14
     - 6.00
     - 6.17
     - 6.20
     - none, stretch
   * - Varactor branch Q (tank)
     - 148
     - 166
     - 137
     - 136
     - 174
     - 173
     - at least 40
   * - Bias settling, ns (bias)
     - 106.3
     - 88.7
     - 104.1
     - 80.1
     - 93.9
     - 75.9
     - none
   * - Bias current while off, µA (bias)
     - 4.60
     - 4.08
     - 5.02
     - 5.54
     - 3.78
     - 4.18
     - none
   * - Divider's highest input, GHz (divider)
     - 5.5
     - 8.0
     - 6.0
     - 8.0
     - 7.0
     - 8.0
     - none
   * - Divider margin above the highest frequency, % (divider, band sweeps)
     - 63
     - 138
     - 77
     - 137
     - 111
     - 142
     - at least 10
   * - Divider latency, ps (divider)
     - 1784
     - 1459
     - 1828
     - 1612
     - 1410
     - 1245
     - none
   * - Static phase error, nominal devices, ps (sampler)
     - 6.42
     - 2.46
     - 0.66
     - 2.16
     - 6.30
     - 3.73
     - at most 20 (worst of 30 samples)
   * - Reference-to-replica skew, ps (sampler)
     - 14.16
     - 3.27
     - 10.80
     - 6.09
     - 2.51
     - −1.74
     - none
   * - Swing at the serializer input, mV (outbuf)
     - 1003
     - 880
     - 727
     - 747
     - 1142
     - 1159
     - at least 500
   * - Duty cycle at the serializer input, % (outbuf)
     - 50.00
     - 50.00
     - 50.00
     - 50.00
     - 50.00
     - 50.00
     - 47 to 53
   * - Output buffer current, mA (outbuf)
     - 6.53
     - 5.94
     - 6.06
     - 6.25
     - 6.39
     - 6.48
     - none

Two rows miss at slow_hot_passives_low_high_supply (ss, 1.89 V, 105 °C, low passives), both on the extracted osc:

- startup_margin_high (tank bench). The largest start-up margin is 3.27 against at most 3, on band 16 with the
  fine, proportional and tracking groups full. 66 of the 73 code sets read above 3, and the least is 2.93 on
  band 31 with the groups empty. At the same transistors and passives at 1.71 V the margin lies from 2.57 to 2.91.
- device_stress, a stretch row (band sweeps). The largest device voltage is 1.989 V against at most 1.95, across
  the n-side varactor of proportional unit 0 in the band sweep at the low ends of the groups. The probed varactors
  of fine units 0 and 63, both proportional units and tracking unit 31 read 1.95 to 1.99 V at this crossing, and
  tracking unit 0 reads 1.25 V, with a swing of 770 mV in band 0. At the same transistors and passives at 1.71 V
  the largest is 1.748 V, on the coarse inverter of bit 3.

Every other figure lies inside its row. The range's least margin is the overlap of bands 1 and 2 at every crossing.
The low edge is nearest at slow_hot_passives_low (3.092 GHz, 28.0 MHz below 3.12) and the high edge at
fast_cold_passives_high (3.303 GHz, 22.5 MHz above 3.28). The divider's sweep stops at 8.0 GHz, so 8.0 means that it
divided at every probe and its margin is a lower bound. The largest swing exceeds the 0.55 V budget of the pending
item osc-swing at both slow and hot crossings with low passives (593 mV at 1.71 V and 770 mV at 1.89 V), and the fast
and cold crossings with high passives swing only 272 and 297 mV.

Not run at the crossings
------------------------

The closed loop (bench loop: the settling run, the transistor run of the whole analog top and its lock, count,
sign, duty, swing and power figures) and the phase-domain model (lock, relock, temperature ramps, jitter, bandwidth
and spur) run at the three sign-off corners only. Of the oscillator benches, the start transient, the group sweep
and the spot runs at the other two temperatures are not run either. The output buffer is driven at a fixed swing,
so the serializer input at the oscillator's own swing of each crossing, 272 mV at fast_cold_passives_high_low_supply
included, was not simulated. The sampler figure is the nominal device, without mismatch samples.

Crossings of the ranges
=======================

``make crossings`` (scripts/crossings.py) runs each block's shortest bench once at four crossings of the
specification's process, supply, temperature and passive ranges, outside CI. All figures are from the schematic
(no layout is extracted). Run of 2026-12-22 on the code of the commit that added this page: 10 minutes of wall time,
24 minutes of CPU, the four crossings side by side; every bench ran through, none failed.

=========================  =====  =====  ====  =========
Crossing                   proc.  vdd    °C    res / cap
=========================  =====  =====  ====  =========
slow_cold                  ss     1.71   −40   typ / typ
fast_hot_low_supply        ff     1.71   105   typ / typ
slow_hot_passives_low      ss     1.71   105   low / low
fast_cold_passives_high    ff     1.89   −40   high / high
=========================  =====  =====  ====  =========

========================================  =========  ===================  =====================  =======================  ============
Figure (bench)                            slow_cold  fast_hot_low_supply  slow_hot_passives_low  fast_cold_passives_high  row
========================================  =========  ===================  =====================  =======================  ============
start-up margin, low codes (tank)         2.61       2.39                 2.63                   2.16                     2 to 3
start-up margin, high codes (tank)        2.99       2.77                 2.99                   2.63                     at most 3
tank Q (tank)                             6.05       5.95                 6.21                   6.24                     none
varactor Q (tank)                         52.9       62.2                 51.2                   60.9                     at least 40
bias settling, ns (bias)                  27.1       26.9                 29.1                   23.7                     none
bias current off, µA (bias)               4.60       4.08                 5.01                   4.18                     none
divider's highest input, GHz (divider)    5.5        8.0                  6.0                    8.0                      above fmax
divider latency, ps (divider)             1498       1235                 1560                   1058                     none
sampler static phase error, ps (sampler)  2.25       3.25                 7.25                   6.25                     at most 20
reference-to-replica skew, ps (sampler)   11.8       2.69                 4.84                   3.23                     none
output swing, mV (outbuf)                 1003       880                  727                    1159                     at least 500
duty at the serializer input, % (outbuf)  50.0       50.0                 50.0                   50.0                     47 to 53
output buffer current, mA (outbuf)        6.53       5.94                 6.06                   6.48                     none
========================================  =========  ===================  =====================  =======================  ============

Every figure lies inside its row. The divider's sweep probes 3.3 to 8.0 GHz, so 8.0 means it divided at every probe.
The divider's highest input (5.5 GHz at the slowest crossing) stands against the
oscillator's highest frequency at the sign-off corners (3.44 GHz at most, bench blocks); the oscillator's tuning
range itself was not run at the crossings, since its bench is not among the shortest. The sampler figure is the
nominal device (no mismatch samples) at each crossing. The reference-to-replica skew is largest at slow and cold
(11.8 ps) and enters the static phase error only through the detector's offset, which stayed at 2.25 ps there.

Not run at the crossings: the closed loop (bench loop), the tuning curves and the phase-domain model (bench
blocks), which run at the three sign-off corners only.

# Klavik

Klavik is a 3.2 GHz transmit clock IP for the serializer of a 6.4 Gb/s half-rate link on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 100 MHz reference by 32. A cross-coupled LC oscillator carries four capacitor groups: a 5-bit coarse bank chosen by a band search, a 64-unit fine bank for the integral path, a 2-unit proportional group and a 32-unit tracking bank. When the fine code enters an end zone, the tracking bank steps one unit and the integrator moves by that unit's fine-code equivalent in the same reference cycle, so the phase sees only a fraction of a fine step. That hand-off lets lock follow the die's temperature, and standby keeps every code.

```
 ref 100 MHz ──► sampler (replica-buffered StrongARM + SR latch) ──► retime ──► logic (ref domain)
                   ▲ fb, fbb                                          │ band[4:0] fine[63:0] prop[1:0] track[31:0]
                   │                                                  ▼
 fb 100 MHz ◄── div_tspc ×4 ◄── div_cml ◄──┐
                                  outp/outn ├── osc (pair, tail, coarse, fine, prop, track) ◄── bias
 serializer ◄── outbuf ◄──────────────────┘        │ coil (pi model, outside the drawn block)
```

## Results

Every figure below was made by one run of `bash .ci/run` (which runs `signoff run signoff/klavik.toml`) on a clean clone of the commit "Correct the loop presets from the analog top's own open-loop frequency", from the schematics of the cells. The commits after it change no circuit and no simulation, only what the loop bench prints when the loop has not locked, the pending list and the documents. No layout exists yet, so nothing is extracted, and no figure comes from the phase-domain model, which is not built. Rows that are still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.12 | 3.003 | 2.972 | 3.031 | blocks |
| Highest frequency (GHz) | at least 3.28 | 3.433 | 3.464 | 3.398 | blocks |
| Least band overlap (% of a fine span) | at least 10 | 50.2 | 49.6 | 52.9 | blocks |
| Start-up margin, least over the codes | 2 to 3 at ss_hot | 2.42 | **1.77** | 3.09 | blocks |
| Varactor branch Q at 3.2 GHz | at least 40 | 56.7 | 53.6 | 54.5 | blocks |
| Divider margin above the highest frequency (%) | at least 10 | 133 | 73 | 135 | blocks |
| Largest device voltage (V), stretch | at most 1.95 | 1.860 | 1.770 | 1.944 | blocks |
| Loaded tank Q, stretch | none | 6.38 | 6.27 | 5.99 | blocks |
| Static phase error, worst of 30 samples (ps) | at most 20 | 7.25 | | | sampler |
| Lock spread over the last 20 cycles (ps) | at most 15 | none, no lock | 426 | none, no lock | loop |
| Duty cycle at the serializer input (%) | 47 to 53 | 50.0 | 50.0 | 50.0 | loop |
| Swing at the serializer input (mV, differential peak-to-peak) | at least 500 | 952 | 834 | 1034 | loop |
| Power, with 4 mW for the logic (mW) | at most 50 at tt | 28.5 | 22.7 | 36.3 | loop |
| Banks move after the decision's edge (edges) | one | 1 | 1 | 1 | loop |

The closed loop on transistors does not lock yet at any corner, so the rows lock_typical and lock are open. At tt and ff_cold the decision never changed sign in 67 closed-loop cycles and the phase error stalled or grew (near 155 ps at tt, past 450 ps at ff_cold). At ss_hot the phase crossed zero after 13 cycles and then ran away. The loop bench gives a lock spread only once the loop has reached tracking gear. The oscillator drifts by megahertz over the run (the bias cell settling at tt, and a slow drift after the tracking step at the other corners) faster than the acquisition gains can follow, as `doc/failures.rst` describes. The duty cycle, swing and power come from these same runs, not from a run in lock.

| Group step | tt | ss_hot | ff_cold |
|---|---|---|---|
| Coarse (MHz, least to greatest) | 9.7 to 21.3 | 11.1 to 20.9 | 8.3 to 19.2 |
| Fine (MHz, mean) | 0.425 | 0.431 | 0.417 |
| Proportional (MHz) | 0.076 | 0.059 | 0.087 |
| Tracking (MHz, least to greatest) | 4.25 to 5.60 | 4.31 to 5.58 | 4.15 to 5.58 |
| Nominal reference-to-replica skew in the sampler (ps) | 5.3 | 4.8 | 3.2 |

The start-up margin is the least over three code sets. It is 1.77 at ss_hot at the low codes, so that row is open. The coarse step exceeds the plan's 12 to 16 MHz away from the middle of the range, because it grows with the cube of frequency, and the largest steps are at the major carries. The bands still overlap by half a fine span everywhere.

![Tuning curves at tt](doc/tuning_curves.png)

![Closed-loop phase error at tt](doc/lock_transient.png)

Both plots are made by `scripts/plots.py` from the blocks and loop runs at tt of that sign-off run. The second shows the loop failing to lock: the phase error grows after the loop is released and stalls near 155 ps.

## Use

Two commands do all the set-up on a fresh machine. The first runs the closed loop on transistors at the typical corner, and the second runs the unit tests and then the whole sign-off:

```
make loop
make test
```

`make test` took 94 minutes on 8 cores in the run that made the figures above, well over the 30-minute aim: the loop bench costs about 35 minutes of one core a corner, and the planted fault runs it once more at tt after everything else. `make setup` (which both call) makes a Python virtual environment in `build/venv` with the packages in `requirements.txt`. The machine must provide ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/klavik.toml` runs every bench at the corners of `signoff/klavik.limits.toml` and judges each row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. `signoff sim signoff/klavik.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in SPICE on sky130_fd_pr devices: osc (with its banks in `osc_banks.spice`), bias, div_cml, div_tspc, sampler, retime, outbuf |
| `top/` | Levels above the leaves: coil (pi model), divider, the analog top |
| `rtl/` | Loop filter and the co-simulation top in SystemVerilog |
| `benches/` | The bench driver `klavik.py`, its bench modules and the behavioural stand-ins used to bring the loop up |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
| `tests/` | Unit tests, test cases and the planted fault |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| blocks | Tuning curves with codes stepped inside three running transients, the divider's highest input, start-up margin and tank Q from AC admittances, varactor branch Q, bias current in standby | osc_fmin_ghz, osc_fmax_ghz, band_overlap_pct, group steps, stress_v, div_margin_pct, startup_margin, tank_q, varactor_q, standby_ua |
| loop | A short code sweep for the preset codes, then the whole transistor loop with the RTL in Icarus through d_cosim, from a 60 ps phase error | lock_spread_ps, duty_pct, out_swing_mv, power_mw, bank-move edge, hand-off excursion |
| sampler | fb delay swept across the reference edge in one transient, for each mismatch sample | phase_error_ps, ref_skew_ps |

Every simulation is a single-threaded ngspice run in a folder of its own, and independent runs of a bench go in parallel.

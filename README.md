# Klavik

Klavik is a 3.2 GHz transmit clock IP for the serializer of a 6.4 Gb/s half-rate link on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 100 MHz reference by 32. A cross-coupled LC oscillator carries four capacitor groups: a 5-bit coarse bank chosen by a band search, a 64-unit fine bank for the integral path, a 2-unit proportional group and a 32-unit tracking bank. When the fine code enters an end zone, the tracking bank steps one unit and the integrator moves by that unit's fine-code equivalent in the same reference cycle, so the phase sees only a fraction of a fine step. That hand-off lets lock follow the die's temperature, and standby keeps every code.

```
 ref 100 MHz ──► sampler (replica-buffered StrongARM + SR latch) ──► retime ──► logic (ref domain)
                   ▲ fb, fbb                                          │ band[4:0] fine[63:0] prop[1:0] track[31:0]
                   │                                                  │ bias_en buf_en div_rst_n div_preset[3:0]
                   │                                                  ▼
 fb 100 MHz ◄── div_tspc ×4 ◄── div_cml ◄──┐
                                  outp/outn ├── osc (pair, tail, coarse, fine, prop, track) ◄── bias
 serializer ◄── outbuf ◄──────────────────┘        │ coil (pi model, outside the drawn block)
```

## Results

The figures below are from the schematics (no layout exists yet) or from the phase-domain model, as marked. Each names its run. "loop dev" runs are bench loop run by hand at the named corner with the kit's models composed as signoff composes them (`benches/klavik.py loop --corner`), "blocks r3" runs are `signoff sim signoff/klavik.toml blocks --corner` on the schematic, and the model figures come from the model fed by the sign-off run's blocks measurements at that corner (`model.blocks`, see below). Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.12 | 3.030 | 2.991 | 3.057 | schematic, blocks r3 |
| Highest frequency (GHz) | at least 3.28 | 3.411 | 3.438 | 3.378 | schematic, blocks r3 |
| Least band overlap (% of a fine span) | at least 10 | 64.1 | 60.6 | 66.8 | schematic, blocks r3 |
| Start-up margin, least and largest over every band | 2 to 3 at ss_hot | 2.68, 3.06 | 2.33, 2.59 | 2.90, 3.47 | schematic, blocks r3 |
| Varactor branch Q | at least 40 | 56.7 | 53.6 | 54.6 | schematic, blocks r3 |
| Divider margin above the highest frequency (%) | at least 10 | 135 | 104 | 137 | schematic, blocks r3 |
| Largest device voltage (V), stretch | at most 1.95 | 1.833 | 1.735 | 1.918 | schematic, blocks r3 |
| Static phase error, worst of 30 samples (ps) | at most 20 | 7.25 | | | schematic, sampler bench, `signoff sim` at tt |
| Lock spread over the last 20 cycles (ps) | at most 15 | 2.39 | 1.73 | 1.91 | settling run, CI of 2026-12-22 |
| Model against the settling run, first zero crossing (%) | at most 20 | 0 | 0 | 0 | model and settling run, loop dev |
| Feedback periods not of 32 oscillator cycles | 0 | 0 | 0 | 0 | transistor run, loop dev |
| Decisions or corrections of the wrong sign | 0 | 0 | 0 | 0 | transistor run, loop dev |
| Duty cycle at the serializer input (%) | 47 to 53 | 50.00 | 50.00 | 50.00 | transistor run, loop dev |
| Swing at the serializer input (mV) | at least 500 | 890 | 927 | 762 | transistor run, loop dev |
| Power, with 4 mW for the logic (mW) | at most 50 at tt | 28.7 | 25.2 | 30.0 | transistor run, loop dev |
| Cold-start lock (µs) | at most 50 | 38.9 | 39.1 | 38.8 | model |
| Relock after standby with ±10 °C (µs) | at most 2 | 1.42 | 1.43 | 1.27 | model |
| Integrated jitter, 10 kHz to 50 MHz (ps) | at most 2 at tt | 0.78 | | | model, estimate from simulated device noise |
| Jitter-transfer bandwidth (MHz) | 2 to 4 at tt | **7.1** | | | model |
| Bench logic failures, line coverage, reset unknowns | 0, at least 90%, 0 | 0, 99.2%, 0 | | | RTL in Verilator and Icarus, `signoff sim` logic |

The CI run of 2026-12-22 (a clean clone of the commit that ran the crossings, `bash .ci/run`, see "CI" below) gave every other figure of this table as listed, to the digits shown, at the corners where its rows are judged (the start-up margins at ss_hot only); the lock spread and the model's figures at ff_cold are its own. The loop dev runs are `build/loop/dev/cur4_tt`, `cur4_ss_hot` and `cur6_ff_cold` of the bench as committed; the blocks r3 runs are `build/analog/sim_r3_{tt,ss_hot,ff_cold}`. The model figures at tt and ss_hot were made by `model.blocks` from the blocks measurements of the sign-off run described under "CI" below, with the tuning fit as committed. The model's cold start at ff_cold and its temperature ramps are given by the sign-off run itself. The jitter-transfer bandwidth misses its row: the proportional path with the strong tracking integral puts it near 7 MHz, and a narrower loop lets the oscillator's flicker FM, which comes mostly from the bias reference through the tail, outgrow the detector's noise, so lock drops (see `doc/failures.rst`).

| Group step | tt | ss_hot | ff_cold |
|---|---|---|---|
| Coarse (MHz, least to greatest) | 8.1 to 18.9 | 9.9 to 17.4 | 6.4 to 17.1 |
| Fine (MHz, mean) | 0.426 | 0.438 | 0.417 |
| Proportional (MHz) | 0.080 | 0.068 | 0.083 |
| Tracking (MHz, least to greatest) | 4.14 to 5.71 | 4.18 to 5.67 | 4.04 to 5.70 |

The band sweeps read each band 2 ns after its step, while the tail current that the band trims is still settling, so the coarse steps above carry a few megahertz of error in the sweep's direction. The model therefore takes its group steps from the detail runs on band 16.

`make loop-full` ran the whole analog top on transistors at tt from a 60 ps phase error: the phase crossed zero after 14 reference edges, tracking gear followed from edge 67, and the loop locked with a spread of 1.50 ps over the last 20 cycles and no count error (3128 s of ngspice CPU for 183 reference cycles, run `build/loop/full`). Its drift over the 20 held cycles before release was 0.28 of a fine step.

![Tuning curves at tt](doc/tuning_curves.png)

![Phase noise by source at tt](doc/phase_noise.png)

![Lock transient, settling run and model](doc/lock_transient.png)

`scripts/plots.py` and `scripts/model_plots.py` make the plots from a blocks and a loop run (`make plots`). The lock transient was drawn from a development settling run at tt.

## Use

Two commands do all the set-up on a fresh machine. The first runs bench loop at the typical corner (the settling run and twenty transistor cycles), and the second runs the unit tests and then the whole sign-off:

```
make loop
make test
```

`make setup` (which both call) makes a Python virtual environment in `build/venv` with the packages in `requirements.txt`. The machine must provide ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, Verilator, the SKY130 PDK under `$PDK_ROOT`, and `signoff`. `make loop-full` runs the full transistor settling at every corner, and `make crossings` runs each block's shortest bench at the crossings of the ranges; both are outside CI.

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/klavik.toml` runs every bench at the corners of `signoff/klavik.limits.toml` and judges each row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. `signoff sim signoff/klavik.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in SPICE on sky130_fd_pr devices: osc (with its banks in `osc_banks.spice`), bias, div_cml, div_tspc, sampler, retime, outbuf |
| `top/` | Levels above the leaves: coil (pi model), divider, the analog top and the detector |
| `rtl/` | The logic in SystemVerilog, documented in `rtl/README.md` |
| `model/` | The phase-domain model in NumPy and SciPy, documented in `model/README.md` |
| `benches/` | The bench driver `klavik.py`, its bench modules, the ngspice decks, the stand-ins of the settling run and bench logic |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
| `scripts/` | Plots and the crossings |
| `tests/` | Unit tests, test cases and the planted faults |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| blocks | Tuning in short stepped transients at −40, 27 and 105 °C, the start transient from bias enable, start-up margin over every band, tank and varactor Q from one AC deck, the divider's highest input, the sampler's static phase error, the model's noise, divider and sampler measurements, then the model | range, overlap, group steps, stress_v, start-up margin, tank_q, varactor_q, div_margin_pct, and the model's lock_us, relock_us, ramp_slips, jitter_ps, bw_mhz, ref_spur_dbc, pn_1mhz_dbc |
| loop | A short code sweep that fits the stand-ins, the settling run (behavioural oscillator and dividers, transistor sampler and retime, the RTL through d_cosim) from 60 ps, and twenty cycles of the whole analog top on transistors started in lock, ten in acquisition and ten in tracking gear | lock_spread_ps, model_err_pct, duty_pct, out_swing_mv, power_mw, count_errors, sign_errors |
| sampler | The feedback delay swept over a whole reference period and then around the point where a bang-bang loop would settle, for each mismatch sample | phase_error_ps, ref_skew_ps |
| logic | The RTL in Verilator under cocotb around the model's plant, checked against the Python twin every cycle, and the reset test in Icarus | failures, line_coverage_pct, reset_unknowns |

Every simulation is a single-threaded ngspice run in a folder of its own. No deck sets device bypass.

## CI

`bash .ci/run` checks the tools, runs `make test` and prints `signoff/pending` and its wall time.

The last CI run (2026-12-22, clean clone, empty HOME, 8 cores) took **37 min 20 s** of wall time and 194 min of CPU, against a budget of 30 minutes: set-up and unit tests (214 passed) about 1 minute, the spec group 1265 s, the three planted faults 931 s; it ended SIGNOFF OPEN with only pending rows failing. Each bench prints its runs, CPU and wall seconds; in that run the blocks bench took 1208 to 1263 s a corner, the loop bench 618 to 694 s, a sampler sample 33 s. Every ngspice run takes one of the machine's core slots first (`benches/cores.py`), ranked sampler, loop, blocks, so the benches that signoff starts side by side never run more simulations than cores. The blocks bench at the lowest rank ends the spec group, and the inverted_prop fault reruns the loop bench at two corners after it; the miss stands in `signoff/pending` as ci-wall-time.

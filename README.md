# Klavik

Klavik is a 3.2 GHz transmit clock IP for the serializer of a 6.4 Gb/s half-rate link on SKY130 at 1.8 V. It is a bang-bang digital PLL that multiplies a 100 MHz reference by 32. A cross-coupled LC oscillator carries four capacitor groups: a 5-bit coarse bank chosen by a band search, a 64-unit fine bank for the integral path, a 2-unit proportional group and a 32-unit tracking bank. When the fine code enters an end zone, the tracking bank steps one unit and the integrator moves by that unit's fine-code equivalent in the same reference cycle, so the phase sees only a fraction of a fine step. That hand-off lets lock follow the die's temperature, and standby keeps every code.

```
 ref 100 MHz ──► sampler (replica-buffered StrongARM + SR latch) ──► retime ──► logic (ref domain)
                   ▲ fb, fbb                                          │ band[4:0] fine[63:0] prop[1:0] track[31:0]
                   │                                                  │ bias_en bias_bypass buf_en div_rst_n div_preset[3:0]
                   │                                                  ▼
 fb 100 MHz ◄── div_tspc ×4 ◄── div_cml ◄──┐
                                  outp/outn ├── osc (pair, tail, coarse, fine, prop, track) ◄── bias (tail-gate filter)
 serializer ◄── outbuf ◄──────────────────┘        │ coil (pi model, outside the drawn block)
```

## Results

The oscillator osc is drawn (see "Layout" below), and every bench that uses it simulates its extracted netlist. The other analog blocks are still schematics, and the long runs use the phase-domain model. Each figure below names its source and run. "ci5" is the CI run of 2026-12-22 on a clean clone of ab2fb06 (`bash .ci/run`, 8 cores), whose figures equal those of the committed design, since later commits changed only the bench osc's core rank and time-out, documents and the pending list. The osc run is `signoff run signoff/osc.toml` on the extracted netlist of the committed layout, and the schematic figures in the range table below are `signoff sim signoff/osc.toml osc --schematic` at each corner on the same design. Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.12 | 3.017 | 2.971 | 3.054 | extracted osc, ci5 |
| Highest frequency (GHz) | at least 3.28 | 3.358 | 3.361 | 3.348 | extracted osc, ci5 |
| Least band overlap (% of a fine span) | at least 10 | 54.9 | 53.1 | 57.9 | extracted osc, ci5 |
| Range covered, least margin (MHz) | at least 0 | 9.8 to 10.4 over the three corners, least at ss_hot | | | extracted osc, osc run of 2026-12-22 on the committed layout |
| Start-up margin, least and largest over every band | 2 to 3 at ss_hot | 2.62, 2.99 | 2.28, 2.49 | 2.86, 3.44 | extracted osc, ci5 |
| Varactor branch Q | at least 40 | 155 | 170 | 139 | extracted osc, ci5 |
| Divider margin above the highest frequency (%) | at least 10 | 138 | 108 | 139 | extracted osc, ci5 |
| Largest device voltage (V), stretch | at most 1.95 | 1.832 | 1.740 | 1.921 | extracted osc, ci5 |
| Static phase error, worst of 30 samples (ps) | at most 20 | 7.25 | | | schematic, sampler bench, ci5 |
| Lock spread over the last 20 cycles (ps) | at most 15 | 1.21 | 2.16 | 1.39 | settling run fitted to the extracted osc, ci5 |
| Model against the settling run, first zero crossing (%) | at most 20 | 0 | 0 | 0 | model and settling run, ci5 |
| Feedback periods not of 32 oscillator cycles | 0 | 0 | 0 | 0 | transistor run with the extracted osc, ci5 |
| Decisions or corrections of the wrong sign | 0 | 0 | **10** | 0 | transistor run with the extracted osc, ci5 |
| Duty cycle at the serializer input (%) | 47 to 53 | 50.01 | 50.01 | 50.01 | transistor run with the extracted osc, ci5 |
| Swing at the serializer input (mV) | at least 500 | 890 | 928 | 763 | transistor run with the extracted osc, ci5 |
| Power, with 4 mW for the logic (mW) | at most 50 at tt | 28.2 | 24.5 | 29.8 | transistor run with the extracted osc, ci5 |
| Cold-start lock (µs) | at most 50 | 38.9 | 39.5 | 38.8 | model fed by the extracted osc, ci5 |
| Relock after standby with ±10 °C (µs) | at most 2 | 1.58 | 1.28 | 1.61 | model fed by the extracted osc, ci5 |
| Cycle slips through the temperature ramps | 0 | **1** | **382** | **1** | model fed by the extracted osc, ci5 |
| Integrated jitter, 10 kHz to 50 MHz (ps) | at most 2 at tt | 0.65 | 1.13 | 0.53 | model fed by the extracted osc, estimate from simulated device noise, ci5 |
| Jitter-transfer bandwidth (MHz) | 2 to 4 at tt | **6.5** | | 7.2 | model fed by the extracted osc, ci5 |
| Reference spur (dBc), stretch | at most −45 | −47.2 | −49.9 | −53.5 | model, ci5 |
| Bench logic failures, line coverage, reset unknowns | 0, at least 90%, 0 | 0, 99.2%, 0 | | | RTL in Verilator and Icarus, ci5 |

Three rows miss on the extracted oscillator, and all three stand in `signoff/pending`. The bank gate buses carry 250 to 360 fF of wiring where the schematic had estimated 5 to 10 fF, which divides every bank step down by about a fifth. With the smaller steps the model slips cycles in the temperature ramps (it held lock with no slip on the schematic, with 3 to 6 lock-flag drops), and at ss_hot the transistor run's tracking half cannot bring the phase back across the detector threshold within its ten cycles, so that half holds early decisions only. The jitter-transfer bandwidth misses as it did on the schematic (7.1 MHz there): the proportional path with the strong tracking integral puts it near 7 MHz, and a narrower loop lets the oscillator's flicker FM, which comes mostly from the bias reference through the tail, outgrow the detector's noise (see `doc/failures.rst`).

| Range (GHz) and band overlap (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Schematic, no wiring (bench osc, `--schematic`) | 3.344 to 3.899, 62.0 | 3.290 to 3.922, 59.6 | 3.390 to 3.868, 64.9 |
| Extracted osc (bench blocks, ci5) | 3.017 to 3.358, 54.9 | 2.971 to 3.361, 53.1 | 3.054 to 3.348, 57.9 |

The schematic no longer carries estimated wire loads, so its range lies about 10% above the extracted one, which the fixed capacitors were sized for (`doc/failures.rst`).

| Group step, extracted osc, ci5 | tt | ss_hot | ff_cold |
|---|---|---|---|
| Coarse (MHz, least to greatest) | 8.3 to 12.4 | 9.2 to 14.3 | 7.2 to 11.5 |
| Fine (MHz, mean) | 0.337 | 0.353 | 0.323 |
| Proportional (MHz) | 0.060 | 0.050 | 0.060 |
| Tracking (MHz, least to greatest) | 3.64 to 4.85 | 3.70 to 4.93 | 3.57 to 4.81 |

The band sweeps read each band 2 ns after its step, while the tail current that the band trims is still settling, so the coarse steps above carry a few megahertz of error in the sweep's direction. The model therefore takes its group steps from the detail runs on band 16.

`make loop-full` ran the whole analog top on transistors at tt from a 60 ps phase error, before the layout, on the schematic: the phase crossed zero after 14 reference edges, tracking gear followed from edge 67, and the loop locked with a spread of 1.50 ps over the last 20 cycles and no count error (3128 s of ngspice CPU for 183 reference cycles, run `build/loop/full`). It has not been run on the extracted oscillator.

![Tuning curves at tt](doc/tuning_curves.png)

![Phase noise by source at tt](doc/phase_noise.png)

![Lock transient, settling run and model](doc/lock_transient.png)

`scripts/plots.py` and `scripts/model_plots.py` make the plots from a blocks and a loop run (`make plots`). The tuning curves and the phase noise were drawn from schematic runs at tt before the layout, and the lock transient from a development settling run at tt; they have not been redrawn on the extracted oscillator.

## Layout

osc, the oscillator core with its coarse, fine, proportional and tracking banks, is drawn by `layout/osc.tcl` in Magic from the kit's device generators (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po_0p35) and wired by explicit rectangles. `make layout` writes every cell and `build/layout/osc.gds`; nothing of the layout is committed. The tank's axis is vertical, the p side on the left and the n side mirrored on the right. Four parts are stacked along it:

| Part | Size (µm) | Contents |
|---|---|---|
| osc_track_bank | 296.0 × 111.4 | 32 tracking units in one row, flipped so that track0 to track31 leave at the bottom edge, even codes left and odd codes right; the coupling capacitors in a column each side of the axis and the vvar chains beside them |
| osc_core | 125.4 × 54.5 | the pair as a cross-quad of four 23-finger parts about the axis above the tail in four parts, the fixed capacitors in four rows of 40 fingers each side, the vbias divider, its capacitors and the vvar capacitors at the sides |
| osc_coarse_bank | 109.4 × 99.0 | six coarse bits (XB0 to XB3, and XB4A and XB4B on band4), each with its tank capacitors either side of the switch on the axis, its hold resistors at the outer sides and its tail segment beside them; band0 to band4 leave at the right edge |
| osc_fine_bank | 413.0 × 62.6 | 64 fine and 2 proportional units in one row, proportional units innermost, codes at the top edge; the coupling capacitors and the vvar chains at the middle |

outp and outn run as 4 µm metal5 buses 6 µm apart over the whole stack and are tapped by via4 arrays onto each part's metal4 tank tabs; the coil connects at their top ends, on the cell's edge. vss, vdd, vvar, vbn, vbias and tail join the parts on metal4 trunks at the sides. Every device group keeps the generator's guard ring, tied to vss (substrate) or vdd (nwell). The cell is 486 × 346 µm (0.168 mm²).

`make extracted` runs `signoff extract` and merges each transistor's parallel fingers into one device (`scripts/merge_fingers.py`), which both configurations simulate in place of the schematic. Magic lists one device a finger, and the unmerged netlist made each oscillator run about four times slower. The extraction is capacitance only: 4919 fF of wiring, about 580 fF of it on each tank node and 250 to 360 fF on each bank gate bus.

`signoff run signoff/osc.toml` judges the drawn block alone: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match (605 devices and 109 ports after parallel devices are merged), and the range row on the extracted netlist at every corner. Its planted layout fault (`tests/faults/track_code.patch`, the odd tracking units labelled with their even partners' codes) fails the LVS check.

![osc layout](doc/layout.png)

`doc/layout.png` is made by `make layout-png` (`scripts/layout_png.py`, with the Python that carries KLayout's module, `$PYTHON_EXE`).

## Use

Two commands do all the set-up on a fresh machine. The first runs bench loop at the typical corner (the settling run and twenty transistor cycles), and the second runs the unit tests and then the whole sign-off:

```
make loop
make test
```

`make setup` (which both call) makes a Python virtual environment in `build/venv` with the packages in `requirements.txt`. The machine must provide ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, Verilator, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`. `make test` draws and extracts osc first, then runs `signoff/klavik.toml` and `signoff/osc.toml` side by side. `make loop-full` runs the full transistor settling at every corner, and `make crossings` runs each block's shortest bench at the crossings of the ranges; both are outside CI.

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/klavik.toml` runs every bench at the corners of `signoff/klavik.limits.toml` and judges each row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. `signoff sim signoff/klavik.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in SPICE on sky130_fd_pr devices: osc (with its banks in `osc_banks.spice`), bias, div_cml, div_tspc, sampler, retime, outbuf |
| `layout/` | The Magic script that draws osc |
| `top/` | Levels above the leaves: coil (pi model), divider, the analog top and the detector |
| `rtl/` | The logic in SystemVerilog, documented in `rtl/README.md` |
| `model/` | The phase-domain model in NumPy and SciPy, documented in `model/README.md` |
| `benches/` | The bench driver `klavik.py`, its bench modules, the ngspice decks, the stand-ins of the settling run and bench logic |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
| `scripts/` | Plots, the crossings, the layout picture and the finger merge of the extracted osc |
| `tests/` | Unit tests, test cases and the planted faults |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| blocks | Tuning in short stepped transients at −40, 27 and 105 °C, the start transient from bias enable, start-up margin over every band, tank and varactor Q from one AC deck, the divider's highest input, the sampler's static phase error, the model's noise, divider and sampler measurements, then the model | range, overlap, group steps, stress_v, start-up margin, tank_q, varactor_q, div_margin_pct, and the model's lock_us, relock_us, ramp_slips, jitter_ps, bw_mhz, ref_spur_dbc, pn_1mhz_dbc |
| loop | A short code sweep that fits the stand-ins, the settling run (behavioural oscillator and dividers, transistor sampler and retime, the RTL through d_cosim) from 60 ps, and twenty cycles of the whole analog top on transistors started in lock, ten in acquisition and ten in tracking gear | lock_spread_ps, model_err_pct, duty_pct, out_swing_mv, power_mw, count_errors, sign_errors |
| osc | Two band sweeps of the extracted osc at its corner, tracking bank at its centre code (configuration `signoff/osc.toml`) | coverage_margin_mhz with its three parts, range_low_ghz, range_high_ghz, band_overlap_pct |
| sampler | The feedback delay swept over a whole reference period and then around the point where a bang-bang loop would settle, for each mismatch sample | phase_error_ps, ref_skew_ps |
| logic | The RTL in Verilator under cocotb around the model's plant, checked against the Python twin every cycle, and the reset test in Icarus | failures, line_coverage_pct, reset_unknowns |

Every simulation is a single-threaded ngspice run in a folder of its own. No deck sets device bypass.

## CI

`bash .ci/run` checks the tools, runs `make test` and prints `signoff/pending` and its wall time.

The CI run ci5 (2026-12-22, clean clone of ab2fb06, empty HOME, 8 cores) took **51 min 30 s** of wall time against a budget of 30 minutes: set-up, the layout and its extraction and the unit tests about 1 minute, the spec group of `signoff/klavik.toml` 1425 s, its three planted faults 1620 s; `signoff/osc.toml` runs beside it. In that run the blocks bench took 1327 to 1413 s a corner and the loop bench 836 to 1174 s, on the extracted oscillator, and the inverted_prop fault reran the loop bench at every corner. Every ngspice run takes one of the machine's core slots first (`benches/cores.py`), ranked sampler and osc, then loop, then blocks, so the benches that signoff starts side by side never run more simulations than cores. The bench osc timed out in that run at its lowest rank and now runs first. The miss stands in `signoff/pending` as ci-wall-time. ci5 ended SIGNOFF FAIL: decision_sign missed at ss_hot on the extracted oscillator, which in turn left the inverted_prop fault unjudgeable, and neither was listed yet; both are pending now. The next run, ci6 (clean clone of 9c70527), took 45 min 17 s (spec group 1453 s, faults 1223 s) and ended SIGNOFF OPEN for `signoff/klavik.toml` and SIGNOFF PASS for `signoff/osc.toml`, with every figure equal to ci5's.

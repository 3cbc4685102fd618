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

The oscillator osc is drawn (see "Layout" below), and every bench that uses it simulates its extracted netlist. The other analog blocks are still schematics, and the long runs use the phase-domain model. Each figure below names its source and run. "ci10" is the CI run of 2026-12-23 on a clean clone of 68bc8d1 (`bash .ci/run`, 8 cores, empty HOME). The osc run is `signoff run signoff/osc.toml` in ci10, on the extracted netlist of the committed layout. "ci12" is `bash .ci/run` on a clean clone of cd70496 (2026-12-24, 8 cores, empty HOME), the first run with bench blocks merged into bench loop, stopped after its spec group (see "CI"). Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.12 | 3.021 | 2.974 | 3.058 | extracted osc, ci10 |
| Highest frequency (GHz) | at least 3.28 | 3.361 | 3.363 | 3.351 | extracted osc, ci10 |
| Least band overlap (% of a fine span) | at least 10 | 52.9 | 49.0 | 57.1 | extracted osc, ci10, from stepped sweeps that read each band before it settles, which overstates the overlap |
| Range covered, least margin (MHz) | at least 0 | 9.21 | 8.31 | 10.08 | extracted osc, osc run of ci10 |
| Start-up margin, least and largest over every band | 2 to 3 at ss_hot | 2.62, 2.99 | 2.27, 2.49 | 2.86, 3.44 | extracted osc, ci10 |
| Varactor branch Q | at least 40 | 155 | 170 | 139 | extracted osc, ci10 |
| Divider margin above the highest frequency (%) | at least 10 | 138 | 108 | 139 | schematic divider against the extracted osc, ci10 |
| Largest device voltage (V), stretch | at most 1.95 | 1.834 | 1.742 | 1.922 | extracted osc, ci10 |
| Static phase error, worst of 30 samples (ps) | at most 20 | 5.74 | | | schematic, sampler bench with the last div_tspc, each sample from a ±150 ps window, `signoff sim signoff/klavik.toml sampler --corner tt` of 2026-12-25 (5.69 in ci10, each sample from a survey of the whole period) |
| Whole detector's threshold, nominal devices (ps) | within ±5 | −0.08 | +0.66 | −3.73 | schematic, sampler bench, ci12 (the loop bench's threshold run gave +1.51, −0.06 and −4.19 in ci10) |
| fbb against fb at half the supply (ps) | within 2 | −0.22 | +1.51 | −1.27 | schematic last div_tspc, loop bench's threshold run, ci10 |
| Lock spread over the last 20 cycles (ps) | at most 15 | 4.94 | 6.15 | 3.94 | settling run fitted to the extracted osc, ci10 |
| Model against the transistor run's phase step, first zero crossing (%) | at most 20 | 1.95 | 1.78 | 0.91 | model and transistor run with the extracted osc, ci10 |
| Feedback periods not of 32 oscillator cycles | 0 | 0 | 0 | 0 | transistor run with the extracted osc, ci10 |
| Decisions or corrections of the wrong sign | 0 | 0 | 0 | 0 | transistor run with the extracted osc, ci10 |
| Duty cycle at the serializer input (%) | 47 to 53 | 50.01 | 50.01 | 50.01 | transistor run with the extracted osc, ci10 |
| Swing at the serializer input (mV) | at least 500 | 890 | 928 | 763 | transistor run with the extracted osc, ci10 |
| Power in lock, analog blocks and routed logic (mW) | at most 50 at tt | 41.1 | | | sum of the transistor run's analog power with the extracted osc (24.4 mW, ci10) and the routed logic's 16.73 mW with one net in five switching (flow run of 2026-12-23, see "Logic flow"), not one run |
| Cold-start lock (µs) | at most 50 | 39.2 | 39.3 | 41.2 | model fed by the extracted osc, ci10 |
| Relock after standby with ±10 °C (µs) | at most 2 | 1.11 | 1.44 | 1.23 | model fed by the extracted osc, ci10 |
| Cycle slips and lock-flag drops through the temperature ramps | 0 | 0 | 0 | 0 | model fed by the extracted osc, ci10 |
| Integrated jitter, 10 kHz to 50 MHz (ps) | at most 2 at tt | 0.33 | 0.44 | 0.34 | model fed by the extracted osc, estimate from simulated device noise, ci10 |
| Jitter-transfer bandwidth (MHz) | 2 to 4 at tt | 3.82 | 3.03 | 3.68 | model fed by the extracted osc, ci10 |
| Reference spur (dBc), stretch | at most −45 | −50.0 | −49.0 | −51.6 | model, ci10 |
| Standby current (µA), stretch | at most 20 | **79.2** | **70.3** | **91.4** | whole analog top with the extracted osc, standby run of bench blocks, ci10 (see "Standby current") |
| Bench logic failures, line coverage, reset unknowns | 0, at least 90%, 0 | 0, 97.13%, 0 | | | RTL in Verilator and Icarus, ci10 |

Every binding row of the specification is met at every corner in ci10, and again in ci14 with the same figures of bench loop, except the three rows of the logic's flow (flow_setup, flow_hold, flow_routing), whose bench is not yet run in CI (see "Logic flow"). signoff judges the power row on `loop.power_mw`, which still adds a 4 mW estimate for the logic in place of the routed logic's power (28.4 mW at tt in ci10), and `flow-power` stands in `signoff/pending` until the row takes the flow's figure. The stretch row of the standby current is missed. The transistor run decides both signs in both halves at every corner (tt EELLLLEEEELLLLLLLLLLLEE, ss_hot EEELEELEELLLLLLLLLLLLEE, ff_cold LEEEEEEEEELLLLLLLLLLEEE, the step at the eleventh edge), and in ci10 the planted inverted_prop failed decision_sign at every corner. The code sweep now stops bench loop when a group's step has the wrong sign (the logic assumes that every code raises the frequency), so inverted_prop ends bench loop at its code sweep (a prop step of −0.0551 MHz at tt in `signoff sim` of a patched copy, 2026-12-25) and decision_sign is not measured under it, which signoff does not count as caught, so inverted_prop stands in `signoff/pending`. swapped_feedback puts the nominal detector's threshold at +4946.9 ps at tt (the same kind of run), far outside detector_threshold's ±5 ps. The worst relock is the wake with the first edge 940 ps late after +10 °C at ss_hot (144 cycles), and the lock flag follows within 165 cycles in every relock case.

The bias reference's noise at the tail node and the tank's own sources, from the model's phase noise by source (estimates from simulated device noise, extracted osc, ci10, the same figures as ci8), in dBc/Hz:

| Source | tt, 100 kHz | tt, 1 MHz | ss_hot, 100 kHz | ss_hot, 1 MHz | ff_cold, 100 kHz | ff_cold, 1 MHz |
|---|---|---|---|---|---|---|
| Bias reference through the tail-gate filter | −100.4 | −141.0 | −110.3 | −150.7 | −101.0 | −142.1 |
| Tail device | −93.6 | −120.7 | −101.6 | −126.2 | −95.7 | −122.2 |
| Tank's own sources together (pair, coil, fixed capacitance, banks) | −102.0 | −122.1 | −99.4 | −119.4 | −103.5 | −123.5 |
| All sources, free-running | −92.3 | −118.3 | −97.1 | −118.6 | −94.1 | −119.7 |
| Bias reference below the tank at 1 MHz (dB, bias_margin_db) | | 19.0 | | 31.3 | | 18.6 |

Without the filter the bias reference gave −70.7 dBc/Hz at 100 kHz and −98.1 at 1 MHz at tt, 24 dB above the tank (noise bench on the extracted osc with the cell before the filter, 2026-12-23). The tail device's own flicker, which the gate filter cannot reach, is now the largest source from 100 kHz to 1 MHz.

| Range (GHz) and band overlap (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Schematic, no wiring (bench osc, `--schematic`, 2026-12-22, before the filter) | 3.344 to 3.899, 62.0 | 3.290 to 3.922, 59.6 | 3.390 to 3.868, 64.9 |
| Extracted osc (bench blocks, ci10) | 3.021 to 3.361, 52.9 | 2.974 to 3.363, 49.0 | 3.058 to 3.351, 57.1 |

The schematic no longer carries estimated wire loads, so its range lies about 10% above the extracted one, which the fixed capacitors were sized for (`doc/failures.rst`).

| Group step, extracted osc, ci10 | tt | ss_hot | ff_cold |
|---|---|---|---|
| Coarse (MHz, least to greatest) | 8.4 to 12.3 | 9.5 to 14.6 | 7.3 to 11.0 |
| Fine (MHz, mean) | 0.336 | 0.354 | 0.322 |
| Proportional (MHz) | 0.060 | 0.049 | 0.061 |
| Tracking (MHz, least to greatest) | 3.61 to 4.83 | 3.69 to 4.95 | 3.57 to 4.78 |

The band sweeps read each band 2 ns after its step, while the tail current that the band trims is still settling, so the coarse steps above carry a few megahertz of error in the sweep's direction. The model therefore takes its group steps from the detail runs on band 16. The sweep at fine 0 steps the bands upward and the one at fine 64 downward, so the error widens the band overlaps given above, and they are overstated. The band sweeps run with the tail filter bypassed, as the band search does.

The start transient of bench blocks (ci10) runs from the bias enable with the bypass closed, opens the switch 320 ns later, when a wake would release the divider, and runs 200 ns further. After the opening the frequency holds within a tenth of a fine step after 0 ns at tt and ss_hot and 10 ns at ff_cold (start_hold_ns), and moves by −0.008, −0.006 and −0.038 MHz at most (start_open_drift_mhz). Before the opening it settles from its start by 2.25, 7.33 and −0.42 MHz (start_drift_mhz), which the model carries into cold start and wake. The model's fitted drift at the codes of the lock from −40 to 105 °C is 6.9 MHz at tt, 8.9 at ss_hot and 26.0 at ff_cold, 1.6 to 6.2 tracking steps (ci10).

`make loop-full CORNERS=tt` ran the whole analog top on transistors with the extracted osc and the tail-gate filter, from a 60 ps phase error, on 2026-12-23: tracking gear followed from edge 70, and the loop locked with a spread of 1.59 ps around −13.65 ps over the last 20 cycles and no count error (3611 s of ngspice CPU for 183 reference cycles, 3939 s in all, run `build/loop_full/tt`). Before the layout, on the schematic, the same run had locked with a spread of 1.50 ps (3128 s of ngspice CPU). The other corners were not run.

![Tuning curves at tt](doc/tuning_curves.png)

![Phase noise by source at tt](doc/phase_noise.png)

![Lock transient, settling run and model](doc/lock_transient.png)

`doc/datasheet.rst` is the IP's reference manual: pins, registers, operating modes, and every figure at every corner with its source, in tables that `scripts/datasheet_tables.py` writes into `doc/datasheet_figures.rst` from the spec/table.md and spec/values.csv of a signoff run and the routed logic's `flow/results.json` (`build/venv/bin/python scripts/datasheet_tables.py --spec build/signoff/klavik/spec --run NAME`).

`scripts/plots.py` and `scripts/model_plots.py` make the plots from a run of bench loop, its blocks part and its chain (`make plots`). The tuning curves and the phase noise were drawn from the blocks run of ci10 at tt, on the extracted osc with the tail-gate filter. The lock transient was drawn from the loop bench's trace at tt in ci10: the settling run (stand-in oscillator and divider fitted to the extracted osc) with the model from the same start, and the transistor run's 13 ps phase step (whole analog top on transistors with the extracted osc) with the model from the same state.

## Tail bias

The oscillator's tail mirrors the bias cell's reference diode (XMro) 72:1, and the tank's AM-to-PM conversion turns any noise on the tail current into frequency noise. The reference reaches the tail gate (vbn_osc) through a one-pole low-pass filter of 3.9 MΩ of res_xhigh_po and 29 pF of cap_mim_m3_1 in 16 parts, about 31 pF with the tail gate and its wiring, which puts the pole at 1.3 kHz and gives 57.7 dB at 1 MHz. The pole sits this low because, above it, the resistor's own thermal noise reaches the gate as a current of 4kT/R into the capacitor, and a higher pole would need a much larger capacitor for the same noise at 1 MHz. The filter resistor makes 96% of the bias reference's noise at the tail node at 1 MHz.

A switch across the filter resistor (an nfet_01v8_lvt with a half-size dummy) is closed while the sequencer's output bias_bypass is high: from bias enable through the oscillator start and the whole band search, and at a wake from enable until the divider is released (`rtl/README.md`). While it is closed, eleven copies of the reference branch join the diode, switched at their gates, so that the filter charges at about 0.5 mA and settles through about 1 kΩ, and every band trim settles at once. The bias is settled within 1% 78.5, 129 and 47.5 ns after enable at tt, ss_hot and ff_cold (bias cell alone with the tail device as its load). The standby clamp empties the filter, which is recharged at every wake, because a filter this slow cannot be held through standby. The supply current of the cell is 252 µA in tracking and 743 µA while bypassed at tt.

Two limits of this scheme are known and were not simulated in CI. Closing the bypass while the core already runs, which only a second band search after both banks saturate does, puts the copies' gate charge on pg and upsets every reference for about 100 ns. A mismatch between the copies and the main branch leaves a step on the filter node when the switch opens, which then decays with the filter's time constant of about 120 µs. No mismatch run of the bias cell was made, so its size is not known.

ngspice gives the body of a res_xhigh_po no thermal noise, because the kit model keeps it in a voltage-dependent expression. The noise bench therefore compares every kit resistor of the bias cell with a plain resistor at the corner and adds the missing noise beside it (`doc/failures.rst`).

## Standby current

In standby the sequencer drives bias_en, bias_bypass, osc_en, buf_en and div_rst_n low, keeps div_preset and the codes, and the logic stays clocked, so the reference keeps clocking the sampler and retime. The standby run of bench blocks (`benches/standby_bench.py` with `benches/standby_top.sp`) simulates klavik_analog with its coil at these levels, with band 16, fine 32 and track 16 standing for the codes of a lock, prop at its rest code of one unit and div_preset 8. It starts from the operating point with the reference low, runs four reference periods, and gives standby_ua as the mean supply current over the last three. The first period is left out because the operating point leaves the sampler's SR latch at mid-rail at ss_hot and ff_cold (and the retime's loops at ff_cold), where it reads 87.9 and 223.5 µA. A second run of a copy of the top, in which every block takes vdd through a source of its own, splits the current by block, and the first run probes every resistor with one end on vdd. Both runs together take 16 to 30 s of CPU when run alone, and took 40 s at tt inside bench blocks.

The static current flows in resistive dividers that standby leaves across the supply, and nearly all the rest is the charge that the reference moves in the detector. Outside these dividers no block draws more than 0.3 µA with the reference low, ss_hot included. The figures are from the extracted osc with the other blocks as schematics, at tt from bench blocks (`signoff sim signoff/klavik.toml blocks --corner tt`) and at ss_hot and ff_cold from `python3 benches/standby_bench.py CORNER --oscillator build/extracted/osc_fingers.spice`, both on 2026-12-23:

| Supply current in standby (µA) | tt | ss_hot | ff_cold |
|---|---|---|---|
| osc, vbias divider (XRL1 and XRL2, x236 in the extracted netlist) | 37.05 | 30.56 | 45.33 |
| osc, proportional unit XP0 at code 1 (its XRB, x156 in the extracted netlist) | 9.43 | 7.74 | 11.57 |
| osc, every other device | 0.02 | 0.13 | 0.00 |
| bias, keep-alive divider (XRk1 and XRk2) | 4.55 | 3.75 | 5.58 |
| detector, clocked by the reference | 28.18 | 28.00 | 28.94 |
| divider and outbuf | 0.01 | 0.07 | 0.00 |
| standby_ua, mean with the reference clocking | 79.23 | 70.25 | 91.42 |
| with the reference held low | 51.22 | 42.48 | 62.65 |

The row cannot be met without a change to the drawn osc, whose vbias divider draws 30 to 45 µA by itself, and the detector adds 28 µA. Three changes would bring the top to the keep-alive divider and leakage, under 6 µA at every corner. The vbias divider must be opened in standby, which needs a switch in osc and the layout redone. The detector's clock must stop in standby, for example through a gated copy of the reference from the logic, since a gate in the sampler's reference buffer would upset the match of its three buffers. prop can be driven to 2'b00 in STANDBY, so that neither proportional unit holds its drive low and its divider carries no current.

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

## Logic flow

The logic (`rtl/`, top klavik_ctrl) is placed and routed on sky130hd by the stock OpenROAD-flow-scripts. `make flow` runs `flow/orfs.tcl`, which calls the flow's make with `flow/config.mk` and `flow/klavik.sdc` and works in `build/flow/main`. Synthesis reads the SystemVerilog through slang and maps against ss_100C_1v60, without yosys's resource sharing and full-adder extraction (`doc/failures.rst`). Every repair times the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners together, with a hold margin of 0.1 ns. The core is 477 µm square at 40% utilisation. The repair after the clock tree runs in `flow/post_cts.tcl`, which reads the constraints again once the tree exists, so that the host bus's delays count from the mean clock arrival at the registers. Every delay carries a late derate of 5%.

| Ports | Constraint | Source |
|---|---|---|
| in_vec[0] (clk) | 10 ns clock | the reference |
| in_vec[3] (fb) | 8 ns clock, asynchronous to clk | the feedback of a band 20% fast during the search, read through Gray synchronisers |
| in_vec[2] (early) | 0.13 to 0.35 ns after the falling edge at the port | the retime flop's clock-to-q in ngspice, ff_cold into 5 fF to ss_hot into 20 fF |
| APB and rst_n | 0.2 to 2.0 ns after the mean clock arrival at the registers | host flops on clk, whose dfxtp_1 clock-to-q is 0.20 ns at the fast corner and 0.67 ns at the slow one |
| band, fine, prop, track, the enables, div_rst_n, div_preset, bias_bypass | settled 5 ns after the reference edge at the port, into 0.36 pF | the heaviest bank gate bus of the extracted osc |
| prdata, pslverr, gear, handoff, lock, state | 2.0 ns ahead of the host's edge, into 10 fF | host flops on clk |

The figures below are from `signoff sim signoff/klavik.toml flow` of 2026-12-23, run on 68bc8d1 with the flow's files in the work tree and the bench then listed in `signoff/klavik.toml`, and are timed on the routed netlist with the flow's own SPEF (OpenRCX). The bench took 3230 s of CPU and 3234 s of wall time on one core. The slack is the worst over every path group, ports and asynchronous resets included. The cell count and area leave out the fill and tap cells.

| Figure | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_1v80 |
|---|---|---|---|
| Setup slack (ns) | 0.507 | 2.877 | |
| Hold slack (ns) | 0.330 | 0.209 | |
| Power at 100 MHz (mW) | | | 16.73 |

| Figure | Value |
|---|---|
| Detailed router's violations | 0 |
| LVS of the final GDS in Magic against the final netlist in Netgen | match |
| Cells | 12897 |
| Cell area (µm²) | 97958 |

The worst setup path runs from drift_track's first_raw register into loop_filter's adjustment register. In an OpenSTA session on the same routed design the codes settle 4.28 ns after the reference edge at ss_100C_1v60 (band[4], 0.72 ns inside its budget), while the RTL that bench loop runs through d_cosim drives them 10 ps after the edge, so no loop run carries that delay. LVS compares the GDS with the netlist written again from the final database with its supply pins, which `6_final.v` leaves out (`make flow-lvs`).

The power assumes one net in five switching at each reference edge, with the feedback clock at 100 MHz as in lock (`flow/power.tcl`). The flip-flops draw 4.86 mW of it and the two clock trees 4.56 mW. On the same routed design an activity of 0.05 gives 10.5 mW. The power row of the results table adds the 16.73 mW to the loop run's analog power.

`flow/results.json` holds the routed figures. benches/flow_bench.py rewrites it and fails when its power moves by more than 1% or its cell count changes, so that the file must be committed again.

The figures above come from that one run outside CI. Bench flow is not yet a bench of `signoff/klavik.toml`, because its run of 54 minutes on one core would bring CI to about 90 minutes and has not been run inside a whole CI run, so signoff still reports flow_setup, flow_hold and flow_routing as not measured and they stand in `signoff/pending`. Run alone, `python3 benches/flow_bench.py` runs the flow, the slack and power sessions and the LVS, and prints the figures.

## Use

Two commands do all the set-up on a fresh machine. The first runs bench loop at the typical corner (every block, the model, the settling run and the transistor run), and the second runs the unit tests and then the whole sign-off:

```
make loop
make test
```

`make setup` (which both call) makes a Python virtual environment in `build/venv` with the packages in `requirements.txt`. The machine must provide ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, Verilator, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`. `make test` draws and extracts osc first, then runs `signoff/klavik.toml` and `signoff/osc.toml` side by side. `make flow` runs the logic's flow and `make flow-lvs` the LVS of its last run. `make loop-full` runs the full transistor settling with the extracted osc at every corner (`make loop-full CORNERS=tt` at one), and `make crossings` runs each block's shortest bench at the crossings of the ranges; both are outside CI.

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
| `flow/` | The logic's flow: its configuration, constraints, tree repair, slack, power and LVS scripts, the routed figures (`results.json`) and the quick synthesis (`quick/`) |
| `tests/` | Unit tests, test cases and the planted faults |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| loop | Two parts side by side, each a process of its own (`benches/klavik.py`). The blocks part: tuning in short stepped transients at −40, 27 and 105 °C, the start transient from bias enable through the opening of the tail filter's bypass, start-up margin over every band, tank and varactor Q from one AC deck, the divider's highest input, the sampler's static phase error, the whole analog top in standby, the model's noise (with the tail node's spectrum), divider and sampler measurements, then the model. The chain: a short code sweep that fits the stand-ins, a threshold run of the transistor divider and detector clocked from the stand-in oscillator, the settling run (behavioural oscillator and dividers, transistor sampler and retime, the RTL through d_cosim) from 60 ps, and 23 cycles of the whole analog top on transistors started in lock: ten in tracking gear from the threshold run's threshold, then thirteen after a 13 ps reference phase step on test gains of one prop unit and 0.1 MHz a cycle of integral, which the model is compared with | range, overlap, group steps, stress_v, start_hold_ns, start_open_drift_mhz, start-up margin, tank_q, varactor_q, div_margin_pct, standby_ua, and the model's lock_us, relock_us, ramp_slips (ramp_cycle_slips and ramp_lock_drops apart), jitter_ps, bw_mhz, ref_spur_dbc, pn_1mhz_dbc, bias_margin_db, lock_spread_ps, model_err_pct, duty_pct, out_swing_mv, power_mw, count_errors, sign_errors, and for the record detector_threshold_ps and fbb_skew_ps |
| osc | Two band sweeps of the extracted osc at its corner, tracking bank at its centre code (configuration `signoff/osc.toml`) | coverage_margin_mhz with its three parts, range_low_ghz, range_high_ghz, band_overlap_pct |
| sampler | fb and fbb from a last div_tspc clocked by the stage before it, with the reference and the retime load as in the analog top, nominal devices with the delay swept over a whole reference period and then in three narrower sweeps around the point where a bang-bang loop would settle; each mismatch sample of the sampler, retime and div_tspc from ±150 ps in 15 ps steps and then the nominal run's last two sweeps, since a sample that turns outside that window fails | phase_error_ps, threshold_ps, ref_skew_ps, and for the record fb_skew_ps |
| logic | The RTL in Verilator under cocotb around the model's plant, checked against the Python twin every cycle, and the reset test in Icarus | failures, line_coverage_pct, reset_unknowns |
| hold (outside CI, `make hold`) | With the extracted osc, the code sweep and the presets' restart of bench loop at tt, then the analog top on transistors restarted at the presets with the codes held for 20 reference cycles; it feeds no row of the specification | the drift before release as a share of the fine step (hold_drift_fine_steps), for `loop-release-drift` in `signoff/pending`; not yet run since it left bench loop |
| flow (outside CI, `python3 benches/flow_bench.py`) | The logic through OpenROAD-flow-scripts on sky130hd (`flow/orfs.tcl`), the slack at each corner and the power at typical on the routed design with the flow's SPEF, and the LVS in Magic and Netgen | setup_slack_ns, hold_slack_ns, route_violations, area_um2, cells, power_mw, lvs_mismatches, and for the record the slack at each corner |

Every simulation is a single-threaded ngspice run in a folder of its own. No deck sets device bypass.

## CI

`bash .ci/run` checks the tools, runs `make test` and prints `signoff/pending`, its wall time and its CPU time (the shell's `times`, with every process it waited for).

Every ngspice run takes one of the machine's core slots first (`benches/cores.py`), so the benches that signoff starts side by side never run more simulations than cores. The slots go first to the sampler's runs and osc, whose limits are 10 and 30 minutes a run, then to the loop's chain together with the blocks part's start transient, noise, divider and sampler runs, then to the blocks part's tuning, tank and divider's range, and last to its standby run.

ci14 (2026-12-25, clean clone of 22630ce, empty HOME, 8 cores; the unit tests ran beside its faults group for 5 minutes) took **108 min 19 s** of wall time and 735 min 37 s of user CPU (6 min 45 s of system CPU) in the processes that .ci/run waited for, against ci13's 147 min 12 s and 971 min. It ended SIGNOFF FAIL for `signoff/klavik.toml` on the faults check alone, and SIGNOFF PASS for `signoff/osc.toml`. The spec group passed 25 of 28 items in 4919 s, the three misses being the flow rows, which are pending; bench loop took 4702, 4545 and 4895 s at tt, ss_hot and ff_cold against its limit of 5400 s, and every figure it printed equals ci13's and ci10's at every corner. The sampler's worst sample gave 5.735 ps, and its nominal runs −0.082, +0.655 and −3.727 ps. The faults group passed 2 of 3 items in 1460 s: swapped_feedback failed detector_threshold and gray_synchroniser failed logic_bench, but inverted_prop stopped bench loop at its code sweep at every corner, which signoff does not count, so it stands in `signoff/pending` (`doc/failures.rst`). With that row the same run would end SIGNOFF OPEN. Against ci13 the benches changed in four ways: the hold run left bench loop (`make hold`), swapped_feedback aims at detector_threshold, a part of bench loop that fails stops the other, and each mismatch sample starts from a ±150 ps window (49 reference cycles in three runs instead of 79 in four). The ten costliest runs of ci14's spec group, by ngspice's own analysis time (the sampler's runs print none):

| Run | Corner | CPU s |
|---|---|---|
| start transient (blocks) | ff_cold | 1575 |
| start transient (blocks) | ss_hot | 1431 |
| start transient (blocks) | tt | 1423 |
| impulse-sensitivity noise run (blocks) | ss_hot | 1201 |
| transistor run (chain) | ff_cold | 1088 |
| transistor run (chain) | tt | 1077 |
| transistor run (chain) | ss_hot | 1067 |
| impulse-sensitivity noise run (blocks) | ff_cold | 1032 |
| impulse-sensitivity noise run (blocks) | tt | 954 |
| threshold run (chain) | ff_cold | 805 |

The 91 ngspice runs that print their time took 24758 s. The noise run's 100 steps a cycle stay: a run of the same deck at 50 steps a cycle at tt (2026-12-25, outside CI, nothing else running) took 312 s of CPU against 963 s for the 100-step run in ci13, but moved the impulse sensitivities by up to 90% of the largest and the free-running frequency by −3.09 MHz. ci15 (clean clone of 691cd28) ranked the loop's chain above every run of the blocks part and started the blocks part's nominal sampler run from the samples' window; bench loop failed at ss_hot, where that window missed the detector's flip, and the run was stopped after 76 minutes. Both changes are undone (`doc/failures.rst`).

The CI run ci10 (2026-12-23, clean clone of 68bc8d1, empty HOME, 8 cores) took **67 min 18 s** of wall time against a budget of 30 minutes, and ended SIGNOFF OPEN for `signoff/klavik.toml` (spec 24 of 27 rows, the three misses being the flow rows, which are pending; faults 3 of 3) and SIGNOFF PASS for `signoff/osc.toml`. The spec group took 2334 s and the faults 1623 s. The blocks bench took 2220 to 2495 s of ngspice CPU a corner and the loop bench 1194 to 1418 s of wall time. The machine was not otherwise idle: a one-core run of the logic's OpenROAD flow ran beside the whole of ci10, so ci10 overstates CI's own time. Earlier runs took 59 min 15 s (4cdd103, with a flow run and a blocks bench beside it), 61 min 11 s (ci8, 8ba0fba) and 38 min 26 s (51cd6b6). The miss stands in `signoff/pending` as ci-wall-time.

ci12 (2026-12-24, clean clone of cd70496, empty HOME, 8 cores, nothing else running) was the first run with the blocks part inside bench loop, and it was stopped by hand after 95 minutes, once its spec group had ended in ERROR (11 of 28 items, 5423 s). Bench loop took 5181 s at tt and 5392 s at ss_hot and had not finished at ff_cold after its limit of 90 minutes, so every row judged at ff_cold was not measured. The faults group was not reached. `signoff/osc.toml` ended SIGNOFF PASS. At tt and ss_hot every figure of bench loop that was compared (range, overlap, stress, varactor Q, standby current, lock, relock, lock spread, model agreement, duty and swing) equals ci10's. The same runs took much more CPU in ci12 than in ci10, and no run isolated why. At tt the start transient took 1341 s of CPU, the five tuning runs 389 to 520 s each, the transistor run 1168 s and the hold run 952 s, and the blocks part's ngspice runs and model workers took 6387 s of CPU, against 2220 to 2495 s of ngspice CPU a corner for bench blocks in ci10. In ci12 the sampler's 30 mismatch samples ran from 19:44 to 20:23, several at once at the sampler's rank, and the loop's chain at tt started its threshold run at about 20:20. ci13 (2026-12-24, clean clone of 88b51b8, empty HOME, 8 cores, nothing else running) ranked the sampler's mismatch samples with the blocks part, and ran to the end in **147 min 12 s** of wall time and 971 min of user CPU (8.8 min of system CPU) in the processes that .ci/run waited for. It ended SIGNOFF FAIL for `signoff/klavik.toml` and SIGNOFF PASS for `signoff/osc.toml`. Bench loop finished at every corner (4398, 5014 and 4937 s at tt, ss_hot and ff_cold) and gave every figure of ci10 at every corner, but the 30 mismatch samples and the sampler's nominal run at ff_cold passed the sampler's limit of 10 minutes (spec 23 of 28 items, 5040 s), and both circuit faults passed signoff's 60 minutes for a fault (faults 1 of 3 items, 3632 s). The samples' rank is restored to the sampler's (`doc/failures.rst`). On that machine CI needs the sign-off's CPU to come down before it can pass.

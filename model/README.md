# Phase-domain model

The model runs the loop one reference period at a time. At every rising reference edge the controller twin (`controller.py`, bit-exact with `rtl/klavik_ctrl.sv`) takes the retimed decision and the count of feedback edges of the period that the edge ends, and the plant (`plant.py`) then runs the next period with the twin's registered codes and enables. The plant reads only what the benches measured at the same corner, held in `CornerParameters` (`parameters.py`, a JSON file). `loop.py` closes the loop, `blocks.py` gives the figures of bench blocks and `compare.py` the comparison with bench loop.

## Plant

The oscillator's frequency over a period is a function of the four codes and the temperature. At each measured temperature the tank is fitted as

    1/f^2 = A[band] + S[band] (F[fine] + P[prop]) + T[track]

because 1/f^2 is linear in the tank capacitance. S carries the change of the varactor groups' capacitance with the swing from band to band. The tables are solved jointly by Gauss-Newton on the tuning points at the corner's own temperature, where every band is measured, and codes that were not measured are interpolated in code. The other two temperatures are measured at a few codes only, so there the base table's 1/f^2 (u) is corrected by

    c0 + c1 u + c2 S (F + P) + c3 T + c4 u^2

fitted to their points, and every code keeps the base table's detail. The correction must meet its own points within 1 MHz rms (about a quarter of a tracking step), or the parameters are refused. Between the measured temperatures (-40, 27 and 105 C) the frequency follows the quadratic through the three. After the cold start's lock the log gives each temperature's residual and the drift at the lock's codes (the frequency at each measured temperature, and the span from -40 to 105 C in megahertz and in tracking steps).

After the oscillator is enabled, the mean offset of the measured start transient over each reference period is added, so cold start and wake both see the bank nodes settle. Each offset is taken from the record's settled value, the mean over its last tenth. The record may carry bypass_open_s, the time from the enable at which the bench opened the switch across the tail filter's resistor. The bench opens it at the wake's timing, and the plant then reads the twin's bias_bypass and applies the record as follows.

| Periods after the enable | Offset applied |
|---|---|
| Before the bench's opening | the record as measured |
| From the bench's opening, with bias_bypass low by then (a wake, where it falls with the divider's release, 32 periods after the enable with the register defaults) | the record as measured, to its end |
| From the bench's opening, with bias_bypass still high (a cold start, where it stays high through the band search) | the mean over the period before the opening, held |
| From the first period with bias_bypass low, after a hold | the record after the opening, from its first period |

The part after the opening therefore carries its excursion from the level before the opening on top of that level. A record without bypass_open_s is applied as measured from the enable, whatever bias_bypass does, and so is a switched record for a driver that never asserts bias_bypass. A switch that closes again while the oscillator runs (a second band search) is not modelled.

The phase is kept as the number of oscillator cycles to the next feedback edge. A period of N oscillator cycles fires every feedback edge whose count it passes, 32 cycles apart, and the phase error at the closing reference edge is the nearest feedback edge less the reference edge.

When div_rst_n rises, the divider's first feedback edges follow the divider bench's measurement for the preset in use: the first rising edge n/f + d after the first oscillator edge after the release, where n and d come from the edge measured at 3.2 GHz, so the count follows the oscillator's own frequency. An output that is high in reset first falls in the same way. The wait for the first oscillator edge is uniform over one period, and half a period with noise off.

The sampler calls the feedback early when

    e + d - r < offset + s

with e the oscillator's phase error, d the divider's added jitter, r the reference edge's jitter and s the sampler's input-referred noise, all in seconds. The retime flop delays the decision by one edge, so `Sample.early` is the decision taken at the previous edge.

## Noise

Every noise figure is an estimate from simulated device noise. ngspice's devices are silent in a transient, so the model draws seeded Gaussian sources sized from `.noise`.

| Source | Measured by | In the model |
|---|---|---|
| Oscillator, white | impulse sensitivity h(x) from 22 charge kicks against a kick-free twin, device densities S(x) from `.noise` at 16 bias points of the cycle | edge time a random walk of mean(h^2 S)/2 s^2/s |
| Oscillator, flicker | the same, densities K(x)/f from `.noise` at 10 and 100 kHz | fractional frequency of density mean(h sqrt(K))^2/f, a sum of 13 first-order processes from 1 kHz to 10 MHz |
| Tail node, measured spectrum | densities S(x, f) of the current into the tail node at each bias point and frequency (spectrum_hz, spectrum_a2_per_hz) | fractional frequency of density mean(h sqrt(S(f)))^2, fitted by first- and second-order processes at the same poles, in place of the flicker fit |
| Divider | node noise at each stage's edge, over the edge's slope | white jitter on every feedback edge |
| Sampler | buffer edges as the divider's, the StrongARM's input-referred noise over its integration time | white noise on every decision |
| Reference | a white floor of -150 dBc/Hz | white jitter on every reference edge |

The tank's sources are referred to a current across the tank. The tail device and the bias cell are referred to a current into the tail node and use the tail node's own sensitivity, whose mean over the cycle carries the bias cell's flicker into the phase. The low-frequency noise of the varactor bias (vvar and the bank gate resistors), which would modulate the bank capacitance, is not modelled.

A source that carries a spectrum is fitted by non-negative least squares: a variance for each first-order process, for each second-order process (the same pole applied twice, which follows slopes steeper than 1/f^2, such as the tail filter's) and a white term. The target is the spectrum as the flicker processes see it, with their roll-off outside 1 kHz to 10 MHz, so a 1/f spectrum gives exactly the flicker variances. The spectrum must reach from 1 kHz to 10 MHz, and the fit must meet it within 10% at every frequency from 1 kHz to 50 MHz, or within 10% of a hundredth of the whole oscillator's density where the source lies lower. Otherwise the model fails and names the source. A baseband spectrum cannot show the white noise at the carrier's harmonics, so that share of the white measured at the carrier, mean(h^2 S) - mean(h sqrt(S))^2, is kept as a random walk.

Phase noise is printed for every source at 100 kHz and 1 MHz, together with the tank's own sources summed (pair, coil, fixed capacitance and the coarse, fine, proportional and tracking banks), the tail device and the bias reference. bias_margin_db is the bias reference's level below the tank's own sum at 1 MHz. The bias cell must keep it at 10 dB or more, and no row judges it.

## Figures

| Figure | Run | Definition |
|---|---|---|
| lock_us | cold start from reset release with every noise source | the cycle after which the lock flag stays high and the phase error stays within the lock spread (15 ps peak to peak) around its final mean, confirmed over 2000 cycles |
| relock_us | standby from lock, the temperature moved by +10 C or -10 C during it, the first feedback edge after wake placed 470 ps early or late | the worst of the four, counted from the edge that takes the wake request, with the same rule |
| ramp_slips | cold start at -40 C, then 1 C/ms to 105 C, and the same from 105 C down | every change of the feedback edge nearest each reference edge (less its index) and every drop of the lock flag, both ramps together |
| ramp_cycle_slips, ramp_lock_drops | the same two ramps | the slips and the lock-flag drops apart, each ramp's log line giving the cycle and temperature of the first of each |
| jitter_ps | 2^19 cycles in tracking gear with the device sources only | output edge time integrated from 10 kHz to 50 MHz |
| bw_mhz | 2^19 cycles in tracking gear with the device sources and the reference floor | -3 dB point of the cross spectrum of reference and output edge times over the reference's own spectrum |
| ref_spur_dbc | 2^16 cycles in tracking gear, noise off | largest line of the output phase below half the reference rate, as a sideband level |
| pn_1mhz_dbc | free-running oscillator | the sum of the oscillator's sources at 1 MHz |
| bias_margin_db | free-running oscillator | the tank's own sources summed, less the bias reference, at 1 MHz |

The oscillator's noise, the detector's noise and its offset are measured at the corner's own temperature and are used over the whole ramp, and each ramp's log line says so. Only the tuning follows the temperature.

## Gears

bandwidth_figure also prints each gear's gains and the linear bang-bang estimate of `gears.py`. The gains come from the plant's own steps at the lock's codes: Kp is half the frequency step between an early and a late decision, and Ki is the integrator's step a cycle. The detector is taken as a gain of sqrt(2/pi)/sigma, with sigma the spread of the sampled phase error in the bandwidth run together with the sampler's own noise. A decision moves the proportional path in the period after the next edge and the integral's share of the fine code one edge later, and the estimate carries both latencies. A gear whose proportional step alone moves the phase by more than the detector's jitter in a cycle is outside the linear range. The log also gives the jitter at which the estimate meets the simulated bandwidth, and the damping factor there.

The tracking gear uses one proportional unit of swing on prop (2'b01 early, 2'b11 late) and 72/1024 of a fine unit on the sigma-delta's input, with an integral step of 3/1024 fine unit a cycle. A run of more than 8 decisions of one sign takes the acquisition's integral step until the sign changes, and at that change the integrator gives back the steps it took past the phase's turn (`controller.GIVEBACK`). The table is from the model (`model.blocks.figures`) on the measurements of bench blocks in the CI run of 4cdd103 at each corner, with the logic of 558279b.

| Corner | Detector jitter | Tracking Kp | Tracking Ki | Linear bandwidth | Linear zeta | Simulated bw_mhz | Acquisition Kp, Ki | Wake Kp, Ki |
|---|---|---|---|---|---|---|---|---|
| tt | 0.652 ps | 0.0409 MHz | 0.00102 MHz | 3.83 MHz | 1.25 | 3.82 MHz | 1.04, 0.033 MHz | 5.55, 0.195 MHz |
| ss_hot | 0.851 ps | 0.0423 MHz | 0.00111 MHz | 2.93 MHz | 1.08 | 3.03 MHz | 1.14, 0.036 MHz | 6.09, 0.214 MHz |
| ff_cold | 0.657 ps | 0.0396 MHz | 0.00099 MHz | 3.64 MHz | 1.23 | 3.68 MHz | 1.01, 0.032 MHz | 5.39, 0.189 MHz |

Gains are per reference cycle. The acquisition and wake gears are outside the linear range at every corner, as their proportional steps of 3 and 16 fine units are meant to slew. The gear was chosen from model runs at the three corners over the tracking gear's proportional on the sigma-delta (48 to 88/1024) and its integral step (2 to 4/1024). A swing of one prop unit alone gave 1.5 to 1.9 MHz at tt and two units 3.8 to 4.4 MHz.

## Use

`blocks.figures(measurements, folder)` takes the dicts that bench blocks measured and writes `parameters.json` and `model.json` (traces and spectra for `scripts/model_plots.py`) into the folder. `compare.agreement(fitted, start_phase_error_s, measured_errors_s, release_index)` runs the twin in manual mode on the loop bench's fitted stand-ins, noise off, from the settling run's start. `python3 model/cases.py` writes `tests/cases/corner_*.json`, with `--run` copies them from blocks runs, and with `--tail-filter HZ` passes the bias source of the files already there through `tail_filter`. The committed files carry the filter's pole of 1.3 kHz that way, because their noise was measured on the schematic oscillator before the filter was built. `cases.tail_filter(parameters, corner_hz)` gives the bias source a spectrum made from its own white and flicker through a one-pole low-pass, as a stand-in for measured spectra.

`scripts/model_corner.py CASE FOLDER` runs every figure of a corner from a case file, `--tail-filter HZ` adds the synthetic filter, and `--ramps` runs the two ramps alone, with `--without-source NAME` or `--without-noise KIND` to take one thing out.

## Run time

The two ramps of ramp_slips set the model's time at a corner, 14.5 million reference periods each, which may not be compressed. Twin and plant together cost about 7 us of one core a period, so a ramp takes under two minutes and every figure of a corner about four minutes.

`Loop.run` keeps its own counters in locals, calls `Controller.edge()`, which is `step()` without building an `Outputs` record, and reads the twin's output registers directly. The twin computes an edge in one method on local values, in the order of the RTL's blocks. Registers decoded from the sequencer state are written only when the state changes, and a run of equal decisions is found by shifting and masking the decision history rather than by a scan of every window. The plant draws its noise in blocks of 16384 periods as one tuple a period. It caches the frequency at each measured temperature as plain floats, because the tuning's NumPy scalars give the same values at several times the cost, and it evaluates the tuning's temperature weights itself, in the same order of operations, because a ramp sets the temperature every period.

Bench logic and the unit tests drive the twin through `step()` and the plant through `Plant.step()`. `tests/test_model_speed.py` checks that `Loop.run` gives the same records, registers and phase as that path, with and without a ramp, and that the run-length test agrees with a scan of every window.

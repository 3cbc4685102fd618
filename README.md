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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine. The first runs the closed loop on transistors at the typical corner, and the second runs the unit tests and then the whole sign-off:

```
make loop
make test
```

`make setup` (which both call) makes a Python virtual environment in `build/venv` with the packages in `requirements.txt`. The machine must provide ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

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

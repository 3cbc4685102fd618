# Logic

The logic is clocked by the 100 MHz reference. loop_filter turns each early or late decision of the sampler, retimed on the falling edge, into bank codes. The codes are decoded to thermometer form ahead of one output register, so a decision sampled at reference edge k is read at edge k+1 and moves the banks right after that edge.

## Loop filter

The proportional path drives prop[1:0]. In tracking gear both units follow the decision (2'b11 when late, 2'b00 when early), and in acquisition the group rests at one unit while a proportional term of KP_ACQUIRE fine units rides on the fine code. The integrator holds the fine code with FRACTION_BITS of fraction, and a first-order sigma-delta modulator on the fraction adds one fine unit on each carry. Acquisition gains hold from the rise of run until the first change of the decision's sign, and tracking gains after it.

When the integer part of the fine code enters the top or bottom HANDOFF_ZONE codes, the tracking bank steps one unit toward that end and the integrator moves by HANDOFF_EQUIVALENT (fine units with fraction) the other way in the same cycle, so the oscillator moves by a fraction of a fine step. No hand-off follows within HANDOFF_HOLDOFF cycles of another.

While run is low the integrator, band and track load their presets (fine presets above 63 and track presets above 32 are clamped) and the gear returns to acquisition. rst_n resets asynchronously to band 16, fine 32, track 16, prop 2'b01, acquisition gear.

| Parameter | Value | Unit | Per reference cycle at the feedback edge |
|---|---|---|---|
| FRACTION_BITS | 8 | bits | |
| KP_ACQUIRE | 3 | fine units | 3.75 ps |
| KI_ACQUIRE | 24 | 1/256 fine unit | 0.12 ps per cycle |
| KI_TRACK | 12 | 1/256 fine unit | 0.06 ps per cycle |
| HANDOFF_EQUIVALENT | 2688 | 1/256 fine unit | 10.5 fine units, one tracking unit near the bank's centre at tt |
| HANDOFF_ZONE | 8 | fine codes | |
| HANDOFF_HOLDOFF | 64 | cycles | |

## Co-simulation top

klavik_ctrl has one input vector and one output vector, because Verilator's vlnggen reorders ports and d_cosim connects vectors.

| in_vec bits | Signal |
|---|---|
| 0 | clk (reference) |
| 1 | rst_n |
| 2 | run |
| 3 | early |
| 8:4 | band preset |
| 15:9 | fine preset (integer part) |
| 21:16 | track preset (count of ones) |

| out_vec bits | Signal |
|---|---|
| 4:0 | band[4:0] |
| 68:5 | fine[63:0] |
| 70:69 | prop[1:0] |
| 102:71 | track[31:0] |
| 103 | gear (1 in tracking) |
| 104 | hand-off, high for the reference cycle in which its codes first apply |

d_cosim lists the bits of a vector from the most significant one. Its Icarus shim passes every port as a single 32-bit word and hangs on a wider one, so benches/loop_bench.py compiles a wrapper that splits out_vec into slices of 32 bits at most in the same bit order.

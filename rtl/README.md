# Logic

The logic runs on the 100 MHz reference (clk). It turns the early or late decision of the sampler, retimed on the falling edge, into bank codes, and it sequences the analog blocks from power-up to lock, through standby and back. Every output leaves a flop, and the codes are decoded to thermometer form ahead of that one register. A decision sampled by the sampler at reference edge k is read by the logic at edge k+1 and moves prop, and the proportional step in fine units outside tracking gear, right after that edge. The integral's share of the fine code follows right after edge k+2, because the fine code is formed from the registered integral and residue, and the tracking code and the hand-off flag are delayed by the same edge. The only other clock is the divided feedback (fb), which clocks one counter.

| Module | Function |
|---|---|
| klavik_ctrl | top, one input vector and one output vector for co-simulation |
| regs | APB register block |
| sequencer | power-up, band search and divider preset search, acquisition, equivalent measurement, tracking, standby, wake, failure |
| band_search | 5-bit successive approximation by feedback count, then one count at the chosen band |
| fb_counter | feedback edge counter in the fb domain, read through two Gray synchronisers, one whose first flop samples on the rising edge and one on the falling edge |
| loop_filter | gears, proportional path, integrator and sigma-delta modulator |
| drift_track | hand-off to the tracking bank, measurement and refinement of its fine-code equivalent |
| lock_detect | decision windows for the gear shift, lock and loss of lock, and the run-length boost of the tracking gear's integral step |
| prefix_adder | Kogge-Stone adder whose carry levels are kept through synthesis |
| carry_save | 3:2 carry-save step ahead of a prefix_adder |

Every module has `timescale 1ns/1ps and compiles in Icarus (`iverilog -g2012`) and in Verilator (`--cc -Wall`) without a warning. model/controller.py is a bit-exact twin of klavik_ctrl at the reference edges, and bench logic compares the two at every edge.

## Ports of klavik_ctrl

| in_vec bits | Signal |
|---|---|
| 0 | clk, the reference |
| 1 | rst_n, asynchronous reset, low active |
| 2 | early, the retimed decision (1 when the feedback edge came before the reference edge) |
| 3 | fb, the divided feedback clock |
| 4 | psel |
| 5 | penable |
| 6 | pwrite |
| 14:7 | paddr[7:0], byte address |
| 46:15 | pwdata[31:0] |

| out_vec bits | Signal |
|---|---|
| 4:0 | band[4:0], binary |
| 68:5 | fine[63:0], thermometer |
| 70:69 | prop[1:0], thermometer |
| 102:71 | track[31:0], thermometer |
| 103 | gear, 1 in tracking gear |
| 104 | handoff, high for the reference cycle in which a step of the tracking bank first shows on track, together with the fine code that carries it |
| 105 | lock |
| 106 | bias_en |
| 107 | osc_en |
| 108 | buf_en |
| 109 | div_rst_n |
| 113:110 | div_preset[3:0] |
| 145:114 | prdata[31:0] |
| 146 | pslverr (pready is always 1) |
| 151:147 | sequencer state |
| 152 | bias_bypass |

Verilator's vlnggen reorders ports, and d_cosim connects vectors, hence the two vectors. d_cosim lists the bits of a vector from the most significant one. Its Icarus shim passes every port as one 32-bit word and hangs on a wider one, so a wrapper there must split both vectors into slices of 32 bits at most.

After rst_n every output is known: state OFF, every enable and bias_bypass low, div_rst_n low, band 16, fine 32, track 16, prop 2'b01, and gear, handoff, lock, prdata and pslverr low. The feedback counter is also cleared while div_rst_n is low, when fb has no edges, so its reset is released with no removal hazard.

## Registers

APB runs on the reference clock with presetn as rst_n. Read data and pslverr are registered in the setup phase and held through the access phase. An address that is not listed returns pslverr and is not written. Writes to STATUS and CODES are ignored.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] enable | 0 | a cold start begins when set, and clearing it turns everything off |
| | | [1] standby | 0 | standby request, held as pending until the loop is in tracking gear |
| | | [2] manual | 0 | with enable, start from PRESET and DIVIDER with no search and no measurement |
| | | [3] hold | 0 | codes held while set |
| 0x04 | PRESET | [4:0] band, [14:8] fine, [21:16] track | 16, 32, 16 | codes of a manual start, fine in whole units up to 64 and track up to 32 (larger values are clamped) |
| 0x08 | DIVIDER | [3:0] preset | 0 | divider preset, written by the preset search at cold start and used at every release (the search's choice wins over a write in the same edge) |
| 0x0C | GEAR | [1:0] gear override | 0 | 0 automatic, 1 acquisition, 2 tracking, 3 wake |
| | | [2] gain override | 0 | the gains below replace those of the gear in use |
| | | [12:8] proportional gain | 0 | fine units, used in acquisition and wake gear |
| | | [25:16] integral gain | 0 | 1/1024 fine unit a cycle, used in every gear with no run-length boost |
| 0x10 | EQUIV | [15:0] | 10752 | fine-code equivalent of one tracking unit in 1/1024 fine unit (a write wins over a measured or refined value in the same edge) |
| 0x14 | STATUS | [4:0] state, [5] lock, [6] gear, [7] standby pending, [8] failure, [9] band valid | | read only |
| 0x18 | CODES | [4:0] band, [14:8] fine, [17:16] prop, [29:24] track | | read only, counts of ones as driven, except track, which is the tracking count that the track output shows one edge later |
| 0x1C | TIMING | [7:0] bias wait, [15:8] oscillator wait | 20, 10 | reference cycles from bias_en to osc_en, and from osc_en to the divider's release |

The gear override acts on the gains only. The automatic gear keeps following its own rule underneath, and the sequencer reads the gear in use, so an override to tracking lets a manual run reach TRACK and flag lock. Band valid is set by a successful search or a manual start. A bench that starts the loop from settled node voltages can write TIMING to 0, which releases the divider three edges after the write of CTRL.

## Sequencer

| State | Code | Enables | Leaves when |
|---|---|---|---|
| OFF | 0 | none | enable is set; the codes are loaded (mid codes, or PRESET in manual mode) |
| BIAS | 1 | bias, bypass | the bias wait has passed |
| OSC_START | 2 | bias, bypass, oscillator, buffer | the oscillator wait has passed; the divider is released on this edge with the DIVIDER preset |
| BAND_SEARCH | 3 | bias, bypass, oscillator, buffer | the search ends (FAILURE if it failed) |
| PRESET_SEARCH | 4 | bias, oscillator, buffer | all 16 presets are tried (FAILURE if none fits) |
| ACQUIRE | 5 | bias, oscillator, buffer | at cold start, the acquisition window holds (MEASURE); after the measurement, and in manual mode, the gear reaches tracking (TRACK) |
| MEASURE | 6 | bias, oscillator, buffer | both tracking steps are measured (ACQUIRE), or a step's change comes out at or below zero (FAILURE) |
| TRACK | 7 | bias, oscillator, buffer | a standby request in tracking gear (STANDBY) |
| STANDBY | 8 | none | the request is cleared |
| WAKE_BIAS | 9 | bias, bypass | the bias wait has passed |
| WAKE_OSC | 10 | bias, bypass, oscillator, buffer | the oscillator wait has passed; the divider is released with the DIVIDER preset |
| WAKE | 11 | bias, oscillator, buffer | the gear reaches tracking (TRACK) |
| FAILURE | 12 | none | enable is cleared |
| HOLD | 13 | bias, oscillator, buffer | hold is clear (ACQUIRE, manual mode only) |

The bypass (bias_bypass) closes the switch across the resistor of the tail-gate filter in the bias cell, so that the filter node settles through the switch while the bias starts and while the band search moves the band, which also trims the tail. Like bias_en it is registered from the next state. It opens on the edge that starts the preset search and, at a wake, on the edge that releases the divider. The filter is in place in every state that runs the loop.

Clearing enable returns every state to OFF. The loop runs in ACQUIRE, MEASURE, TRACK, WAKE and HOLD from the second edge after the divider's release, because the decision read at the first edge was sampled before the first feedback edge. While hold is set, and in every other state, the integrator and both banks hold their codes, prop rests at one unit and the fine code carries no dither. Standby keeps band, fine, track and the equivalent, and the logic stays clocked. A standby request in FAILURE is not pending and changes nothing.

When the integrator and the tracking bank sit at the same end for 64 running cycles, the band search runs once more from the mid codes, with the bypass closed again. A second such saturation ends in FAILURE.

### Band search

The search starts at band 16 and tries each bit from the top. Every trial waits 8 cycles and then counts feedback edges over 512 reference cycles, where 512 edges is exactly 3.2 GHz and one count is 6.25 MHz. A band that counts 512 or more loses its bit, so the search ends at the highest band that runs slow. The chosen band is then counted once more. The search fails when it ends at band 31 with fewer than 508 edges or at band 0 with more than 516, since the fine and tracking banks cannot pull in more than that from an end band. Otherwise the residual r of the last count (edges less 512, clamped to ±16) sets the tracking code to 16 − ⌊(21 r + 8)/16⌋, which takes up the residual at about 4.8 MHz a tracking unit and leaves the oscillator within a few megahertz of the target. A cold start spends 6 × 520 cycles (31.2 µs) in the search.

### Divider preset search

With the codes held, each trial holds the divider in reset for two edges with preset p, releases it on the next edge, and notes the decision read two edges after the release, which the sampler took at the first reference edge after it. The feedback count read one edge later tells whether a feedback edge had risen before that reference edge. A trial is late-rising when no edge had risen, so the rising edge came after the reference edge. Each preset step moves the first feedback edge by one div_cml period (625 ps), and 16 steps cover one reference period, so one or two presets are late-rising. After all 16 trials the lowest late-rising preset next to an early one is chosen, else the lowest late-rising preset, and the divider is released once more with it before the loop starts. The first feedback edge then follows the reference edge by less than one preset step plus the divider's release uncertainty. The choice does not depend on which way the preset moves the edge, and a change of the decision at the falling edge of fb is never taken, because a falling edge behind the reference edge always has a rising edge counted before it. No late-rising preset ends in FAILURE. The search takes 83 cycles.

A late-rising preset exists only when the latency from the divider's release to its first rising feedback edge at preset 0 is longer than one preset step (625 ps). That latency is the wait for the first div_cml edge after the release, the ripple through the converter and the four TSPC stages, and the capture offset of the feedback counter. The latest preset then puts its first edge 15 steps later, past the sampled reference edge 10 ns after the release. With a shorter latency every trial counts an edge before the reference edge and the cold start ends in FAILURE. The divider bench measures this latency at each corner, and it must stay above 625 ps with margin. In the corner files of tests/cases the first rise at preset 0 comes 1.27 ns (tt), 1.59 ns (ss_hot) and 1.05 ns (ff_cold) after the release.

A wake releases the divider with the same preset but a new wait for the first div_cml edge, so its first feedback edge lands anywhere from half an oscillator period early (−310 ps) to one preset step and half a period late (+940 ps).

## Loop filter

The integrator holds the fine code in 1/1024 unit (FRACTION_BITS = 10), from 0 to 64 units. Each running cycle it steps by the integral gain toward the decision (down when early) and adds the adjustment registered at the edge before, which carries the hand-off offset, the gear-shift correction and the measurement's steps. The sum is clamped to 0 and 64 units. A first-order sigma-delta modulator on the registered fraction adds one fine unit on each carry, and where the integrator is clamped the fraction is zero, so the residue holds. In acquisition and wake gear the proportional gain rides on the fine code in whole units and prop rests at one unit. In tracking gear prop carries the proportional path (2'b11 when late, 2'b01 when early), one proportional unit of swing, and KP_TRACK (72/1024 of a fine unit) is added to the modulator's input when late and taken from it when early. The modulator's signal transfer is one, so that part acts at once, and its carry then runs from −1 to +2 units. The prop bank has no step between one and two units, which gave 1.5 to 1.9 MHz and 3.8 to 4.4 MHz of bandwidth at tt.

| Gear | Proportional | Integral (1/1024 unit) | At the 100 MHz edge |
|---|---|---|---|
| wake | 16 fine units | 576 | 20 ps a cycle, and 0.24 MHz a cycle |
| acquisition | 3 fine units | 96 | 3.75 ps a cycle, and 0.12 ps a cycle per cycle |
| tracking | one prop unit of swing and 72/1024 fine unit | 3, or 96 during a run of more than 8 | 0.13 ps a cycle, and 0.003 ps a cycle per cycle |

A decision moves prop and the proportional step in fine units right after the next edge, and the integral's share of the fine code one edge later. The tracking gear's integral step is set for its damping and is too slow to absorb the residual of a gear shift, a wake or the measurement. A decision in tracking gear that extends a run of one sign past 8 decisions therefore steps the integrator by the acquisition gain, until the sign changes. At the sign change that ends a boosted run of T boosted steps the integrator gives back the steps taken past the phase's turn, 96 T (T + 22) / (2 (T + 11)) in 1/1024 unit (a table built at elaboration, T saturating at 63), because the phase grows for the 8 decisions before the boost and the decision's latency, and the ramp would otherwise leave the integrator as far past the right code as it started before it. Steady tracking does reach the boost: runs longer than 8 come 14 to 35 times in 10^4 cycles in the model at tt. The gain override replaces the boosted step and turns off the give-back and KP_TRACK.

The wake gains pull in a first edge up to 940 ps late against 10 °C of drift (3 MHz) and the oscillator's start transient. With the integral path one edge later, the wake gear's former integral step of 768 left the integrator a few units off at the shift to acquisition in some wakes, and lock came up to 300 cycles after the wake. A step of 576 flagged lock within 192 cycles in each of 192 wakes of the bench's wake case (16 seeds, three corners, four wakes), against 26 later than 200 cycles with 768 (doc/failures.rst). The tracking gear's proportional step, one prop unit, must stay at or above about 0.045 MHz at every corner. With 0.03 MHz, a fine unit of 0.3 to 0.4 MHz and an oscillator walk of 0.2 ps a cycle, runs of more than 32 decisions drop lock in steady tracking. The corner files give 0.045 MHz at band 0 at ss_hot, at that bound.

The gear starts in wake after the preset search of a cold start and after a standby, and in acquisition in manual mode. Wake gear shifts to acquisition when the newest 16 decisions hold at least 4 sign changes, between 6 and 10 early ones and no run of one sign longer than 8, after at least 16 cycles in the gear. Acquisition shifts to tracking when the newest 32 decisions hold at least 8 sign changes, between 14 and 18 early ones and no run longer than 8, after at least 32 cycles in the gear, and only at a decision of the other sign than the one before it. The acquisition gear's limit cycle swings the phase by several picoseconds, and the tracking gear removes a phase offset only at about 0.13 ps a cycle, so a shift at the limit cycle's peak left up to 16 ps to work off after a wake. At cold start that shift waits until the equivalent has been measured. A shift is registered at the edge whose window holds and takes effect one edge later, together with its correction, which reaches the integrator through the adjustment at that same edge. The window does not shift a second time while a shift is pending.

A loop whose integrator is off by e fine units with a proportional step of P units settles to a decision sum (late less early) of −N e/P over a window of N decisions. At every automatic shift the integrator therefore takes the mean code applied over the window, moving by P (late − early)/N units, with the proportional gain of the gear being left. The count of early decisions alone bounds the error at the shift to an eighth of the proportional step, which left tracking gear with up to 3/8 unit to slew and runs of 10 to 30 decisions after the shift. What remains after the correction comes from the phase's drift across the window, a few tenths of a unit at most. No correction is made while GEAR overrides the gear. Tracking gear falls back to acquisition on a loss of lock, once lock has been flagged or once the gear has held for 64 cycles.

## Hand-off and its equivalent

A hand-off is decided when the registered integral is in the top or bottom 8 fine units. It is applied at the next edge, where the tracking count steps one unit toward that end and the integrator moves by the equivalent (EQUIV) the other way through the adjustment. The track output and the handoff flag follow one edge after that, together with the fine code that carries the step, so the hand-off stays hitless. No hand-off is decided while one is pending, and hand-offs are at least 64 cycles apart. In wake gear the zones are 16 units wide, as wide as the proportional step, so that step is never clipped at an end of the fine bank, and hand-offs may follow each other after 8 cycles, so the tracking bank keeps up with the integrator while a wake pulls in.

The integrator is summed over blocks of 64 running cycles, and the blocks restart on the edge that applies a step of the tracking bank, the first edge whose integral carries it. A settled value is the sum of the second and third blocks after a restart, so it starts 64 cycles after a step and spans 128 cycles. The sums of a block are registered on its last edge and evaluated at the next one, so the measurement's steps and the updates of EQUIV come one edge after a block ends.

At cold start, once the acquisition window first holds, the gear stays in acquisition and MEASURE takes the settled value as reference. It then steps the tracking bank by one unit (up when the integrator is in the upper half), applying the current equivalent. The change of the settled value after the step is the first measurement, and it sizes the step back the other way, which is then nearly hitless. The mean of both changes is written to EQUIV, and ACQUIRE resumes until the gear shifts to tracking. The measurement takes 576 cycles and comes before the first lock flag. A first change or a mean at or below zero ends the cold start in FAILURE.

The measurement is made in acquisition gear because tracking gear, with its small steps, answers a step whose design equivalent is 20% or more off with an oscillation of several fine units over several hundred cycles that hardly decays. The mean of both changes was then 15 to 33% off for design values 37% low and 60% high. Acquisition gear settles from a step 60% off within two blocks. Its proportional path biases the settled integrator by a few tenths of a unit, but the bias is the same before and after a step and cancels in the change. With design values from 47% low to 45% high the measured equivalent is within 1.6% of the plant's in the model at every corner.

After every automatic hand-off, in either gear, the residual of the settled integrator refines EQUIV by half of its error. The hand-off is used only if the two blocks before it and the second and third blocks after it each differ by at most a quarter of a fine unit on average, and if exactly 192 feedback edges were counted over the 192 cycles after it. Hand-offs during acquisition, while the integrator still ramps, therefore leave EQUIV alone. A refined equivalent at or below zero is not written.

In lock the feedback edge sits on the reference edge, so the rising-edge synchroniser reads the count as it changes and would miss the 192 about half the time. The refinement and the lock windows therefore read the count through a second synchroniser whose first flop samples on the falling edge, half a period from the locked feedback edge. The band and preset searches keep the rising-edge one.

## Lock

Lock is flagged in TRACK with the tracking gear when the newest 64 decisions hold between 28 and 36 early ones, at least 16 sign changes and no run of one sign longer than 8, when neither the integrator nor the tracking bank has been at an end during those cycles, when the loop has been in tracking gear for at least 12 cycles, and when the last block of 64 running cycles counted 64 ± 1 feedback edges, read through the falling-edge synchroniser. The first block starts two cycles after the loop, because the synchronisers show the count up to two cycles late. A block that started with the loop read 62 or 63 edges and held the first lock flag back by a whole block.

Lock is lost when the integrator and the tracking bank sit at the same end, when a block counts more than one edge away from 64, when a run of one sign exceeds 32, or when the 64-decision window holds fewer than 8 or more than 56 early ones. These wider limits keep the flag through the transient of a hand-off within a few percent of its equivalent, and while the tracking gear follows a fast drift. Its integral step of 3/1024 unit, about 1.2 kHz a cycle, must run two decisions of one sign to one of the other to follow 400 Hz a cycle, the drift that the bench's hand-off cases use to reach a zone, so limits of 16 and 48 dropped the flag there. The feedback count is what keeps a beat near lock from flagging lock, since a fast beat keeps the decisions balanced and the runs short.

The first lock after a wake allows runs of up to 24 decisions and needs only 4 sign changes. Both gear shifts have by then shown a settled phase, and the tracking gear's small steps give runs of 10 to 30 decisions for a microsecond or two after the shift while the phase moves by a few picoseconds. In steady tracking, too, only about 40% of the 64-decision windows meet the limits of 8 and 16 in the model, against 97% for limits of 16 and 8. The 12 cycles in tracking gear keep a frequency error left at the shift from being flagged as lock before it shows. Such an error grows a run of one sign past 8 decisions within about 10 cycles, and the run then holds the lock window back until the phase has settled. With 0.3 MHz left at the shift the flag came 2 edges after the shift and dropped 60 cycles later, before this condition. A window of 32 cycles delayed the first lock after a wake past 200 cycles in 31 of 192 wakes, and one of 8 let the flag come before the run.

## Timing

The logic must fit one reference period at the slow corner with a 5% derate. early leaves the retime flop at the falling reference edge, 5 ns before the logic's edge, so it only selects. Every next state that depends on the decision is formed twice from registered state, with both sums and both clamps, and early picks one of the two ahead of the flop. The decision-dependent outputs of lock_detect come as pairs for the same reason, [1] for an early decision and [0] for a late one. The candidates are kept through synthesis, because abc otherwise merges early into the clamps and decoders.

Every wide add is a prefix_adder, whose carry levels are kept because abc folds an unkept tree back into a ripple chain of about 0.9 ns a bit at the slow corner. Sums of three or more terms pass through carry_save steps ahead of one carry-propagate add. A clamp or a sign test is formed from a sum of its own beside the value rather than from the value. The state decodes and compares that would head the long paths are registered from next-state values, so they hold the same value at every edge.

| Module | Register | Holds |
|---|---|---|
| sequencer | run, measure, hold_acquisition, noted | the decodes of the state (noted is the preset search's noting step) |
| loop_filter | adjustment | hand-off offset, shift correction and measurement step, added to the integral at the next edge |
| loop_filter | shift_pending | a shift decided at this edge, applied at the next |
| loop_filter | kp, kp_negative, kp_gear, ki_gear, boostable, shift_ready | the gains of the gear in use, and a shift's gear and dwell conditions |
| loop_filter | auto_wake | the automatic gear's wake decode |
| loop_filter | giveback, giveback_negative, boosting | the give-back of the boosted count in both signs, looked up in a table built at elaboration, and whether a boosted run is open in tracking gear |
| lock_detect | early15, early31, early63, changes14, changes30, changes62 | running counts over the newest 15, 31 and 63 decisions |
| lock_detect | steady, filled15, filled31, filled63, run_wake, run_lost, long_age, wake_age, long_in16, long_in32, long_in64, wake_in64 | whether the loop ran at the last edge, and the fill, run-length and run-age compares |
| lock_detect | boost, wake_negative, wake_double, wake_quadruple, slow_negative, slow_double, slow_quadruple | the boost and the decoded shift_late of this edge, for either decision |
| lock_detect | count_lock, count_loss | the feedback count of the last block against its limits |
| lock_detect | target | the Gray codes of the counts that end a block within the loss limits, formed when the block starts |
| drift_track | pending_up, pending_down, applied | a hand-off decided, and applied |
| drift_track | ended, pair_ended, settled_after, count_end, change, first_raw | stage one of the block arithmetic |
| drift_track | holdoff_clear | holdoff at zero |
| fb_counter | fall_first, fall_second | the falling-edge synchroniser |

The boost that lock_detect registers leaves out whether the loop runs at its edge, since every reader is gated by run. A shift corrects only with shift_late at 0, ±2 or ±4, because shift_ok bounds the early count, so the correction is kp or −kp shifted and lock_detect passes shift_late decoded. An elaboration error guards SHIFT_SUM and WAKE_SHIFT_SUM against larger values.

`make timing-quick` synthesises the RTL with Yosys (read_slang, synth -flatten, dfflibmap and abc -D 10000 on sky130_fd_sc_hd__ss_100C_1v60) and times the netlist with OpenSTA at the slow and typical corners (flow/quick). abc runs with -constr (flow/quick/abc.constr) so that it buffers and sizes the mapped gates, as the flow's repair would, and without the lpflow cells. The SDC has a 10 ns clock on in_vec[0], `set_timing_derate -late 1.05`, early's input delay of 0.5 ns from the falling edge, 2 ns on the other inputs from the rising edge, and fb (in_vec[3]) as an 8 ns clock of its own, asynchronous to clk, so that the Gray synchronisers are not timed as data. Clocks are ideal, inputs ideally driven and there are no wires. The target is a setup slack of at least 1.5 ns for both figures at ss_100C_1v60. The quick synthesis gave:

| Corner | Register to register | early |
|---|---|---|
| ss_100C_1v60 | 1.037 ns | 2.102 ns |
| tt_025C_1v80 | 4.560 ns | 3.252 ns |

At tt_025C_1v80 the worst register path is the half period from the falling-edge synchroniser's first flop to its second. At ss_100C_1v60 it runs from the rising-edge synchroniser's second flop through the Gray decode of the feedback count into the band search's band register, and its 1.037 ns are short of the 1.5 ns kept for wires. The netlist has 13695 cells and 93152 µm² at ss_100C_1v60. early's slack is set by the buffer tree that abc builds for its selects, over 200 loads, and moved between 1.431 and 2.226 ns across edits elsewhere in the RTL. The worst register path moves with abc's mapping as well, because abc maps the whole design at once against a loose target. Equivalent versions of loop_filter moved it between 0.887 and 1.864 ns, and the worst path was as often a Gray decode in band_search or lock_detect, or the sequencer's timer compare, as a path of loop_filter. With the lock window's changes alone the worst path became the falling-edge count's decode, the block's subtraction and its compare into count_lock (1.393 ns). The block's end now compares the synchroniser's Gray count for equality with Gray targets formed when the block starts, which gave 1.717 ns and 1.625 ns at ss_100C_1v60. Adding the sign-change condition to the shift into tracking gear, one AND of registered bits, then moved the worst path to the band search at 1.037 ns. These figures come from the quick synthesis with no wires and are not the flow's.

## Bench logic

benches/logic_bench.py builds klavik_ctrl in Verilator with line coverage and runs the cases of benches/logic/cases.py under cocotb. Each case closes the RTL's loops around the model's plant (model/plant.py) with the corner parameters of tests/cases, steps the twin on the same decisions and feedback edges, and compares every output at every edge. Seeds are fixed and every limit is a cycle count. The driver then runs the reset test of benches/logic/reset_tb.sv in Icarus, which counts the bits of out_vec that are X or Z after a reset taken with every input unknown.

| Figure | Meaning |
|---|---|
| failures | failed checks over every case |
| line_coverage_pct | Verilator line coverage of the RTL over the cases |
| reset_unknowns | out_vec bits that are X or Z after reset in Icarus |

Every case also counts as failed any edge where the RTL and the twin differ, where a code leaves thermometer form, where lock is flagged outside TRACK and tracking gear or with the phase more than 50 ps off, where standby is entered from anything but tracking gear, or where bias_bypass is closed outside BIAS, OSC_START, BAND_SEARCH, WAKE_BIAS and WAKE_OSC or open in one of them.

| Case | What must hold |
|---|---|
| cold start at tt, ss_hot, ff_cold, and at tt with the divider counting the other way | lock within 50 µs, first feedback edge 0 to 1 ns behind the reference after the preset search, equivalent measured in acquisition gear and within 2% of the plant's, lock held for 20 µs with a spread within 15 ps |
| cold start at tt with EQUIV written to 1580 or 4120 first (47% low, 37% high) | the same checks |
| cold start at the worst band alignment at ss_hot and ff_cold | the search and trim leave at least 6 MHz, lock within 50 µs, equivalent within 2%, lock held for 10 µs |
| wakes with the first edge from −310 to +940 ps at tt, ss_hot and ff_cold | four wakes at each corner with the integrator next to the top or bottom hand-off zone and 10 °C either way, each with the phase settled and lock flagged within 2 µs of the wake and the flag kept |
| standby and wake, ±10 °C, at tt, ff_cold (+10) and ss_hot (−10), twice each | codes and equivalent kept in standby, everything off, no search at wake, phase settled within 2 µs of the wake, lock again |
| standby requested in each of the 14 states, each followed by ±10 °C | the request shown as pending until tracking gear, then the same wake checks; nothing pending in FAILURE |
| standby 50 cycles after the search and 1 µs into a wake | both requests taken only in tracking gear, relock within 2 µs after −10 °C twice |
| reference out of reach, oscillator 10% slow or fast | FAILURE at band 31 or 0, no lock ever, everything off |
| saturation | a slow drift past both banks reruns the search once, the loop locks on another band, a second saturation ends in FAILURE |
| bias bypass at cold start, wake and a second band search | bypass closed from bias_en through the whole band search and open from the edge that starts the preset search, closed at a wake from bias_en until the divider's release and open from that edge, open in TRACK and STANDBY, closed through a second band search after a drift past both banks |
| beat near lock | banks frozen with the oscillator a sixth fast, the decision window within the lock limits, no lock flag |
| wake 300 ps late and 3 MHz slow | no lock flag before the phase settles, phase settled within 2 µs |
| 2 MHz left at the first crossing | no gear shift at the crossing, shift with under 0.5 MHz left in the integrator, phase within 250 ps, lock |
| hand-off with a 5% wrong equivalent | lock held, phase within 40 ps, error of the equivalent at least halved |
| hand-offs during acquisition | two or more in acquisition gear, equivalent never moved away from the plant's by more than 1% |
| registers, manual hold and overrides | reset values, read-back, pslverr, clamped presets held, gear and gain overrides, asynchronous reset |

The cases that change the plant use a wrapper that scales and offsets its frequency and, at a release, places the first feedback edge at a chosen phase.

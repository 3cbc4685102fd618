Klavik datasheet
================

Klavik is a 3.2 GHz transmit clock for the serializer of a 6.4 Gb/s half-rate link on SKY130 at 1.8 V ±5%, for
junction temperatures from −40 to 105 °C. It is a bang-bang digital PLL that multiplies a 100 MHz reference by 32.
A cross-coupled LC oscillator with a centre-tapped coil carries four capacitor groups: a 5-bit binary coarse bank of
MIM capacitors, a 64-unit thermometer fine bank and a 2-unit proportional group of inversion-mode varactors, and a
32-unit thermometer tracking bank. The reference-rate logic finds the band by frequency count at cold start, locks
the loop with a proportional-integral filter in three gears, and moves the fine code's drift into the tracking bank
through hitless hand-offs, so lock follows the die's temperature over the whole range. Standby keeps every code,
and a wake relocks without a band search.

Block diagram
-------------

::

   ref 100 MHz --> sampler (replica-buffered StrongARM + SR latch) --> retime --> logic (ref domain)
                     ^ fb, fbb                                           | band[4:0] fine[63:0] prop[1:0] track[31:0]
                     |                                                   | bias_en bias_bypass buf_en div_rst_n div_preset[3:0]
                     |                                                   v
   fb 100 MHz <-- div_tspc x4 <-- div_cml <--+
                                   outp/outn +-- osc (pair, tail, coarse, fine, prop, track) <-- bias (tail-gate filter)
   serializer <-- outbuf <------------------+        | coil (pi model, outside the drawn block)

The divider is a CML divide-by-2 followed by four TSPC divide-by-2 stages, the last of which gives fb and fbb with
matched edges. The sampler compares the feedback edge with the reference edge, and the retime flop passes its
decision (early) to the logic on the falling reference edge. The bias cell mirrors a constant-g_m reference into the
oscillator's tail through a low-pass filter whose resistor is bypassed while the bias starts and during the band
search. The output buffer is a two-stage CML buffer that drives the serializer's clock input.

Pins
----

.. list-table:: Pins of the IP
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     -
     - 1.8 V ±5% supply and ground of every block
   * - ref
     - input
     - analog
     - 100 MHz reference, also the logic's clock
   * - clkp, clkn
     - output
     - analog
     - 3.2 GHz differential clock to the serializer's CML clock input
   * - rst_n
     - input
     - ref
     - asynchronous reset of the logic, low active; APB's presetn
   * - psel, penable, pwrite
     - input
     - ref
     - APB control, with pready always high
   * - paddr[7:0], pwdata[31:0]
     - input
     - ref
     - APB byte address and write data
   * - prdata[31:0], pslverr
     - output
     - ref
     - APB read data and error, registered in the setup phase
   * - lock, gear, handoff, state[4:0]
     - output
     - ref
     - lock flag, tracking gear, a tracking step in this cycle, and the sequencer state

The logic drives the analog blocks through band[4:0] (binary), fine[63:0], prop[1:0] and track[31:0]
(thermometer), bias_en, bias_bypass, osc_en, buf_en, div_rst_n and div_preset[3:0]. Every one of these leaves a
flop, and the codes are decoded ahead of that flop, so the bank lines never glitch. rtl/README.md gives the bit
positions of the logic's co-simulation vectors.

Registers
---------

APB runs on the reference clock. An address that is not listed returns pslverr and writes nothing.

.. list-table:: Register map
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Access
     - Reset
     - Function
   * - 0x00
     - CTRL
     - [0] enable, [1] standby, [2] manual, [3] hold
     - read, write
     - 0
     - enable starts a cold start and clearing it turns the IP off; standby is a request, pending until the loop
       tracks; manual starts from PRESET and DIVIDER without searches; hold freezes the codes
   * - 0x04
     - PRESET
     - [4:0] band, [14:8] fine, [21:16] track
     - read, write
     - 16, 32, 16
     - codes of a manual start
   * - 0x08
     - DIVIDER
     - [3:0] preset
     - read, write
     - 0
     - divider preset, found at cold start and used at every release
   * - 0x0C
     - GEAR
     - [1:0] gear, [2] gain override, [12:8] proportional, [25:16] integral
     - read, write
     - 0
     - test override of the gear (automatic, acquisition, tracking, wake) and of its gains
   * - 0x10
     - EQUIV
     - [15:0]
     - read, write
     - 10752
     - fine-code equivalent of a tracking step in 1/1024 fine unit, measured at cold start and refined at each
       hand-off
   * - 0x14
     - STATUS
     - [4:0] state, [5] lock, [6] gear, [7] standby pending, [8] failure, [9] band valid
     - read
     -
     - state of the sequencer and the loop
   * - 0x18
     - CODES
     - [4:0] band, [14:8] fine, [17:16] prop, [29:24] track
     - read
     -
     - codes driven to the banks
   * - 0x1C
     - TIMING
     - [7:0] bias wait, [15:8] oscillator wait
     - read, write
     - 20, 10
     - reference cycles from bias enable to the oscillator's enable, and from there to the divider's release

Operating modes
---------------

Cold start
   Setting enable turns on the bias with the filter bypassed, starts the oscillator and the output buffer after
   the bias wait, and releases the divider after the oscillator wait. The band search then tries each coarse bit
   from the top, counting feedback edges over 512 reference cycles a trial, and sets the tracking code from the
   residual of the last count. The divider preset search puts the first feedback edge just after a reference edge,
   and the loop pulls in with the wake gains, settles in acquisition gear, measures the tracking step's fine-code
   equivalent, and shifts to tracking gear. Lock is flagged in tracking gear once a 64-decision window is balanced
   and a 64-cycle block counts 64 feedback edges, give or take one. The model times a cold start from reset to the settled phase at about
   40 µs (lock_time below).

Tracking
   In tracking gear the proportional path swings prop by one unit and the integrator steps by 3/1024 of a fine
   unit a cycle, which sets the jitter-transfer bandwidth near 3 MHz. When the integrator enters the top or bottom
   eight fine units, the tracking bank steps one unit toward that end and the integrator moves back by the
   equivalent in the same cycle. The equivalent is refined after every such hand-off.

Standby
   A standby request is taken only in tracking gear. Standby keeps band, fine, track, the equivalent and the
   divider preset, turns off the oscillator, divider and buffer, and drops the bias to a keep-alive level. The
   logic stays clocked.

Wake
   Clearing the request restores the bias with the bypass closed, starts the oscillator after the bias wait, and
   releases the divider with the stored preset on a reference edge, which leaves the first feedback edge within
   −310 to +940 ps of the reference edge. The wake gains pull that in against 10 °C of drift during standby, and
   the loop returns to tracking gear without a band search (relock_time below).

Failure
   A band search that ends at band 0 or 31 with the count out of reach, a preset search without a late-rising
   preset, a measured equivalent at or below zero, or a second saturation of the fine and tracking banks together
   ends in the failure state, which STATUS reports and which is never flagged as lock. Clearing enable leaves it.

Figures
-------

Every figure below is marked by its source:

- extracted: the drawn oscillator's extracted netlist (wiring capacitance, each transistor's fingers merged), in
  the bench named with the row;
- schematic: the hand-written SPICE of a block that is not drawn (bias, dividers, sampler, retime, output buffer),
  with junction areas and estimated wire loads;
- extracted osc, schematic blocks: the whole analog top on transistors, with the extracted oscillator and the
  other blocks as schematics;
- model: the phase-domain model, fed at each corner only by what bench blocks measured there on the extracted
  oscillator and schematic blocks; its jitter, phase noise, bandwidth and spur are estimates from simulated device
  noise, because ngspice's devices are silent in a transient;
- RTL, routed logic: the logic in simulation, and the logic through the OpenROAD flow.

signoff's own table labels every row of the whole IP "on the schematic". Its benches simulate the extracted
oscillator in place of cells/osc.spice, and signoff notes that only the other cells run with no layout extracted. The corners are tt (27 °C, 1.80 V),
ss_hot (105 °C, 1.71 V, high passives) and ff_cold (−40 °C, 1.89 V, low passives).

.. include:: datasheet_figures.rst

Plots
-----

.. image:: tuning_curves.png
   :alt: Tuning curves of the extracted oscillator at tt

.. image:: lock_transient.png
   :alt: Settling run and transistor phase step, each with the model

.. image:: phase_noise.png
   :alt: Free-running and closed-loop phase noise by source at tt

.. image:: layout.png
   :alt: Layout of the oscillator core with its banks

The tuning curves and the phase noise by source are drawn from a run of bench blocks at tt, the lock transient from
a run of bench loop at tt, and the layout from the drawn oscillator, by ``make plots`` and ``make layout-png``. The
README names the run of each plot.

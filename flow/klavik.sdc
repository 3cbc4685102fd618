# at_mean_arrival, for the host bus's budgets ('signoff help timing')
source /opt/signoff/sdc.tcl

create_clock -name clk -period 10.0 [get_ports {in_vec[0]}]

# The divided feedback clocks only the feedback counter, whose Gray code is read through synchronisers, so it is a
# clock of its own with no timed path to clk. 8 ns covers a band 20% fast during the search.
create_clock -name fb -period 8.0 [get_ports {in_vec[3]}]
set_clock_groups -asynchronous -group {clk} -group {fb}

set_timing_derate -late 1.05

set early [get_ports {in_vec[2]}]
set host_inputs [get_ports {in_vec[1] in_vec[4] in_vec[5] in_vec[6] in_vec[14:7] in_vec[46:15]}]
set analog_outputs [get_ports {out_vec[102:0] out_vec[113:106] out_vec[152]}]
set host_outputs [get_ports {out_vec[105:103] out_vec[146:114] out_vec[151:147]}]

# drivers and loads
# the retime flop's output stage (1 and 2 um) is about an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $early
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $host_inputs
# heaviest bank gate bus of the extracted oscillator, on every code and control output
set_load 0.36 $analog_outputs
# a host flop's input and about 100 um of route
set_load 0.01 $host_outputs

# The retime flop, the banks and the controls sit on the reference ahead of the logic's tree, so their delays count
# from the reference edge at the port.
# retime clock-to-q 0.13 to 0.35 ns: cells/retime.spice in ngspice, 50 ps edge, ff_cold 5 fF to ss_hot 20 fF, 2026-12-23
set_input_delay -clock clk -clock_fall -max 0.35 $early
set_input_delay -clock clk -clock_fall -min 0.13 $early
# Settled within half a period, a code change adds at most half a cycle to the loop's two cycles of latency.
set_output_delay -clock clk -max 5.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# The host's registers have a tree of their own, so the bus counts from the mean clock arrival at the registers.
# APB and rst_n leave host flops on clk: dfxtp_1 clock-to-q is 0.20 ns at ff_n40C_1v95, and 2 ns leaves 1.3 ns of
# route and buffers above its 0.67 ns at ss_100C_1v60.
set host [at_mean_arrival clk]
set_input_delay {*}$host -max 2.0 $host_inputs
set_input_delay {*}$host -min 0.2 $host_inputs
set_output_delay {*}$host -max 2.0 $host_outputs
set_output_delay {*}$host -min 0.0 $host_outputs

create_clock -name clk -period 10.0 [get_ports {in_vec[0]}]

# The divided feedback clocks only the feedback counter, whose Gray code is read through synchronisers, so
# it is a clock of its own with no timed path to clk. 8 ns covers a band 20% fast during the search.
create_clock -name fb -period 8.0 [get_ports {in_vec[3]}]
set_clock_groups -asynchronous -group {clk} -group {fb}

# early leaves the retime flop on the falling edge, 5 ns before the logic's edge
set_input_delay 0.5 -clock clk -clock_fall [get_ports {in_vec[2]}]
set_input_delay 2.0 -clock clk [get_ports {in_vec[1] in_vec[4] in_vec[5] in_vec[6] in_vec[14:7] in_vec[46:15]}]

set_timing_derate -late 1.05

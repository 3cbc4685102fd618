# Usage: openroad -no_init -exit flow/power.tcl, with FLOW_RESULTS set to the flow's results folder.

set results $::env(FLOW_RESULTS)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# In lock the feedback runs at the reference rate, not at the search's 8 ns of the timing constraints.
create_clock -name fb -period 10.0 [get_ports {in_vec[3]}]
set_propagated_clock [all_clocks]

# One net in five switches at each reference edge. In lock the decision changes at about every other edge, and with
# it the decision windows, the running counts, the integrator's low bits and the sigma-delta, while the sequencer,
# the searches and the APB registers hold still.
set_power_activity -global -activity 0.2 -duty 0.5 -clock [get_clocks clk]

report_power -digits 6

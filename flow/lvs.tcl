# Usage: netgen -batch source flow/lvs.tcl, in the LVS folder, with FLOW_NETLIST set to the routed netlist.

set kit $::env(PDK_ROOT)/sky130A
set layout [readnet spice klavik_ctrl.spice]
set source [readnet spice $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $::env(FLOW_NETLIST) $source
lvs "$layout klavik_ctrl" "$source klavik_ctrl" $kit/libs.tech/netgen/sky130A_setup.tcl comparison.out -json

set root [file normalize [file join [file dirname [info script]] .. ..]]
set output $::env(TIMING_DIR)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

yosys read_slang {*}[lsort [glob $root/rtl/*.sv]] --top klavik_ctrl
yosys synth -top klavik_ctrl -flatten
yosys dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
# with -constr abc buffers and sizes the mapped gates, where a flow's repair would; without it a gate can
# drive a few hundred loads at its smallest size
yosys abc -D 10000 -constr [file join $root flow quick abc.constr] -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
yosys tee -q -o $output/cells.txt stat -liberty $liberty
yosys write_verilog -noattr $output/klavik_ctrl.v

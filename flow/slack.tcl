# Usage: openroad -no_init -exit flow/slack.tcl, with FLOW_RESULTS set to the flow's results folder.

set results $::env(FLOW_RESULTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
define_corners slow fast
read_liberty -corner slow ${liberty}ss_100C_1v60.lib
read_liberty -corner fast ${liberty}ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
    foreach side {max min} {
        puts "corner $corner $side"
        report_checks -corner $corner -path_delay $side -format end -digits 4
    }
}

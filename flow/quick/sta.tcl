set here [file dirname [info script]]
set output $::env(TIMING_DIR)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
set corners {ss_100C_1v60 tt_025C_1v80}

proc slack {report} {
    if {![file exists $report]} {
        puts stderr "missing report $report"
        exit 1
    }
    set stream [open $report]
    set text [read $stream]
    close $stream
    if {![regexp {(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)} $text -> value]} {
        puts stderr "no slack in $report"
        exit 1
    }
    return $value
}

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner ${library}__$corner.lib
}
read_verilog $output/klavik_ctrl.v
link_design klavik_ctrl
read_sdc $here/klavik.sdc

foreach corner $corners {
    report_checks -corner $corner -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
        -fields {fanout cap slew} -digits 3 > $output/registers_$corner.rpt
    report_checks -corner $corner -path_delay max -from [get_ports {in_vec[2]}] -fields {fanout cap slew} \
        -digits 3 > $output/early_$corner.rpt
}

set summary [open $output/slack.txt w]
puts $summary [format "%-14s %22s %14s" corner register-to-register early]
foreach corner $corners {
    puts $summary [format "%-14s %19.3f ns %11.3f ns" $corner [slack $output/registers_$corner.rpt] \
                       [slack $output/early_$corner.rpt]]
}
close $summary

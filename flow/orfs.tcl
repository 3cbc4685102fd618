#!/usr/bin/env tclsh
# Usage: tclsh flow/orfs.tcl [VARIANT]. The run folder is build/flow/VARIANT, emptied first.

set root [file normalize [file join [file dirname [info script]] ..]]
set variant [expr {$argc ? [lindex $argv 0] : "main"}]
set work [file join $root build flow $variant]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}

file delete -force $work
file mkdir $work

set log [file join $work flow.log]
set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
                 FLOW_VARIANT=$variant finish]
puts "$command > $log"
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "the flow failed, see $log"
    exit 1
}

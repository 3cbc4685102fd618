# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract.tcl,
# in the LVS folder, with FLOW_GDS set to the flow's final GDS.

gds read $::env(FLOW_GDS)
load klavik_ctrl -dereference
select top cell

extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract unique
extract all

ext2spice lvs
ext2spice -o klavik_ctrl.spice klavik_ctrl.ext
quit -noprompt

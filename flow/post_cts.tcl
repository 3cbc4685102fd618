# The tree's buffers are named after in_vec[0] and in_vec[3]. A name that ends in a bus index is not found again
# when the flow's SPEF is read, which drops those buffers' pins from every parasitic net, so they are renamed.
foreach instance [[ord::get_db_block] getInsts] {
    set name [$instance getName]
    if {[string index $name end] eq "\]"} {
        $instance rename [string map {\[ _ \] _} $name]
    }
}

set ::clock_tree_built 1
source $::env(KLAVIK_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

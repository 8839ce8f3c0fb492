# The routed block at one corner, as both the flow's timing and the macro's Liberty views read it.
# The routed nets are extracted afresh with the kit's OpenRCX rules for the corner, where the
# flow's own 6_final.spef holds one nominal set from the platform's rules. Recovery is timed with
# setup and removal with hold.
proc read_routed_corner {odb liberty rules spef sdc} {
    read_db $odb
    read_liberty $liberty

    # PARASITICS
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $spef
    read_spef $spef

    # CONSTRAINTS
    set ::sta_recovery_removal_checks_enabled 1
    set ::clock_tree_built 1
    uplevel #0 [list source $sdc]

    # check_setup returns 1 when it finds nothing: no unclocked register, no port without its
    # delay, no unconstrained endpoint, no loop.
    if {![check_setup -verbose]} {
        error "check_setup found untimed logic"
    }
}

# Run by flow/presla_seq.tcl, which sets the PRESLA_ variables, once for each corner.
proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# DESIGN AND CORNER
read_db $::env(PRESLA_RESULTS)/6_final.odb
read_liberty $::env(PRESLA_LIB)

# CLOCK INPUT LOAD
# A buffer ahead of the clock gate would toggle at 10 MHz while the macro is down, so the clk
# net may load the gate's CLK pin and nothing else.
set block [ord::get_db_block]
set clock_loads {}
foreach iterm [[$block findNet clk] getITerms] {
    lappend clock_loads "[[$iterm getInst] getName] [[[$iterm getInst] getMaster] getName] [[$iterm getMTerm] getName]"
}
if {[llength $clock_loads] != 1 || ![string match {* sky130_fd_sc_hd__dlclkp_* CLK} [lindex $clock_loads 0]]} {
    error "the clk net loads [join $clock_loads {, }]; only the clock gate's CLK may load it"
}
puts "clk_load = [lindex $clock_loads 0]"

# PARASITICS
# The routed nets are extracted afresh with the kit's rules for the corner (max at slow, min at
# fast), where the flow's own 6_final.spef holds one nominal set from the platform's rules.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PRESLA_RCX)
write_spef $::env(PRESLA_SPEF)
read_spef $::env(PRESLA_SPEF)

# CONSTRAINTS
# Recovery is timed with setup and removal with hold, so the worst slacks below hold them.
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(PRESLA_SEQ_SDC)

# CHECKS
# check_setup returns 1 when it finds nothing: no unclocked register, no port without its delay,
# no unconstrained endpoint, no loop.
if {![check_setup -verbose]} {
    error "check_setup found untimed logic"
}
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 -fields {slew capacitance input_pin}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 -fields {slew capacitance input_pin}
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

# FIGURES
set corner $::env(PRESLA_CORNER)
figure setup_slack_${corner}_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]
figure hold_slack_${corner}_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]

# Paths clocked at both ends, without the bound on en and rst_n
foreach {side name} {max clock_setup min clock_hold} {
    set ends [find_timing_paths -path_group clk -path_delay $side -group_path_count 1]
    if {[llength $ends] != 1} {
        error "no $side path in the group clk"
    }
    figure ${name}_slack_${corner}_ns [sta::time_sta_ui [[lindex $ends 0] slack]]
}

set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    if {[string match *decap* [$master getName]]} continue
    incr cells
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cell_count = $cells"
figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

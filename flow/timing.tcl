# Run by flow/presla_seq.tcl, which sets the PRESLA_ variables, once for each corner.
proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# DESIGN AT THE CORNER
# max rules at slow, min at fast
source [file join [file dirname [info script]] routed_corner.tcl]
read_routed_corner $::env(PRESLA_RESULTS)/6_final.odb $::env(PRESLA_LIB) $::env(PRESLA_RCX) \
    $::env(PRESLA_SPEF) $::env(PRESLA_SEQ_SDC)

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

# REPORTS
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

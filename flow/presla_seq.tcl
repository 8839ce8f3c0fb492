set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Runs a tool with its output in a log; a non-zero exit fails the whole script.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            fail "[file tail [lindex $args 0]] failed; see [file tail [file dirname $log]]/[file tail $log] under build/flow"
        }
        fail "[file tail [lindex $args 0]] did not run: $message"
    }
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# TOOLS AND KIT
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set kit_rcx $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set deck $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
foreach path [list $kit_lib $kit_rcx/rules.openrcx.sky130A.max.calibre $kit_rcx/rules.openrcx.sky130A.min.calibre $deck] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# PATHS
set work $root/build/flow
set base sky130hd/presla_seq/base
set results $work/results/$base
set logs $work/logs/$base
set sdc $root/flow/presla_seq.sdc

# FLOW
# Every run starts from an empty folder, so no stage is taken over from an older netlist or SDC.
file delete -force $work
file mkdir $work
# The flow's make gets no job flags from an outer make -j: its stages are not written to run side
# by side, and under -j2 it stops at once for want of 2_1_floorplan.sdc.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
run $work/flow.log make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work finish
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists $results/$name]} {
        fail "the flow left no $name"
    }
}

# ROUTER VIOLATIONS
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} [read_text $logs/5_2_route.json] -> route_violations]} {
    fail "5_2_route.json holds no count of the detailed router's violations"
}
# The last antenna count in the router's log is that of check_antennas after the last repair.
set counts [regexp -all -inline {Found (\d+) net violations} [read_text $logs/5_2_route.log]]
if {![llength $counts]} {
    fail "5_2_route.log holds no count of antenna violations"
}
set antenna_violations [lindex $counts end]

# TIMING
# One openroad session for each corner, so that no clock latency mixes the two.
set figures {}
set corners [list \
    slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib $kit_rcx/rules.openrcx.sky130A.max.calibre \
    fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib $kit_rcx/rules.openrcx.sky130A.min.calibre]
foreach {corner lib rcx} $corners {
    set ::env(PRESLA_CORNER) $corner
    set ::env(PRESLA_LIB) $lib
    set ::env(PRESLA_RCX) $rcx
    set ::env(PRESLA_SPEF) $work/6_final_$corner.spef
    set ::env(PRESLA_RESULTS) $results
    set ::env(PRESLA_SEQ_SDC) $sdc
    set log $work/timing_$corner.log
    run $log openroad -exit -no_init -no_splash -threads 1 $root/flow/timing.tcl
    set found {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name [list setup_slack_${corner}_ns hold_slack_${corner}_ns clock_setup_slack_${corner}_ns \
                      clock_hold_slack_${corner}_ns cell_count core_area_um2] {
        if {![dict exists $found $name]} {
            fail "timing_$corner.log holds no $name"
        }
    }
    set figures [dict merge $figures $found]
}

# DRC
# The kit's KLayout deck (sky130A_mr.drc, front and back end and off-grid rules) on the final GDS,
# on one thread. Its report must name our top cell and list the rules that it ran.
file mkdir $work/drc
set report $work/drc/presla_seq.lyrdb
run $work/drc/klayout.log klayout -b -r $deck -rd input=$results/6_final.gds -rd report=$report \
    -rd top_cell=presla_seq -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1
if {![regexp {\nrelease \d} [read_text $work/drc/klayout.log]]} {
    fail "the KLayout deck stopped early; see drc/klayout.log under build/flow"
}
set text [read_text $report]
if {![regexp {<top-cell>presla_seq</top-cell>} $text] || ![regexp {<name>'?poly\.1a'?</name>} $text]} {
    fail "$report is no full report on presla_seq"
}
set drc_violations [regexp -all {<item>} $text]

# FIGURES
set setup [expr {min([dict get $figures setup_slack_slow_ns], [dict get $figures setup_slack_fast_ns])}]
set hold [expr {min([dict get $figures hold_slack_slow_ns], [dict get $figures hold_slack_fast_ns])}]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = [expr {$route_violations + $antenna_violations + $drc_violations}]"
foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
              clock_setup_slack_slow_ns clock_setup_slack_fast_ns clock_hold_slack_slow_ns clock_hold_slack_fast_ns} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts "drc_violations = $drc_violations"
puts "cell_count = [dict get $figures cell_count]"
puts [format "core_area_um2 = %.1f" [dict get $figures core_area_um2]]

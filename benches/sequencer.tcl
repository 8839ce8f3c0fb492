#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# SETTINGS
if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set or is not a folder"
}
set run_dir $env(SIGNOFF_DIR)
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog [list \
    $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
    $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v]
set flags {-g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#1 -s presla_seq_tb}
set rtl rtl/presla_seq.sv
set netlist build/seq/presla_seq.v
set bench tb/presla_seq_tb.sv

foreach path [concat $kit_verilog [list $rtl $bench $netlist]] {
    need $path
}

# A netlist older than its RTL would judge the last build, not this one.
if {[file mtime $netlist] < [file mtime $rtl]} {
    fail "$netlist is older than $rtl; run make seq-netlist"
}

# RUNS
proc run_bench {name sources extra_flags} {
    global run_dir flags
    set image [file join $run_dir $name.vvp]
    set log [file join $run_dir $name.log]
    if {[catch {exec iverilog {*}$flags {*}$extra_flags -o $image {*}$sources >& [file join $run_dir $name.compile.log]}]} {
        fail "iverilog failed on the $name bench; see $run_dir/$name.compile.log"
    }

    # vvp exits non-zero when the bench counts failures, so the count, not
    # the exit status, decides; a run without a count is a broken run.
    catch {exec vvp -n $image >& $log}
    set handle [open $log]
    set text [read $handle]
    close $handle
    set counts [regexp -all -inline -line {^failures = (\d+)$} $text]
    if {[llength $counts] != 2} {
        fail "the $name bench printed no single failure count; see $log"
    }
    return [lindex $counts 1]
}

set rtl_failures [run_bench rtl [concat $bench $rtl $kit_verilog] {}]
set netlist_failures [run_bench netlist [concat $bench $netlist $kit_verilog] {-Wno-timescale -DPRESLA_SEQ_NETLIST}]

# FIGURES
puts "failures_rtl = $rtl_failures"
puts "failures_netlist = $netlist_failures"
puts "failures = [expr {$rtl_failures + $netlist_failures}]"

#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set or is not a folder"
}
set run_dir [file normalize $env(SIGNOFF_DIR)]

# RUNS
# rtl.mk's own bench targets, with their images and logs in the run folder. make also rebuilds a
# netlist or the macro's model older than its RTL. A target exits non-zero when the bench counts failures, so the count
# in the fresh log decides; a log without exactly one count is a broken run.
proc run_bench {name target image_variable log_variable} {
    global run_dir
    set image [file join $run_dir $name.vvp]
    set log [file join $run_dir $name.log]
    catch {exec make -s $target $image_variable=$image $log_variable=$log >& [file join $run_dir $name.make.log]}
    if {![file exists $log]} {
        fail "the $name bench did not run; see $run_dir/$name.make.log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set counts [regexp -all -inline -line {^failures = (\d+)$} $text]
    if {[llength $counts] != 2} {
        fail "the $name bench printed no single failure count; see $log"
    }
    return [lindex $counts 1]
}

set rtl_failures [run_bench rtl seq-test SEQ_BENCH SEQ_TEST_LOG]
set netlist_failures [run_bench netlist seq-test-netlist SEQ_BENCH_NETLIST SEQ_TEST_NETLIST_LOG]
set model_failures [run_bench model seq-test-model SEQ_BENCH_MODEL SEQ_TEST_MODEL_LOG]

# FIGURES
puts "failures_rtl = $rtl_failures"
puts "failures_netlist = $netlist_failures"
puts "failures_model = $model_failures"
puts "failures = [expr {$rtl_failures + $netlist_failures + $model_failures}]"

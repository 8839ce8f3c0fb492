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
proc run_bench {name bench target image_variable log_variable} {
    global run_dir
    set image [file join $run_dir $name.vvp]
    set log [file join $run_dir $name.log]
    catch {exec make -s $target SEQ_TB=$bench $image_variable=$image $log_variable=$log \
               >& [file join $run_dir $name.make.log]}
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

# The main bench, then RST_N and EN held low from time zero, each on the RTL, the gate netlist
# and the macro's simulation model.
set total 0
foreach {bench prefix} {presla_seq_tb "" presla_seq_power_up_tb power_up_} {
    foreach {view target image_variable log_variable} {
        rtl seq-test SEQ_BENCH SEQ_TEST_LOG
        netlist seq-test-netlist SEQ_BENCH_NETLIST SEQ_TEST_NETLIST_LOG
        model seq-test-model SEQ_BENCH_MODEL SEQ_TEST_MODEL_LOG
    } {
        set count [run_bench $prefix$view $bench $target $image_variable $log_variable]
        lappend figures failures_$prefix$view $count
        incr total $count
    }
}

# FIGURES
foreach {name count} $figures {
    puts "$name = $count"
}
puts "failures = $total"

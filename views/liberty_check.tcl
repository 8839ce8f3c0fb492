# Run by top.mk in openroad on each Liberty view of presla_top, with PRESLA_LIBERTY and PRESLA_NETLIST set.
proc fail {message} {
    puts stderr "liberty_check: $message"
    exit 1
}

foreach name {PRESLA_LIBERTY PRESLA_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set path $::env(PRESLA_LIBERTY)
if {[catch {read_liberty $path} message]} {
    fail "$path does not read: $message"
}
set cells [get_lib_cells -quiet */presla_top]
if {[llength $cells] != 1} {
    fail "$path holds [llength $cells] cells named presla_top"
}
set cell [lindex $cells 0]

# PINS
set pins {}
set iterator [$cell liberty_port_iterator]
while {[$iterator has_next]} {
    set port [$iterator next]
    set direction [get_property $port direction]
    if {[get_property $port is_clock]} {
        append direction " clock"
    }
    dict set pins [$port bus_name] $direction
}
$iterator finish
puts "cell [get_full_name $cell]"
dict for {pin direction} $pins {
    puts [format "pin %-6s %s" $pin $direction]
}
set expected {
    VDD power VSS ground INP input INN input OUTP output OUTN output
    EN input CLK {input clock} RST_N input READY output GAIN input
}
if {$pins ne [lrange $expected 0 end]} {
    fail "the pins are {$pins}, not {[lrange $expected 0 end]}"
}

# ARCS
# report_lib_cell crashes on the clock tree path arcs, which have no related pin, so the arcs are
# listed here.
set arcs {}
foreach set [$cell timing_arc_sets] {
    set from [$set from]
    set from [expr {$from eq "NULL" ? "-" : [$from bus_name]}]
    set edges {}
    foreach arc [$set timing_arcs] {
        lappend edges "[$arc from_edge_name]->[$arc to_edge_name]"
    }
    set role [$set role]
    lappend arcs [list $from [[$set to] bus_name] $role]
    puts [format "arc %-5s -> %-6s %-20s %s" $from [[$set to] bus_name] $role [join $edges " "]]
}
foreach arc {{CLK READY {Reg Clk to Q}} {CLK EN setup} {CLK RST_N setup} {CLK GAIN setup}
             {GAIN READY combinational}} {
    if {$arc ni $arcs} {
        fail "no arc [lindex $arc 2] from [lindex $arc 0] to [lindex $arc 1]"
    }
}
foreach arc $arcs {
    lassign $arc from to
    if {$from in {INP INN OUTP OUTN} || $to in {INP INN OUTP OUTN}} {
        fail "an arc touches the analog pin of $from -> $to"
    }
}

# THE VIEW IN A DESIGN
# One instance, its digital pins at the design's ports, timed with the block's clock.
read_verilog $::env(PRESLA_NETLIST)
link_design presla_top_check
create_clock -name clk -period 100 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports {EN RST_N GAIN}]
set_output_delay 0 -clock clk [get_ports READY]
report_checks -path_delay max -to [get_ports READY] -digits 3 -format full_clock
report_checks -path_delay max -from [get_ports EN] -digits 3 -format full_clock
report_checks -path_delay max -from [get_ports RST_N] -digits 3 -format full_clock
report_checks -path_delay max -from [get_ports GAIN] -to [get_ports READY] -digits 3 -format full_clock
report_checks -path_delay max -from [get_ports GAIN] -to [get_pins macro/GAIN] -digits 3 -format full_clock

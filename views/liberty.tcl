# Run by top.mk in openroad once for each corner, with the PRESLA_ variables set.
proc fail {message} {
    puts stderr "liberty: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

foreach name {PRESLA_CORNER PRESLA_ODB PRESLA_LEF PRESLA_SDC PRESLA_SPEF PRESLA_MODEL PRESLA_LIBERTY PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

# CORNERS
# The kit's Liberty corner and the OpenRCX rules for it.
set corners {
    slow    {sky130_fd_sc_hd__ss_100C_1v60.lib max}
    typical {sky130_fd_sc_hd__tt_025C_1v80.lib nom}
    fast    {sky130_fd_sc_hd__ff_n40C_1v95.lib min}
}
set corner $::env(PRESLA_CORNER)
if {![dict exists $corners $corner]} {
    fail "no corner $corner; the corners are [dict keys $corners]"
}
lassign [dict get $corners $corner] kit_liberty rules
set kit_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$kit_liberty
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre

# PRESLA_TOP'S OWN PIN LOADS
# In pF, added to the block's port capacitance, which write_timing_model gives for the routed
# block alone: on EN the GAIN pull-down's gate and the and2's B pin, and on every pin its wire from
# the edge. GAIN reaches the block only through the and2, so its capacitance is presla_top's load
# alone: the and2's A pin, the pull-down's drain and the pin wire. views/README.md gives the
# extraction they come from.
set own_loads {
    slow    {EN 0.0810 CLK 0.0034 RST_N 0.0024 READY 0.0025}
    typical {EN 0.0818 CLK 0.0033 RST_N 0.0025 READY 0.0025}
    fast    {EN 0.0823 CLK 0.0034 RST_N 0.0025 READY 0.0025}
}
set gain_loads {slow 0.0095 typical 0.0094 fast 0.0093}

# MACRO SIZE
if {![regexp {\n\s*MACRO presla_top\s.*?\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [read_text $::env(PRESLA_LEF)] -> width height]} {
    fail "$::env(PRESLA_LEF) gives no SIZE of the macro presla_top"
}

# ROUTED BLOCK AT THE CORNER
source [file join [file dirname [info script]] .. flow routed_corner.tcl]
if {[catch {read_routed_corner $::env(PRESLA_ODB) $kit_liberty $rules $::env(PRESLA_SPEF) $::env(PRESLA_SDC)} message]} {
    fail $message
}

# TIMING MODEL
write_timing_model -library_name presla_top_$corner -cell_name presla_top $::env(PRESLA_MODEL)
set text [read_text $::env(PRESLA_MODEL)]

# PINS OF THE MACRO
# The model names the block's ports. bias_en, clamp and gain_sel stay inside the macro, and the
# block's supply ports become the macro's power and ground pins. The macro's GAIN reaches the
# block's gain through a kit and2 with EN outside the routed block; the view times GAIN as the
# block's gain port and leaves that gate's delay out.
set renamed {clk CLK en EN rst_n RST_N ready READY gain GAIN}
set dropped {bias_en clamp gain_sel VDD VSS}

if {![regexp {^(.*?\n)  cell \("presla_top"\) \{\n(.*)\n  \}\n\n?\}\s*$} $text -> head body]} {
    fail "$::env(PRESLA_MODEL) holds no cell presla_top in the expected form"
}
set blocks {}
set name ""
foreach line [split $body \n] {
    if {$name eq ""} {
        if {[regexp {^    pin\("(\w+)"\) \{$} $line -> name]} {
            set block {}
        } elseif {![regexp {^    (area|is_macro_cell) : [^;]*;?\s*$} $line]} {
            fail "unexpected line in the cell: $line"
        }
        continue
    }
    if {$line eq "    \}"} {
        dict set blocks $name $block
        set name ""
        continue
    }
    lappend block $line
}
if {$name ne ""} {
    fail "the pin $name has no end"
}
set found [lsort [dict keys $blocks]]
set expected [lsort [concat [dict keys $renamed] $dropped]]
if {$found ne $expected} {
    fail "the model has the pins $found, not $expected"
}

proc signal_pin {name direction lines} {
    set out [list "    pin (\"$name\") \{"]
    lappend out "      direction : $direction;"
    lappend out "      related_power_pin : \"VDD\";"
    lappend out "      related_ground_pin : \"VSS\";"
    foreach line $lines {
        if {[regexp {^\s*direction : } $line]} continue
        lappend out $line
    }
    lappend out "    \}"
    return [join $out \n]
}

set cell {}
lappend cell "  cell (\"presla_top\") \{"
lappend cell [format "    area : %.3f;" [expr {$width * $height}]]
lappend cell "    is_macro_cell : true;"
lappend cell "    pg_pin (\"VDD\") \{\n      voltage_name : \"VDD\";\n      pg_type : primary_power;\n    \}"
lappend cell "    pg_pin (\"VSS\") \{\n      voltage_name : \"VSS\";\n      pg_type : primary_ground;\n    \}"
# analog pins, without arcs
foreach {pin direction} {INP input INN input OUTP output OUTN output} {
    lappend cell [signal_pin $pin $direction {}]
}
foreach {block pin} {en EN clk CLK rst_n RST_N ready READY gain GAIN} {
    set lines {}
    set direction ""
    set loaded 0
    foreach line [dict get $blocks $block] {
        regexp {^\s*direction : (\w+);} $line -> direction
        if {[regexp {^(      capacitance : )([0-9.]+);$} $line -> prefix port_load]} {
            if {$pin eq "GAIN"} {
                set load [dict get $gain_loads $corner]
            } else {
                set load [expr {$port_load + [dict get $own_loads $corner $pin]}]
            }
            set line [format "%s%.4f;" $prefix $load]
            incr loaded
        }
        foreach {old new} $renamed {
            set line [string map [list "related_pin : \"$old\"" "related_pin : \"$new\""] $line]
        }
        lappend lines $line
    }
    if {$direction eq ""} {
        fail "the model gives $block no direction"
    }
    if {$loaded != 1} {
        fail "the model gives $block $loaded capacitances, not one"
    }
    lappend cell [signal_pin $pin $direction $lines]
}
lappend cell "  \}"

# LIBRARY
if {![regexp {\n\s*nom_voltage\s*:\s*([0-9.]+);} $head -> voltage]} {
    fail "the model gives no nominal voltage"
}
regsub {comment\s*:\s*"[^"]*";} $head "comment : \"presla_top at the $corner corner\";" head
regsub {(\n\s*nom_voltage\s*:[^\n]*\n)} $head "\\1  voltage_map (VDD, $voltage);\n  voltage_map (VSS, 0.0);\n" head

set channel [open $::env(PRESLA_LIBERTY) w]
puts $channel "/* Generated by views/liberty.tcl from the routed presla_seq and the kit's [file tail $kit_liberty]. */"
puts -nonewline $channel $head
puts $channel [join $cell \n]
puts $channel "\n\}"
close $channel

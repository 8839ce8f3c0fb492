crashbackups stop
drc off
if {[catch {
    set cell $env(STRESS_CELL)
    gds read $env(STRESS_GDS)
    if {[cellname list exists $cell] eq 0} {
        error "no cell $cell in $env(STRESS_GDS)"
    }
    load $cell
    # Only the top cell's labels name nets, as in the block's own LVS.
    flatten -nolabels -dotoplabels ${cell}_flat
    load ${cell}_flat
    select top cell
    expand
    puts "STRESS UNIT [cif scale out]"
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
} problem]} {
    puts "STRESS ERROR $problem"
} else {
    # Magic exits 0 after a script error, so the bench requires this line.
    puts "STRESS DONE"
}
quit -noprompt

# Sequencer timing at one corner

foreach name {TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing: $name is unset or unreadable"
        exit 1
    }
}

# Load the routed layout and its parasitics
if {[catch {
    read_liberty $::env(TIMING_LIB)
    read_db $::env(TIMING_ODB)
    read_spef $::env(TIMING_SPEF)
    set ::clock_tree_built 1
    read_sdc $::env(TIMING_SDC)
    set_propagated_clock [all_clocks]
} message]} {
    puts stderr "timing: $message"
    exit 1
}

# Check the clock gate on the ungated clock
set block [ord::get_db_block]
set clock_net [$block findNet clk]
if {$clock_net eq "NULL"} {
    puts stderr "timing: no net clk"
    exit 1
}
set loads {}
foreach iterm [$clock_net getITerms] {
    lappend loads "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]:[[[$iterm getInst] getMaster] getName]"
}
if {$loads ne {clock_gate/A:sky130_fd_sc_hd__or2_1}} {
    puts stderr "timing: clk must reach only clock_gate/A of an or2_1, found: $loads"
    exit 1
}
puts "clock_gate = ok"

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
set endpoints [llength [sta::endpoints]]
puts "endpoints = $endpoints"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit 0

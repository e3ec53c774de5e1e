package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl dc_bench.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set core [read_text [file join $here .. spice kautrim_core.spice]]

test decoupled-inputs {the comparator's inputs move to sources of their own} -body {
    set text [kautrim::dcbench::decoupled_core $core]
    lsearch -all -inline [split $text \n] *comparator_in*
} -result {{vcomparator_inp comparator_inp vss dc 0} {vcomparator_inn comparator_inn vss dc 0} {xcomparator comparator_inp comparator_inn clk_buffered sense_en vbn cmp vpwr vss kautrim_comparator}}

test decoupled-rest-unchanged {every other line of the core stays as it was} -body {
    set before [split $core \n]
    set after [split [kautrim::dcbench::decoupled_core $core] \n]
    set dropped {}
    foreach line $before {
        if {$line ni $after} { lappend dropped $line }
    }
    list [expr {[llength $after] - [llength $before]}] $dropped
} -result {2 {{xcomparator tap sense clk_buffered sense_en vbn cmp vpwr vss kautrim_comparator}}}

test decoupled-missing {a core whose comparator is not on tap and sense is refused} -body {
    kautrim::dcbench::decoupled_core [string map {"xcomparator tap sense" "xcomparator sense tap"} $core]
} -returnCodes error -result {dcbench: the core must place its comparator on tap and sense exactly once}

test decoupled-twice {a core with two comparators on tap and sense is refused} -body {
    set line "\nxcomparator tap sense clk_buffered sense_en vbn cmp vpwr vss kautrim_comparator"
    kautrim::dcbench::decoupled_core [string map [list ".ends kautrim_core" "[string trimleft $line \n]\n.ends kautrim_core"] $core]
} -returnCodes error -result {dcbench: the core must place its comparator on tap and sense exactly once}

cleanupTests

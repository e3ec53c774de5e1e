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

proc steering {code} {
    set on {}
    dict for {name level} [kautrim::dcbench::code_levels $code] {
        if {$level} { lappend on $name }
    }
    return $on
}

test code-levels-cell {code 64 steers cell 0 alone} -body {
    steering 64
} -result {steer0}

test code-levels-boundary {code 63 steers every binary bit and no cell} -body {
    steering 63
} -result {steer15 steer16 steer17 steer18 steer19 steer20}

test code-levels-bits {the lowest code bit is the smallest binary bit} -body {
    list [steering 5] [steering 32]
} -result {{steer15 steer17} steer20}

test code-levels-top {code 1023 steers all 21 switches to the output} -body {
    llength [steering 1023]
} -result 21

test code-levels-order {cells fill in order with the top bits} -body {
    list [steering 193] [steering 960]
} -result {{steer0 steer1 steer2 steer15} {steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11 steer12 steer13 steer14}}

test code-levels-range {a code past the ten bits is refused} -body {
    kautrim::dcbench::code_levels 1024
} -returnCodes error -result {dcbench: code must be a whole number from 0 to 1023, got '1024'}

test code-levels-garbled {a code that is not a number is refused} -body {
    kautrim::dcbench::code_levels 6x4
} -returnCodes error -result {dcbench: code must be a whole number from 0 to 1023, got '6x4'}

cleanupTests

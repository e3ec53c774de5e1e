package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl unit_devices.tcl]

set cases [file join $root tests cases]
set schematic [file join $root spice kautrim_array.spice]

test units-schematic {the top device of every unit in the schematic} -body {
    set found [kautrim::units::top_devices $schematic]
    list [llength $found] [lindex $found 0] [lindex $found 63] [lindex $found end]
} -result {1023 {xm0_0a s0 1} {xm0_63a u0 1} {xb5_31a sb5 1}}

test units-extracted {wire pieces, a split line and a reversed device, dummies and lower devices left out} -body {
    kautrim::units::top_devices [file join $cases units_extracted.spice]
} -result {{x0 s0 1} {x3 u0 -1}}

test units-wrong-size {a unit of another size fails} -body {
    kautrim::units::top_devices [file join $cases units_wrong_size.spice]
} -returnCodes error -result {X0 on a unit's nets is l=8.4, not 16.8}

test units-missing {a missing netlist fails} -body {
    kautrim::units::top_devices [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {cannot read*}

test units-truncated {a netlist without .ends fails} -body {
    kautrim::units::top_devices [file join $cases array_truncated.spice]
} -returnCodes error -match glob -result {garbled netlist*no complete subcircuit*}

test sigma-known {values of 0.99, 1.01 and 1.00 give 1 %} -body {
    format %.6f [kautrim::units::sigma_pct {0.99 1.01 1.00}]
} -result 1.000000

test sigma-scale {sigma over mean does not move with the unit of current} -body {
    expr {abs([kautrim::units::sigma_pct {99e-9 101e-9 100e-9}] - 1.0) < 1e-9}
} -result 1

test sigma-one {one value fails} -body {
    kautrim::units::sigma_pct {1.0}
} -returnCodes error -result {sigma of 1 values}

test sigma-garbled {a value that is no number fails} -body {
    kautrim::units::sigma_pct {1.0 nan? 1.1}
} -returnCodes error -result {current nan? is no number}

cleanupTests

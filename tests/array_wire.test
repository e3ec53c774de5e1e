package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl array_wire.tcl]
set cases [file join $root tests cases]

proc pairs {units} {
    lmap middle [dict keys $units] {
        set unit [dict get $units $middle]
        list $middle [dict get $unit device] [dict get $unit sign] [dict get $unit group] [dict get $unit source]
    }
}

test wire-units {units keyed by middle node, across wire pieces, a split line and a reversed device} -body {
    pairs [kautrim::wire::units [file join $cases wire_units.spice]]
} -result {{net_10_20 x0 1 {cell 0} vss__vssn7} {net_30_20 x3 -1 {cell 0} vss}}

test wire-schematic {the schematic holds the 15 cells and 6 bits} -body {
    set units [kautrim::wire::units [file join $root spice kautrim_array.spice]]
    kautrim::wire::check_groups $units
    list [dict size $units] [lindex [pairs $units] 0]
} -result {1023 {b0_0_mid xb0_0a 1 {bit 0} vss}}

test wire-open-unit {a top device without its lower device fails} -body {
    kautrim::wire::units [file join $cases wire_open_unit.spice]
} -returnCodes error -result {wire: middle node net_10_20 does not join exactly one top and one lower device}

test wire-groups {two units are no array} -body {
    kautrim::wire::check_groups [kautrim::wire::units [file join $cases wire_units.spice]]
} -returnCodes error -result {wire: cell 0 has 2 units, not 64}

test wire-probes {no probe on the port, since the deck ties it to ground} -body {
    set units [kautrim::wire::units [file join $cases wire_units.spice]]
    set deck [kautrim::wire::deck title {} array.spice $units {vss__vssn9} [dict create temp 27 vdd 1.8 iref 8e-6 \
        vref 1.2 drain_volts 0.9 pin_volts 0 spice_options reltol=1e-6 includes {}]]
    lsearch -all -inline -regexp [split $deck \n] {^(save|print) }
} -result {{save @m.xarray.x0.msky130_fd_pr__nfet_01v8[id]} {save v(xarray.vss__vssn7)}\
{save @m.xarray.x3.msky130_fd_pr__nfet_01v8[id]} {save v(xarray.vss__vssn9)}\
{print @m.xarray.x0.msky130_fd_pr__nfet_01v8[id]} {print v(xarray.vss__vssn7)}\
{print @m.xarray.x3.msky130_fd_pr__nfet_01v8[id]} {print v(xarray.vss__vssn9)}}

test wire-pin {the array's vss on its own source, raised as asked} -body {
    set units [kautrim::wire::units [file join $cases wire_units.spice]]
    set deck [kautrim::wire::deck title {} array.spice $units {} [dict create temp 27 vdd 1.8 iref 8e-6 \
        vref 1.2 drain_volts 0.9 pin_volts 1.9e-05 spice_options reltol=1e-6 includes {}]]
    list [lindex [lsearch -inline -regexp [split $deck \n] {^xarray }] end-1] [lsearch -inline -regexp [split $deck \n] {^vpin }]
} -result {pin {vpin pin 0 1.9e-05}}

test wire-middle {the strap of a unit whose middle net has one resistor} -body {
    set path [file join $cases wire_units.spice]
    kautrim::wire::middle_ohms $path [kautrim::wire::units $path]
} -result {net_30_20 266.358}

test wire-middle-garbled {a strap whose value is no number fails} -setup {
    set source [open [file join $cases wire_units.spice]]
    set path [makeFile [string map {266.358 266.3.58} [read $source]] wire_garbled.spice]
    close $source
} -body {
    kautrim::wire::middle_ohms $path [kautrim::wire::units $path]
} -cleanup {
    removeFile wire_garbled.spice
} -returnCodes error -result {wire: resistor 'Rw3 net_30_20 net_30_20__net_30_20n1 266.3.58' has no value in ohms}

test wire-plane {the plane's nodes are those of vss that no unit source takes} -body {
    set path [file join $cases wire_units.spice]
    kautrim::wire::plane_nodes $path [kautrim::wire::units $path]
} -result vss__vssn9

test wire-plane-schematic {a netlist without wire resistance has no plane node but the port} -body {
    set path [file join $root spice kautrim_array.spice]
    kautrim::wire::plane_nodes $path [kautrim::wire::units $path]
} -result {}

test wire-models {a section with the section it calls, paths made whole} -body {
    kautrim::wire::model_section [file join $cases wire_models.lib] tt
} -result [list .param\ corner_factor=1 ".include [file join $cases continuous fet_tt.spice]" \
    ".include [file join $cases continuous common.spice]"]

test wire-models-missing {a section that is not there fails} -body {
    kautrim::wire::model_section [file join $cases wire_models.lib] ff
} -returnCodes error -match glob -result {wire: * has no section ff}

set log {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
@m.xarray.x0.msky130_fd_pr__nfet_01v8[id] = 1.0000000000e-07
v(xarray.vss__vssn7) = 2.0000000000e-06
@m.xarray.x3.msky130_fd_pr__nfet_01v8[id] = -9.9000000000e-08
}

test wire-log {currents signed as the units' and the port's source at 0 V} -body {
    set units [kautrim::wire::units [file join $cases wire_units.spice]]
    kautrim::wire::read_log $log $units
} -result {net_10_20 {current 1e-7 source 2e-6} net_30_20 {current 9.9e-8 source 0.0}}

test wire-log-garbled {a value that is no number fails} -body {
    set units [kautrim::wire::units [file join $cases wire_units.spice]]
    kautrim::wire::read_log [string map {2.0000000000e-06 2.0000000000e-0*} $log] $units
} -returnCodes error -result {wire: v(xarray.vss__vssn7) = 2.0000000000e-0* is no number}

test wire-plane-log {plane voltages from the log} -body {
    kautrim::wire::read_plane "v(xarray.vss__vssn9) = 1.5e-06\n" vss__vssn9
} -result {vss__vssn9 1.5e-06}

test wire-plane-log-missing {a plane node that the log lacks fails} -body {
    kautrim::wire::read_plane "v(xarray.vss__vssn8) = 1.5e-06\n" vss__vssn9
} -returnCodes error -result {wire: no v(xarray.vss__vssn9) in the log}

test wire-log-missing {a unit that the log lacks fails} -body {
    set units [kautrim::wire::units [file join $cases wire_units.spice]]
    kautrim::wire::read_log [string map {x3 x4} $log] $units
} -returnCodes error -result {wire: no @m.xarray.x3.msky130_fd_pr__nfet_01v8[id] in the log}

test wire-compare {one unit 1 % low on a 1 uV drop is 0.01 lsb, of which 0.006 lsb is no gain error} -body {
    set units [dict create a {group {cell 0}} b {group {cell 0}} c {group {bit 0}} d {group {bit 1}} e {group {bit 1}}]
    set plain [dict create]
    set wired [dict create]
    foreach unit {a b c d e} {
        dict set plain $unit {current 100e-9 source 0}
        dict set wired $unit {current 100e-9 source 0.5e-6}
    }
    dict set wired a {current 99e-9 source 1e-6}
    set result [kautrim::wire::compare $units $plain $wired {n1 0.2e-6 n2 0.3e-6}]
    list [format %.3g [dict get $result lsb]] [format %.3g [dict get $result largest_drop]] \
        [format %.3g [dict get $result largest_plane_drop]] \
        [format %.3g [dict get $result drop_spread]] [format %.3f [dict get $result largest_unit_error_pct]] \
        [lmap row [dict get $result groups] {lmap value [lrange $row 1 end] {format %.4g $value}}] \
        [format %.4f [dict get $result full_scale_error_lsb]] [format %.4f [kautrim::wire::relative_lsb $result]]
} -result {1e-07 1e-06 3e-07 5e-07 -1.000 {{1 1e-07 1e-07 0 0} {2 2e-07 2e-07 0 0} {2 2e-07 1.99e-07 -0.5 -0.01}} -0.0100 -0.0060}

test wire-compare-empty {a mean unit current that is not positive fails} -body {
    kautrim::wire::compare [dict create a {group {cell 0}}] [dict create a {current 0 source 0}] \
        [dict create a {current 0 source 0}] {}
} -returnCodes error -result {wire: mean unit current 0.0 is not positive}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model_fit.tcl]

# segment currents of an ideal macro: 8 uA cells, binary bits, a slope of 1 nA/V a segment
proc ideal_segments {volts {cell_offset 0.0} {scale 1.0}} {
    set slope [expr {1e-9 * ($volts - 0.9)}]
    set cells {}
    for {set cell 0} {$cell < 15} {incr cell} {
        lappend cells [expr {$scale * 8e-6 + $cell_offset + $slope}]
    }
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bits [expr {$scale * 125e-9 * (1 << $bit) + $slope}]
    }
    return [list [expr {1e-10 + $slope}] $cells $bits]
}

proc segments_at {args} {
    set result [dict create]
    foreach volts {0.6 1.2} {
        dict set result $volts [ideal_segments $volts {*}$args]
    }
    return $result
}

test line-known {the middle of 0.6 and 1.2 V and the slope} -body {
    lmap value [kautrim::model::line {0.6 1.2} {1.0 2.2}] {format %.4f $value}
} -result {1.6000 2.0000}

test line-equal {two equal voltages fail} -body {
    kautrim::model::line {0.9 0.9} {1.0 2.0}
} -returnCodes error -match glob -result {*equal*}

test boundary-codes {both sides of each step and the two ends} -body {
    set codes [kautrim::model::boundary_codes]
    list [llength $codes] [lrange $codes 0 4] [lindex $codes end]
} -result {32 {0 63 64 127 128} 1023}

test boundary-inl-known {one code half a step high} -body {
    kautrim::model::boundary_inl {0 1 1023} {0.0 1.5 1023.0}
} -result {0.0 0.5 0.0}

test boundary-inl-ends {codes without both ends fail} -body {
    kautrim::model::boundary_inl {0 64} {0.0 64.0}
} -returnCodes error -match glob -result {*0 and 1023*}

test boundary-inl-reversed {a full scale below zero fails} -body {
    kautrim::model::boundary_inl {0 1023} {1.0 0.0}
} -returnCodes error -match glob -result {*not above*}

test difference-order {the largest difference whichever list holds it} -body {
    list [kautrim::model::largest_difference {0.1 0.2} {0.1 0.5}] \
        [kautrim::model::largest_difference {0.4 0.2} {0.1 0.2}]
} -result {0.3 0.30000000000000004}

test difference-lengths {lists of two lengths fail} -body {
    kautrim::model::largest_difference {0.1} {0.1 0.2}
} -returnCodes error -match glob -result {*lists of 1 and 2*}

test parameters-pieces {a piece is the cell with its bit set less the cell with it clear} -body {
    set codes [lrepeat 15 5]
    set toggled {}
    foreach offset {-15.625e-9 31.25e-9 -62.5e-9 125e-9} {
        lappend toggled [segments_at $offset]
    }
    set parameters [kautrim::model::parameters 16 $codes {0.6 1.2} [segments_at] $toggled [segments_at 0.0 1.0155]]
    list [format %.4e [dict get $parameters trim3_0]] [format %.4e [dict get $parameters trim3_1]] \
        [format %.4e [dict get $parameters trim3_2]] [format %.4e [dict get $parameters trim3_3]] \
        [format %.4e [dict get $parameters cell3]] [format %.4f [dict get $parameters gain_ratio]] \
        [format %.2e [dict get $parameters g_cell3]]
} -result {1.5625e-08 3.1250e-08 6.2500e-08 1.2500e-07 7.9219e-06 1.0155 1.00e-09}

test sweep-deck {the model deck names every pin and parameter} -body {
    set text [kautrim::model::sweep_deck model.osdi {cell0 8e-6 gain_ratio 1.0155} [string repeat 0 65] 0.6 1.8]
    list [regexp -line {^ndut iout vdd 0 code0 .* fuse64 kautrim_model$} $text] \
        [regexp {\+ cell0=8e-6} $text] [regexp {pre_osdi model.osdi} $text]
} -result {1 1 1}

test sweep-deck-tolerance {the sweep is solved tightly enough for one LSB at full scale} -body {
    set text [kautrim::model::sweep_deck model.osdi {cell0 8e-6} [string repeat 0 65] 0.6 1.8]
    list [regexp -line {^\.option reltol=1e-6$} $text] [regexp -line {^set numdgt=10$} $text]
} -result {1 1}

test fit-word {the fitting word sets and clears every trim bit} -body {
    lassign [kautrim::model::fit_word] gain codes
    set set_bits 0
    set clear_bits 0
    foreach code $codes {
        set set_bits [expr {$set_bits | $code}]
        set clear_bits [expr {$clear_bits | (~$code & 15)}]
    }
    list $gain [llength $codes] $set_bits $clear_bits [llength [lsort -unique $codes]]
} -result {19 15 15 15 15}

# ideal model: cells of 63 units of 125 nA, pieces of 1/8 to 1 unit, binary bits
proc ideal_parameters {} {
    set parameters [dict create gain_reference 16 gain_ratio 1.0155 zero 0 g_zero 0]
    for {set cell 0} {$cell < 15} {incr cell} {
        dict set parameters cell$cell [expr {63 * 125e-9}]
        dict set parameters g_cell$cell 0
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set parameters trim${cell}_$bit [expr {125e-9 * (1 << $bit) / 8.0}]
        }
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set parameters bit$bit [expr {125e-9 * (1 << $bit)}]
        dict set parameters g_bit$bit 0
    }
    return $parameters
}

test cell-current {a cell with its pieces and two gain steps up} -body {
    format %.5e [kautrim::model::cell_current [ideal_parameters] 18 2 9]
} -result [format %.5e [expr {1.0155 ** 2 * (63 + 1 + 1.0 / 8) * 125e-9}]]

test middle-target {halfway between the mean cells at codes 8 and 9} -body {
    format %.6e [kautrim::model::middle_target [ideal_parameters]]
} -result {8.007812e-06}

test trim-ideal {the search on an ideal model keeps the middle codes} -body {
    set parameters [ideal_parameters]
    set found [kautrim::model::trim $parameters [kautrim::model::middle_target $parameters]]
    list [dict get $found gain] [lsort -unique [dict get $found codes]] [dict get $found error]
} -result {16 8 0}

test trim-low-cell {a cell half a unit low takes four codes more} -body {
    set parameters [ideal_parameters]
    dict set parameters cell6 [expr {62.5 * 125e-9}]
    set found [kautrim::model::trim $parameters [kautrim::model::middle_target $parameters]]
    list [lindex [dict get $found raw] 6] [lindex [dict get $found raw] 5]
} -result {12 8}

test trim-target {a target that is not a current fails} -body {
    kautrim::model::trim [ideal_parameters] -1e-6
} -returnCodes error -match glob -result {*positive current*}


cleanupTests

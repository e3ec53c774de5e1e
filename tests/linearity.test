package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl linearity.tcl]

set binary {1.0 2.0 4.0 8.0 16.0 32.0}

proc cells_with {index value} {
    set cells [lrepeat 15 64.0]
    lset cells $index $value
    return $cells
}

proc rounded {values} {
    lmap value $values {
        if {[string is integer $value]} {set value} else {format %.4f $value}
    }
}

# code currents

test currents-ideal {ideal segments give zero current plus the code} -body {
    set currents [kautrim::linearity::code_currents 0.5 [lrepeat 15 64.0] $binary]
    list [llength $currents] [lindex $currents 0] [lindex $currents 100] [lindex $currents end]
} -result {1024 0.5 100.5 1023.5}

test currents-order {code 1 adds bit 0, code 32 bit 5, code 64 cell 0, code 128 cell 1} -body {
    set cells [lrepeat 15 64.0]
    lset cells 0 100.0
    lset cells 1 200.0
    set currents [kautrim::linearity::code_currents 0.0 $cells {1.5 2.0 4.0 8.0 16.0 40.0}]
    list [lindex $currents 1] [lindex $currents 32] [lindex $currents 64] [lindex $currents 128] [lindex $currents 129]
} -result {1.5 40.0 100.0 300.0 301.5}

test currents-short {fourteen cells fail} -body {
    kautrim::linearity::code_currents 0.0 [lrepeat 14 64.0] $binary
} -returnCodes error -match glob -result {*needs 15 cell currents*}

test currents-garbled {a cell current that is not a number fails} -body {
    kautrim::linearity::code_currents 0.0 [cells_with 4 64.0x] $binary
} -returnCodes error -match glob -result {*not a number*}

test currents-missing-bit {five bit currents fail} -body {
    kautrim::linearity::code_currents 0.0 [lrepeat 15 64.0] {1.0 2.0 4.0 8.0 16.0}
} -returnCodes error -match glob -result {*needs 6 bit currents*}

# end-point INL

test inl-known {one code half an LSB high} -body {
    kautrim::linearity::endpoint_inl {0.0 1.5 2.0 3.0}
} -result {0.5 1}

test inl-order {the worst is found whichever code holds it} -body {
    list [rounded [kautrim::linearity::endpoint_inl {0.0 1.3 1.6 3.0}]] \
         [rounded [kautrim::linearity::endpoint_inl {0.0 0.6 2.3 3.0}]] \
         [rounded [kautrim::linearity::endpoint_inl {0.0 1.4 1.7 3.0}]]
} -result {{-0.4000 2} {-0.4000 1} {0.4000 1}}

test inl-cell {cell 14 two units heavy puts code 959 1.871 LSB low} -body {
    rounded [kautrim::linearity::endpoint_inl \
        [kautrim::linearity::code_currents 0.0 [cells_with 14 66.0] $binary]]
} -result {-1.8712 959}

test inl-offset {a zero-code current moves nothing} -body {
    rounded [kautrim::linearity::endpoint_inl \
        [kautrim::linearity::code_currents 3.0 [cells_with 14 66.0] $binary]]
} -result {-1.8712 959}

test inl-short {two currents cannot be measured} -body {
    kautrim::linearity::endpoint_inl {0.0 1.0}
} -returnCodes error -match glob -result {*three or more*}

test inl-sign {currents that fall with code fail} -body {
    kautrim::linearity::endpoint_inl {3.0 2.0 1.0 0.0}
} -returnCodes error -match glob -result {*not above*}

test inl-nan {a current of NaN fails} -body {
    kautrim::linearity::endpoint_inl {0.0 NaN 2.0 3.0}
} -returnCodes error -match glob -result {*not a number*}

# DNL

test dnl-known {a step of 1.3 LSB is a DNL of 0.3} -body {
    rounded [kautrim::linearity::dnl {0.0 1.3 2.1 3.0 4.0}]
} -result {0.3000 1 0}

test dnl-order {the worst step is found at either end and with either sign} -body {
    list [rounded [kautrim::linearity::dnl {0.0 1.0 1.9 2.7 4.0}]] \
         [rounded [kautrim::linearity::dnl {0.0 0.6 1.8 3.0 4.0}]] \
         [rounded [kautrim::linearity::dnl {0.0 1.0 2.2 3.4 4.0}]]
} -result {{0.3000 4 0} {-0.4000 1 0} {-0.4000 4 0}}

test dnl-missing {a zero step is a missing code} -body {
    rounded [kautrim::linearity::dnl {0.0 1.0 1.0 3.0 4.0}]
} -result {-1.0000 2 1}

test dnl-falling {a falling step is flagged} -body {
    lindex [kautrim::linearity::dnl {0.0 1.6 1.5 3.0 4.0}] 2
} -result 1

test dnl-cell {cell 14 two units heavy steps three units at code 960} -body {
    rounded [kautrim::linearity::dnl \
        [kautrim::linearity::code_currents 0.0 [cells_with 14 66.0] $binary]]
} -result {1.9941 960 0}

test dnl-short {two currents cannot be measured} -body {
    kautrim::linearity::dnl {0.0 1.0}
} -returnCodes error -match glob -result {*three or more*}

# worst over sets

test worst-order {the worst set is found in either order} -body {
    set heavy [list 0.0 [cells_with 14 66.0] $binary]
    set light [list 0.0 [cells_with 3 63.5] $binary]
    set first [kautrim::linearity::worst [list $heavy $light]]
    set second [kautrim::linearity::worst [list $light $heavy]]
    list [dict get $first inl_set] [dict get $second inl_set] \
         [dict get $first dnl_set] [dict get $second dnl_set] \
         [format %.4f [dict get $second inl]] [dict get $second inl_code]
} -result {0 1 0 1 -1.8712 959}

test worst-missing {a missing code in any set is reported} -body {
    set good [list 0.0 [lrepeat 15 64.0] $binary]
    set bad [list 0.0 [lrepeat 15 64.0] {1.0 2.0 4.0 8.0 16.0 30.0}]
    list [dict get [kautrim::linearity::worst [list $good $bad]] missing] \
         [dict get [kautrim::linearity::worst [list $good $good]] missing]
} -result {1 0}

test worst-empty {no sets fail} -body {
    kautrim::linearity::worst {}
} -returnCodes error -match glob -result {*one or more*}

test worst-garbled {a set without bit currents fails} -body {
    kautrim::linearity::worst [list [list 0.0 [lrepeat 15 64.0]]]
} -returnCodes error -match glob -result {*zero cells bits*}

# cell spread

test spread-known {one cell a unit heavy sits 0.932 mean units from the mean} -body {
    format %.4f [kautrim::linearity::cell_spread [cells_with 7 65.0]]
} -result 0.9324

test spread-order {the farthest cell is found at either index and sign} -body {
    set first [lrepeat 15 64.0]
    lset first 3 65.6
    lset first 9 63.0
    set second [lrepeat 15 64.0]
    lset second 3 63.0
    lset second 9 65.6
    set third [lrepeat 15 64.0]
    lset third 3 62.4
    lset third 9 65.0
    list [format %.4f [kautrim::linearity::cell_spread $first]] \
         [format %.4f [kautrim::linearity::cell_spread $second]] \
         [format %.4f [kautrim::linearity::cell_spread $third]]
} -result {1.5590 1.5590 1.5610}

test spread-short {fourteen cells fail} -body {
    kautrim::linearity::cell_spread [lrepeat 14 64.0]
} -returnCodes error -match glob -result {*needs 15*}

test spread-zero {cells with no current fail} -body {
    kautrim::linearity::cell_spread [lrepeat 15 0.0]
} -returnCodes error -match glob -result {*not positive*}

# code walk

test walk-known {a boundary code half an LSB low in a walk} -body {
    set codes {0 63 64 1023}
    set currents [list 0.0 63.0 63.5 1023.0]
    kautrim::linearity::walk_error $codes $currents
} -result {-0.5 64}

test walk-order {the worst is found whichever side of the line it lies} -body {
    list [kautrim::linearity::walk_error {0 511 512 1023} {0.0 511.25 512.0 1023.0}] \
         [kautrim::linearity::walk_error {0 511 512 1023} {0.0 511.0 511.75 1023.0}]
} -result {{0.25 511} {-0.25 512}}

test walk-scale {a gain of two in the currents leaves the error in LSB unchanged} -body {
    kautrim::linearity::walk_error {0 64 1023} {0.0 129.0 2046.0}
} -result {0.5 64}

test walk-ends {a walk without code 1023 cannot be fitted} -body {
    kautrim::linearity::walk_error {0 64 960} {0.0 64.0 960.0}
} -returnCodes error -match glob -result {*0 and 1023*}

test walk-garbled {a current that is no number fails} -body {
    kautrim::linearity::walk_error {0 64 1023} {0.0 x 1023.0}
} -returnCodes error -match glob -result {*not a number*}

test segment-codes {zero, six bits alone, then fifteen thermometer steps} -body {
    set codes [kautrim::linearity::segment_codes]
    list [llength $codes] [lrange $codes 0 7] [lindex $codes end]
} -result {22 {0 1 2 4 8 16 32 64} 960}

test segments-known {currents of a known array give back its segments} -body {
    set zero 0.5
    set bits {1.0 2.5 4.0 8.0 16.0 32.0}
    set cells [lrepeat 15 64.0]
    lset cells 3 66.0
    lset cells 14 61.0
    set currents {}
    set all [kautrim::linearity::code_currents $zero $cells $bits]
    foreach code [kautrim::linearity::segment_codes] {
        lappend currents [lindex $all $code]
    }
    lassign [kautrim::linearity::segments $currents] found_zero found_cells found_bits
    list $found_zero [lindex $found_bits 1] [lindex $found_cells 3] [lindex $found_cells 14] [lindex $found_cells 0]
} -result {0.5 2.5 66.0 61.0 64.0}

test segments-short {a missing code cannot be measured} -body {
    kautrim::linearity::segments [lrepeat 21 1.0]
} -returnCodes error -match glob -result {*needs 22 currents*}

test segments-garbled {a garbled current cannot be measured} -body {
    kautrim::linearity::segments [lreplace [lrepeat 22 1.0] 5 5 nan]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim_search.tcl]

# fake sense current in eighths of an LSB, 7 for a gain step and 1 for a
# cell code step, with each cell's mismatch in offset
proc fake_comparator {target offset gain cell code} {
    set current [expr {7 * ($gain - 16) + ($code - 8) + [lindex $offset $cell]}]
    return [expr {$current > $target}]
}

proc fake_search {target offset} {
    kautrim::trim_search::search [list fake_comparator $target $offset]
}

# replay

test replay-middle {a sign change between codes 6 and 7 ends at 6} -body {
    kautrim::trim_search::replay {0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1}
} -result {6 {8 4 6 7}}

test replay-ends {all below ends at 15, all above at 0} -body {
    list [kautrim::trim_search::replay [lrepeat 16 0]] \
         [kautrim::trim_search::replay [lrepeat 16 1]]
} -result {{15 {8 12 14 15}} {0 {8 4 2 1}}}

test replay-gain {32 signs run the five-bit gain search from 16} -body {
    kautrim::trim_search::replay [concat [lrepeat 20 0] [lrepeat 12 1]]
} -result {19 {16 24 20 18 19}}

test replay-short {fifteen signs cannot be replayed} -body {
    kautrim::trim_search::replay [lrepeat 15 0]
} -returnCodes error -match glob -result {*power of two*}

test replay-garbled {a sign other than 0 or 1 fails} -body {
    kautrim::trim_search::replay {0 0 0 0 0 0 0 0 1 1 1 1 1 1 yes 1}
} -returnCodes error -match glob -result {*not 0 or 1*}

# searches on the fake current

test search-nominal {no mismatch and no offset give mid gain and code 8} -body {
    fake_search 0 [lrepeat 15 0]
} -result {gain 16 raw {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8} codes {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8} error 0}

test search-cells {each cell lands at 8 minus its own offset} -body {
    fake_search 0 {0 1 -1 2 -2 3 -3 0 0 0 0 0 0 4 -4}
} -result {gain 16 raw {8 7 9 6 10 5 11 8 8 8 8 8 8 4 12} codes {8 7 9 6 10 5 11 8 8 8 8 8 8 4 12} error 0}

test search-gain {a high target raises the gain and normalisation recentres the cells} -body {
    fake_search 20 [lrepeat 15 0]
} -result {gain 19 raw {7 7 7 7 7 7 7 7 7 7 7 7 7 7 7} codes {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8} error 0}

test search-gain-high-end {an unreachable target ends every search at its top code} -body {
    fake_search 200 [lrepeat 15 0]
} -result {gain 31 raw {15 15 15 15 15 15 15 15 15 15 15 15 15 15 15} codes {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8} error 1}

test search-gain-low-end {a target below every current ends at code 0} -body {
    dict get [fake_search -200 [lrepeat 15 0]] gain
} -result 0

test search-cell-end {one cell out of range raises the error alone} -body {
    fake_search 0 {0 0 0 0 0 9 0 0 0 0 0 0 0 0 0}
} -result {gain 16 raw {8 8 8 8 8 0 8 8 8 8 8 8 8 8 8} codes {9 9 9 9 9 1 9 9 9 9 9 9 9 9 9} error 1}

test search-garbled {a comparator that answers neither 0 nor 1 fails} -body {
    kautrim::trim_search::search [list apply {{gain cell code} {return maybe}}]
} -returnCodes error -match glob -result {*expected 0 or 1*}

# normalisation

test shift-rounding {a mean of 8.47 keeps the codes and 8.53 moves them down one} -body {
    list [kautrim::trim_search::shift {8 8 8 8 8 8 8 8 8 8 8 8 8 15 8}] \
         [kautrim::trim_search::shift {8 8 8 8 8 8 8 8 8 8 8 8 8 15 9}]
} -result {0 1}

test normalise-clamp-low {codes pushed below 0 stop at 0} -body {
    kautrim::trim_search::normalise {15 15 15 15 15 15 15 15 15 15 0 0 0 0 0}
} -result {13 13 13 13 13 13 13 13 13 13 0 0 0 0 0}

test normalise-clamp-high {codes pushed above 15 stop at 15} -body {
    kautrim::trim_search::normalise {0 0 0 0 0 0 0 0 0 0 15 15 15 15 15}
} -result {3 3 3 3 3 3 3 3 3 3 15 15 15 15 15}

test normalise-short {fourteen codes cannot be normalised} -body {
    kautrim::trim_search::normalise [lrepeat 14 8]
} -returnCodes error -match glob -result {*needs 15 cell codes*}

test trim-error-gain {gain end codes raise the error, cell codes 1 and 14 do not} -body {
    list [kautrim::trim_search::trim_error 0 [lrepeat 15 8]] \
         [kautrim::trim_search::trim_error 31 [lrepeat 15 8]] \
         [kautrim::trim_search::trim_error 1 [lrepeat 15 14]] \
         [kautrim::trim_search::trim_error 30 [lrepeat 15 1]]
} -result {1 1 0 0}

test trim-error-clamp {a code that normalisation clamps raises the error, as in the logic} -body {
    list [kautrim::trim_search::trim_error 16 {5 5 5 5 5 5 5 5 5 5 5 5 5 5 14}] \
         [kautrim::trim_search::trim_error 16 {1 11 11 11 11 11 11 11 11 11 11 11 11 11 11}] \
         [kautrim::trim_search::trim_error 16 {5 5 5 5 5 5 5 5 5 5 5 5 5 5 12}]
} -result {1 1 0}

# word

test encode-blank {mid gain and every cell at 8 give the blank word} -body {
    kautrim::trim_search::encode 16 [lrepeat 15 8]
} -result [string repeat 0 65]

test encode-zero {all-zero codes store only the inverted bits} -body {
    kautrim::trim_search::word_hex [kautrim::trim_search::encode 0 [lrepeat 15 0]]
} -result 11111111111111110

test encode-order {gain bit 0 is word bit 0 and cell 0 bit 0 is word bit 5} -body {
    kautrim::trim_search::word_hex [kautrim::trim_search::encode 17 [concat 9 [lrepeat 14 8]]]
} -result 00000000000000021

test encode-last-cell {cell 14 bit 3 is word bit 64} -body {
    string index [kautrim::trim_search::encode 16 [concat [lrepeat 14 8] 0]] 0
} -result 1

test decode-round {decode returns what encode stored} -body {
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 15}
    kautrim::trim_search::decode [kautrim::trim_search::encode 21 $codes]
} -result {21 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 15}}

test hex-round {hex and word convert both ways} -body {
    kautrim::trim_search::hex_word 1FFFFFFFFFFFFFFFF
} -result [string repeat 1 65]

test decode-short {a 64-bit word fails} -body {
    kautrim::trim_search::decode [string repeat 0 64]
} -returnCodes error -match glob -result {*65 characters*}

test encode-gain-range {gain 32 cannot be encoded} -body {
    kautrim::trim_search::encode 32 [lrepeat 15 8]
} -returnCodes error -match glob -result {*0 to 31*}

test hex-too-wide {a 66-bit hex value fails} -body {
    kautrim::trim_search::hex_word 3FFFFFFFFFFFFFFFF
} -returnCodes error -match glob -result {*65-bit*}

cleanupTests

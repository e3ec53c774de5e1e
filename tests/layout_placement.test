package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout kautrim_array.tcl]

# second moment of the whole array about its centre, um^2
proc array_moment {moments} {
    set sum 0.0
    set count 0
    dict for {group values} $moments {
        lassign $values units x y square
        set sum [expr {$sum + $units * $square}]
        incr count $units
    }
    return [expr {$sum / $count}]
}

# groups whose centroid is further than 0.1 um from the centre, or whose
# second moment is more than limit percent off the array's
proc misplaced {moments groups limit} {
    set whole [array_moment $moments]
    set found {}
    foreach group $groups {
        lassign [dict get $moments $group] units x y square
        if {hypot($x, $y) > 0.1 || abs($square / $whole - 1) * 100 > $limit} {
            lappend found $group
        }
    }
    return $found
}

set cells {s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14}
set bits {sb1 sb2 sb3 sb4 sb5}

# the same units filled in row by row, cell 0 at the bottom
proc row_by_row {} {
    set nets {}
    for {set cell 0} {$cell < 15} {incr cell} {
        lappend nets {*}[lrepeat 63 s$cell] u$cell
    }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend nets {*}[lrepeat [expr {1 << $bit}] sb$bit]
    }
    lappend nets spare
    set placement {}
    set index 0
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 64} {incr column} {
            lappend placement [list $column $row [lindex $nets $index]]
            incr index
        }
    }
    return $placement
}

test placement-count {every slot once, 63 units into s and one into u, 2^j into a bit} -body {
    set counts [dict create]
    foreach entry [kautrim::layout::placement] {
        dict incr counts [lindex $entry 2]
    }
    list [llength [kautrim::layout::placement]] [dict get $counts s0] [dict get $counts u0] \
        [dict get $counts s14] [dict get $counts u14] [dict get $counts sb0] [dict get $counts sb3] \
        [dict get $counts sb5] [dict get $counts spare]
} -result {1024 63 1 63 1 1 8 32 1}

test placement-cells {every msb cell is centred and spread like the array} -body {
    misplaced [kautrim::layout::moments [kautrim::layout::placement]] $cells 2
} -result {}

test placement-bits {bits 1 to 5 are centred and spread like the array} -body {
    misplaced [kautrim::layout::moments [kautrim::layout::placement]] $bits 5
} -result {}

test placement-row-by-row {a row-by-row placement fails both bounds} -body {
    misplaced [kautrim::layout::moments [row_by_row]] [concat $cells $bits] 2
} -result [concat $cells $bits]

# exchange the nets of the slot at index and the slot of net
proc swap {placement index net} {
    set other [lsearch -index 2 $placement $net]
    set moved [lindex $placement $index 2]
    lset placement $other 2 $moved
    lset placement $index 2 $net
    return $placement
}

test placement-moment-known {bit 0 moved to the lower left corner, 4.5 by 17.68 um pitch} -body {
    set placement [swap [kautrim::layout::placement] 0 sb0]
    lassign [dict get [kautrim::layout::moments $placement] sb0] units x y square
    list $units [format %.3f $x] [format %.3f $y] [format %.1f $square]
} -result {1 -141.750 -132.600 37675.8}

test placement-twice {a slot taken twice fails} -body {
    set placement [kautrim::layout::placement]
    kautrim::layout::moments [lreplace $placement 1 1 [lreplace [lindex $placement 0] 2 2 s3]]
} -returnCodes error -match glob -result {slot * is taken twice}

test placement-missing {a placement that leaves slots empty fails} -body {
    kautrim::layout::moments [lrange [kautrim::layout::placement] 0 end-1]
} -returnCodes error -result {1023 of 1024 slots are placed}

test placement-garbled {a garbled entry fails} -body {
    kautrim::layout::moments [lreplace [kautrim::layout::placement] 5 5 {3 x s0}]
} -returnCodes error -match glob -result {slot {3 x} is outside the array}

test placement-unknown-net {an unknown net fails} -body {
    kautrim::layout::moments [lreplace [kautrim::layout::placement] 5 5 {5 0 vg}]
} -returnCodes error -result {unknown net vg at {5 0}}

test placement-short-entry {an entry without its net fails} -body {
    kautrim::layout::moments [lreplace [kautrim::layout::placement] 5 5 {5 0}]
} -returnCodes error -result {garbled placement entry {5 0}}

cleanupTests

namespace eval kautrim::linearity {
    variable cell_count 15
    variable bit_count 6
}

proc kautrim::linearity::code_currents {zero cells bits} {
    variable cell_count
    variable bit_count
    check_numbers code_currents [list $zero] 1 "zero-code current"
    check_numbers code_currents $cells $cell_count "cell currents"
    check_numbers code_currents $bits $bit_count "bit currents"

    # thermometer sums of the MSB cells
    set thermometer [list $zero]
    set sum $zero
    foreach cell $cells {
        set sum [expr {$sum + $cell}]
        lappend thermometer $sum
    }

    set currents {}
    for {set code 0} {$code < 1024} {incr code} {
        set current [lindex $thermometer [expr {$code >> 6}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            if {($code >> $bit) & 1} {
                set current [expr {$current + [lindex $bits $bit]}]
            }
        }
        lappend currents $current
    }
    return $currents
}

proc kautrim::linearity::step {caller currents} {
    set count [llength $currents]
    if {$count < 3} {
        error "$caller: needs three or more currents, got $count"
    }
    check_numbers $caller $currents $count "currents"

    set step [expr {([lindex $currents end] - [lindex $currents 0]) / double($count - 1)}]
    if {$step <= 0} {
        error "$caller: full-scale current is not above zero-code current"
    }
    return $step
}

proc kautrim::linearity::endpoint_inl {currents} {
    set step [step endpoint_inl $currents]

    set first [lindex $currents 0]
    set worst 0.0
    set worst_code 0
    set code 0
    foreach current $currents {
        set error [expr {($current - $first - $code * $step) / $step}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

proc kautrim::linearity::dnl {currents} {
    set step [step dnl $currents]

    set worst 0.0
    set worst_code 1
    set missing 0
    set previous [lindex $currents 0]
    set code 1
    foreach current [lrange $currents 1 end] {
        set error [expr {($current - $previous) / $step - 1.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_code $code
        }
        if {$error <= -1.0} {
            set missing 1
        }
        set previous $current
        incr code
    }
    return [list $worst $worst_code $missing]
}

proc kautrim::linearity::worst {sets} {
    if {[llength $sets] == 0} {
        error "worst: needs one or more segment sets"
    }

    set result [dict create inl 0.0 inl_code 0 inl_set 0 dnl 0.0 dnl_code 1 dnl_set 0 missing 0]
    set index 0
    foreach set $sets {
        if {[llength $set] != 3} {
            error "worst: set $index must be {zero cells bits}"
        }
        set currents [code_currents {*}$set]

        lassign [endpoint_inl $currents] inl inl_code
        if {abs($inl) > abs([dict get $result inl])} {
            dict set result inl $inl
            dict set result inl_code $inl_code
            dict set result inl_set $index
        }

        lassign [dnl $currents] dnl dnl_code missing
        if {abs($dnl) > abs([dict get $result dnl])} {
            dict set result dnl $dnl
            dict set result dnl_code $dnl_code
            dict set result dnl_set $index
        }
        if {$missing} {
            dict set result missing 1
        }
        incr index
    }
    return $result
}

# the codes that isolate each segment: zero, each binary bit alone, then each
# thermometer step, whose cells turn on in order
proc kautrim::linearity::segment_codes {} {
    set codes {0}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend codes [expr {1 << $bit}]
    }
    for {set cell 1} {$cell <= 15} {incr cell} {
        lappend codes [expr {64 * $cell}]
    }
    return $codes
}

# {zero cells bits} from the currents measured at segment_codes
proc kautrim::linearity::segments {currents} {
    set codes [segment_codes]
    check_numbers segments $currents [llength $codes] "currents at the segment codes"

    set zero [lindex $currents 0]
    set bits {}
    foreach current [lrange $currents 1 6] {
        lappend bits [expr {$current - $zero}]
    }
    set cells {}
    set previous $zero
    foreach current [lrange $currents 7 end] {
        lappend cells [expr {$current - $previous}]
        set previous $current
    }
    return [list $zero $cells $bits]
}

proc kautrim::linearity::cell_spread {cells} {
    variable cell_count
    check_numbers cell_spread $cells $cell_count "cell currents"

    set sum 0.0
    foreach cell $cells {
        set sum [expr {$sum + $cell}]
    }
    set mean [expr {$sum / [llength $cells]}]
    if {$mean <= 0} {
        error "cell_spread: mean cell current is not positive"
    }

    set unit [expr {$mean / 64.0}]
    set worst 0.0
    foreach cell $cells {
        set distance [expr {abs($cell - $mean) / $unit}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

proc kautrim::linearity::check_numbers {caller values count what} {
    if {[llength $values] != $count} {
        error "$caller: needs $count $what, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$caller: '$value' in $what is not a number"
        }
    }
}

# end-point error at the codes of a walk that includes codes 0 and 1023
proc kautrim::linearity::walk_error {codes currents} {
    if {[llength $codes] != [llength $currents]} {
        error "walk_error: [llength $codes] codes but [llength $currents] currents"
    }
    check_numbers walk_error $currents [llength $currents] "currents"
    set zero [lsearch -exact -integer $codes 0]
    set full [lsearch -exact -integer $codes 1023]
    if {$zero < 0 || $full < 0} {
        error "walk_error: the walk must hold codes 0 and 1023"
    }

    set first [lindex $currents $zero]
    set step [expr {([lindex $currents $full] - $first) / 1023.0}]
    if {$step <= 0} {
        error "walk_error: full-scale current is not above zero-code current"
    }

    set worst 0.0
    set worst_code 0
    foreach code $codes current $currents {
        set error [expr {($current - $first - $code * $step) / $step}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

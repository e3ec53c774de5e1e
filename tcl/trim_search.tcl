namespace eval kautrim::trim_search {
    variable cells 15
    variable gain_bits 5
    variable cell_bits 4
    variable gain_hold_code 4

    # gain bit 4 and bit 3 of every cell code, stored inverted
    variable inverted_bits {4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 64}
}

proc kautrim::trim_search::approximate {width decide} {
    if {![string is integer -strict $width] || $width < 1} {
        error "approximate: width must be a positive integer, got '$width'"
    }

    set code [expr {1 << ($width - 1)}]
    set visited {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend visited $code
        set above [{*}$decide $code]
        if {$above ni {0 1}} {
            error "approximate: comparator gave '$above' at code $code, expected 0 or 1"
        }
        if {$above} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code | (1 << ($bit - 1))}]
        }
    }
    return [list $code $visited]
}

proc kautrim::trim_search::replay {signs} {
    set count [llength $signs]
    set width 0
    while {(1 << $width) < $count} {
        incr width
    }
    if {$count < 2 || (1 << $width) != $count} {
        error "replay: needs one sign per code, a power of two of them, got $count"
    }
    foreach sign $signs {
        if {$sign ni {0 1}} {
            error "replay: sign '$sign' is not 0 or 1"
        }
    }

    return [approximate $width [list lindex $signs]]
}

proc kautrim::trim_search::search_gain {decide} {
    variable gain_bits
    variable gain_hold_code

    # cell 0 sits at code 4 so that the gain rounds to the nearest code
    return [approximate $gain_bits [list apply {{decide hold gain} {
        {*}$decide $gain 0 $hold
    }} $decide $gain_hold_code]]
}

proc kautrim::trim_search::search_cell {decide gain cell} {
    variable cell_bits
    return [approximate $cell_bits [list apply {{decide gain cell code} {
        {*}$decide $gain $cell $code
    }} $decide $gain $cell]]
}

proc kautrim::trim_search::shift {codes} {
    variable cells
    check_codes shift $codes

    set sum 0
    foreach code $codes {
        incr sum $code
    }
    return [expr {(2 * $sum + $cells) / (2 * $cells) - 8}]
}

proc kautrim::trim_search::normalise {codes} {
    set shift [shift $codes]
    set result {}
    foreach code $codes {
        set moved [expr {$code - $shift}]
        lappend result [expr {min(15, max(0, $moved))}]
    }
    return $result
}

proc kautrim::trim_search::trim_error {gain codes} {
    check_gain trim_error $gain
    check_codes trim_error $codes

    if {$gain == 0 || $gain == 31} {
        return 1
    }
    foreach code $codes {
        if {$code == 0 || $code == 15} {
            return 1
        }
    }

    # a code that normalisation clamps stays untrimmed
    set shift [shift $codes]
    foreach code $codes {
        if {$code - $shift < 0 || $code - $shift > 15} {
            return 1
        }
    }
    return 0
}

proc kautrim::trim_search::search {decide} {
    variable cells

    set gain [lindex [search_gain $decide] 0]
    set raw {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        lappend raw [lindex [search_cell $decide $gain $cell] 0]
    }

    return [dict create gain $gain raw $raw codes [normalise $raw] \
        error [trim_error $gain $raw]]
}

# word, bit 64 first

proc kautrim::trim_search::encode {gain codes} {
    variable inverted_bits
    check_gain encode $gain
    check_codes encode $codes

    set bits [lrepeat 65 0]
    for {set bit 0} {$bit < 5} {incr bit} {
        lset bits $bit [expr {($gain >> $bit) & 1}]
    }
    set cell 0
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            lset bits [expr {5 + 4 * $cell + $bit}] [expr {($code >> $bit) & 1}]
        }
        incr cell
    }
    foreach bit $inverted_bits {
        lset bits $bit [expr {1 - [lindex $bits $bit]}]
    }
    return [join [lreverse $bits] ""]
}

proc kautrim::trim_search::decode {word} {
    variable inverted_bits
    variable cells
    if {![regexp {^[01]{65}$} $word]} {
        error "decode: word must be 65 characters of 0 and 1, got '$word'"
    }

    set bits [lreverse [split $word ""]]
    foreach bit $inverted_bits {
        lset bits $bit [expr {1 - [lindex $bits $bit]}]
    }
    set gain 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set gain [expr {2 * $gain + [lindex $bits $bit]}]
    }
    set codes {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        set code 0
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set code [expr {2 * $code + [lindex $bits [expr {5 + 4 * $cell + $bit}]]}]
        }
        lappend codes $code
    }
    return [list $gain $codes]
}

proc kautrim::trim_search::word_hex {word} {
    if {![regexp {^[01]{65}$} $word]} {
        error "word_hex: word must be 65 characters of 0 and 1, got '$word'"
    }
    return [format %017llX [expr "0b$word"]]
}

proc kautrim::trim_search::hex_word {hex} {
    if {![regexp {^[0-9A-Fa-f]{1,17}$} $hex] || [expr "0x$hex"] >= (1 << 65)} {
        error "hex_word: '$hex' is not a 65-bit hex word"
    }
    set value [expr "0x$hex"]
    set word ""
    for {set bit 64} {$bit >= 0} {incr bit -1} {
        append word [expr {($value >> $bit) & 1}]
    }
    return $word
}

# input checks

proc kautrim::trim_search::check_gain {caller gain} {
    if {![string is integer -strict $gain] || $gain < 0 || $gain > 31} {
        error "$caller: gain code must be 0 to 31, got '$gain'"
    }
}

proc kautrim::trim_search::check_codes {caller codes} {
    variable cells
    if {[llength $codes] != $cells} {
        error "$caller: needs $cells cell codes, got [llength $codes]"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "$caller: cell code must be 0 to 15, got '$code'"
        }
    }
}

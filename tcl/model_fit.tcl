source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

namespace eval kautrim::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable v_reference 0.9
}

# a current at the middle of the compliance range and its slope, from two output voltages
proc kautrim::model::line {volts_list currents} {
    variable v_reference
    lassign $volts_list low high
    lassign $currents at_low at_high
    if {$high == $low} {
        error "line: the two voltages are equal"
    }
    set slope [expr {($at_high - $at_low) / ($high - $low)}]
    return [list [expr {$at_low + $slope * ($v_reference - $low)}] $slope]
}

# model parameters from segment currents, each a dict volts -> {zero cells bits}:
# the word's own, one with trim bit j toggled in every cell (a list of four), and one
# gain code up
proc kautrim::model::parameters {gain codes volts_list word_segments toggled upper} {
    set parameters [dict create gain_reference $gain]

    # zero and bits
    set zero_currents [lmap volts $volts_list {lindex [dict get $word_segments $volts] 0}]
    lassign [line $volts_list $zero_currents] current slope
    dict set parameters zero $current
    dict set parameters g_zero $slope
    for {set bit 0} {$bit < 6} {incr bit} {
        set currents [lmap volts $volts_list {lindex [dict get $word_segments $volts] 2 $bit}]
        lassign [line $volts_list $currents] current slope
        dict set parameters bit$bit $current
        dict set parameters g_bit$bit $slope
    }

    # each piece is the cell's current with its bit set less that with it clear
    for {set cell 0} {$cell < 15} {incr cell} {
        set code [lindex $codes $cell]
        set pieces {}
        for {set bit 0} {$bit < 4} {incr bit} {
            set with [lmap volts $volts_list {lindex [dict get $word_segments $volts] 1 $cell}]
            set without [lmap volts $volts_list {lindex [dict get [lindex $toggled $bit] $volts] 1 $cell}]
            if {!(($code >> $bit) & 1)} {
                lassign [list $with $without] without with
            }
            set piece [lindex [line $volts_list [lmap a $with b $without {expr {$a - $b}}]] 0]
            dict set parameters trim${cell}_$bit $piece
            lappend pieces $piece
        }

        # the cell at trim code 0
        set currents [lmap volts $volts_list {lindex [dict get $word_segments $volts] 1 $cell}]
        lassign [line $volts_list $currents] current slope
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($code >> $bit) & 1} {
                set current [expr {$current - [lindex $pieces $bit]}]
            }
        }
        dict set parameters cell$cell $current
        dict set parameters g_cell$cell $slope
    }

    # unit current one gain code up, over the sum of the cells
    set sum 0.0
    set above 0.0
    foreach volts $volts_list {
        foreach cell [lindex [dict get $word_segments $volts] 1] higher [lindex [dict get $upper $volts] 1] {
            set sum [expr {$sum + $cell}]
            set above [expr {$above + $higher}]
        }
    }
    if {$sum <= 0} {
        error "parameters: the cells carry no current"
    }
    dict set parameters gain_ratio [expr {$above / $sum}]
    return $parameters
}

# codes at each side of every thermometer step, and the two ends
proc kautrim::model::boundary_codes {} {
    set codes {0}
    for {set cell 1} {$cell <= 15} {incr cell} {
        lappend codes [expr {64 * $cell - 1}] [expr {64 * $cell}]
    }
    lappend codes 1023
    return $codes
}

# end-point INL at chosen codes, from currents at those codes, the ends included
proc kautrim::model::boundary_inl {codes currents} {
    if {[llength $codes] != [llength $currents]} {
        error "boundary_inl: [llength $codes] codes against [llength $currents] currents"
    }
    set zero_index [lsearch -exact $codes 0]
    set full_index [lsearch -exact $codes 1023]
    if {$zero_index < 0 || $full_index < 0} {
        error "boundary_inl: codes 0 and 1023 are needed for the end points"
    }
    kautrim::linearity::check_numbers boundary_inl $currents [llength $currents] "currents"
    set zero [lindex $currents $zero_index]
    set step [expr {([lindex $currents $full_index] - $zero) / 1023.0}]
    if {$step <= 0} {
        error "boundary_inl: full-scale current is not above zero-code current"
    }
    set result {}
    foreach code $codes current $currents {
        lappend result [expr {($current - $zero - $code * $step) / $step}]
    }
    return $result
}

# largest difference between two INL lists at the same codes
proc kautrim::model::largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "largest_difference: lists of [llength $first] and [llength $second] values"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# deck of the compiled model sweeping every code, IOUT held through 100 Ohm
proc kautrim::model::sweep_deck {osdi parameters word volts supply} {
    set text "kautrim model, every code\n"
    append text "vdd vdd 0 $supply\nvload load 0 $volts\nrload load iout 100\nvsweep sweep 0 0\n"
    for {set bit 0} {$bit < 10} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append text "bcode$bit code$bit 0 v = $supply * (floor(v(sweep) / $low + 1e-6) - 2 * floor(v(sweep) / $high + 1e-6))\n"
    }
    set bit 64
    foreach character [split $word ""] {
        append text "vfuse$bit fuse$bit 0 [expr {$character * $supply}]\n"
        incr bit -1
    }
    set ports [list iout vdd 0]
    for {set bit 0} {$bit < 10} {incr bit} { lappend ports code$bit }
    for {set bit 0} {$bit < 65} {incr bit} { lappend ports fuse$bit }
    append text "ndut [join $ports] kautrim_model\n"
    append text ".model kautrim_model kautrim"
    dict for {name value} $parameters {
        append text "\n+ $name=$value"
    }
    append text "\n.option reltol=1e-6"
    append text "\n.control\nset numdgt=10\npre_osdi $osdi\ndc vsweep 0 1023 1\nlet sink = -i(vload)\n"
    append text "print sink > model_currents.txt\n.endc\n.end\n"
    return $text
}

# the compiled model swept over every code in a folder of its own; returns the 1,024
# output currents, code 0 first
proc kautrim::model::sweep {folder osdi parameters word volts supply} {
    set folder [file normalize $folder]
    set deck [file join $folder model_$volts.sp]
    set handle [open $deck w]
    puts -nonewline $handle [sweep_deck $osdi $parameters $word $volts $supply]
    close $handle
    set result [file join $folder model_currents.txt]
    file delete $result
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b [file tail $deck] > [file join $folder model_$volts.log] 2>@1
    } finally {
        cd $here
    }
    set handle [open $result]
    set currents {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\d+)\s+\S+\s+(\S+)\s*$} $line -> index current]} {
            if {$index != [llength $currents]} {
                close $handle
                error "sweep: code $index out of order in $result"
            }
            lappend currents $current
        }
    }
    close $handle
    if {[llength $currents] != 1024} {
        error "sweep: the model gave [llength $currents] currents at $volts V, expected 1024"
    }
    return $currents
}

# the word the fit is made at: every trim bit set in some cells and clear in others,
# and a gain code off the middle
proc kautrim::model::fit_word {} {
    return [list 19 {1 14 3 12 6 9 2 13 4 11 7 8 5 10 0}]
}

# parameters from block runs on a dc session of the core: the word's segments, each
# trim bit toggled in every cell, and one gain code up
proc kautrim::model::fit {session gain codes volts_list} {
    set word_segments [kautrim::dcbench::segments $session $gain $codes $volts_list]
    set toggled {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set flipped [lmap code $codes {expr {$code ^ (1 << $bit)}}]
        lappend toggled [kautrim::dcbench::segments $session $gain $flipped $volts_list]
    }
    set upper [kautrim::dcbench::segments $session [expr {$gain + 1}] $codes $volts_list]
    return [parameters $gain $codes $volts_list $word_segments $toggled $upper]
}

# one cell's current in the model at v_reference, as the trim search sees it
proc kautrim::model::cell_current {parameters gain cell code} {
    set current [dict get $parameters cell$cell]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set current [expr {$current + [dict get $parameters trim${cell}_$bit]}]
        }
    }
    set steps [expr {$gain - [dict get $parameters gain_reference]}]
    return [expr {pow([dict get $parameters gain_ratio], $steps) * $current}]
}

# the mean cell halfway between trim codes 8 and 9 at the fitted gain code, which the
# model's own trim aims at in place of the trim string's tap. Halfway, because a target
# on a code leaves the search to decide ties and scatters the cells over two codes
proc kautrim::model::middle_target {parameters} {
    set gain [dict get $parameters gain_reference]
    set sum 0.0
    for {set cell 0} {$cell < 15} {incr cell} {
        set sum [expr {$sum + [cell_current $parameters $gain $cell 8] + [cell_current $parameters $gain $cell 9]}]
    }
    return [expr {$sum / 30.0}]
}

# the macro's search run on the model against a target current
proc kautrim::model::trim {parameters target} {
    if {![string is double -strict $target] || $target <= 0} {
        error "trim: target must be a positive current, got '$target'"
    }
    set decide [list apply {{parameters target gain cell code} {
        expr {[kautrim::model::cell_current $parameters $gain $cell $code] > $target}
    }} $parameters $target]
    return [kautrim::trim_search::search $decide]
}

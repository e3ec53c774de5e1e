package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [temporaryDirectory] ctrl_states_[pid]]
file mkdir $work
set program [file join $work ctrl_states.vvp]

# a missing iverilog fails every case below, because the program is never built
catch {
    exec iverilog -g2012 -o $program -s ctrl_states_tb \
        [file join $root rtl kautrim_ctrl.sv] [file join $root tests cases ctrl_states_tb.sv] 2>@1
} built

proc sequence {args} {
    global program
    if {![file exists $program]} {
        error "no simulation: $::built"
    }
    set output [exec vvp -n $program {*}[lmap argument $args {string cat + $argument}]]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(done_clock|trim_err|gain|cell\d+) (\d+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^state after one clock (\d+) done (\d+)$} $line -> state done]} {
            dict set result stray_state $state
            dict set result stray_done $done
        }
    }
    if {![dict exists $result done_clock]} {
        error "garbled simulation output: $output"
    }
    return $result
}

proc cells {values} {
    set arguments {}
    set cell 0
    foreach value $values {
        lappend arguments cell$cell=$value
        incr cell
    }
    return $arguments
}

test ctrl-plain {searches end on their targets and DONE rises at clock 90} -body {
    set result [sequence gain=19 {*}[cells {8 7 9 6 10 5 11 8 8 8 8 8 8 4 12}]]
    list [dict get $result done_clock] [dict get $result trim_err] [dict get $result gain] \
        [dict get $result cell0] [dict get $result cell13] [dict get $result cell14]
} -result {90 0 19 8 4 12}

test ctrl-clamp-high {a normalised code above 15 is clamped and flagged} -body {
    set result [sequence {*}[cells {5 5 5 5 5 5 5 5 5 5 5 5 5 5 14}]]
    list [dict get $result trim_err] [dict get $result cell0] [dict get $result cell14]
} -result {1 7 15}

test ctrl-clamp-low {a normalised code below 0 is clamped and flagged} -body {
    set result [sequence {*}[cells {1 11 11 11 11 11 11 11 11 11 11 11 11 11 11}]]
    list [dict get $result trim_err] [dict get $result cell0] [dict get $result cell1]
} -result {1 0 9}

test ctrl-edge-unflagged {a normalised code of exactly 15 needs no clamp} -body {
    set result [sequence {*}[cells {5 5 5 5 5 5 5 5 5 5 5 5 5 5 12}]]
    list [dict get $result trim_err] [dict get $result cell14]
} -result {0 15}

test ctrl-stray-6 {state 6 returns to the start with DONE low} -body {
    set result [sequence stray=6 stray_at=30]
    list [dict get $result stray_state] [dict get $result stray_done] [dict get $result done_clock]
} -result {0 0 119}

test ctrl-stray-7 {state 7 returns to the start with DONE low} -body {
    set result [sequence stray=7 stray_at=80]
    list [dict get $result stray_state] [dict get $result stray_done] [dict get $result done_clock]
} -result {0 0 169}

test ctrl-unbuilt {a bench that was never built fails} -body {
    set program_saved $program
    set program [file join $work missing.vvp]
    try {
        sequence
    } finally {
        set program $program_saved
    }
} -returnCodes error -match glob -result {no simulation*}

file delete -force $work
cleanupTests

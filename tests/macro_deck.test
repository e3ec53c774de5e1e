package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl macro_deck.tcl]

# a tester that records each wait and gives a sink of 1 uA a code
proc fake_tester {command args} {
    global waits code
    switch -- $command {
        send {
            if {[regexp {^alter vcode(\d+) dc = (\S+)$} [lindex $args 0] -> bit volts]} {
                if {$volts > 0} {
                    set code [expr {$code | (1 << $bit)}]
                } else {
                    set code [expr {$code & ~(1 << $bit)}]
                }
            }
        }
        settle {
            lappend waits [lindex $args 0]
        }
        measure {
            return [expr {-1e-6 * $code}]
        }
    }
    return ""
}

test long-steps {a code more than one step from the last waits longer} -body {
    set waits {}
    set code 0
    set currents [kautrim::macro::code_currents fake_tester 1.8 {0 63 64 127 128 1023} 1e-6 3e-6 0]
    list $waits [lmap current $currents {format %.0f [expr {$current * 1e6}]}]
} -result {{1e-6 3e-6 1e-6 3e-6 1e-6 3e-6} {0 63 64 127 128 1023}}

test first-code {the first code is compared with the code given as the one before} -body {
    set waits {}
    set code 1023
    kautrim::macro::code_currents fake_tester 1.8 {0 1} 1e-6 3e-6 1023
    set waits
} -result {3e-6 1e-6}

cleanupTests

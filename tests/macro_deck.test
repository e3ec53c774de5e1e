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

test deck-option-unknown {an unknown option fails} -body {
    kautrim::macro::write_deck title deck.sp -ramp 1e-6
} -returnCodes error -result {write_deck: unknown option -ramp}

test deck-option-odd {an option without its value fails} -body {
    kautrim::macro::write_deck title deck.sp -first_edge
} -returnCodes error -result {write_deck: options must come in pairs}

test deck-supplies-missing {a supplies deck that is not in benches fails} -body {
    kautrim::macro::write_deck title deck.sp -supplies nokit.spice
} -returnCodes error -match glob -result {write_deck: no supplies deck *nokit.spice}

test deck-edge-garbled {a first edge that is not a time fails} -body {
    kautrim::macro::write_deck title deck.sp -first_edge soon
} -returnCodes error -match glob -result {*-first_edge must be a time*}

test deck-edges {the deck's clock starts at the first edge asked for, with the supplies asked for} -setup {
    set folder [file join [temporaryDirectory] macro_deck]
    file mkdir $folder
    array set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [kautrim::macro::write_deck title deck.sp -supplies supplies_powerup.spice -first_edge 0.3e-6]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    list [regexp -line {^vclock_free clock_free 0 pulse\(0 \{vdd\} 0.3e-6 } $text] \
        [regexp -line {^\.include \S+/benches/supplies_powerup\.spice$} $text] \
        [regexp -line {supplies\.spice$} $text]
} -cleanup {
    file delete -force $folder
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { unset -nocomplain env($name) }
    array set env [array get saved]
} -result {1 1 0}

test waveform-sent {the waveform is asked for in one scale with every vector named} -body {
    set sent {}
    kautrim::macro::write_waveform [list apply {{command text} {lappend ::sent $text; return ""}}] \
        /tmp/run/wave.txt {v(a) v(b)}
    set sent
} -result {{set wr_singlescale} {wrdata /tmp/run/wave.txt v(a) v(b)}}

test waveform-refused {a waveform that ngspice refuses is reported} -body {
    kautrim::macro::write_waveform [list apply {{command text} {
        if {[string match wrdata* $text]} {return "Error: no such vector v(b)"}
        return ""
    }}] /tmp/run/wave.txt {v(a) v(b)}
} -output "no waveform written to wave.txt: Error: no such vector v(b)\n"

cleanupTests

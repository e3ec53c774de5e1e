package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]

# run in a child with a time limit, because a tester that waits at ngspice's
# prompt would otherwise hang the whole suite
test undefined-parameter {a deck with errors fails at once instead of waiting at the prompt} -body {
    set script [string map [list @here@ $here] {
        source @here@/../tcl/ngspice_tester.tcl
        if {[catch {kautrim::ngspice_tester::create @here@/cases/undefined_parameter.sp} message]} {
            puts "failed: $message"
        } else {
            puts "created"
        }
    }]
    set started [clock seconds]
    catch {exec timeout 60 tclsh << $script} output
    list [string match "failed: *errors in the deck*Undefined parameter*" $output] \
        [expr {[clock seconds] - $started < 30}]
} -result {1 1}

cleanupTests

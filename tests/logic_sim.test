package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic_sim.tcl]

proc bench_output {args} {
    set lines {"done_clock 90" "trim_err 0" "word 0000002040200001f" "gain 15" "dropped 0"}
    for {set cell 0} {$cell < 15} {incr cell} {
        lappend lines "cell$cell [expr {$cell == 7 ? 10 : 8}]"
    }
    lappend lines "bad_normal 0" "unknown 0"
    foreach {from to} $args {
        set lines [lmap line $lines {expr {$line eq $from ? $to : $line}}]
    }
    return [join $lines \n]
}

close [file tempfile cases_path .txt]

proc write_cases {text} {
    global cases_path
    set path $cases_path
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set flat [join [lrepeat 15 0] ,]

test parse-known {fields and codes read in order} -body {
    set result [kautrim::logic_sim::parse [bench_output]]
    list [dict get $result done_clock] [dict get $result gain] [lindex [dict get $result codes] 7] \
        [llength [dict get $result codes]] [dict get $result word]
} -result {90 15 10 15 0000002040200001f}

test parse-unknown {an unknown output is kept as read, not dropped} -body {
    set result [kautrim::logic_sim::parse [bench_output "trim_err 0" "trim_err X" "cell3 8" "cell3 x"]]
    list [dict get $result trim_err] [lindex [dict get $result codes] 3]
} -result {x x}

test parse-missing {a run that printed no DONE clock fails} -body {
    kautrim::logic_sim::parse [bench_output "done_clock 90" ""]
} -returnCodes error -match glob -result {*no done_clock*}

test parse-short {fourteen cell codes fail} -body {
    kautrim::logic_sim::parse [bench_output "cell14 8" ""]
} -returnCodes error -match glob -result {*14 cell codes*}

test parse-order {cell codes out of order fail} -body {
    kautrim::logic_sim::parse [bench_output "cell2 8" "cell4 8"]
} -returnCodes error -match glob -result {*out of order*}

test decide-sign {a cell above the target answers 1, below it 0} -body {
    set case [dict create target 64.0 errors [lrepeat 15 0.0]]
    list [kautrim::logic_sim::model_decide $case 16 0 9] [kautrim::logic_sim::model_decide $case 16 0 7]
} -result {1 0}

test decide-gain {one gain code moves the cell by the gain ratio} -body {
    set case [dict create target 64.5 errors [lrepeat 15 0.0]]
    list [kautrim::logic_sim::model_decide $case 16 0 8] [kautrim::logic_sim::model_decide $case 17 0 8]
} -result {0 1}

test decide-offset {the offset adds to the cell} -body {
    set case [dict create target 64.1 offset 0.2 errors [lrepeat 15 0.0]]
    kautrim::logic_sim::model_decide $case 16 0 8
} -result 1

test search-clamp {fourteen cells at code 5 and one at 14 are flagged} -body {
    set case [dict create target 63.6875 errors [lreplace [lrepeat 15 0.0] 14 14 -1.125]]
    set result [kautrim::logic_sim::model_search $case]
    list [dict get $result raw] [dict get $result error]
} -result {{5 5 5 5 5 5 5 5 5 5 5 5 5 5 14} 1}

test arguments-plusargs {the case and scenario become plusargs} -body {
    set case [dict create target 64.0 offset 0.1 errors [lrepeat 15 0.5]]
    set arguments [kautrim::logic_sim::arguments $case [dict create drop_state 3]]
    list [lindex $arguments 1] [lindex $arguments 2] [lindex $arguments 3] [lindex $arguments end]
} -result {+target=64.0 +offset=0.1 +error0=0.5 +drop_state=3}

test cases-read {a case line reads as its fields} -body {
    set case [lindex [kautrim::logic_sim::read_cases [write_cases "# comment\nplain target=64.0 noise=0.1 errors=$flat\n"]] 0]
    list [dict get $case name] [dict get $case noise] [llength [dict get $case errors]]
} -result {plain 0.1 15}

test cases-short {fourteen cell errors fail} -body {
    kautrim::logic_sim::read_cases [write_cases "short target=64.0 errors=[join [lrepeat 14 0] ,]\n"]
} -returnCodes error -match glob -result {*14 cell errors*}

test cases-garbled {a pair without a value fails} -body {
    kautrim::logic_sim::read_cases [write_cases "bad target errors=$flat\n"]
} -returnCodes error -match glob -result {*not name=value*}

test cases-number {a target that is not a number fails} -body {
    kautrim::logic_sim::read_cases [write_cases "bad target=high errors=$flat\n"]
} -returnCodes error -match glob -result {*not a number*}

test cases-empty {a file without a case fails} -body {
    kautrim::logic_sim::read_cases [write_cases "# nothing\n"]
} -returnCodes error -match glob -result {*no case*}

file delete $cases_path
cleanupTests

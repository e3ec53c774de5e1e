set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic_sim.tcl]

set program [kautrim::logic_sim::build_in_run_folder]
set cases [kautrim::logic_sim::read_cases [file join $root tests cases logic_cases.txt]]

set checks 0
set failures 0
proc check {name passed detail} {
    global checks failures
    incr checks
    if {$passed} {
        puts "check $name ok"
    } else {
        incr failures
        puts "check $name FAILED: $detail"
    }
}

proc within_one {first second} {
    foreach a $first b $second {
        if {![string is integer -strict $a] || abs($a - $b) > 1} {
            return 0
        }
    }
    return 1
}

# each case against the Tcl search of the same analog part
foreach case $cases {
    set name [dict get $case name]
    set expected [kautrim::logic_sim::model_search $case]
    set result [kautrim::logic_sim::run $program $case]
    set found "gain [dict get $result gain] codes [dict get $result codes] error [dict get $result trim_err]"
    set searched "gain [dict get $expected gain] codes [dict get $expected codes] error [dict get $expected error]"

    check $name.done_clock [expr {[dict get $result done_clock] == 90}] "DONE at clock [dict get $result done_clock]"
    check $name.unknown [expr {[dict get $result unknown] == 0}] "[dict get $result unknown] unknown output bits"
    check $name.normal_mode [expr {[dict get $result bad_normal] == 0}] "[dict get $result bad_normal] normal-mode checks missed"
    if {[dict exists $case noise] && [dict get $case noise] > 0} {
        check $name.word [expr {[within_one [dict get $result gain] [dict get $expected gain]]
            && [within_one [dict get $result codes] [dict get $expected codes]]}] \
            "RTL $found, Tcl without noise $searched"
    } else {
        check $name.word [expr {[dict get $result gain] eq [dict get $expected gain]
            && [dict get $result codes] eq [dict get $expected codes]
            && [dict get $result trim_err] eq [dict get $expected error]}] "RTL $found, Tcl $searched"
    }
    if {[dict exists $case expect_error]} {
        check $name.trim_err [expr {[dict get $result trim_err] eq [dict get $case expect_error]}] \
            "TRIM_ERR [dict get $result trim_err]"
    }
}

# TRIM dropped inside each state of the typical case, then the whole sequence again
set typical [lindex $cases 0]
set reference [kautrim::logic_sim::run $program $typical]
foreach {state label} {0 settle 1 gain 2 hold 3 cell 4 normalise 5 finished} {
    foreach depth {0 2} {
        if {$state == 4 && $depth > 0} {
            continue
        }
        set result [kautrim::logic_sim::run $program $typical [dict create drop_state $state drop_clock $depth drop_phase 250]]
        set name drop_$label$depth
        check $name.dropped [expr {[dict get $result dropped] == 1}] "TRIM was never dropped"
        check $name.done_clock [expr {[dict get $result done_clock] == 90}] "DONE at clock [dict get $result done_clock]"
        check $name.word [expr {[dict get $result word] eq [dict get $reference word]}] \
            "word [dict get $result word] against [dict get $reference word]"
        check $name.normal_mode [expr {[dict get $result bad_normal] == 0 && [dict get $result unknown] == 0}] \
            "[dict get $result bad_normal] normal-mode checks missed, [dict get $result unknown] unknown bits"
    }
}

puts "cases = [llength $cases]"
puts "checks = $checks"
puts "failures = $failures"

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic_sim.tcl]

set program [kautrim::logic_sim::build_in_run_folder]
set case [lindex [kautrim::logic_sim::read_cases [file join $root tests cases logic_cases.txt]] 0]
set searched [kautrim::logic_sim::model_search $case]

# TRIM edges near both clock edges and between them, in ns after the rising edge
set phases {3 250 499 501 750 997}

set runs 0
set unknown 0
set unsearched 0
set abnormal 0
set not_run 0
proc judge {label result dropping} {
    global runs unknown unsearched abnormal not_run searched
    incr runs
    incr unknown [dict get $result unknown]
    if {[dict get $result bad_normal] > 0} {
        incr abnormal
    }
    if {$dropping && ![dict get $result dropped]} {
        incr not_run
        puts "$label: TRIM was never dropped"
    }
    if {[dict get $result done_clock] != 90 || [dict get $result gain] ne [dict get $searched gain]
            || [dict get $result codes] ne [dict get $searched codes]} {
        incr unsearched
        puts "$label: DONE at clock [dict get $result done_clock] with gain [dict get $result gain] codes [dict get $result codes]"
    }
    if {[dict get $result unknown] > 0 || [dict get $result bad_normal] > 0} {
        puts "$label: [dict get $result unknown] unknown output bits, [dict get $result bad_normal] normal-mode checks missed"
    }
}

# every state, those outside the sequence too, at power-up with TRIM coming up low
for {set state 0} {$state < 8} {incr state} {
    foreach phase $phases {
        set result [kautrim::logic_sim::run $program $case [dict create power_state $state seed [expr {$state + 1}] rise_phase $phase]]
        if {![dict exists $result state_before_reset] || [dict get $result state_before_reset] ne $state} {
            puts stderr "logic_reset: state $state was not forced at power-up"
            exit 1
        }
        judge "power-up state $state, rise at $phase ns" $result 0
    }
}

# TRIM dropped and raised again at each phase, in every state of the sequence
foreach state {0 1 2 3 4 5} {
    foreach phase $phases {
        foreach depth {0 1} {
            if {$state == 4 && $depth > 0} {
                continue
            }
            set scenario [dict create drop_state $state drop_clock $depth drop_phase $phase rise_phase $phase]
            judge "drop in state $state after $depth clocks at $phase ns" \
                [kautrim::logic_sim::run $program $case $scenario] 1
        }
    }
}

if {$not_run > 0} {
    puts stderr "logic_reset: $not_run scenarios never dropped TRIM"
    exit 1
}
puts "runs = $runs"
puts "unknown_outputs = $unknown"
puts "unsearched_done = $unsearched"
puts "normal_mode_misses = $abnormal"

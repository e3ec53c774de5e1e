package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require kautrim::production

# fake tester, DONE after done_at clocks (never if 0), every call logged
proc fake_tester {subcommand args} {
    global fake
    lappend fake(log) [concat $subcommand $args]
    switch -- $subcommand {
        raise_trim {set fake(trim) 1}
        lower_trim {set fake(trim) 0}
        clock {
            if {$fake(trim)} {
                incr fake(clocks) [lindex $args 0]
            } else {
                incr fake(idle) [lindex $args 0]
            }
        }
        pin {
            switch -- [lindex $args 0] {
                done {
                    return [expr {$fake(trim) && $fake(done_at) > 0 && $fake(clocks) >= $fake(done_at)}]
                }
                trim_err {return $fake(trim_err)}
            }
            return garbage
        }
        word {return $fake(word)}
        apply_fuse - stop_clock {}
    }
    return
}

proc fake_reset {done_at trim_err word} {
    global fake
    array unset fake
    array set fake [list log {} trim 1 idle 0 clocks 0 done_at $done_at trim_err $trim_err word $word]
}

proc fake_calls {} {
    global fake
    set calls {}
    foreach call $fake(log) {
        if {[lindex $call 0] ni {clock pin}} {
            lappend calls $call
        }
    }
    return $calls
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set word [kautrim::trim_search::encode 19 {8 7 9 6 10 5 11 8 8 8 8 8 8 4 12}]
close [file tempfile map .map]
file delete $map

test run-done {DONE at clock 91 returns the word and 91} -setup {
    fake_reset 91 0 $word
} -body {
    kautrim::production::run fake_tester $map
} -cleanup {
    file delete $map
} -result [list $word 91]

test run-order {the fuse word is applied before TRIM falls and the clock stops} -setup {
    fake_reset 91 0 $word
} -body {
    kautrim::production::run fake_tester $map
    list [fake_calls] $fake(clocks)
} -cleanup {
    file delete $map
} -result [list [list lower_trim {settle 23e-6} raise_trim word [list apply_fuse $word] lower_trim stop_clock] 91]

test run-reset {TRIM is held low while the bias settles and for two clocks before it rises} -setup {
    fake_reset 91 0 $word
} -body {
    kautrim::production::run fake_tester $map
    list [lrange $fake(log) 0 3] $fake(idle)
} -cleanup {
    file delete $map
} -result [list {lower_trim {settle 23e-6} {clock 2} raise_trim} 2]

test run-map {the fuse map holds each field and the word} -setup {
    fake_reset 91 0 $word
} -body {
    kautrim::production::run fake_tester $map
    string equal [read_text $map] [read_text [file join $here cases fuse_map_91.txt]]
} -cleanup {
    file delete $map
} -result 1

test run-limit {DONE at clock 100 is still accepted} -setup {
    fake_reset 100 0 $word
} -body {
    lindex [kautrim::production::run fake_tester $map] 1
} -cleanup {
    file delete $map
} -result 100

test run-late {DONE at clock 101 fails after exactly 100 clocks} -setup {
    fake_reset 101 0 $word
} -body {
    list [catch {kautrim::production::run fake_tester $map} message] $message $fake(clocks) [fake_calls]
} -result {1 {run: DONE not asserted within 100 clocks} 100 {lower_trim {settle 23e-6} raise_trim lower_trim stop_clock}}

test run-never {a part that never finishes fails and writes no map} -setup {
    fake_reset 0 0 $word
} -body {
    list [catch {kautrim::production::run fake_tester $map} message] [file exists $map]
} -result {1 0}

test run-rejected {TRIM_ERR rejects the word, applies no fuse and writes no map} -setup {
    fake_reset 91 1 $word
} -body {
    list [catch {kautrim::production::run fake_tester $map} message] \
        [string match *rejected* $message] [fake_calls] [file exists $map]
} -result {1 1 {lower_trim {settle 23e-6} raise_trim word lower_trim stop_clock} 0}

test run-rejected-code {a word rejected by TRIM_ERR comes with the word and its clocks} -setup {
    fake_reset 91 1 $word
} -body {
    catch {kautrim::production::run fake_tester $map} message options
    dict get $options -errorcode
} -result [list KAUTRIM TRIM_ERR $word 91]

test run-short-word {a 64-bit word from the tester fails} -setup {
    fake_reset 91 0 [string range $word 1 end]
} -body {
    kautrim::production::run fake_tester $map
} -returnCodes error -match glob -result {*expected 65 bits*}

test run-garbled-pin {a pin read that is neither 0 nor 1 fails} -setup {
    fake_reset 91 0 $word
} -body {
    kautrim::production::run [list apply {{subcommand args} {
        if {$subcommand eq "pin"} {return 0.9}
        fake_tester $subcommand {*}$args
    }}] $map
} -returnCodes error -match glob -result {*expected 0 or 1*}

test run-missing-pin {an empty pin reply fails, writes no map and leaves the part in normal mode} -setup {
    fake_reset 91 0 $word
} -body {
    list [catch {kautrim::production::run [list apply {{subcommand args} {
        if {$subcommand eq "pin"} {return ""}
        fake_tester $subcommand {*}$args
    }}] $map} message] $message [file exists $map] [lrange [fake_calls] end-1 end]
} -result {1 {pin: tester returned '' for done, expected 0 or 1} 0 {lower_trim stop_clock}}

test run-tester-dies {a tester that fails mid-trim stops the run and writes no map} -setup {
    fake_reset 91 0 $word
} -body {
    list [catch {kautrim::production::run [list apply {{subcommand args} {
        if {$subcommand eq "clock" && $::fake(clocks) >= 40} {error "tester: ngspice ended"}
        fake_tester $subcommand {*}$args
    }}] $map} message] $message [file exists $map]
} -result {1 {tester: ngspice ended} 0}

test run-empty-word {an empty word from the tester fails and writes no map} -setup {
    fake_reset 91 0 ""
} -body {
    list [catch {kautrim::production::run fake_tester $map} message] \
        [string match *expected*65* $message] [file exists $map]
} -result {1 1 0}

test package-version {the procedure loads as a package} -body {
    package present kautrim::production
} -result 1.0

test map-read {a written map reads back as the same fields} -setup {
    fake_reset 91 0 $word
} -body {
    kautrim::production::run fake_tester $map
    set fields [kautrim::production::read_fuse_map $map]
    list [dict get $fields gain] [dict get $fields cell13] [dict get $fields clocks] \
        [string equal [dict get $fields word] $word]
} -cleanup {
    file delete $map
} -result {19 4 91 1}

test map-disagrees {a map whose cell line disagrees with its word fails} -body {
    set text [string map {"cell13 4" "cell13 5"} [read_text [file join $here cases fuse_map_91.txt]]]
    set channel [open $map w]
    puts -nonewline $channel $text
    close $channel
    kautrim::production::read_fuse_map $map
} -cleanup {
    file delete $map
} -returnCodes error -match glob -result {*cell13*disagrees*}

test map-garbled {a map line without a value fails} -body {
    set channel [open $map w]
    puts $channel "gain"
    close $channel
    kautrim::production::read_fuse_map $map
} -cleanup {
    file delete $map
} -returnCodes error -match glob -result {*not a name and a value*}

set folder [file join [temporaryDirectory] production_result]

test result-done {a run folder with a fuse map gives its clocks, word and map} -setup {
    file mkdir $folder
    file copy -force [file join $here cases fuse_map_91.txt] [file join $folder fuse_map.txt]
} -body {
    set result [kautrim::production::run_result $folder]
    list [dict get $result clocks] [string equal [dict get $result word] $word] \
        [dict get $result hex] [file tail [dict get $result map]]
} -cleanup {
    file delete -force $folder
} -result [list 91 1 [kautrim::trim_search::word_hex $word] fuse_map.txt]

test result-failed {a run folder without a fuse map fails with the bench's reason} -setup {
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel "production: run: TRIM_ERR asserted, word 0 rejected after 90 clocks"
    close $channel
} -body {
    kautrim::production::run_result $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*trim failed in*TRIM_ERR asserted*}

test result-empty {an empty run folder fails} -setup {
    file mkdir $folder
} -body {
    kautrim::production::run_result $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no fuse map written}

test result-late {a map that records more than 100 clocks fails} -setup {
    file mkdir $folder
    set text [string map {"clocks 91" "clocks 101"} [read_text [file join $here cases fuse_map_91.txt]]]
    set channel [open [file join $folder fuse_map.txt] w]
    puts -nonewline $channel $text
    close $channel
} -body {
    kautrim::production::run_result $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*101 clocks, outside 1 to 100}

test result-garbled {a map with a garbled line fails} -setup {
    file mkdir $folder
    set channel [open [file join $folder fuse_map.txt] w]
    puts $channel "gain 19 extra"
    close $channel
} -body {
    kautrim::production::run_result $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not a name and a value*}

cleanupTests

source [file join [file dirname [info script]] trim_search.tcl]

namespace eval kautrim::production {
    variable clock_limit 100

    # the output settles within 20.2 us of VDD reaching 1.7 V after a 1 us ramp (powerup
    # bench at ff, the slowest corner), so TRIM is held low for 25 us from the start, the
    # last two clock periods of it clocked
    variable bias_settle 23e-6
}

package provide kautrim::production 1.0

proc kautrim::production::run {tester fuse_map} {
    variable clock_limit
    variable bias_settle

    # trim, once the bias has settled and after two clocks with TRIM low so that the reset
    # has run through its two flops
    {*}$tester lower_trim
    {*}$tester settle $bias_settle
    {*}$tester clock 2
    {*}$tester raise_trim
    set clocks 0
    set done 0
    while {!$done && $clocks < $clock_limit} {
        {*}$tester clock 1
        incr clocks
        set done [checked_pin $tester done]
    }
    if {!$done} {
        stop $tester
        error "run: DONE not asserted within $clock_limit clocks"
    }

    # word
    set word [{*}$tester word]
    if {![regexp {^[01]{65}$} $word]} {
        stop $tester
        error "run: tester returned '$word' for TRIM_WORD, expected 65 bits"
    }
    if {[checked_pin $tester trim_err]} {
        stop $tester
        error "run: TRIM_ERR asserted, word $word rejected after $clocks clocks" {} \
            [list KAUTRIM TRIM_ERR $word $clocks]
    }
    write_fuse_map $fuse_map $word $clocks

    # fuse path
    {*}$tester apply_fuse $word
    {*}$tester lower_trim
    {*}$tester stop_clock
    return [list $word $clocks]
}

proc kautrim::production::pin {tester name} {
    set value [{*}$tester pin $name]
    if {$value ni {0 1}} {
        error "pin: tester returned '$value' for $name, expected 0 or 1"
    }
    return $value
}

# a pin that cannot be read leaves the part in normal mode, as a failed trim does
proc kautrim::production::checked_pin {tester name} {
    if {[catch {pin $tester $name} value]} {
        catch {stop $tester}
        error $value
    }
    return $value
}

# a failed or rejected trim leaves the macro in normal mode with the clock
# stopped, so the part is never left drawing trim current
proc kautrim::production::stop {tester} {
    {*}$tester lower_trim
    {*}$tester stop_clock
}

proc kautrim::production::write_fuse_map {path word clocks} {
    lassign [kautrim::trim_search::decode $word] gain codes

    set channel [open $path w]
    puts $channel "gain $gain"
    set cell 0
    foreach code $codes {
        puts $channel "cell$cell $code"
        incr cell
    }
    puts $channel "word $word"
    puts $channel "hex [kautrim::trim_search::word_hex $word]"
    puts $channel "clocks $clocks"
    close $channel
}

proc kautrim::production::read_fuse_map {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set fields [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "read_fuse_map: line '$line' in $path is not a name and a value"
        }
        dict set fields {*}$line
    }
    foreach name {gain word} {
        if {![dict exists $fields $name]} {
            error "read_fuse_map: $path has no $name line"
        }
    }

    set word [dict get $fields word]
    lassign [kautrim::trim_search::decode $word] gain codes
    if {[dict get $fields gain] != $gain} {
        error "read_fuse_map: gain line of $path disagrees with its word"
    }
    set cell 0
    foreach code $codes {
        if {![dict exists $fields cell$cell] || [dict get $fields cell$cell] != $code} {
            error "read_fuse_map: cell$cell line of $path disagrees with its word"
        }
        incr cell
    }
    return $fields
}

# the outcome of one production run from its folder: a fuse map is written only after
# DONE with TRIM_ERR low, so a folder without one is a failed trim, whose reason the
# bench's log gives
proc kautrim::production::run_result {folder {log command.log}} {
    variable clock_limit
    set map [file join $folder fuse_map.txt]
    if {![file exists $map]} {
        set reason "no fuse map written"
        if {[file readable [file join $folder $log]]} {
            set channel [open [file join $folder $log]]
            set text [read $channel]
            close $channel
            if {[regexp -line {^production: (.*)$} $text -> message]} {
                set reason $message
            }
        }
        error "run_result: trim failed in $folder: $reason"
    }
    set fields [read_fuse_map $map]
    if {![dict exists $fields clocks]} {
        error "run_result: $map has no clocks line"
    }
    set clocks [dict get $fields clocks]
    if {![string is integer -strict $clocks] || $clocks < 1 || $clocks > $clock_limit} {
        error "run_result: $map gives $clocks clocks, outside 1 to $clock_limit"
    }
    return [dict create map [file normalize $map] word [dict get $fields word] \
        hex [dict get $fields hex] clocks $clocks]
}

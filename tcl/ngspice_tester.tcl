namespace eval kautrim::ngspice_tester {
    variable count 0
    variable testers

    variable defaults {
        -ngspice ngspice
        -step 50e-9
        -stop 1e-3
        -period 1e-6
        -first_edge 1e-6
        -start 2.75e-6
        -supply 1.8
        -clock_enable vclock_enable
        -trim vtrim
        -fuse vfuse
        -done done
        -trim_err trim_err
        -word word
    }
}

proc kautrim::ngspice_tester::create {deck args} {
    variable count
    variable testers
    variable defaults

    if {![file readable $deck]} {
        error "create: deck '$deck' cannot be read"
    }
    if {[llength $args] % 2} {
        error "create: options must come in pairs"
    }
    set options [dict merge $defaults $args]
    dict for {name value} $options {
        if {![dict exists $defaults $name]} {
            error "create: unknown option $name"
        }
    }
    foreach name {-step -stop -period -first_edge -start -supply} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value < 0} {
            error "create: $name must be a number of zero or more, got '$value'"
        }
    }
    set period [dict get $options -period]
    if {$period == 0} {
        error "create: -period must be above zero"
    }
    set phase [expr {fmod([dict get $options -start] - [dict get $options -first_edge], $period) / $period}]
    if {$phase < 0.55 || $phase > 0.95} {
        error "create: -start must fall in the low half of the clock"
    }

    set directory [file dirname [file normalize $deck]]
    set command [list | [dict get $options -ngspice] -p [file tail $deck] 2>@1]
    set channel [pwd_open $directory $command]
    fconfigure $channel -buffering line -translation lf

    set tester tester[incr count]
    set testers($tester) [dict create channel $channel options $options \
        now 0.0 started 0 clock_on 0 marker 0 saves {}]
    talk $tester "set width=1000"
    return [list kautrim::ngspice_tester::call $tester]
}

# ngspice reads .spiceinit from the working directory, so the pipe is opened there
proc kautrim::ngspice_tester::pwd_open {directory command} {
    set here [pwd]
    cd $directory
    try {
        set channel [open $command r+]
    } finally {
        cd $here
    }
    return $channel
}

proc kautrim::ngspice_tester::call {tester subcommand args} {
    variable testers
    if {![info exists testers($tester)]} {
        error "$tester: no such tester"
    }
    set options [dict get $testers($tester) options]
    set supply [dict get $options -supply]

    switch -- $subcommand {
        raise_trim {
            alter $tester [dict get $options -trim] $supply
        }
        lower_trim {
            alter $tester [dict get $options -trim] 0
        }
        clock {
            lassign $args count
            if {![string is integer -strict $count] || $count < 1} {
                error "clock: needs a count of one or more, got '$count'"
            }
            clock_run $tester $count
        }
        stop_clock {
            alter $tester [dict get $options -clock_enable] 0
            dict set testers($tester) clock_on 0
        }
        pin {
            lassign $args name
            if {$name eq ""} {
                error "pin: needs a pin name"
            }
            if {$name in {done trim_err}} {
                set name [dict get $options -$name]
            }
            set value [last_value $tester "v($name)"]
            return [expr {$value > $supply / 2.0 ? 1 : 0}]
        }
        word {
            set prefix [dict get $options -word]
            set word ""
            for {set bit 64} {$bit >= 0} {incr bit -1} {
                lappend expressions "v($prefix$bit)"
            }
            foreach value [last_values $tester $expressions] {
                append word [expr {$value > $supply / 2.0 ? 1 : 0}]
            }
            return $word
        }
        apply_fuse {
            lassign $args word
            if {![regexp {^[01]{65}$} $word]} {
                error "apply_fuse: word must be 65 characters of 0 and 1, got '$word'"
            }
            set prefix [dict get $options -fuse]
            set bit 64
            foreach character [split $word ""] {
                alter $tester $prefix$bit [expr {$character * $supply}]
                incr bit -1
            }
        }
        measure {
            lassign $args expression
            if {$expression eq ""} {
                error "measure: needs an expression"
            }
            return [last_value $tester $expression]
        }
        settle {
            lassign $args duration
            if {![string is double -strict $duration] || $duration <= 0} {
                error "settle: needs a duration above zero, got '$duration'"
            }
            if {![dict get $testers($tester) started]} {
                advance $tester [dict get $options -start]
            }
            set period [dict get $options -period]
            set now [dict get $testers($tester) now]
            advance $tester [expr {$now + ceil($duration / $period) * $period}]
        }
        time {
            return [dict get $testers($tester) now]
        }
        analyse {
            # an operating point or a dc sweep in place of the transient
            set reply [talk $tester [join $args]]
            if {[regexp -nocase -line {^\s*error|singular|aborted|not completed} $reply]} {
                error "analyse: ngspice failed on '[join $args]': [string trim $reply]"
            }
            dict set testers($tester) started 1
            return $reply
        }
        save {
            # kept, because delete all also removes the saved vectors, and sent again before the transient starts
            if {[llength $args] == 0} {
                error "save: needs the vectors to keep"
            }
            dict lappend testers($tester) saves {*}$args
            return [talk $tester "save [join $args]"]
        }
        send {
            return [talk $tester [join $args]]
        }
        close {
            set channel [dict get $testers($tester) channel]
            puts $channel quit
            catch {close $channel}
            unset testers($tester)
        }
        default {
            error "$tester: unknown subcommand '$subcommand'"
        }
    }
    return
}

# the enable is raised only while the free clock is low, so the gated clock
# never starts with a runt pulse, and every stop lies three quarters of a
# period after a rising edge
proc kautrim::ngspice_tester::clock_run {tester count} {
    variable testers
    set options [dict get $testers($tester) options]
    set period [dict get $options -period]
    set first [dict get $options -first_edge]

    if {![dict get $testers($tester) started]} {
        advance $tester [dict get $options -start]
    }
    if {![dict get $testers($tester) clock_on]} {
        alter $tester [dict get $options -clock_enable] [dict get $options -supply]
        dict set testers($tester) clock_on 1
    }

    set now [dict get $testers($tester) now]
    set edge [expr {int(floor(($now - $first) / $period)) + 1}]
    advance $tester [expr {$first + ($edge + $count - 1 + 0.75) * $period}]
}

proc kautrim::ngspice_tester::advance {tester target} {
    variable testers
    set options [dict get $testers($tester) options]

    if {$target > [dict get $options -stop]} {
        error "advance: [format %.4g $target] s lies past the transient end"
    }

    # a met stop condition stays armed and fires again on every later step,
    # so each one is deleted before the next is set
    talk $tester "delete all"
    talk $tester "stop when time > $target"
    if {[dict get $testers($tester) started]} {
        talk $tester resume
    } else {
        if {[llength [dict get $testers($tester) saves]] > 0} {
            talk $tester "save [join [dict get $testers($tester) saves]]"
        }
        talk $tester "tran [dict get $options -step] [dict get $options -stop]"
        dict set testers($tester) started 1
    }

    set reached [last_value $tester {time}]
    if {$reached < $target} {
        error "advance: transient stopped at $reached s, before $target s"
    }
    dict set testers($tester) now $target
}

proc kautrim::ngspice_tester::alter {tester source value} {
    variable testers
    if {![dict get $testers($tester) started]} {
        advance $tester [dict get $testers($tester) options -start]
    }
    set reply [talk $tester "alter $source dc = $value"]
    if {[regexp -nocase {error|no such|not found} $reply]} {
        error "alter: ngspice refused to set $source: [string trim $reply]"
    }
}

proc kautrim::ngspice_tester::last_value {tester expression} {
    return [lindex [last_values $tester [list $expression]] 0]
}

proc kautrim::ngspice_tester::last_values {tester expressions} {
    variable testers
    if {![dict get $testers($tester) started]} {
        error "$tester: no transient has run yet"
    }

    set values {}
    foreach expression $expressions {
        # a failed let leaves the previous value in place, so its reply is checked
        set reply [talk $tester "let tester_value = $expression"]
        if {[string trim $reply] ne ""} {
            error "$tester: ngspice cannot evaluate $expression: [string trim $reply]"
        }
        set reply [talk $tester "print tester_value\[length(tester_value)-1\]"]
        if {![regexp {=\s*(\S+)\s*$} [string trim $reply] -> value]
                || ![string is double -strict $value]} {
            error "$tester: no value for $expression in '[string trim $reply]'"
        }
        lappend values $value
    }
    return $values
}

# the reply to a command is every line before the echo of a fresh marker,
# and only a line equal to the marker ends it, because ngspice -p also
# echoes each command after its prompt
proc kautrim::ngspice_tester::talk {tester command} {
    variable testers
    set channel [dict get $testers($tester) channel]
    dict incr testers($tester) marker
    set marker "kautrim_tester_[dict get $testers($tester) marker]"

    puts $channel $command
    puts $channel "echo $marker"

    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "$tester: ngspice ended during '$command'\n[join $reply \n]"
        }
        if {$line eq $marker} {
            break
        }
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }

        # errors in the deck leave ngspice asking whether to run anyway, and it would
        # read the next commands as answers, so the question is declined here
        if {[string match "*Run Spice anyway?*" $line]} {
            catch {puts $channel n; flush $channel}
            catch {exec kill {*}[pid $channel]}
            fconfigure $channel -blocking 0
            catch {close $channel}
            unset testers($tester)
            error "$tester: ngspice found errors in the deck\n[join $reply \n]"
        }

        # ngspice warns as its process memory nears a share of the free memory;
        # the run goes on, and the kit's models alone take about 3 GB here
        if {[string match "Warning - approaching max data size*" $line]} {
            continue
        }
        lappend reply $line
    }
    return [join $reply \n]
}

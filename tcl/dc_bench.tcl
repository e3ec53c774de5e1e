# dc operating points of the analog core, for the trim search and the segment currents

source [file join [file dirname [info script]] ngspice_tester.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

namespace eval kautrim::dcbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable levels
    variable sweeps [dict create]
    variable temperatures
    variable output_volts
}

proc kautrim::dcbench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "dcbench: $name is not set"
    }
    return $::env($name)
}

# the digital pins of the core
proc kautrim::dcbench::control_names {} {
    set names {}
    for {set index 0} {$index < 21} {incr index} { lappend names steer$index }
    for {set index 0} {$index < 65} {incr index} { lappend names bits$index }
    lappend names sense_en
    return $names
}

# port list of the whole macro, with the bench's own node names
proc kautrim::dcbench::macro_ports {} {
    set ports {}
    for {set bit 0} {$bit < 10} {incr bit} { lappend ports code$bit }
    lappend ports reference_current reference_voltage clk trim
    for {set bit 0} {$bit < 65} {incr bit} { lappend ports fuse$bit }
    lappend ports iout
    for {set bit 0} {$bit < 65} {incr bit} { lappend ports word$bit }
    lappend ports done trim_err vpwr 0
    return $ports
}

proc kautrim::dcbench::deck {} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    # the core is placed first, so its mismatch draws equal those of the whole macro
    # each digital pin on a source of its own: in dc a logic output sits at its rail, and
    # without a kit buffer between, fewer of the search's points fall back to gmin stepping
    # (search of tt sample 1: 222 s against 260 s with buffers)
    set ports [list reference_current reference_voltage clk iout]
    set drives ""
    foreach name [control_names] {
        append drives "v$name $name 0 dc 0\n"
        lappend ports $name
    }
    lappend ports cmp vpwr 0 kautrim_core

    set text "trim search and segment currents on dc points\n"
    append text ".include $header\n.include $netlist\n"
    append text ".include [file join [environment SIGNOFF_DIR] kautrim_core_dc.spice]\n"
    append text "xcore [join $ports]\n"
    append text ".include [file join $root benches supplies.spice]\n"
    # a point that does not converge from the last one within itl2 iterations starts again from
    # gmin stepping; 200 in place of 50 let more of the large steps converge (search of tt
    # sample 1: 260 s against 306 s)
    append text {.option klu noopiter itl2=200
* swept only to step the operating points one after another; it drives nothing else
vdcstep dcstep 0 0
rdcstep dcstep 0 1meg
vclk clk_source 0 0
rclk clk_source clk 1k
vout out 0 0.9
rout out iout 100
}
    append text $drives
    append text ".end\n"
    return $text
}

# the core with the comparator's inputs on two sources of its own, which the
# search sets to the solved tap and sense voltages before it reads the first
# stage. In dc the comparator draws no current from tap and sense (its inputs
# are gates, and the kit's fet models carry no gate current: igcmod and igbmod
# are 0), so the operating point is the same; with its inputs on those nodes a
# warm-started point never converged (design failure note on the run time of
# the whole sign-off)
proc kautrim::dcbench::decoupled_core {text} {
    set from "\nxcomparator tap sense "
    set first [string first $from $text]
    if {$first < 0 || [string first $from $text [expr {$first + 1}]] >= 0} {
        error "dcbench: the core must place its comparator on tap and sense exactly once"
    }
    set to "\nvcomparator_inp comparator_inp vss dc 0\nvcomparator_inn comparator_inn vss dc 0"
    append to "\nxcomparator comparator_inp comparator_inn "
    return [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
}

# an ngspice session on the core in the bench's folder. The deck is read under
# HSPICE compatibility, as the kit's models need, and solved without it: under
# it every point of a sweep starts again from gmin stepping, while without it
# each point starts from the one before
proc kautrim::dcbench::open_session {{extra {}}} {
    variable levels
    variable root
    variable sweeps
    set folder [environment SIGNOFF_DIR]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle

    set handle [open [file join $root spice kautrim_core.spice]]
    set core [decoupled_core [read $handle]]
    close $handle
    set handle [open [file join $folder kautrim_core_dc.spice] w]
    puts -nonewline $handle $core
    close $handle

    set path [file join $folder dc_points.sp]
    set handle [open $path w]
    puts -nonewline $handle [deck]
    close $handle
    set reset [file join $folder compatibility_reset.sp]
    set handle [open $reset w]
    puts $handle "compatibility reset\nr1 a 0 1k\nv1 a 0 1\n.end"
    close $handle

    set session [kautrim::ngspice_tester::create $path -supply [environment SIGNOFF_VDD]]
    {*}$session send "unset ngbehavior"
    {*}$session send "source [file tail $reset]"
    set reply [{*}$session send "setcirc 2"]
    if {[string first "trim search and segment currents on dc points" $reply] < 0} {
        error "dcbench: ngspice did not return to the core's circuit: [string trim $reply]"
    }

    set levels [dict create]
    foreach name [control_names] {
        dict set levels $name 0
    }
    set saved [concat {all i(vout)} $extra]
    foreach switch [switch_names] {
        lappend saved [device_current $switch]
    }
    dict set sweeps $session [dict create points 0 saved $saved]
    {*}$session send "save [join $saved]"
    return $session
}

# one more operating point, started from the last one: the points are those of
# one long dc sweep of vdcstep, paused after each so that the sources can be set
# for the next. A new sweep starts with two points at the same state, the first
# from gmin stepping, so that every value read is a vector of two or more
proc kautrim::dcbench::step {session} {
    variable sweeps
    set points [dict get $sweeps $session points]

    # delete all removes the saved vectors with the stops, and a sweep keeps the
    # vectors that were saved when it started, so they are saved again before it
    {*}$session send "delete all"
    if {$points == 0} {
        set target 2
        set command "dc vdcstep 0 1e6 1"
        {*}$session send "save [join [dict get $sweeps $session saved]]"
    } else {
        set target [expr {$points + 1}]
        set command resume
    }
    {*}$session send "stop after $target"
    set reply [{*}$session analyse $command]
    if {![regexp {simulation interrupted} $reply]} {
        error "dcbench: the stepped sweep did not pause at point $target: [string trim $reply]"
    }

    # a pause that added no point would leave every value read from the point before
    set reply [{*}$session send "print length(i(vout))"]
    if {![regexp {=\s*(\S+)\s*$} [string trim $reply] -> length] || ![string is double -strict $length]} {
        error "dcbench: no length of the stepped sweep in '[string trim $reply]'"
    }
    if {$length != $target} {
        error "dcbench: the stepped sweep holds $length points where it should hold $target"
    }
    dict set sweeps $session points $target
}

# the value of an expression at the last point of the stepped sweep
proc kautrim::dcbench::last_value {session expression} {
    return [{*}$session measure $expression]
}

proc kautrim::dcbench::switch_names {} {
    set names {}
    for {set index 0} {$index < 21} {incr index} { lappend names xswitch$index }
    return $names
}

proc kautrim::dcbench::device_current {switch} {
    return "@m.xcore.$switch.xout.msky130_fd_pr__nfet_01v8\[id\]"
}

# a new temperature takes effect at the start of an analysis, so the stepped sweep starts again
proc kautrim::dcbench::temperature {session degrees} {
    variable sweeps
    variable temperatures
    if {[info exists temperatures($session)] && $temperatures($session) == $degrees} {
        return
    }
    {*}$session send "option temp=$degrees"
    set temperatures($session) $degrees
    dict set sweeps $session points 0
}

# drive the control pins, then solve the next point from the last one
proc kautrim::dcbench::move {session wanted} {
    apply $session $wanted
    step $session
}

# drive the control pins, altering only those that change
proc kautrim::dcbench::apply {session wanted} {
    variable levels
    set supply [environment SIGNOFF_VDD]
    dict for {name level} $wanted {
        if {![dict exists $levels $name]} {
            error "dcbench: no control pin $name"
        }
        if {[dict get $levels $name] != $level} {
            set reply [{*}$session send "alter v$name dc = [expr {$level * $supply}]"]
            if {[string trim $reply] ne ""} {
                error "dcbench: ngspice refused to set $name: [string trim $reply]"
            }
            dict set levels $name $level
        }
    }
}

proc kautrim::dcbench::word_levels {gain codes} {
    set levels [dict create]
    set index 0
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set levels bits$index [expr {($gain >> $bit) & 1}]
        incr index
    }
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set levels bits$index [expr {($code >> $bit) & 1}]
            incr index
        }
    }
    return $levels
}

# one comparator decision: the cell under test on the sense resistor, every other to the output
proc kautrim::dcbench::decide {session gain cell code} {
    set codes [lreplace [lrepeat 15 8] $cell $cell $code]
    set wanted [word_levels $gain $codes]
    dict set wanted sense_en 1
    for {set index 0} {$index < 21} {incr index} {
        dict set wanted steer$index [expr {$index != $cell}]
    }
    output $session 0.9
    move $session $wanted
    set inputs {}
    foreach node {tap sense} {
        lappend inputs [last_value $session v(xcore.$node)]
    }

    # the comparator's inputs to the tap and sense just solved, then its first stage again.
    # The core does not move but for the rounding of Newton's stop, up to about a microvolt
    # here, which is checked against 20 uV, 3 % of the sense-node step of one trim code
    foreach source {vcomparator_inp vcomparator_inn} volts $inputs {
        set reply [{*}$session send "alter v.xcore.$source dc = $volts"]
        if {[string trim $reply] ne ""} {
            error "dcbench: ngspice refused to set $source: [string trim $reply]"
        }
    }
    step $session
    foreach node {tap sense} volts $inputs {
        set moved [expr {[last_value $session v(xcore.$node)] - $volts}]
        if {abs($moved) > 20e-6} {
            error "dcbench: $node moved by [format %.3g $moved] V when the comparator's inputs were set"
        }
    }
    # the decision is read after the second stage, so that its offset counts as it does in the
    # macro; the latch's own offset still does not (design failure note on the sequence word)
    set sign [last_value $session "v(xcore.xcomparator.secp) - v(xcore.xcomparator.secn)"]
    return [expr {$sign > 0 ? 1 : 0}]
}

proc kautrim::dcbench::search {session} {
    return [kautrim::trim_search::search [list kautrim::dcbench::decide $session]]
}

# segment currents in normal mode at each output voltage, read at the switches
# returns a dict: volts -> {zero cells bits}
proc kautrim::dcbench::segments {session gain codes volts_list} {
    set wanted [word_levels $gain $codes]
    dict set wanted sense_en 0

    for {set index 0} {$index < 21} {incr index} {
        dict set wanted steer$index 0
    }
    move $session $wanted
    set zero {}
    foreach volts $volts_list {
        output $session $volts
        lappend zero [expr {-[last_value $session "i(vout)"]}]
    }

    for {set index 0} {$index < 21} {incr index} {
        dict set wanted steer$index 1
    }
    move $session $wanted
    set result [dict create]
    foreach volts $volts_list level $zero {
        output $session $volts
        set currents {}
        foreach switch [switch_names] {
            lappend currents [last_value $session [device_current $switch]]
        }
        dict set result $volts [list $level [lrange $currents 0 14] [lrange $currents 15 20]]
    }
    return $result
}

# steering of a static code as the logic decodes it in normal mode: MSB cell k conducts
# while the top four bits of the code exceed k, and the binary bits follow the low six
proc kautrim::dcbench::code_levels {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        error "dcbench: code must be a whole number from 0 to 1023, got '$code'"
    }
    set levels [dict create]
    for {set index 0} {$index < 15} {incr index} {
        dict set levels steer$index [expr {($code >> 6) > $index}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set levels steer[expr {15 + $bit}] [expr {($code >> $bit) & 1}]
    }
    return $levels
}

# output current at each code in normal mode, with a word's gain and cell codes on the trim
# pins as the logic passes FUSE through, and IOUT held at one voltage
proc kautrim::dcbench::code_currents {session gain codes volts code_list} {
    set wanted [word_levels $gain $codes]
    dict set wanted sense_en 0
    apply $session [dict merge $wanted [code_levels [lindex $code_list 0]]]
    output $session $volts
    set currents {}
    foreach code $code_list {
        move $session [dict merge $wanted [code_levels $code]]
        lappend currents [expr {-[last_value $session "i(vout)"]}]
    }
    return $currents
}

# the output moved to a voltage through the bench's 100 Ohm, and the point solved
proc kautrim::dcbench::output {session volts} {
    variable output_volts
    if {[info exists output_volts($session)] && $output_volts($session) == $volts} {
        return
    }
    set reply [{*}$session send "alter vout dc = $volts"]
    if {[string trim $reply] ne ""} {
        error "dcbench: ngspice refused to set vout: [string trim $reply]"
    }
    step $session
    set output_volts($session) $volts
}

# a value of an operating point (no index) or of one point of a sweep
proc kautrim::dcbench::point_value {session expression point} {
    set index [expr {$point eq "" ? "" : "\[$point\]"}]
    set reply [{*}$session send "let dcbench_value = ($expression)$index"]
    if {[string trim $reply] ne ""} {
        error "dcbench: ngspice cannot evaluate $expression: [string trim $reply]"
    }
    set reply [{*}$session send "print dcbench_value"]
    if {![regexp {=\s*(\S+)\s*$} [string trim $reply] -> value] || ![string is double -strict $value]} {
        error "dcbench: no value for $expression in '[string trim $reply]'"
    }
    return $value
}

# the trim search at one temperature, then segment currents with the blank and the found word
proc kautrim::dcbench::trim_and_measure {search_temperature measure_temperature} {
    set session [open_session]
    temperature $session $search_temperature
    set found [search $session]

    temperature $session $measure_temperature
    set result $found
    foreach {word gain codes} [list before 16 [lrepeat 15 8] after [dict get $found gain] [dict get $found codes]] {
        set sets [dict values [segments $session $gain $codes {0.6 1.2}]]
        dict set result $word [kautrim::linearity::worst $sets]
    }
    {*}$session close
    return $result
}

proc kautrim::dcbench::report {result} {
    puts "gain code [dict get $result gain], cell codes [dict get $result raw], normalised [dict get $result codes]"
    puts "trim_err = [dict get $result error]"
}

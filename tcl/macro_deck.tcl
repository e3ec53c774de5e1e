source [file join [file dirname [info script]] dc_bench.tcl]

namespace eval kautrim::macro {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# deck of the whole macro with its logic, its pins on sources behind a real impedance,
# written with its .spiceinit into the run folder. -supplies names the deck of supplies and
# references in benches/, and -first_edge the tester clock's first rising edge
proc kautrim::macro::write_deck {title {name macro.sp} args} {
    variable root
    set options [dict create -supplies supplies.spice -first_edge 1e-6]
    if {[llength $args] % 2} {
        error "write_deck: options must come in pairs"
    }
    dict for {option value} $args {
        if {![dict exists $options $option]} {
            error "write_deck: unknown option $option"
        }
        dict set options $option $value
    }
    set supplies [file join $root benches [dict get $options -supplies]]
    if {![file readable $supplies]} {
        error "write_deck: no supplies deck $supplies"
    }
    set first_edge [dict get $options -first_edge]
    if {![string is double -strict $first_edge] || $first_edge < 0} {
        error "write_deck: -first_edge must be a time of zero or more, got '$first_edge'"
    }
    set folder [kautrim::dcbench::environment SIGNOFF_DIR]

    set text "$title\n"
    append text ".include [kautrim::dcbench::environment SIGNOFF_HEADER]\n"
    append text ".include [kautrim::dcbench::environment SIGNOFF_NETLIST]\n"
    foreach block {kautrim kautrim_core kautrim_logic} {
        append text ".include [file join $root spice $block.spice]\n"
    }
    append text ".model kautrim_ctrl_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build rtl kautrim_ctrl.vvp]\"\]\n"

    # the macro comes first, so its mismatch draws equal those of the dc search
    append text "xdut [kautrim::dcbench::macro_ports] kautrim\n"
    append text ".include $supplies\n"

    append text ".option klu\n\n* tester clock, gated while low by a kit and2\n"
    append text "vclock_free clock_free 0 pulse(0 {vdd} $first_edge 2n 2n 0.498u 1u)\n"
    append text {vclock_enable clock_enable 0 dc 0
xgate clock_free clock_enable 0 0 vpwr vpwr clock_gated sky130_fd_sc_hd__and2_1
rclk clock_gated clk 1k
vtrim trim_source 0 dc 0
rtrim trim_source trim 10k

* regulator feedback node
vload load 0 1.0
rload load iout 2k
cload iout 0 10p
}
    for {set bit 0} {$bit < 65} {incr bit} {
        append text "vfuse$bit fuse_source$bit 0 dc 0\nrfuse$bit fuse_source$bit fuse$bit 10k\n"
    }
    for {set bit 0} {$bit < 10} {incr bit} {
        append text "vcode$bit code_source$bit 0 dc 0\nrcode$bit code_source$bit code$bit 10k\n"
    }
    append text ".end\n"

    set handle [open [file join $folder .spiceinit] w]
    # ngspice cuts trtol to 1 in a deck with XSPICE devices, which the logic's bridges are; the
    # analog default of 7 gave the first 16 clocks of the trim sequence the same decisions and
    # the sense node within 7 uV at each stop, in half the timepoints
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset xtrtol=7"
    close $handle
    set deck [file join $folder $name]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# the output current at each code, with IOUT held near a voltage. A code more than one
# step from the one before waits longer, because after a large step the output creeps back
# with a time constant of about 1.4 us (at tt, 7.4 nA between 1 and 2 us after code 960 to
# 1023, and 0.3 nA or less after the one-code steps)
proc kautrim::macro::code_currents {tester supply codes settle long_settle previous} {
    set currents {}
    foreach code $codes {
        for {set bit 0} {$bit < 10} {incr bit} {
            {*}$tester send "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $supply}]"
        }
        {*}$tester settle [expr {abs($code - $previous) > 1 ? $long_settle : $settle}]
        lappend currents [expr {-[{*}$tester measure "i(vload)"]}]
        set previous $code
    }
    return $currents
}

# a word's cells on dc points of the same sample, with the word on the trim pins as the logic
# passes FUSE through and IOUT held at each end of the compliance range; returns the segment
# sets and the worst cell spread
proc kautrim::macro::word_readback {session word} {
    lassign [kautrim::trim_search::decode $word] gain codes
    set sets {}
    set spread 0.0
    foreach volts {0.6 1.2} {
        set currents [kautrim::dcbench::code_currents $session $gain $codes $volts [kautrim::linearity::segment_codes]]
        set segments [kautrim::linearity::segments $currents]
        lappend sets $segments
        set cells [lindex $segments 1]
        puts "cells of the word at $volts V [join [lmap cell $cells {format %.4f [expr {$cell * 1e6}]}]] uA"
        set spread [expr {max($spread, [kautrim::linearity::cell_spread $cells])}]
    }
    return [list $sets $spread]
}

# a waveform for the datasheet's plots; one that cannot be written is reported and the bench goes on
proc kautrim::macro::write_waveform {tester path vectors} {
    {*}$tester send "set wr_singlescale"
    set reply [{*}$tester send "wrdata $path [join $vectors]"]
    if {[string trim $reply] ne ""} {
        puts "no waveform written to [file tail $path]: [string trim $reply]"
    }
}

source [file join [file dirname [info script]] dc_bench.tcl]

namespace eval kautrim::macro {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# deck of the whole macro with its logic, its pins on sources behind a real impedance,
# written with its .spiceinit into the run folder
proc kautrim::macro::write_deck {title {name macro.sp}} {
    variable root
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
    append text ".include [file join $root benches supplies.spice]\n"

    append text {.option klu

* tester clock, gated while low by a kit and2
vclock_free clock_free 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u)
vclock_enable clock_enable 0 dc 0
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

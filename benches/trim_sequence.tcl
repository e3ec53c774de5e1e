set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require kautrim::production
foreach library {dc_bench linearity} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set supply [kautrim::dcbench::environment SIGNOFF_VDD]
set settle 1e-6

# deck of the whole macro, driven by the production procedure through a pipe
set text "trim sequence on the whole macro\n"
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
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle
set deck [file join $folder sequence.sp]
set handle [open $deck w]
puts -nonewline $handle $text
close $handle

# production trim, then the word through the fuse pins in normal mode, its
# segments measured with the output held at each end of the compliance range
set codes [kautrim::linearity::segment_codes]
set volts_list {0.6 1.2}
set stop [expr {2.75e-6 + 103e-6 + ([llength $codes] * [llength $volts_list] + 2) * $settle}]
set tester [kautrim::ngspice_tester::create $deck -stop $stop -supply $supply]

# only the measured nodes are kept: a whole-circuit save grows past 4 GB by DONE
set saved {i(vload) v(done) v(trim_err)}
for {set bit 0} {$bit < 65} {incr bit} { lappend saved v(word$bit) }
{*}$tester save {*}$saved

if {[catch {kautrim::production::run $tester [file join $folder fuse_map.txt]} result]} {
    puts "production: $result"
    if {[regexp {after (\d+) clocks} $result -> clocks]} {
        puts "clocks = $clocks"
    } elseif {[regexp {within (\d+) clocks} $result -> limit]} {
        puts "clocks = [expr {$limit + 1}]"
    }
    {*}$tester close
    exit 1
}
lassign $result word clocks
puts "word $word ([kautrim::trim_search::word_hex $word])"
puts "clocks = $clocks"

# the regulator's 2 kOhm gives way to 100 Ohm, as in the dc benches, so IOUT sits within 13 mV of the source
set reply [{*}$tester send "alter rload 100"]
if {[string trim $reply] ne ""} {
    error "trim_sequence: ngspice refused the load: [string trim $reply]"
}
set sets {}
set spread 0.0
foreach volts $volts_list {
    {*}$tester send "alter vload dc = $volts"
    set currents {}
    foreach code $codes {
        for {set bit 0} {$bit < 10} {incr bit} {
            {*}$tester send "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $supply}]"
        }
        {*}$tester settle $settle
        lappend currents [expr {-[{*}$tester measure "i(vload)"]}]
    }
    set segments [kautrim::linearity::segments $currents]
    lappend sets $segments
    set cells [lindex $segments 1]
    puts "cells through fuse at $volts V [join [lmap cell $cells {format %.4f [expr {$cell * 1e6}]}]] uA"
    set spread [expr {max($spread, [kautrim::linearity::cell_spread $cells])}]
}
{*}$tester close

set linearity [kautrim::linearity::worst $sets]
puts [format "cell_spread_lsb = %.4f" $spread]
puts [format "word_inl_lsb = %.4f" [expr {abs([dict get $linearity inl])}]]
puts [format "word_dnl_lsb = %.4f" [expr {abs([dict get $linearity dnl])}]]
if {[dict get $linearity missing]} {
    puts "missing code after trim"
}

# the same sample searched on dc points
set session [kautrim::dcbench::open_session]
set found [kautrim::dcbench::search $session]
{*}$session close
lassign [kautrim::trim_search::decode $word] sequence_gain sequence_codes
set differing [expr {[dict get $found gain] != $sequence_gain}]
foreach first [dict get $found codes] second $sequence_codes {
    incr differing [expr {$first != $second}]
}
puts "dc search: gain [dict get $found gain], codes [dict get $found codes]"
puts "sequence:  gain $sequence_gain, codes $sequence_codes"
puts "word_fields_differing = $differing"

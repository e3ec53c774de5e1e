set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require kautrim::production
foreach library {macro_deck linearity} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set supply [kautrim::dcbench::environment SIGNOFF_VDD]

# deck of the whole macro, driven by the production procedure through a pipe
set deck [kautrim::macro::write_deck "trim sequence on the whole macro" sequence.sp]

# the transient ends with the word: its readback is made on dc points of the same sample
set stop [expr {2.75e-6 + $kautrim::production::bias_settle + 103e-6}]
set tester [kautrim::ngspice_tester::create $deck -stop $stop -supply $supply]

# only the measured nodes are kept: a whole-circuit save grows past 4 GB by DONE
set saved {v(done) v(trim_err) v(xdut.xcore.sense) v(xdut.cmp)}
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
puts "fuse map [file join $folder fuse_map.txt]"

# waveform for the datasheet's plot
kautrim::macro::write_waveform $tester [file join $folder sequence_waveform.txt] \
    {v(xdut.xcore.sense) v(xdut.cmp) v(done)}
{*}$tester close

# the same sample on dc points: the core is placed first in both decks, so its mismatch
# draws are the same. The word's segments are read at the output, code by code, with
# IOUT held at each end of the compliance range, and the word is searched again
set session [kautrim::dcbench::open_session]
lassign [kautrim::trim_search::decode $word] sequence_gain sequence_codes
lassign [kautrim::macro::word_readback $session $word] sets spread
set found [kautrim::dcbench::search $session]
{*}$session close

set linearity [kautrim::linearity::worst $sets]
puts [format "cell_spread_lsb = %.4f" $spread]
puts [format "word_inl_lsb = %.4f" [expr {abs([dict get $linearity inl])}]]
puts [format "word_dnl_lsb = %.4f" [expr {abs([dict get $linearity dnl])}]]
if {[dict get $linearity missing]} {
    puts "missing code after trim"
}

set differing [expr {[dict get $found gain] != $sequence_gain}]
foreach first [dict get $found codes] second $sequence_codes {
    incr differing [expr {$first != $second}]
}
puts "dc search: gain [dict get $found gain], codes [dict get $found codes]"
puts "sequence:  gain $sequence_gain, codes $sequence_codes"
puts "word_fields_differing = $differing"

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require kautrim::production
foreach library {macro_deck linearity} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set supply [kautrim::dcbench::environment SIGNOFF_VDD]

# the whole macro from a 1 us supply ramp, with no initial condition
set deck [kautrim::macro::write_deck "trim sequence after power-up" powerup.sp \
    -supplies supplies_powerup.spice -first_edge 0.3e-6]

# the procedure starts once VDD has reached 1.7 V at every corner and raises TRIM at 26.05 us,
# 25.05 to 25.18 us after it, about as early as the datasheet allows
set start 1.05e-6
set stop [expr {$start + $kautrim::production::bias_settle + 103e-6}]
set tester [kautrim::ngspice_tester::create $deck -stop $stop -supply $supply -first_edge 0.3e-6 -start $start]
set saved {v(done) v(trim_err) v(vpwr) v(xdut.xcore.vg) v(iout)}
for {set bit 0} {$bit < 65} {incr bit} { lappend saved v(word$bit) }
{*}$tester save {*}$saved

set trim_error 0
try {
    lassign [kautrim::production::run $tester [file join $folder fuse_map.txt]] word clocks
} trap {KAUTRIM TRIM_ERR} {message options} {
    puts "production: $message"
    lassign [lrange [dict get $options -errorcode] 2 3] word clocks
    set trim_error 1
} on error {message} {
    puts "production: $message"
    {*}$tester close
    exit 1
}
puts "word $word ([kautrim::trim_search::word_hex $word])"
lassign [kautrim::trim_search::decode $word] gain codes
puts "gain code $gain, cell codes $codes"
puts "clocks = $clocks"
puts "trim_err = $trim_error"

kautrim::macro::write_waveform $tester [file join $folder powerup_waveform.txt] \
    {v(vpwr) v(xdut.xcore.vg) v(iout) v(done)}
{*}$tester close

# the word on dc points of the same sample, as in trim_sequence
set session [kautrim::dcbench::open_session]
lassign [kautrim::macro::word_readback $session $word] sets spread
{*}$session close
puts [format "cell_spread_lsb = %.4f" $spread]

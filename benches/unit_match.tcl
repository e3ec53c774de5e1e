set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl dc_bench.tcl]
source [file join $root tcl unit_devices.tcl]

# the top device of every unit, by its name in the netlist that is simulated,
# read from one operating point at full scale
set devices [kautrim::units::top_devices [kautrim::dcbench::environment SIGNOFF_NETLIST]]
if {[llength $devices] != 1023} {
    error "unit_match: [llength $devices] unit stacks found, not 1023"
}
set currents {}
foreach device $devices {
    lappend currents "@m.xcore.xarray.[lindex $device 0].msky130_fd_pr__nfet_01v8\[id\]"
}

set session [kautrim::dcbench::open_session $currents]
set wanted [kautrim::dcbench::word_levels 16 [lrepeat 15 8]]
for {set index 0} {$index < 21} {incr index} {
    dict set wanted steer$index 1
}
kautrim::dcbench::apply $session $wanted
{*}$session analyse op

set values {}
foreach current $currents device $devices {
    lappend values [expr {[lindex $device 2] * [kautrim::dcbench::point_value $session $current ""]}]
}
{*}$session close

puts "[llength $values] units"
puts [format "unit_current_na = %.3f" [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e9}]]
puts [format "unit_sigma_pct = %.4f" [kautrim::units::sigma_pct $values]]

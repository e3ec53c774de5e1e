set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl unit_devices.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "array_match: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)

set devices [kautrim::units::top_devices $::env(SIGNOFF_NETLIST)]
if {[llength $devices] != 1023} {
    puts stderr "array_match: [llength $devices] unit stacks found, not 1023"
    exit 1
}
set probes {}
foreach device $devices {
    lappend probes "@m.xarray.[lindex $device 0].msky130_fd_pr__nfet_01v8\[id\]"
}

set ports {vg vcas}
foreach prefix {s u c} {
    for {set cell 0} {$cell < 15} {incr cell} {
        lappend ports $prefix$cell
    }
}
foreach bit {0 1 2 3 4 5} {
    lappend ports b$bit
}
lappend ports 0

# gain code 16 on the bias mirror, every 64th unit into its cell, drains held at 0.9 V
set deck "array unit match on the drawn array\n"
append deck ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
append deck ".include [file join $root spice kautrim_bias.spice]\n"
append deck ".include [file join $root benches supplies.spice]\n"
append deck "xarray [join [lmap port $ports {regsub {^[cb](\d+)$} $port {drain}}]] kautrim_array\n"
append deck "vdrain drain 0 0.9\n"
for {set cell 0} {$cell < 15} {incr cell} {
    append deck "vtie$cell u$cell s$cell 0\n"
}
append deck "xbias reference_current 0 0 0 0 vpwr vg vcas vbn vpwr 0 kautrim_bias\n"
append deck "cbn vbn 0 1p\n"
append deck ".control\nset num_threads=1\n"
foreach probe $probes {
    append deck "save $probe\n"
}
append deck "op\n"
foreach probe $probes {
    append deck "print $probe\n"
}
append deck ".endc\n.end\n"

set path [file join $folder array_match.sp]
set handle [open $path w]
puts -nonewline $handle $deck
close $handle
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $handle

cd $folder
if {[catch {exec ngspice -b array_match.sp 2>@1} log]} {
    puts stderr "array_match: ngspice failed"
    puts stderr [string range $log end-2000 end]
    exit 1
}

set currents [dict create]
foreach line [split $log \n] {
    if {[regexp {^@m\.xarray\.(\S+)\.msky130_fd_pr__nfet_01v8\[id\]\s*=\s*(\S+)} $line -> device value]} {
        dict set currents $device $value
    }
}
set values {}
foreach device $devices {
    set name [lindex $device 0]
    if {![dict exists $currents $name]} {
        puts stderr "array_match: no current for $name"
        exit 1
    }
    lappend values [expr {[lindex $device 2] * [dict get $currents $name]}]
}

set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
puts "[llength $values] unit stacks"
puts [format "unit_current_na = %.3f" [expr {$mean * 1e9}]]
puts [format "unit_sigma_pct = %.4f" [kautrim::units::sigma_pct $values]]

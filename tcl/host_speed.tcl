# one operating point of 1,023 two-device units on the kit's tt models, timed, so that
# run times from different hosts can be compared; the same deck as the one the
# developers time their hosts with

set models [file join $env(PDK_ROOT) sky130A libs.tech combined]
set work [file join [pwd] [lindex $argv 0]]
file mkdir $work

set deck [open [file join $work units.sp] w]
puts $deck "host speed: 1,023 units, one op"
puts $deck ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach file {continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
              continuous/models_global continuous/models_fet corners/tt} {
    puts $deck ".include $models/$file.spice"
}
puts $deck "vg vg 0 0.75"
puts $deck "vd d 0 0.4"
for {set unit 0} {$unit < 1023} {incr unit} {
    puts $deck "xa$unit d vg m$unit 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98"
    puts $deck "xb$unit m$unit vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98"
}
puts $deck ".control\nop\nprint i(vd)\nquit\n.endc\n.end"
close $deck

set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init

set start [clock milliseconds]
cd $work
if {[catch {exec ngspice -b units.sp > run.log 2>@1}] && ![file exists run.log]} {
    puts stderr "host speed: ngspice did not run"
    exit 1
}
set log [open run.log]
set text [read $log]
close $log
if {![regexp {i\(vd\)\s*=\s*\S+} $text]} {
    puts stderr "host speed: no operating point in [file join $work run.log]"
    exit 1
}
puts [format "host_speed_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]

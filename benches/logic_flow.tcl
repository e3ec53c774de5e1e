set root [file dirname [file dirname [file normalize [info script]]]]

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "logic_flow: $name is not set"
        exit 1
    }
}
set work [file join $env(SIGNOFF_DIR) flow]
file delete -force $work
file mkdir $work

# stock flow through routing and the final report, one thread
set log [file join $work flow.log]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] KAUTRIM_ROOT=$root \
        WORK_HOME=$work NUM_CORES=1 finish >& $log
} message]} {
    puts stderr "logic_flow: the flow failed, see $log: $message"
    exit 1
}
set results [file join $work results sky130hd kautrim_ctrl base]
set reports [file join $work reports sky130hd kautrim_ctrl base]
set logs [file join $work logs sky130hd kautrim_ctrl base]
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef] \
        [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]] {
    if {![file exists $path]} {
        puts stderr "logic_flow: the flow left no $path"
        exit 1
    }
}

# violations left by the router, from its report and its last pass
set handle [open [file join $reports 5_route_drc.rpt]]
set reported [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set handle [open [file join $logs 5_2_route.log]]
set passes [regexp -all -inline -line {Completing 100% with (\d+) violations} [read $handle]]
close $handle
if {[llength $passes] == 0} {
    puts stderr "logic_flow: the router's log holds no finished pass"
    exit 1
}
set last [lindex $passes end]
if {$last != $reported} {
    puts stderr "logic_flow: the router's last pass left $last violations and its report lists $reported"
    exit 1
}

# the libraries that the flow was given
set handle [open [file join $root flow config.mk]]
set config [read $handle]
close $handle
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^export $key = (\\S+)\$" $config -> library($corner)]} {
        puts stderr "logic_flow: flow/config.mk gives no $key"
        exit 1
    }
    set library($corner) [string map [list {$(PDK_ROOT)} $env(PDK_ROOT)] $library($corner)]
}

# the routed design at both libraries with its extracted wires and the 5 % derate of the
# constraints; the worst slacks are taken over both corners
set script [file join $work timing.tcl]
set handle [open $script w]
puts $handle "read_db [file join $results 6_final.odb]
define_corners slow fast
read_liberty -corner slow $library(slow)
read_liberty -corner fast $library(fast)
read_sdc [file join $root flow kautrim_ctrl.sdc]
set_propagated_clock \[all_clocks\]
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes \$corner -format end -group_path_count 1 -digits 4
}
exit"
close $handle
if {[catch {exec openroad -no_init -exit $script 2>@1} output]} {
    puts stderr "logic_flow: timing failed: $output"
    exit 1
}
set handle [open [file join $work timing.log] w]
puts $handle $output
close $handle
foreach limit {max min} {
    if {![regexp -line "^worst slack $limit (\\S+)\$" $output -> slack($limit)] || ![string is double -strict $slack($limit)]} {
        puts stderr "logic_flow: no worst $limit slack in the timing report"
        exit 1
    }
}
puts "setup_slack_ns = $slack(max)"
puts "hold_slack_ns = $slack(min)"
puts "route_violations = $reported"

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl array_wire.tcl]

set options [dict create -wire [file join build wire] -plain [file join build extracted kautrim_array.spice] \
    -out [file join doc records array_wire_tt.txt]]
if {[llength $argv] % 2} {
    error "array_wire: options come in pairs, got '$argv'"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        error "array_wire: unknown option $name, expected one of [join [dict keys $options] {, }]"
    }
    dict set options $name $value
}
set wire_folder [file normalize [dict get $options -wire]]
set plain_netlist [file normalize [dict get $options -plain]]
set wired_netlist [file join $wire_folder kautrim_array.spice]
set out [dict get $options -out]
set command [join [concat tclsh benches/array_wire.tcl $argv]]

proc read_text {path} {
    if {![file readable $path]} {
        error "array_wire: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "array_wire: no $name in the run's notes"
    }
    return $value
}

# the run of the extraction
set extraction [read_text [file join $wire_folder extraction.txt]]
regexp -line {^started = (.*)$} $extraction -> extraction_started
set extraction_cpu [expr {[figure $extraction user_s] + [figure $extraction system_s]}]
set extraction_wall [figure $extraction wall_s]
set host_speed [figure [read_text [file join $wire_folder host_speed.txt]] host_speed_s]
set resistors [regexp -all -line {^Rw\d+ } [read_text $wired_netlist]]
set magic_resistors [regexp -all -line {^R} [read_text [file join $wire_folder signoff cells kautrim_array rc flat.spice]]]

# units, matched by their middle nodes
set plain_units [kautrim::wire::units $plain_netlist]
set wired_units [kautrim::wire::units $wired_netlist]
kautrim::wire::check_groups $plain_units
kautrim::wire::check_groups $wired_units
foreach middle [dict keys $plain_units] {
    if {![dict exists $wired_units $middle]
            || [dict get $wired_units $middle group] ne [dict get $plain_units $middle group]} {
        error "array_wire: unit on $middle differs between the two extractions"
    }
}

# tt, nominal devices
set models [kautrim::wire::model_section [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
# the drops sought are a few microvolts and the current errors near 1e-4, so the tolerances
# sit far below both. klu solves both netlists, because the wired one holds a large network
set deck_options [dict create temp 27 vdd 1.8 iref 8e-6 vref 1.2 drain_volts 0.9 pin_volts 0 \
    spice_options "klu reltol=1e-6 abstol=1e-15 vntol=1e-12" \
    includes [list [file join $root spice kautrim_bias.spice] [file join $root benches supplies.spice]]]

set work [file join $wire_folder bench]
file delete -force $work
file mkdir $work
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $handle

proc start {work name deck} {
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $deck
    close $handle
    return [open "|sh -c {cd $work && exec /usr/bin/time -o $name.time -f 'user_s = %U\nsystem_s = %S\nwall_s = %e' stdbuf -oL ngspice -b $name.sp > $name.log 2> $name.err}" r]
}

# returns {cpu wall}
proc finish {work name pipe} {
    if {[catch {close $pipe} message]} {
        error "array_wire: ngspice failed on $name.sp ($message), see [file join $work $name.log]"
    }
    set text [read_text [file join $work $name.log]][read_text [file join $work $name.err]]
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*|.*simulation\(s\) aborted.*|.*timestep too small.*} $text found]} {
        error "array_wire: ngspice on $name.sp: $found"
    }
    set times [read_text [file join $work $name.time]]
    return [list [expr {[figure $times user_s] + [figure $times system_s]}] [figure $times wall_s]]
}

# both extractions at once
set plane [kautrim::wire::plane_nodes $wired_netlist $wired_units]
set pipes [dict create]
foreach {name netlist units nodes} [list plain $plain_netlist $plain_units {} wired $wired_netlist $wired_units $plane] {
    dict set pipes $name [start $work $name [kautrim::wire::deck "array at full scale, $name" $models $netlist $units $nodes $deck_options]]
}
set runs [dict create]
dict for {name pipe} $pipes {
    dict set runs $name [finish $work $name $pipe]
}

set plain [kautrim::wire::read_log [read_text [file join $work plain.log]] $plain_units]
set wired_log [read_text [file join $work wired.log]]
set wired [kautrim::wire::read_log $wired_log $wired_units]
set result [kautrim::wire::compare $plain_units $plain $wired [kautrim::wire::read_plane $wired_log $plane]]
set relative [kautrim::wire::relative_lsb $result]
set lsb [dict get $result lsb]

# the share of the source drop: the capacitance-only array with its pin raised by the
# mean drop at the unit sources
set mean_drop 0.0
dict for {middle values} $wired {
    set mean_drop [expr {$mean_drop + [dict get $values source] / [dict size $wired]}]
}
set lifted_options [dict replace $deck_options pin_volts [format %.6g $mean_drop]]
dict set runs lifted [finish $work lifted [start $work lifted \
    [kautrim::wire::deck "array at full scale, pin raised" $models $plain_netlist $plain_units {} $lifted_options]]]
set lifted [kautrim::wire::read_log [read_text [file join $work lifted.log]] $plain_units]
set lifted_pct 0.0
dict for {middle values} $plain {
    set lifted_pct [expr {$lifted_pct + 100.0 * ([dict get $lifted $middle current] / [dict get $values current] - 1) / [dict size $plain]}]
}
set middle_ohms [dict values [kautrim::wire::middle_ohms $wired_netlist $wired_units]]

# record
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}
set lines [list \
    "# source plane of kautrim_array at full scale, tt, 27 C, nominal devices, generated by benches/array_wire.tcl (make wire-resistance)" \
    "# command: $command" \
    "# date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}], host: [info hostname], commit: $commit, host-speed: $host_speed s" \
    [format "# extraction: signoff extract records/kautrim_wire.toml (parasitics rc), started %s, %.0f s of CPU, %.0f s wall" \
        $extraction_started $extraction_cpu $extraction_wall] \
    [format "# resistors: %d written by Magic, %d in the simulated netlist once signoff has reduced the inner nodes" \
        $magic_resistors $resistors] \
    [format "# simulation: one op each, without wire resistance %.0f s of CPU and %.0f s wall, with it %.0f s of CPU and %.0f s wall, pin raised %.0f s of CPU" \
        {*}[dict get $runs plain] {*}[dict get $runs wired] [lindex [dict get $runs lifted] 0]] \
    "# drains at 0.9 V through the cascodes, gain code 16, every unit conducting" \
    "" \
    [format "full_scale_ua = %.4f" [expr {[dict get $result full_scale_before] * 1e6}]] \
    [format "lsb_na = %.4f" [expr {$lsb * 1e9}]] \
    [format "largest_plane_drop_uv = %.3f" [expr {[dict get $result largest_plane_drop] * 1e6}]] \
    [format "plane_nodes = %d" [dict get $result plane_nodes]] \
    [format "largest_source_drop_uv = %.3f" [expr {[dict get $result largest_drop] * 1e6}]] \
    [format "source_drop_spread_uv = %.3f" [expr {[dict get $result drop_spread] * 1e6}]] \
    [format "largest_unit_error_pct = %.5f" [dict get $result largest_unit_error_pct]] \
    [format "full_scale_error_lsb = %.4f" [dict get $result full_scale_error_lsb]] \
    [format "worst_group_error_less_gain_lsb = %.5f" $relative] \
    [format "mean_source_drop_uv = %.3f" [expr {$mean_drop * 1e6}]] \
    [format "error_of_mean_source_drop_pct = %.5f" $lifted_pct] \
    [expr {[llength $middle_ohms] == 0 ? "middle_strap_ohms = none" : [format "middle_strap_ohms = %s to %s in %d units" \
        [tcl::mathfunc::min {*}$middle_ohms] [tcl::mathfunc::max {*}$middle_ohms] [llength $middle_ohms]]}] \
    "" \
    "# group units current_ua error_pct error_lsb"]
foreach row [dict get $result groups] {
    lassign $row group count before after error_pct error_lsb
    lappend lines [format "%-8s %4d %10.5f %10.5f %9.5f" [string map {{ } _} $group] $count [expr {$before * 1e6}] $error_pct $error_lsb]
}
lappend lines "" "# unit (middle node) group source_drop_uv current_na error_pct"
foreach row [lsort -index 0 -dictionary [dict get $result units]] {
    lassign $row middle group drop before error_pct
    lappend lines [format "%-22s %-8s %8.3f %9.4f %9.5f" $middle [string map {{ } _} $group] [expr {$drop * 1e6}] [expr {$before * 1e9}] $error_pct]
}
file mkdir [file dirname $out]
set handle [open $out w]
puts $handle [join $lines \n]
close $handle

foreach line [lrange $lines 0 20] {
    puts $line
}
puts "wrote $out"

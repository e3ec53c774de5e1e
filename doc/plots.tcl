set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl plots.tcl]

set usage "usage: tclsh doc/plots.tcl ?-corner tt? ?-records FOLDER -agree RUN? ?-settle RUN? ?-sequence RUN? ?-power FOLDER? ?-run NAME? ?-out FOLDER? ?-work FOLDER?"
set options [dict create -corner tt -out [file join $root doc plots] -work [file join $root build plots]]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {name value} $argv {
    if {$name ni {-corner -records -agree -settle -sequence -power -run -out -work}} {
        puts stderr "plots: unknown option $name\n$usage"
        exit 2
    }
    dict set options $name $value
}
set corner [dict get $options -corner]
set sources [dict filter $options key -records -agree -settle -sequence -power]
if {[dict size $sources] == 0} {
    puts stderr "plots: no records or run folder given\n$usage"
    exit 2
}
if {[dict exists $sources -records] != [dict exists $sources -agree]} {
    puts stderr "plots: the linearity plot needs both -records and -agree"
    exit 2
}

# a run folder is named under its plot by the run that made it (for example "whole CI run of
# 03:40 on 2026-12-23, commit abc1234"), never by its place on the machine that made it
if {[dict size [dict filter $sources key -agree -settle -sequence -power]] > 0 && ![dict exists $options -run]} {
    puts stderr "plots: a run folder needs -run, the name of the run that made it"
    exit 2
}

proc run_source {bench folder} {
    global options
    set run [string map {_sample_ " sample "} [file tail $folder]]
    return "from $bench, $run, [dict get $options -run]"
}

# a records file by its place in the project
proc records_source {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        set path [string range $path [string length $root/] end]
    }
    return "from $path"
}

proc make {name text} {
    global options
    set png [file join [dict get $options -out] $name.png]
    set script [kautrim::plots::write_script [file join [dict get $options -work] $name.gp] $text]
    file mkdir [dict get $options -out]
    kautrim::plots::render $script $png
    puts "plots: $png"
}

proc output {name} {
    global options
    return [file join [dict get $options -out] $name.png]
}

proc record {name columns {text {}} {gaps {}}} {
    global options corner
    set path [file join [dict get $options -records] ${name}_$corner.txt]
    return [list $path [kautrim::plots::columns [kautrim::plots::read_table $path] $columns $text $gaps]]
}

# supply of a run, from the parameters signoff wrote into its folder
proc supply {folder} {
    foreach file {header.spice run.sp} {
        set path [file join $folder $file]
        if {[file readable $path]} {
            set handle [open $path]
            set text [read $handle]
            close $handle
            if {[regexp -line {^\.param vdd=(\S+)} $text -> volts]} {
                return $volts
            }
        }
    }
    error "no .param vdd in $folder"
}

proc model_plots {} {
    global options corner
    set agree [kautrim::plots::run_folder [dict get $options -agree] $corner]
    set kind [kautrim::plots::netlist_kind $agree]
    set boundary [kautrim::plots::read_boundary [file join $agree command.log]]
    lassign [record linearity {code inl_before dnl_before inl_after dnl_after} {} {dnl_before dnl_after}] path table
    make linearity_$corner [kautrim::plots::linearity_script $table $boundary [output linearity_$corner] \
        "INL and DNL at $corner from the model, and the model_agree word on transistors ($kind)" \
        "[records_source $path], [string range [run_source model_agree $agree] 5 end]"]

    lassign [record gradients {kind size_mv inl_before inl_after} kind] path table
    make gradients_$corner [kautrim::plots::gradient_script $table [output gradients_$corner] \
        "INL against process gradient at $corner, model" [records_source $path]]

    lassign [record montecarlo {sample inl_before inl_after}] path table
    make montecarlo_$corner [kautrim::plots::montecarlo_script $table [output montecarlo_$corner] \
        "INL over [llength [dict get $table sample]] mismatch samples at $corner, model" [records_source $path]]

    lassign [record inl_vs_iout {volts inl_after}] path table
    make inl_vs_iout_$corner [kautrim::plots::iout_script $table [output inl_vs_iout_$corner] \
        "INL after trim against output voltage at $corner, model" [records_source $path]]
}

# code 0 to 1023 into the feedback load
proc settle_plot {} {
    global options corner
    set run [kautrim::plots::run_folder [dict get $options -settle] $corner]
    set kind [kautrim::plots::netlist_kind $run]
    set waveform [kautrim::plots::columns \
        [kautrim::plots::read_table [file join $run sink.txt] {time sink}] {time sink}]
    set step [kautrim::plots::pwl_end [file join $run run.sp] vcode]
    make settle_$corner [kautrim::plots::settle_script [dict get $waveform time] [dict get $waveform sink] $step \
        [output settle_$corner] \
        "Settling from code 0 to 1023 into 2 kOhm and 10 pF at $corner, transistors ($kind)" \
        [run_source settle $run]]
}

# production trim of the whole macro
proc sequence_plot {} {
    global options corner
    set run [kautrim::plots::run_folder [dict get $options -sequence] $corner]
    set kind [kautrim::plots::netlist_kind $run]
    set names {time sense cmp done}
    set waveform [kautrim::plots::columns \
        [kautrim::plots::read_table [file join $run sequence_waveform.txt] $names] $names]
    make sequence_$corner [kautrim::plots::sequence_script [dict get $waveform time] [dict get $waveform sense] \
        [dict get $waveform cmp] [dict get $waveform done] [supply $run] [output sequence_$corner] \
        "Trim sequence at $corner, transistors ($kind)" [run_source trim_sequence $run]]
}

# supply power of one power_code run a code
proc power_plot {} {
    global options corner
    set folder [dict get $options -power]
    set rows [kautrim::plots::read_power $folder]
    set first [lindex [glob -type d -directory $folder *_code_*] 0]
    kautrim::plots::run_folder $first $corner
    set kind [kautrim::plots::netlist_kind $first]
    make power_$corner [kautrim::plots::power_script $rows [output power_$corner] \
        "Supply power in normal mode against code at $corner, transistors ($kind)" \
        "from power_code, one run a code, [dict get $options -run]"]
}

foreach {option command} {-records model_plots -settle settle_plot -sequence sequence_plot -power power_plot} {
    if {[dict exists $sources $option] && [catch {$command} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}

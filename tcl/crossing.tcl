# gain range against the trim target at process and resistor crossings

namespace eval kautrim::crossing {}

# the signoff header moved to another process, resistor corner, temperature and supply
proc kautrim::crossing::header {text process resistance temperature supply} {
    if {$process ni {tt ss ff sf fs}} {
        error "crossing: unknown process $process"
    }
    set names {nominal {nom typical} low {low low} high {high high}}
    if {![dict exists $names $resistance]} {
        error "crossing: unknown resistor corner $resistance"
    }
    lassign [dict get $names $resistance] parameter rescap

    # each line that names a corner must be there, or the run would keep the old one
    set rules [list \
        {parameters_fet_(tt|ss|ff|sf|fs)\.spice} "parameters_fet_$process.spice" \
        {parameters_res_(nom|low|high)\.spice} "parameters_res_$parameter.spice" \
        {parameters_cap_(nom|low|high)\.spice} "parameters_cap_$parameter.spice" \
        {corners/(tt|ss|ff|sf|fs)\.spice} "corners/$process.spice" \
        {corners/(tt|ss|ff|sf|fs)/specialized_cells\.spice} "corners/$process/specialized_cells.spice" \
        {rescap/res_(typical|low|high)__cap_(typical|low|high)\.spice} "rescap/res_${rescap}__cap_$rescap.spice" \
        {rescap/res_(typical|low|high)__cap_(typical|low|high)__lin\.spice} "rescap/res_${rescap}__cap_${rescap}__lin.spice" \
        {(?n)^\.temp\s+\S+$} ".temp $temperature" \
        {(?n)^\.param\s+vdd\s*=\s*\S+$} ".param vdd=$supply"]
    foreach {pattern replacement} $rules {
        if {[regsub -all $pattern $text $replacement text] == 0} {
            error "crossing: the header has no line matching $pattern"
        }
    }
    return $text
}

# files named by .include lines, which must all exist
proc kautrim::crossing::includes {text} {
    set paths {}
    foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+)$} $text] {
        if {![file exists $path]} {
            error "crossing: no model file $path"
        }
        lappend paths $path
    }
    return $paths
}

# figures printed as name = number; every name asked for must appear once
proc kautrim::crossing::values {log names} {
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^${name}\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            error "crossing: [expr {[llength $found] / 2}] values of $name in the log"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "crossing: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# margins of the gain range around the target, from the cell at gain codes 0 and 31
# low and high are the cell currents at the two ends, target the current the string asks for.
proc kautrim::crossing::margins {low high target} {
    foreach value [list $low $high $target] {
        if {![string is double -strict $value] || $value <= 0} {
            error "crossing: currents must be positive numbers, got $value"
        }
    }
    if {$high <= $low} {
        error "crossing: the gain range is not rising ($low to $high)"
    }
    set step [expr {pow(double($high) / $low, 1.0 / 31)}]
    return [dict create \
        low_margin_pct [expr {(double($target) / $low - 1) * 100}] \
        high_margin_pct [expr {(double($high) / $target - 1) * 100}] \
        needed_code [expr {31 * log(double($target) / $low) / log(double($high) / $low)}] \
        step_pct [expr {($step - 1) * 100}]]
}

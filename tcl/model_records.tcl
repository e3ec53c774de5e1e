source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout kautrim_array.tcl]

namespace eval kautrim::records {
    variable cells 15
    variable bits 6
    variable supply 1.8
    variable volts_list {0.6 1.2}
    variable defaults [dict create linear 0.0 quadratic 0.0 sigma 0.0 seed 1 gm_over_id [expr {2 / 0.24}]]

    # unit centres, filled on first use
    variable positions {}
}

# parameters file

proc kautrim::records::parameter_names {} {
    variable cells
    variable bits
    set names {zero g_zero gain_ratio gain_reference}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names bit$bit g_bit$bit
    }
    for {set cell 0} {$cell < $cells} {incr cell} {
        lappend names cell$cell g_cell$cell
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend names trim${cell}_$bit
        }
    }
    return $names
}

proc kautrim::records::read_parameters {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "read_parameters: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "read_parameters: $path line $number is not 'name value': $line"
        }
        lassign $line name value
        if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
            error "read_parameters: $path line $number has no parameter name: $line"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "read_parameters: $path line $number has no number for $name: $line"
        }
        if {[dict exists $parameters $name]} {
            error "read_parameters: $path line $number gives $name a second time"
        }
        dict set parameters $name $value
    }
    check_parameters $path $parameters
    return $parameters
}

proc kautrim::records::check_parameters {source parameters} {
    variable cells
    variable bits
    set names [parameter_names]
    set missing {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "check_parameters: $source lacks [join $missing {, }]"
    }
    set unknown {}
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            lappend unknown $name
        }
    }
    if {[llength $unknown] > 0} {
        error "check_parameters: $source has unknown parameters [join $unknown {, }]"
    }

    set reference [dict get $parameters gain_reference]
    if {![string is integer -strict $reference] || $reference < 0 || $reference > 31} {
        error "check_parameters: $source gives gain_reference $reference, expected a gain code 0 to 31"
    }

    # the searches assume every piece adds current and a higher gain code gives more
    set positive {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        lappend positive cell$cell trim${cell}_0 trim${cell}_1 trim${cell}_2 trim${cell}_3
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend positive bit$bit
    }
    foreach name $positive {
        if {[dict get $parameters $name] <= 0} {
            error "check_parameters: $source gives $name [dict get $parameters $name], which must be positive"
        }
    }
    if {[dict get $parameters gain_ratio] <= 1} {
        error "check_parameters: $source gives gain_ratio [dict get $parameters gain_ratio], which must be above 1"
    }
}

# mismatch of the array

proc kautrim::records::settings {args} {
    variable defaults
    if {[llength $args] % 2} {
        error "settings: needs name value pairs, got '$args'"
    }
    set result $defaults
    foreach {name value} $args {
        if {![dict exists $defaults $name]} {
            error "settings: unknown setting $name, expected one of [join [dict keys $defaults] {, }]"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "settings: $name must be a number, got '$value'"
        }
        dict set result $name $value
    }
    set seed [dict get $result seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        error "settings: seed must be a positive integer, got '$seed'"
    }
    if {[dict get $result sigma] < 0} {
        error "settings: sigma must not be negative, got '[dict get $result sigma]'"
    }
    return $result
}

# the widest half-extent of the unit centres in um, the length both axes are scaled by
proc kautrim::records::half_extent {} {
    set pitch_x [expr {$::kautrim::layout::unit_width * 0.005}]
    set pitch_y [expr {$::kautrim::layout::unit_height * 0.005}]
    set across [expr {($::kautrim::layout::columns - 1) / 2.0 * $pitch_x}]
    set up [expr {($::kautrim::layout::rows - 1) / 2.0 * $pitch_y}]
    return [expr {max($across, $up)}]
}

# every unit as {column row net x y}, x and y from the array centre
proc kautrim::records::positions {} {
    variable positions
    if {[llength $positions] > 0} {
        return $positions
    }
    set pitch_x [expr {$::kautrim::layout::unit_width * 0.005}]
    set pitch_y [expr {$::kautrim::layout::unit_height * 0.005}]
    set middle_column [expr {($::kautrim::layout::columns - 1) / 2.0}]
    set middle_row [expr {($::kautrim::layout::rows - 1) / 2.0}]
    set half [half_extent]
    set result {}
    foreach entry [kautrim::layout::placement] {
        lassign $entry column row net
        lappend result [list $column $row $net [expr {($column - $middle_column) * $pitch_x / $half}] \
            [expr {($row - $middle_row) * $pitch_y / $half}]]
    }
    set positions $result
    return $result
}

# standard normal draws from Tcl's own generator, Box-Muller in pairs
proc kautrim::records::normals {seed count} {
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * acos(-1.0) * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# current factors of the units and of the three small trim pieces of each cell; the
# units take the first draws and the pieces the next, cell 0 bit 0 first
proc kautrim::records::factors {settings} {
    variable cells
    dict with settings {}
    set units [positions]
    set piece_count [expr {3 * $cells}]

    if {$sigma > 0} {
        set draws [lmap value [normals $seed [expr {[llength $units] + $piece_count}]] {expr {$sigma * $value}}]
    } else {
        set draws [lrepeat [expr {[llength $units] + $piece_count}] 0.0]
    }

    # quadratic term about its own mean over the array, so it leaves the total alone
    set sum 0.0
    foreach unit $units {
        lassign $unit -> -> -> x y
        set sum [expr {$sum + $x * $x + $y * $y}]
    }
    set mean [expr {$sum / [llength $units]}]

    set unit_factors {}
    foreach unit $units draw [lrange $draws 0 [expr {[llength $units] - 1}]] {
        lassign $unit column row net x y
        set dvt [expr {$linear * $x + $quadratic * ($x * $x + $y * $y - $mean)}]
        lappend unit_factors [list $column $row $net [expr {1.0 - $gm_over_id * $dvt + $draw}]]
    }
    set piece_factors [lmap draw [lrange $draws [llength $units] end] {expr {1.0 + $draw}}]
    return [dict create units $unit_factors pieces $piece_factors]
}

# mean factor of every net
proc kautrim::records::net_factors {unit_factors} {
    set sums [dict create]
    set counts [dict create]
    foreach unit $unit_factors {
        lassign $unit -> -> net factor
        dict set sums $net [expr {[dict exists $sums $net] ? [dict get $sums $net] + $factor : $factor}]
        dict incr counts $net
    }
    set result [dict create]
    dict for {net sum} $sums {
        dict set result $net [expr {$sum / [dict get $counts $net]}]
    }
    return $result
}

# model parameters of one sample
proc kautrim::records::sample {nominal settings} {
    variable cells
    variable bits
    check_parameters "the nominal parameters" $nominal
    set factors [factors $settings]
    set nets [net_factors [dict get $factors units]]
    set pieces [dict get $factors pieces]

    set parameters $nominal
    for {set cell 0} {$cell < $cells} {incr cell} {
        set factor [dict get $nets s$cell]
        foreach name [list cell$cell g_cell$cell] {
            dict set parameters $name [expr {$factor * [dict get $nominal $name]}]
        }
        for {set bit 0} {$bit < 3} {incr bit} {
            set factor [lindex $pieces [expr {3 * $cell + $bit}]]
            dict set parameters trim${cell}_$bit [expr {$factor * [dict get $nominal trim${cell}_$bit]}]
        }
        dict set parameters trim${cell}_3 [expr {[dict get $nets u$cell] * [dict get $nominal trim${cell}_3]}]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set factor [dict get $nets sb$bit]
        foreach name [list bit$bit g_bit$bit] {
            dict set parameters $name [expr {$factor * [dict get $nominal $name]}]
        }
    }
    return $parameters
}

# the model's own trim, with the word it gives
proc kautrim::records::trim {parameters target} {
    set result [kautrim::model::trim $parameters $target]
    dict set result word [kautrim::trim_search::encode [dict get $result gain] [dict get $result codes]]
    return $result
}

proc kautrim::records::blank_word {} {
    return [string repeat 0 65]
}

# linearity through the compiled model

# the value of largest magnitude, with its sign
proc kautrim::records::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# end-point INL and DNL of every code; code 0 has no DNL
proc kautrim::records::profile {currents} {
    kautrim::linearity::check_numbers profile $currents 1024 "currents"
    set step [kautrim::linearity::step profile $currents]
    set first [lindex $currents 0]
    set previous ""
    set rows {}
    set code 0
    foreach current $currents {
        set inl [expr {($current - $first - $code * $step) / $step}]
        set dnl [expr {$previous eq "" ? "-" : ($current - $previous) / $step - 1.0}]
        lappend rows [list $code $inl $dnl]
        set previous $current
        incr code
    }
    return $rows
}

# a folder of model decks, each run on one thread with ten printed digits. The decks
# keep ngspice's reltol of 1e-3, which lets a sweep point near full scale converge one
# LSB off, on the previous code's current, so reltol is set to 1e-6 here.
proc kautrim::records::work_folder {folder} {
    set folder [file normalize $folder]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset numdgt=10\noption reltol=1e-6"
    close $handle
    return $folder
}

proc kautrim::records::check_model {osdi} {
    if {![file isfile $osdi] || ![file readable $osdi]} {
        error "records: no compiled model at $osdi (make model)"
    }
}

proc kautrim::records::currents {folder osdi parameters word volts} {
    variable supply
    return [kautrim::model::sweep $folder $osdi $parameters $word $volts $supply]
}

# worst INL and DNL over the IOUT voltages, each with its sign
proc kautrim::records::measure {folder osdi parameters word {volts_list ""}} {
    if {$volts_list eq ""} {
        set volts_list $::kautrim::records::volts_list
    }
    set inl {}
    set dnl {}
    foreach volts $volts_list {
        set currents [currents $folder $osdi $parameters $word $volts]
        lappend inl [lindex [kautrim::linearity::endpoint_inl $currents] 0]
        lappend dnl [lindex [kautrim::linearity::dnl $currents] 0]
    }
    return [dict create inl [worst $inl] dnl [worst $dnl]]
}

# one sample before and after the trim
proc kautrim::records::record {folder osdi nominal settings {target ""}} {
    check_model $osdi
    if {$target eq ""} {
        set target [kautrim::model::middle_target $nominal]
    }
    set parameters [sample $nominal $settings]
    set before [measure $folder $osdi $parameters [blank_word]]
    set trimmed [trim $parameters $target]
    set after [measure $folder $osdi $parameters [dict get $trimmed word]]
    return [dict create parameters $parameters word [dict get $trimmed word] \
        gain [dict get $trimmed gain] codes [dict get $trimmed codes] trim_error [dict get $trimmed error] \
        inl_before [dict get $before inl] dnl_before [dict get $before dnl] \
        inl_after [dict get $after inl] dnl_after [dict get $after dnl]]
}

source [file join [file dirname [info script]] unit_devices.tcl]

namespace eval kautrim::wire {}

# every unit of an extracted array, keyed by its middle node: the top device with the sign
# of its drain current, the drain net and the source node of the lower device
proc kautrim::wire::units {path} {
    set tops [dict create]
    set sources [dict create]
    foreach line [kautrim::units::subcircuit $path kautrim_array] {
        set device [kautrim::units::device $line]
        if {$device eq ""} {
            continue
        }
        lassign $device device_name nodes values
        set nodes [lmap node $nodes {string tolower $node}]
        if {[llength $nodes] < 5 || ![string match -nocase *nfet_01v8 [lindex $nodes end]]} {
            continue
        }
        lassign $nodes drain gate source
        if {[kautrim::units::net $gate] ne "vg"} {
            continue
        }
        foreach key {w l} wanted [list $kautrim::units::unit_w $kautrim::units::unit_l] {
            set value [regsub -nocase {u$} [dict get $values $key] {}]
            if {![string is double -strict $value] || abs($value - $wanted) > 1e-6} {
                error "wire: $device_name on vg is $key=[dict get $values $key], not $wanted"
            }
        }
        set name [string tolower $device_name]

        # an extractor may write drain and source either way round
        set pattern {^(s|u|sb)\d+$}
        if {[regexp $pattern [kautrim::units::net $drain]]} {
            set middle [kautrim::units::net $source]
            set entry [list $name 1 [kautrim::units::net $drain]]
        } elseif {[regexp $pattern [kautrim::units::net $source]]} {
            set middle [kautrim::units::net $drain]
            set entry [list $name -1 [kautrim::units::net $source]]
        } elseif {[kautrim::units::net $source] eq "vss"} {
            dict lappend sources [kautrim::units::net $drain] $source
            continue
        } elseif {[kautrim::units::net $drain] eq "vss"} {
            dict lappend sources [kautrim::units::net $source] $drain
            continue
        } else {
            error "wire: $name on vg reaches neither a drain net nor vss"
        }
        dict lappend tops $middle $entry
    }

    set units [dict create]
    foreach middle [lsort [dict keys $tops]] {
        set top [dict get $tops $middle]
        if {[llength $top] != 1 || ![dict exists $sources $middle] || [llength [dict get $sources $middle]] != 1} {
            error "wire: middle node $middle does not join exactly one top and one lower device"
        }
        lassign [lindex $top 0] name sign drain
        dict set units $middle [dict create device $name sign $sign drain $drain \
            group [group $drain] source [lindex [dict get $sources $middle] 0]]
    }
    foreach middle [dict keys $sources] {
        if {![dict exists $units $middle]} {
            error "wire: lower device on $middle has no top device"
        }
    }
    return $units
}

# the cell or binary bit that a drain net feeds
proc kautrim::wire::group {drain} {
    if {[regexp {^[su](\d+)$} $drain -> cell]} {
        return "cell $cell"
    }
    if {[regexp {^sb(\d+)$} $drain -> bit]} {
        return "bit $bit"
    }
    error "wire: $drain is no cell or bit net"
}

# the 15 cells of 64 units and the bits of 2^j units
proc kautrim::wire::check_groups {units} {
    set counts [dict create]
    dict for {middle unit} $units {
        dict incr counts [dict get $unit group]
    }
    set wanted [dict create]
    for {set cell 0} {$cell < 15} {incr cell} {
        dict set wanted "cell $cell" 64
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set wanted "bit $bit" [expr {1 << $bit}]
    }
    foreach group [dict keys $wanted] {
        set found [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]
        if {$found != [dict get $wanted $group]} {
            error "wire: $group has $found units, not [dict get $wanted $group]"
        }
    }
    if {[dict size $counts] != [dict size $wanted]} {
        error "wire: units on groups [lsort [dict keys $counts]]"
    }
}

# every other node of the vss net (taps, bodies, dummies): no unit current leaves through
# them, so they show the plane itself
proc kautrim::wire::plane_nodes {path units} {
    set sources [dict create]
    dict for {middle unit} $units {
        dict set sources [dict get $unit source] 1
    }
    set found [dict create]
    foreach line [kautrim::units::subcircuit $path kautrim_array] {
        set words [regexp -all -inline {\S+} [string tolower [regsub -all {\s*=\s*} $line =]]]
        switch -regexp -- [lindex $words 0] {
            {^[rc]} {
                set nodes [lrange $words 1 2]
            }
            {^[xm]} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        break
                    }
                    lappend nodes $word
                }
                set nodes [lrange $nodes 0 end-1]
            }
            default {
                continue
            }
        }
        foreach node $nodes {
            if {$node ne "vss" && [kautrim::units::net $node] eq "vss" && ![dict exists $sources $node]} {
                dict set found $node 1
            }
        }
    }
    return [lsort [dict keys $found]]
}

# the resistance inside each unit's middle net, where the extraction gives it as one
# resistor; a middle net without one is left out
proc kautrim::wire::middle_ohms {path units} {
    set found [dict create]
    foreach line [kautrim::units::subcircuit $path kautrim_array] {
        if {![regexp -nocase {^r\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set net [kautrim::units::net $first]
        if {$net ne [kautrim::units::net $second] || ![dict exists $units $net]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "wire: resistor '$line' has no value in ohms"
        }
        dict lappend found $net $value
    }
    set ohms [dict create]
    dict for {net values} $found {
        if {[llength $values] == 1} {
            dict set ohms $net [lindex $values 0]
        }
    }
    return $ohms
}

proc kautrim::wire::current_probe {unit} {
    return "@m.xarray.[dict get $unit device].msky130_fd_pr__nfet_01v8\[id\]"
}

# the port itself is the pin's source in the deck, so it has no vector inside the array
proc kautrim::wire::voltage_probe {unit} {
    set node [dict get $unit source]
    if {$node eq "vss"} {
        return ""
    }
    return "v(xarray.$node)"
}

# the cards of one section of the kit's combined library, with the sections it calls
proc kautrim::wire::model_section {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set cards {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $name && [llength $words] == 2}]
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            set closed 1
            break
        }
        if {[lindex $words 0] eq ".lib"} {
            lappend cards {*}[model_section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[lindex $words 0] eq ".include"} {
            lappend cards ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    if {!$closed} {
        error "wire: $path has no section $name"
    }
    return $cards
}

# full scale: every cascode drain at drain_volts, every 64th unit into its cell and the
# vss pin at pin_volts
proc kautrim::wire::deck {title models netlist units plane options} {
    set ports {vg vcas}
    foreach prefix {s u c} {
        for {set cell 0} {$cell < 15} {incr cell} {
            lappend ports $prefix$cell
        }
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend ports b$bit
    }
    lappend ports pin

    set lines [list $title {*}$models]
    lappend lines ".temp [dict get $options temp]"
    lappend lines ".param vdd=[dict get $options vdd] iref=[dict get $options iref] vref=[dict get $options vref]"
    lappend lines ".option [dict get $options spice_options]"
    foreach file [list $netlist {*}[dict get $options includes]] {
        lappend lines ".include $file"
    }
    lappend lines "xarray [join [lmap port $ports {regsub {^[cb](\d+)$} $port drain}]] kautrim_array"
    lappend lines "vpin pin 0 [dict get $options pin_volts]"
    lappend lines "vdrain drain 0 [dict get $options drain_volts]"
    for {set cell 0} {$cell < 15} {incr cell} {
        lappend lines "vtie$cell u$cell s$cell 0"
    }
    lappend lines "xbias reference_current 0 0 0 0 vpwr vg vcas vbn vpwr 0 kautrim_bias"
    lappend lines "cbn vbn 0 1p"

    set probes {}
    dict for {middle unit} $units {
        lappend probes [current_probe $unit]
        set voltage [voltage_probe $unit]
        if {$voltage ne ""} {
            lappend probes $voltage
        }
    }
    foreach node $plane {
        lappend probes "v(xarray.$node)"
    }
    lappend lines ".control"
    foreach probe $probes {
        lappend lines "save $probe"
    }
    lappend lines "op"
    foreach probe $probes {
        lappend lines "print $probe"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc kautrim::wire::printed {text} {
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set printed [string tolower $name] $value
        }
    }
    return $printed
}

# each unit's current and source voltage from an ngspice log
proc kautrim::wire::read_log {text units} {
    set printed [printed $text]
    set results [dict create]
    dict for {middle unit} $units {
        set current [number $printed [string tolower [current_probe $unit]]]
        set voltage_probe [voltage_probe $unit]
        set voltage [expr {$voltage_probe eq "" ? 0.0 : [number $printed [string tolower $voltage_probe]]}]
        dict set results $middle [dict create current [expr {[dict get $unit sign] * $current}] source $voltage]
    }
    return $results
}

# the voltage of every plane node from an ngspice log
proc kautrim::wire::read_plane {text nodes} {
    set printed [printed $text]
    set voltages [dict create]
    foreach node $nodes {
        dict set voltages $node [number $printed "v(xarray.$node)"]
    }
    return $voltages
}

proc kautrim::wire::number {printed name} {
    if {![dict exists $printed $name]} {
        error "wire: no $name in the log"
    }
    set value [dict get $printed $name]
    if {![string is double -strict $value]} {
        error "wire: $name = $value is no number"
    }
    return $value
}

# each unit and group with wire resistance against the same array without it. the lsb is
# the mean unit current without it
proc kautrim::wire::compare {units plain wired plane} {
    set total 0.0
    dict for {middle unit} $units {
        set total [expr {$total + [dict get $plain $middle current]}]
    }
    set lsb [expr {$total / [dict size $units]}]
    if {$lsb <= 0} {
        error "wire: mean unit current $lsb is not positive"
    }

    set unit_rows {}
    set sums [dict create]
    set largest_drop 0.0
    set lowest_drop Inf
    set largest_error 0.0
    dict for {middle unit} $units {
        set before [dict get $plain $middle current]
        set after [dict get $wired $middle current]
        set drop [dict get $wired $middle source]
        set error_pct [expr {100.0 * ($after - $before) / $before}]
        lappend unit_rows [list $middle [dict get $unit group] $drop $before $error_pct]
        set group [dict get $unit group]
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0.0 0.0}
        }
        lassign [dict get $sums $group] count sum_before sum_after
        dict set sums $group [list [incr count] [expr {$sum_before + $before}] [expr {$sum_after + $after}]]
        set largest_drop [expr {max($largest_drop, $drop)}]
        set lowest_drop [expr {min($lowest_drop, $drop)}]
        if {abs($error_pct) > abs($largest_error)} {
            set largest_error $error_pct
        }
    }

    set group_rows {}
    set full_before 0.0
    set full_after 0.0
    foreach group [lsort -dictionary [dict keys $sums]] {
        lassign [dict get $sums $group] count before after
        lappend group_rows [list $group $count $before $after \
            [expr {100.0 * ($after - $before) / $before}] [expr {($after - $before) / $lsb}]]
        set full_before [expr {$full_before + $before}]
        set full_after [expr {$full_after + $after}]
    }
    set largest_plane_drop 0.0
    dict for {node volts} $plane {
        set largest_plane_drop [expr {max($largest_plane_drop, $volts)}]
    }
    return [dict create lsb $lsb units $unit_rows groups $group_rows largest_drop $largest_drop \
        largest_plane_drop $largest_plane_drop plane_nodes [dict size $plane] \
        drop_spread [expr {$largest_drop - $lowest_drop}] largest_unit_error_pct $largest_error \
        full_scale_before $full_before full_scale_after $full_after \
        full_scale_error_lsb [expr {($full_after - $full_before) / $lsb}]]
}

# the worst group error in lsb once the full-scale change is taken out, since a change
# that every group shares is a gain error and no linearity error
proc kautrim::wire::relative_lsb {result} {
    set gain [expr {[dict get $result full_scale_after] / [dict get $result full_scale_before]}]
    set worst 0.0
    foreach row [dict get $result groups] {
        lassign $row group count before after
        set relative [expr {($after - $before * $gain) / [dict get $result lsb]}]
        if {abs($relative) > abs($worst)} {
            set worst $relative
        }
    }
    return $worst
}

namespace eval kautrim::units {
    variable unit_w 0.7
    variable unit_l 16.8
}

# logical lines of one subcircuit, continuations joined and comments dropped
proc kautrim::units::subcircuit {path name} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$inside && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $line 1] $name]} {
            set inside 1
            continue
        }
        if {$inside && [string match .ends* $first]} {
            set closed 1
            break
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$closed} {
        error "garbled netlist $path: no complete subcircuit $name"
    }
    return $lines
}

# base name of a net, without the pieces that wire resistance adds
proc kautrim::units::net {name} {
    return [string tolower [lindex [split [regsub {__} $name \x01] \x01] 0]]
}

# a device line of a subcircuit as its name, its nodes as written and its parameters,
# or nothing for a line that is not a device
proc kautrim::units::device {line} {
    if {![regexp -nocase {^[xm]} $line]} {
        return {}
    }
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set nodes {}
    set values [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } elseif {[dict size $values] == 0} {
            lappend nodes $word
        }
    }
    return [list [lindex $words 0] $nodes $values]
}

# the top device of every unit: gate on vg and drain on a cell or bit net,
# with the sign that turns its drain current into the unit's current.
# dummies have their gate on vss and the lower device drains into the middle
# node, so neither is taken.
proc kautrim::units::top_devices {path {name kautrim_array}} {
    variable unit_w
    variable unit_l

    set found {}
    foreach line [subcircuit $path $name] {
        set device [device $line]
        if {$device eq ""} {
            continue
        }
        lassign $device device_name nodes values
        if {[llength $nodes] < 5 || ![string match -nocase *nfet_01v8 [lindex $nodes end]]} {
            continue
        }
        lassign $nodes drain gate source
        if {[net $gate] ne "vg"} {
            continue
        }

        # an extractor may write drain and source either way round
        if {[regexp {^(s|u|sb)\d+$} [net $drain]]} {
            set sign 1
        } elseif {[regexp {^(s|u|sb)\d+$} [net $source]]} {
            set sign -1
            set drain $source
        } else {
            continue
        }
        foreach {key wanted} [list w $unit_w l $unit_l] {
            if {![dict exists $values $key]} {
                error "garbled netlist $path: $device_name has no $key"
            }
            set value [regsub -nocase {u$} [dict get $values $key] {}]
            if {![string is double -strict $value]} {
                error "garbled netlist $path: $device_name has $key=[dict get $values $key]"
            }
            if {abs($value - $wanted) > 1e-6} {
                error "$device_name on a unit's nets is $key=$value, not $wanted"
            }
        }
        lappend found [list [string tolower $device_name] [net $drain] $sign]
    }
    return $found
}

# sigma over mean, in percent
proc kautrim::units::sigma_pct {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma of $count values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "current $value is no number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {$mean <= 0} {
        error "mean unit current $mean is not positive"
    }
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [expr {100.0 * sqrt($square / ($count - 1)) / $mean}]
}

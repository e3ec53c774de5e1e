# the simulated netlist of the drawn array: Magic's flat extraction with its
# shorted dummies left out and the fingers of each cascode joined into one
# device with nf fingers, as the schematic writes them
namespace eval kautrim::extracted {}

proc kautrim::extracted::read_lines {path} {
    if {![file readable $path]} {
        error "extracted: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "extracted: $path continues a line before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a spice number with its scale suffix
proc kautrim::extracted::value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "extracted: '$text' is not a number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

proc kautrim::extracted::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "extracted: garbled device line '$line'"
    }
    lassign $words name drain gate source bulk model
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text] || [catch {value $text} number]} {
            error "extracted: garbled parameter '$word' of $name"
        }
        dict set values [string tolower $key] $number
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "extracted: $name has no $key"
        }
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model values $values]
}

proc kautrim::extracted::number {value} {
    set text [format %.6f $value]
    return [string trimright [string trimright $text 0] .]
}

# returns {text dropped joined}: the netlist and how many devices each step removed
proc kautrim::extracted::simplify {path ground} {
    set header {}
    set footer {}
    set groups [dict create]
    set order {}
    set dropped 0
    set inside 0
    set devices 0

    foreach line [read_lines $path] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            lappend header $line
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            lappend footer $line
            continue
        }
        if {!$inside || ![regexp -nocase {^[xm]} $line]} {
            if {$inside} {
                lappend footer $line
            } else {
                lappend header $line
            }
            continue
        }

        incr devices
        set device [device $line]
        dict with device {}
        if {$drain eq $ground && $gate eq $ground && $source eq $ground && $bulk eq $ground} {
            incr dropped
            continue
        }

        # parallel fingers share the drain and source pair in either order
        set pair [lsort [list $drain $source]]
        set key [list $pair $gate $bulk $model [dict get $values l] [dict get $values w]]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $device
    }
    if {$devices == 0 || [llength $header] == 0 || [llength $footer] == 0} {
        error "extracted: $path holds no subcircuit with devices"
    }

    set body {}
    set joined 0
    foreach key $order {
        set members [dict get $groups $key]
        set first [lindex $members 0]
        set count [llength $members]
        set values [dict get $first values]
        set line "[dict get $first name] [dict get $first drain] [dict get $first gate] [dict get $first source] [dict get $first bulk] [dict get $first model]"
        if {$count == 1} {
            dict for {name value} $values {
                append line " $name=[number $value]"
            }
        } else {
            set sums [dict create ad 0 as 0 pd 0 ps 0]
            foreach member $members {
                foreach name {ad as pd ps} {
                    dict set sums $name [expr {[dict get $sums $name] + [dict get $member values $name]}]
                }
            }
            append line " w=[number [expr {$count * [dict get $values w]}]] l=[number [dict get $values l]] nf=$count"
            foreach name {ad as pd ps} {
                append line " $name=[number [dict get $sums $name]]"
            }
            incr joined [expr {$count - 1}]
        }
        lappend body $line
    }

    set text [join [concat $header $body $footer] \n]\n
    return [list $text $dropped $joined]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh tcl/extracted_netlist.tcl EXTRACTED.spice SIMULATED.spice"
        exit 1
    }
    lassign [kautrim::extracted::simplify [lindex $::argv 0] vss] text dropped joined
    set handle [open [lindex $::argv 1] w]
    puts -nonewline $handle "* generated by tcl/extracted_netlist.tcl from Magic's extraction\n$text"
    close $handle
    puts "$dropped shorted dummies left out, $joined cascode fingers joined"
}

source [file join [file dirname [info script]] trim_search.tcl]

namespace eval kautrim::logic_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable gain_ratio 1.0155
    variable fields {done_clock trim_err word gain dropped bad_normal unknown}
}

proc kautrim::logic_sim::build {folder} {
    variable root
    set program [file join $folder logic_tb.vvp]
    file delete $program
    if {[catch {
        exec iverilog -g2012 -o $program -s logic_tb \
            [file join $root rtl kautrim_ctrl.sv] [file join $root benches logic_tb.sv] 2>@1
    } message]} {
        error "build: iverilog failed: $message"
    }
    if {![file exists $program]} {
        error "build: iverilog wrote no $program"
    }
    return $program
}

proc kautrim::logic_sim::build_in_run_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "logic_sim: SIGNOFF_DIR is not set"
    }
    return [build $env(SIGNOFF_DIR)]
}

# analog case and scenario as plusargs
proc kautrim::logic_sim::arguments {case {scenario {}}} {
    variable gain_ratio
    set result [list +gain_ratio=$gain_ratio]
    foreach name {target offset noise seed} {
        if {[dict exists $case $name]} {
            lappend result +$name=[dict get $case $name]
        }
    }
    set cell 0
    foreach value [dict get $case errors] {
        lappend result +error$cell=$value
        incr cell
    }
    dict for {name value} $scenario {
        lappend result +$name=$value
    }
    return $result
}

proc kautrim::logic_sim::run {program case {scenario {}}} {
    if {[catch {exec vvp -n $program {*}[arguments $case $scenario]} output]} {
        error "run: vvp failed: $output"
    }
    return [parse $output]
}

# an unknown output prints as x or z, which is kept as read and compares unequal to any code
proc kautrim::logic_sim::parse {output} {
    variable fields
    set result [dict create codes {}]
    foreach line [split [string tolower $output] \n] {
        if {[regexp {^(done_clock|dropped|bad_normal|unknown) (\d+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^(trim_err|gain|state_before_reset) (\d+|[xz])$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^word ([0-9a-fxz]{17})$} $line -> value]} {
            dict set result word $value
        } elseif {[regexp {^cell(\d+) (\d+|[xz])$} $line -> cell value]} {
            if {$cell != [llength [dict get $result codes]]} {
                error "parse: cell$cell out of order in the bench output"
            }
            dict lappend result codes $value
        }
    }
    foreach name $fields {
        if {![dict exists $result $name]} {
            error "parse: no $name in the bench output"
        }
    }
    if {[llength [dict get $result codes]] != 15} {
        error "parse: [llength [dict get $result codes]] cell codes in the bench output, expected 15"
    }
    return $result
}

# the same analog part as the bench, decided without noise, searched by the Tcl procedure
proc kautrim::logic_sim::model_decide {case gain cell code} {
    variable gain_ratio
    set current [expr {pow($gain_ratio, $gain - 16) * (64.0 + [lindex [dict get $case errors] $cell] + ($code - 8) / 8.0)}]
    set offset [expr {[dict exists $case offset] ? [dict get $case offset] : 0.0}]
    return [expr {$current + $offset > [dict get $case target] ? 1 : 0}]
}

proc kautrim::logic_sim::model_search {case} {
    return [kautrim::trim_search::search [list kautrim::logic_sim::model_decide $case]]
}

# one case a line: a name, then name=value pairs, the 15 cell errors in LSB joined by commas
proc kautrim::logic_sim::read_cases {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cases {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set case [dict create name [lindex $line 0]]
        foreach pair [lrange $line 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                error "read_cases: '$pair' on line $number of $path is not name=value"
            }
            if {$name eq "errors"} {
                set value [split $value ,]
            }
            dict set case $name $value
        }
        if {![dict exists $case target] || ![dict exists $case errors]} {
            error "read_cases: line $number of $path needs a target and errors"
        }
        if {[llength [dict get $case errors]] != 15} {
            error "read_cases: line $number of $path has [llength [dict get $case errors]] cell errors, expected 15"
        }
        foreach value [concat [dict get $case target] [dict get $case errors]] {
            if {![string is double -strict $value]} {
                error "read_cases: '$value' on line $number of $path is not a number"
            }
        }
        lappend cases $case
    }
    if {[llength $cases] == 0} {
        error "read_cases: no case in $path"
    }
    return $cases
}

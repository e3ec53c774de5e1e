source [file join [file dirname [info script]] model_fit.tcl]

namespace eval kautrim::plots {
    variable width 640
    variable height 400
    variable largest_bytes 61440
}

# tables

# comment lines come first, and the last of them that holds only column names is the
# header unless the caller gives the names; comments after the rows are skipped
proc kautrim::plots::read_table {path {names {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "read_table: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set header $names
    set rows {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set fields [regexp -all -inline {\S+} [string range $line 1 end]]
            if {[llength $names] == 0 && [llength $rows] == 0 && [llength $fields] > 0
                    && [llength [lsort -unique $fields]] == [llength $fields]
                    && [lsearch -not -regexp $fields {^[A-Za-z_][A-Za-z0-9_]*$}] < 0} {
                set header $fields
            }
            continue
        }
        if {[llength $header] == 0} {
            error "read_table: $path line $number comes before any header"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "read_table: $path line $number has [llength $fields] fields, the header has [llength $header]"
        }
        lappend rows $fields
        lappend numbers $number
    }
    if {[llength $rows] == 0} {
        error "read_table: $path holds no rows"
    }
    return [dict create path $path header $header rows $rows numbers $numbers]
}

# named columns of a table, every field a number except in the text columns; a gap
# column may also hold a dash where a row has no value
proc kautrim::plots::columns {table names {text {}} {gaps {}}} {
    set path [dict get $table path]
    set header [dict get $table header]
    set result [dict create]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "columns: $path has no column $name"
        }
        set values {}
        foreach row [dict get $table rows] number [dict get $table numbers] {
            set value [lindex $row $index]
            if {$name ni $text && !($name in $gaps && $value eq "-") && ![number $value]} {
                error "columns: $path line $number holds '$value' in column $name, which is not a number"
            }
            lappend values $value
        }
        dict set result $name $values
    }
    return $result
}

proc kautrim::plots::number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# model_agree log, as a dict volts -> {model values transistors values}
proc kautrim::plots::read_boundary {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "read_boundary: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set count [llength [kautrim::model::boundary_codes]]
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^boundary inl at (\S+) V, (model|transistors):\s*(.*)$} $line -> volts side values]} {
            continue
        }
        if {[dict exists $result $volts $side]} {
            error "read_boundary: $path gives the $side at $volts V twice"
        }
        set values [regexp -all -inline {\S+} $values]
        if {[llength $values] != $count} {
            error "read_boundary: $path gives [llength $values] $side values at $volts V, expected $count"
        }
        foreach value $values {
            if {![number $value]} {
                error "read_boundary: '$value' in the $side line at $volts V of $path is not a number"
            }
        }
        dict set result $volts $side $values
    }
    if {[dict size $result] == 0} {
        error "read_boundary: $path holds no boundary inl lines"
    }
    dict for {volts sides} $result {
        foreach side {model transistors} {
            if {![dict exists $sides $side]} {
                error "read_boundary: $path has no $side line at $volts V"
            }
        }
    }
    return $result
}

# run folders

# signoff names a run folder CORNER or CORNER_...
proc kautrim::plots::run_folder {folder corner} {
    if {![file isdirectory $folder]} {
        error "run_folder: $folder is not a folder"
    }
    if {![regexp "^[string map {. \\.} $corner](_|$)" [file tail [file normalize $folder]]]} {
        error "run_folder: $folder is not a run at corner $corner"
    }
    return $folder
}

# signoff names what it simulated in the cells file of each run folder
proc kautrim::plots::netlist_kind {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "netlist_kind: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle 4096]
    close $handle
    if {[regexp -line {^\* kautrim_array, extracted} $text]} {
        return "extracted array"
    }
    if {[regexp -line {^\* kautrim_array} $text]} {
        return "schematic"
    }
    error "netlist_kind: $path does not name kautrim_array"
}

# supply power of each run of the power_code bench, one folder a code as signoff sim
# --at code=... names them; returns a list of {code milliwatts} in code order
proc kautrim::plots::read_power {folder} {
    set rows {}
    foreach run [glob -nocomplain -type d -directory $folder *_code_*] {
        if {![regexp {_code_([0-9]+)(\.0)?$} [file tail $run] -> code]} {
            error "read_power: no code in the run folder name $run"
        }
        set path [file join $run run.log]
        if {![file readable $path]} {
            error "read_power: $path cannot be read"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp -line {^code_power_mw = (\S+)\s*$} $text -> milliwatts] || ![number $milliwatts]} {
            error "read_power: $path gives no code_power_mw"
        }
        lappend rows [list $code $milliwatts]
    }
    if {[llength $rows] < 2} {
        error "read_power: $folder holds [llength $rows] power_code runs, two or more are needed"
    }
    return [lsort -integer -index 0 $rows]
}

# a number with a SPICE scale suffix, such as 10.005u
proc kautrim::plots::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]
            || ![number $mantissa]} {
        error "spice_number: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# time of the last point of a pwl source
proc kautrim::plots::pwl_end {path source} {
    if {![file readable $path]} {
        error "pwl_end: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^$source\\s+\\S+\\s+\\S+\\s+pwl\\s*\\((\[^)\]*)\\)" $text -> points]} {
        error "pwl_end: $path has no pwl source $source"
    }
    set points [regexp -all -inline {\S+} $points]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "pwl_end: $source in $path has no pairs of time and level"
    }
    return [spice_number [lindex $points end-1]]
}

# waveforms

# time-weighted mean
proc kautrim::plots::average {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to && $time > $previous_time} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_start [expr {$previous_value + $slope * ($start - $previous_time)}]
            set at_end [expr {$previous_value + $slope * ($end - $previous_time)}]
            set area [expr {$area + ($end - $start) * ($at_start + $at_end) / 2.0}]
            set span [expr {$span + $end - $start}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$span <= 0} {
        error "average: no samples between $from and $to s"
    }
    return [expr {$area / $span}]
}

# first rise through a level
proc kautrim::plots::rise_time {times values level {start -1e99}} {
    set previous {}
    foreach time $times value $values {
        if {$time >= $start && $previous ne "" && $previous < $level && $value >= $level} {
            return $time
        }
        set previous $value
    }
    error "rise_time: the waveform never rises through $level"
}

# samples between two times
proc kautrim::plots::window {times columns from to} {
    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last - $first < 1} {
        error "window: fewer than two samples between $from and $to s"
    }
    set result [list [lrange $times $first $last]]
    foreach column $columns {
        lappend result [lrange $column $first $last]
    }
    return $result
}

# gnuplot text

# a tick step of 1, 2 or 5 times a power of ten giving about four intervals over the values
proc kautrim::plots::tick_step {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        set span [expr {abs($high) > 0 ? abs($high) : 1.0}]
    }
    set rough [expr {$span / 4.0}]
    set power [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $rough} {
            return [expr {$factor * $power}]
        }
    }
}

proc kautrim::plots::quote {text} {
    return "'[string map {' ''} $text]'"
}

proc kautrim::plots::datablock {name columns} {
    set length [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $length} {
            error "datablock: columns of [llength $column] and $length values for \$$name"
        }
    }
    set text "\$$name << EOD\n"
    for {set index 0} {$index < $length} {incr index} {
        append text [join [lmap column $columns {lindex $column $index}]] \n
    }
    append text "EOD\n"
    return $text
}

# terminal, output, title over every panel and the run in a caption line at the foot;
# panels stack on a shared time or code axis
proc kautrim::plots::page {png title caption panels {right 0.97}} {
    variable width
    variable height
    set text "set terminal pngcairo size $width,$height font 'sans,9' noenhanced\n"
    append text "set output [quote $png]\n"
    append text "set label 1 [quote $caption] at screen 0.01,0.02 font ',7' textcolor rgb 'gray40'\n"
    append text "set multiplot layout $panels,1 title [quote $title] font ',10'"
    append text " margins screen 0.12,$right,0.14,0.91 spacing screen 0.035\n"
    append text "set datafile missing '-'\n"
    append text "set grid linecolor rgb 'gray85' dashtype solid\nset key top right spacing 0.9\n"
    return $text
}

proc kautrim::plots::linearity_script {table boundary png title caption} {
    set codes [dict get $table code]
    if {[llength $codes] != 1024} {
        error "linearity_script: [llength $codes] codes, expected 0 to 1023"
    }
    set expected 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code != $expected} {
            error "linearity_script: code '$code' where $expected was expected"
        }
        incr expected
    }
    foreach name {dnl_before dnl_after} {
        if {[lsearch -exact [lrange [dict get $table $name] 1 end] -] >= 0} {
            error "linearity_script: $name has no value at a code above 0"
        }
    }

    set text [page $png $title $caption 3 0.7]
    append text [datablock linearity [lmap name {code inl_before dnl_before inl_after dnl_after} {dict get $table $name}]]
    set boundary_codes [kautrim::model::boundary_codes]
    set volts_list [lsort -real [dict keys $boundary]]
    set index 0
    foreach volts $volts_list {
        append text [datablock boundary[incr index] [list $boundary_codes \
            [dict get $boundary $volts model] [dict get $boundary $volts transistors]]]
    }

    # panels
    set inl [concat [dict get $table inl_before] [dict get $table inl_after]]
    set dnl [concat [lrange [dict get $table dnl_before] 1 end] [lrange [dict get $table dnl_after] 1 end]]
    set word [concat {*}[dict values [dict map {volts sides} $boundary {concat {*}[dict values $sides]}]]]
    append text "set xrange \[0:1023\]\nset xtics 128\nset format x ''\nset key outside right top Left reverse samplen 2\n"
    append text "set ylabel 'INL (LSB)'\nset ytics [tick_step $inl]\n"
    append text "plot \$linearity using 1:2 with lines linecolor rgb 'gray60' title 'before trim', \\\n"
    append text "     \$linearity using 1:4 with lines linecolor rgb '#1f5fa8' title 'after trim'\n"
    append text "set ylabel 'DNL (LSB)'\nset ytics [tick_step $dnl]\n"
    append text "plot \$linearity using 1:3 with lines linecolor rgb 'gray60' title 'before trim', \\\n"
    append text "     \$linearity using 1:5 with lines linecolor rgb '#1f5fa8' title 'after trim'\n"
    append text "set format x '%g'\nset xlabel 'code' offset 0,0.5\n"
    append text "set ylabel 'word INL (LSB)'\nset ytics [tick_step $word]\n"
    set pieces {}
    set index 0
    foreach volts $volts_list {
        incr index
        lappend pieces "\$boundary$index using 1:2 with lines linecolor $index title 'model $volts V'"
        lappend pieces "\$boundary$index using 1:3 with points pointtype 7 pointsize 0.6 linecolor $index title 'transistors $volts V'"
    }
    append text "plot [join $pieces ", \\\n     "]\n"
    append text "unset multiplot\n"
    return $text
}

# INL before and after trim against gradient size, one curve for each kind and side
proc kautrim::plots::gradient_script {table png title caption} {
    set kinds {linear quadratic}
    foreach kind [dict get $table kind] {
        if {$kind ni $kinds} {
            error "gradient_script: kind '$kind' is neither linear nor quadratic"
        }
    }

    set text [page $png $title $caption 1]
    set pieces {}
    foreach kind $kinds color {'#1f5fa8' '#c0392b'} {
        set rows {}
        foreach row_kind [dict get $table kind] size [dict get $table size_mv] \
                before [dict get $table inl_before] after [dict get $table inl_after] {
            if {$row_kind eq $kind} {
                lappend rows [list $size $before $after]
            }
        }
        if {[llength $rows] == 0} {
            error "gradient_script: no $kind gradient rows"
        }
        set rows [lsort -real -index 0 $rows]
        append text [datablock $kind [list [lmap row $rows {lindex $row 0}] \
            [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}]]]
        lappend pieces "\$$kind using 1:2 with linespoints dashtype 2 pointtype 6 linecolor rgb $color title '$kind, before trim'"
        lappend pieces "\$$kind using 1:3 with linespoints pointtype 7 linecolor rgb $color title '$kind, after trim'"
    }
    append text "set xlabel 'threshold gradient at the array edge (mV)' offset 0,0.5\nset ylabel 'INL (LSB)'\n"
    append text "set key top left\n"
    append text "plot [join $pieces ", \\\n     "]\n"
    append text "unset multiplot\n"
    return $text
}

# worst INL before and after trim over the mismatch samples, as histograms
proc kautrim::plots::montecarlo_script {table png title caption {bins 20}} {
    set values [concat [dict get $table inl_before] [dict get $table inl_after]]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set width [expr {$high > $low ? ($high - $low) / $bins : 0.01}]
    set count [llength [dict get $table sample]]

    set text [page $png $title $caption 1]
    append text [datablock samples [list [dict get $table inl_before] [dict get $table inl_after]]]
    append text "width = $width\nbin(x) = width * (floor(x / width) + 0.5)\n"
    append text "set style fill transparent solid 0.5 noborder\nset boxwidth width\n"
    append text "set xlabel 'INL (LSB)' offset 0,0.5\nset ylabel 'samples of $count'\n"
    append text "plot \$samples using (bin(\$1)):(1) smooth frequency with boxes linecolor rgb 'gray60' title 'before trim', \\\n"
    append text "     \$samples using (bin(\$2)):(1) smooth frequency with boxes linecolor rgb '#1f5fa8' title 'after trim'\n"
    append text "unset multiplot\n"
    return $text
}

# one measured curve with its points
proc kautrim::plots::curve_script {xs ys settings png title caption} {
    set text [page $png $title $caption 1]
    append text [datablock curve [list $xs $ys]]
    append text $settings
    append text "plot \$curve using 1:2 with linespoints pointtype 7 linecolor rgb '#1f5fa8' notitle\n"
    append text "unset multiplot\n"
    return $text
}

proc kautrim::plots::iout_script {table png title caption} {
    set rows [lsort -real -index 0 [lmap volts [dict get $table volts] inl [dict get $table inl_after] {list $volts $inl}]]
    set settings "set xlabel 'IOUT voltage (V)' offset 0,0.5\nset ylabel 'INL after trim (LSB)'\n"
    append settings "set ytics [tick_step [dict get $table inl_after]]\n"
    return [curve_script [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] $settings $png $title $caption]
}

proc kautrim::plots::power_script {rows png title caption} {
    set settings "set xlabel 'code' offset 0,0.5\nset ylabel 'supply power (mW)'\nset xrange \[0:1023\]\nset xtics 128\n"
    return [curve_script [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] $settings $png $title $caption]
}

# sink current across the code step, and its error in LSB against the final value
proc kautrim::plots::settle_script {times sinks step png title caption} {
    set end [lindex $times end]
    set zero [average $times $sinks [expr {$step - 1e-6}] $step]
    set final [average $times $sinks [expr {$end - 1e-6}] $end]
    set lsb [expr {($final - $zero) / 1023.0}]
    if {$lsb <= 0} {
        error "settle_script: the current does not rise across the step"
    }
    lassign [window $times [list $sinks] [expr {$step - 0.5e-6}] $end] kept kept_sinks

    set text [page $png $title $caption 2]
    append text [datablock settle [list \
        [lmap time $kept {format %.6g [expr {($time - $step) * 1e6}]}] \
        [lmap sink $kept_sinks {format %.6g [expr {$sink * 1e6}]}] \
        [lmap sink $kept_sinks {format %.4f [expr {($sink - $final) / $lsb}]}]]]
    append text "set format x ''\nset xrange \[-0.5:[format %.6g [expr {($end - $step) * 1e6}]]\]\n"
    append text "set ylabel 'IOUT sink (uA)'\nset yrange \[0:*\]\n"
    append text "plot \$settle using 1:2 with lines linecolor rgb '#1f5fa8' notitle\n"
    append text "set format x '%g'\nset xlabel 'time after the code step (us)' offset 0,0.5\n"
    append text "set ylabel 'error (LSB)'\nset yrange \[-2:2\]\n"
    append text "plot \$settle using 1:3 with lines linecolor rgb '#1f5fa8' notitle, \\\n"
    append text "     0.5 with lines dashtype 2 linecolor rgb 'gray40' title '0.5 LSB', \\\n"
    append text "     -0.5 with lines dashtype 2 linecolor rgb 'gray40' notitle\n"
    append text "unset multiplot\n"
    return $text
}

# the sense node and the logic pins up to two microseconds after DONE rises
proc kautrim::plots::sequence_script {times sense cmp done supply png title caption} {
    set done_time [rise_time $times $done [expr {$supply / 2.0}]]
    set finish [expr {min($done_time + 2e-6, [lindex $times end])}]
    lassign [window $times [list $sense $cmp $done] 0 $finish] kept kept_sense kept_cmp kept_done

    # the sense axis spans the trim itself, so the steps at TRIM and after DONE are clipped
    if {[catch {rise_time $times [lmap value $sense {expr {-$value}}] [expr {0.1 - [lindex $sense 0]}]} start]} {
        error "sequence_script: the sense node never falls 0.1 V below its start"
    }
    lassign [window $times [list $sense] [expr {$start + 1e-6}] $done_time] -> trimming
    set low [tcl::mathfunc::min {*}$trimming]
    set high [tcl::mathfunc::max {*}$trimming]
    set pad [expr {max(0.2 * ($high - $low), 1e-3)}]

    set text [page $png $title $caption 2]
    append text [datablock sequence [list \
        [lmap time $kept {format %.6g [expr {$time * 1e6}]}] \
        [lmap value $kept_sense {format %.6g $value}] \
        [lmap value $kept_cmp {format %.4f [expr {$value / $supply}]}] \
        [lmap value $kept_done {format %.4f [expr {1.5 + $value / $supply}]}]]]
    append text "set format x ''\n"
    append text "set xrange \[0:[expr {$finish * 1e6}]\]\n"
    append text "set ylabel 'sense node (V)'\nset yrange \[[format %.4f [expr {$low - $pad}]]:[format %.4f [expr {$high + $pad}]]\]\n"
    append text "plot \$sequence using 1:2 with lines linecolor rgb '#1f5fa8' notitle\n"
    append text "set format x '%g'\nset xlabel 'time (us)' offset 0,0.5\n"
    append text "set ylabel 'pins'\nset yrange \[-0.2:2.7\]\nset ytics ('CMP' 0.5, 'DONE' 2.0)\nset grid noytics\n"
    append text "plot \$sequence using 1:3 with lines linecolor rgb '#1f5fa8' notitle, \\\n"
    append text "     \$sequence using 1:4 with lines linecolor rgb '#c0392b' notitle\n"
    append text "unset multiplot\n"
    return $text
}

# files

proc kautrim::plots::write_script {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# gnuplot's warnings on stderr fail the plot as its errors do
proc kautrim::plots::render {script png} {
    variable largest_bytes
    file delete $png
    if {[auto_execok gnuplot] eq ""} {
        error "render: gnuplot is not installed"
    }
    if {[catch {exec gnuplot $script} message]} {
        file delete $png
        error "render: gnuplot failed on $script: $message"
    }
    if {![file exists $png]} {
        error "render: gnuplot wrote no $png"
    }
    set size [file size $png]
    if {$size > $largest_bytes} {
        file delete $png
        error "render: $png is $size bytes, above $largest_bytes"
    }
    return $png
}

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl model_records.tcl]

set example [file join $here cases model_parameters_example.txt]
set nominal [kautrim::records::read_parameters $example]
set osdi [file join $root build model kautrim.osdi]
set cells {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}

proc write_case {text} {
    close [file tempfile path .txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the example file with one line replaced, dropped or added
proc edited_case {pattern replacement} {
    set handle [open $::example]
    set text [read $handle]
    close $handle
    return [write_case [regsub -line $pattern $text $replacement]]
}

proc factor_at {units column row} {
    foreach unit $units {
        if {[lindex $unit 0] == $column && [lindex $unit 1] == $row} {
            return [lindex $unit 3]
        }
    }
    error "no unit at $column $row"
}

proc spread {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# mean factor of each whole msb cell, its 63 units and the trim bit 3 unit
proc cell_factors {units} {
    set nets [kautrim::records::net_factors $units]
    lmap cell $::cells {expr {(63 * [dict get $nets s$cell] + [dict get $nets u$cell]) / 64}}
}

# parameters file

test read-example {the example holds every parameter the fit gives} -body {
    list [dict size $nominal] [dict get $nominal gain_reference] [dict get $nominal cell7] [dict get $nominal trim7_0] \
        [dict get $nominal bit5]
} -result {106 16 7.875e-06 1.562500e-08 4.000000e-06}

test read-missing-file {a missing file fails} -body {
    kautrim::records::read_parameters [file join $here cases no_such_parameters.txt]
} -returnCodes error -match glob -result {read_parameters: cannot read *}

test read-three-words {a line of three words fails with its number} -setup {
    set path [edited_case {^cell3 .*$} {cell3 7.875e-06 amps}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 37 is not 'name value': cell3 7.875e-06 amps}

test read-not-a-number {a value that is not a number fails} -setup {
    set path [edited_case {^bit2 .*$} {bit2 0.5u}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has no number for bit2*}

test read-nan {nan is no number} -setup {
    set path [edited_case {^g_zero .*$} {g_zero nan}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has no number for g_zero*}

test read-twice {a name given twice fails} -setup {
    set path [edited_case {^zero .*$} "zero 1e-10\nzero 2e-10"]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*gives zero a second time}

test read-lacking {a dropped line fails and names the parameter} -setup {
    set path [edited_case {^trim14_3 .*$} {}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*lacks trim14_3}

test read-unknown {a misspelt name fails} -setup {
    set path [edited_case {^gain_ratio .*$} "gain_ratio 1.0155\ngain_raito 1.0155"]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*unknown parameters gain_raito}

test read-empty {an empty file lacks every parameter} -setup {
    set path [write_case "# nothing\n\n"]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*lacks zero, g_zero, gain_ratio, gain_reference, bit0*}

test read-gain-reference {a gain reference that is no gain code fails} -setup {
    set path [edited_case {^gain_reference .*$} {gain_reference 16.5}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*gain_reference 16.5, expected a gain code 0 to 31}

test read-negative-piece {a negative trim piece fails} -setup {
    set path [edited_case {^trim2_1 .*$} {trim2_1 -3.125e-08}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*trim2_1 -3.125e-08, which must be positive}

test read-gain-ratio {a gain ratio below 1 fails} -setup {
    set path [edited_case {^gain_ratio .*$} {gain_ratio 0.9847}]
} -body {
    kautrim::records::read_parameters $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*gain_ratio 0.9847, which must be above 1}

# factors over the placement

test settings-unknown {an unknown setting fails} -body {
    kautrim::records::settings gradient 1e-3
} -returnCodes error -match glob -result {settings: unknown setting gradient*}

test settings-seed {a seed of zero fails} -body {
    kautrim::records::settings seed 0
} -returnCodes error -match glob -result {settings: seed must be a positive integer*}

test positions-extent {x spans -1 to 1 and y the same um scale} -body {
    set xs [lmap unit [kautrim::records::positions] {lindex $unit 3}]
    set ys [lmap unit [kautrim::records::positions] {lindex $unit 4}]
    list [llength $xs] [format %.5f [tcl::mathfunc::min {*}$xs]] [format %.5f [tcl::mathfunc::max {*}$xs]] \
        [format %.5f [tcl::mathfunc::max {*}$ys]]
} -result {1024 -1.00000 1.00000 0.93545}

test factors-flat {no gradient and no mismatch give factor 1 everywhere} -body {
    set factors [kautrim::records::factors [kautrim::records::settings]]
    set values [concat [lmap unit [dict get $factors units] {lindex $unit 3}] [dict get $factors pieces]]
    list [llength $values] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
} -result {1069 1.0 1.0}

test factors-linear-edges {1 mV across at gm/Id 10 takes 1 % off the right edge and adds it on the left} -body {
    set units [dict get [kautrim::records::factors [kautrim::records::settings linear 1e-3 gm_over_id 10]] units]
    lmap place {{0 0} {0 15} {63 0} {63 15}} {format %.5f [factor_at $units {*}$place]}
} -result {1.01000 1.01000 0.99000 0.99000}

test factors-quadratic-corner {1 mV quadratic at gm/Id 10, a corner in um with the array mean taken off} -body {
    set units [dict get [kautrim::records::factors [kautrim::records::settings quadratic 1e-3 gm_over_id 10]] units]
    set mean [expr {[tcl::mathop::+ {*}[lmap unit $units {lindex $unit 3}]] / [llength $units]}]
    list [format %.5f [factor_at $units 63 15]] [format %.5f [factor_at $units 0 0]] [format %.9f $mean]
} -result {0.98799 0.98799 1.000000000}

test cells-linear {a linear gradient leaves every whole msb cell at the mean} -body {
    set units [dict get [kautrim::records::factors [kautrim::records::settings linear 8e-3]] units]
    set whole [cell_factors $units]
    set nets [kautrim::records::net_factors $units]
    set bits [lmap bit {1 2 3 4 5} {dict get $nets sb$bit}]
    list [expr {abs([tcl::mathfunc::max {*}$whole] - 1) < 1e-12}] [expr {[spread $whole] < 1e-12}] \
        [expr {[spread [lmap cell $cells {dict get $nets s$cell}]] < 1e-3}] [expr {abs([spread $bits]) < 1e-12}]
} -result {1 1 1 1}

test cells-quadratic {a quadratic gradient moves bit 0 at the centre far more than any cell} -body {
    set units [dict get [kautrim::records::factors [kautrim::records::settings quadratic 8e-3]] units]
    set whole [cell_factors $units]
    set nets [kautrim::records::net_factors $units]
    list [expr {[spread $whole] < 1.5e-3}] [format %.4f [dict get $nets sb0]] \
        [expr {abs([dict get $nets sb5] - 1) > 1e-3}]
} -result {1 1.0427 1}

test factors-random {0.8 % unit sigma over 1024 units from a fixed seed} -body {
    set factors [kautrim::records::factors [kautrim::records::settings sigma 0.008 seed 1]]
    set values [lmap unit [dict get $factors units] {lindex $unit 3}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ([llength $values] - 1))}]
    list [expr {abs($mean - 1) < 0.001}] [expr {$sigma > 0.0072 && $sigma < 0.0088}] \
        [llength [dict get $factors pieces]]
} -result {1 1 45}

test factors-seeded {one seed gives one array, another seed another} -body {
    set first [kautrim::records::factors [kautrim::records::settings sigma 0.008 seed 3]]
    set again [kautrim::records::factors [kautrim::records::settings sigma 0.008 seed 3]]
    set other [kautrim::records::factors [kautrim::records::settings sigma 0.008 seed 4]]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

# one sample

test sample-nominal {no gradient and no mismatch keep the nominal parameters} -body {
    set parameters [kautrim::records::sample $nominal [kautrim::records::settings]]
    set changed {}
    dict for {name value} $nominal {
        if {[dict get $parameters $name] != $value} {
            lappend changed $name
        }
    }
    set changed
} -result {}

test sample-segments {cells follow their 63 units, trim bit 3 its own unit, bits their units} -body {
    set settings [kautrim::records::settings quadratic 4e-3 sigma 0.008 seed 2]
    set parameters [kautrim::records::sample $nominal $settings]
    set factors [kautrim::records::factors $settings]
    set nets [kautrim::records::net_factors [dict get $factors units]]
    set ratios {}
    foreach {name net} {cell4 s4 g_cell4 s4 trim4_3 u4 bit0 sb0 bit5 sb5 g_bit5 sb5} {
        lappend ratios [format %.9f [expr {[dict get $parameters $name] / [dict get $nominal $name] - [dict get $nets $net]}]]
    }
    lappend ratios [format %.9f [expr {[dict get $parameters trim4_1] / [dict get $nominal trim4_1] \
        - [lindex [dict get $factors pieces] 13]}]]
    lappend ratios [expr {[dict get $parameters zero] == [dict get $nominal zero]}]
} -result {0.000000000 0.000000000 0.000000000 0.000000000 0.000000000 0.000000000 0.000000000 1}

# trim on the model

test cell-current {a cell from its pieces and the gain code} -body {
    lmap {gain cell code} {16 0 8 16 14 15 16 3 0 17 5 8 15 5 8} {
        format %.6e [kautrim::model::cell_current $nominal $gain $cell $code]
    }
} -result {8.000000e-06 8.109375e-06 7.875000e-06 8.124000e-06 7.877893e-06}

test default-target {the mean nominal cell halfway between trim codes 8 and 9} -body {
    format %.6e [kautrim::model::middle_target $nominal]
} -result {8.007812e-06}

test trim-ideal {an ideal model trims to gain 16, codes 8 and the blank word} -body {
    set result [kautrim::records::trim $nominal [kautrim::model::middle_target $nominal]]
    list [dict get $result gain] [lsort -unique [dict get $result codes]] [dict get $result error] \
        [expr {[dict get $result word] eq [kautrim::records::blank_word]}]
} -result {16 8 0 1}

test trim-cell-low {a cell 0.3 unit low takes 2 codes more, one 0.3 unit high 2 fewer} -body {
    set parameters $nominal
    dict set parameters cell5 [expr {[dict get $nominal cell5] - 0.3 * 125e-9}]
    dict set parameters cell9 [expr {[dict get $nominal cell9] + 0.3 * 125e-9}]
    set result [kautrim::records::trim $parameters [kautrim::model::middle_target $nominal]]
    list [dict get $result gain] [lindex [dict get $result codes] 5] [lindex [dict get $result codes] 9] \
        [dict get $result error]
} -result {16 10 6 0}

test trim-gain-low {every cell 3 % low takes two gain codes more} -body {
    set parameters $nominal
    foreach cell $cells {
        dict set parameters cell$cell [expr {0.97 * [dict get $nominal cell$cell]}]
    }
    set result [kautrim::records::trim $parameters [kautrim::model::middle_target $nominal]]
    list [dict get $result gain] [dict get $result error]
} -result {18 0}

test trim-reject {a cell out of the trim range is flagged, not hidden} -body {
    set parameters $nominal
    dict set parameters cell2 [expr {[dict get $nominal cell2] - 2 * 125e-9}]
    set result [kautrim::records::trim $parameters [kautrim::model::middle_target $nominal]]
    list [lindex [dict get $result raw] 2] [dict get $result error]
} -result {15 1}

# linearity

test worst-sign {the value of largest magnitude keeps its sign} -body {
    list [kautrim::records::worst {0.1 -0.4 0.3}] [kautrim::records::worst {0.2 0.5 -0.1}]
} -result {-0.4 0.5}

test profile-step {one code a step high gives its INL and the DNL either side} -body {
    set currents {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend currents [expr {$code == 300 ? 301.0 : double($code)}]
    }
    set rows [kautrim::records::profile $currents]
    list [lindex $rows 0] [lindex $rows 300] [lindex $rows 301 2]
} -result {{0 0.0 -} {300 1.0 1.0} -1.0}

test profile-short {too few currents fail} -body {
    kautrim::records::profile {0.0 1.0 2.0}
} -returnCodes error -match glob -result {profile: needs 1024 currents, got 3}

# through ngspice and the compiled model

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_records_[pid]]

test model-missing {a missing compiled model fails before any run} -body {
    kautrim::records::record $work [file join $work none.osdi] $nominal [kautrim::records::settings]
} -returnCodes error -match glob -result {records: no compiled model at *}

test model-cell-high-ngspice {runs ngspice: cell 3 one LSB high gives INL 0.75 and DNL 1.00 at code 256} -body {
    set folder [kautrim::records::work_folder $work]
    set parameters $nominal
    dict set parameters cell3 [expr {[dict get $nominal cell3] + 125e-9}]
    set result [kautrim::records::measure $folder $osdi $parameters [kautrim::records::blank_word]]
    list [format %.2f [dict get $result inl]] [format %.2f [dict get $result dnl]]
} -result {0.75 1.00}

test model-ideal-ngspice {runs ngspice: the ideal example before and after trim} -body {
    set folder [kautrim::records::work_folder $work]
    set result [kautrim::records::record $folder $osdi $nominal [kautrim::records::settings]]
    list [dict get $result gain] [dict get $result trim_error] \
        {*}[lmap name {inl_before inl_after dnl_before dnl_after} {format %.2f [expr {abs([dict get $result $name])}]}]
} -result {16 0 0.00 0.00 0.00 0.00}

file delete -force $work

test driver-garbled {the driver stops on a garbled parameters file} -setup {
    set path [edited_case {^bit1 .*$} {bit1}]
} -body {
    exec [info nameofexecutable] [file join $root benches model_records.tcl] -parameters $path -corner nocorner \
        -out $work -work $work
} -cleanup {
    file delete $path
    file delete -force $work
} -returnCodes error -match glob -result {*is not 'name value': bit1*}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl plots.tcl]

set cases [file join $here cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_[pid]]
file mkdir $work
testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

proc write_case {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc gradients {} {
    kautrim::plots::columns [kautrim::plots::read_table [file join $::cases plots_gradients.txt]] \
        {kind size_mv inl_before inl_after} kind
}

# a linearity table of every code, code 0 without DNL
proc linearity {{count 1024}} {
    set table [dict create]
    for {set code 0} {$code < $count} {incr code} {
        set inl [format %.4f [expr {0.2 * sin($code / 100.0)}]]
        set dnl [expr {$code == 0 ? "-" : "0.0100"}]
        dict lappend table code $code
        foreach name {inl_before inl_after} { dict lappend table $name $inl }
        foreach name {dnl_before dnl_after} { dict lappend table $name $dnl }
    }
    return $table
}

proc boundary {} {
    kautrim::plots::read_boundary [file join $::cases plots_agree.log]
}

# reading tables

test table-header {the last comment of column names is the header} -body {
    set table [kautrim::plots::read_table [file join $cases plots_gradients.txt]]
    list [dict get $table header] [llength [dict get $table rows]] [dict get $table numbers]
} -result {{kind size_mv inl_before inl_after dnl_before dnl_after trim_error} 4 {4 5 6 7}}

test table-summary {comments after the rows are skipped} -body {
    set table [kautrim::plots::read_table [file join $cases plots_montecarlo.txt]]
    list [lindex [dict get $table header] 0] [llength [dict get $table rows]]
} -result {sample 4}

test table-names {a headerless table takes the names it is given} -body {
    set path [write_case sink.txt "0 1.5e-07\n1e-09 2.5e-07\n"]
    dict get [kautrim::plots::read_table $path {time sink}] rows
} -result {{0 1.5e-07} {1e-09 2.5e-07}}

test table-missing {a missing file fails} -body {
    kautrim::plots::read_table [file join $work absent.txt]
} -returnCodes error -match glob -result {*absent.txt cannot be read}

test table-garbled {a row that lost a field fails with its line} -body {
    kautrim::plots::read_table [file join $cases plots_garbled.txt]
} -returnCodes error -match glob -result {*line 6 has 6 fields, the header has 7}

test table-no-header {rows without a header fail} -body {
    kautrim::plots::read_table [write_case bare.txt "# made up, no names\n1 2\n"]
} -returnCodes error -match glob -result {*line 2 comes before any header}

test table-empty {a header without rows fails} -body {
    kautrim::plots::read_table [write_case empty.txt "# volts inl_after\n"]
} -returnCodes error -match glob -result {*holds no rows}

# columns

test columns-values {named columns, with a text column} -body {
    set columns [gradients]
    list [dict get $columns kind] [dict get $columns size_mv]
} -result {{linear linear quadratic quadratic} {0 10 10 0}}

test columns-missing {a missing column fails} -body {
    kautrim::plots::columns [kautrim::plots::read_table [file join $cases plots_inl_vs_iout.txt]] {volts inl_before}
} -returnCodes error -match glob -result {*has no column inl_before}

test columns-word {a word in a number column fails with its line} -body {
    set path [write_case word.txt "# volts inl_after\n0.6 0.24\n0.9 low\n"]
    kautrim::plots::columns [kautrim::plots::read_table $path] {volts inl_after}
} -returnCodes error -match glob -result {*line 3 holds 'low' in column inl_after*}

test columns-nan {NaN is not a number} -body {
    set path [write_case nan.txt "# volts inl_after\n0.6 NaN\n"]
    kautrim::plots::columns [kautrim::plots::read_table $path] {volts inl_after}
} -returnCodes error -match glob -result {*'NaN'*not a number}

test columns-gap {a dash passes only in a gap column} -body {
    set table [kautrim::plots::read_table [write_case gap.txt "# code dnl inl\n0 - -\n1 0.1 0.1\n"]]
    list [dict get [kautrim::plots::columns $table {code dnl} {} dnl] dnl] \
        [catch {kautrim::plots::columns $table {code inl} {} dnl}]
} -result {{- 0.1} 1}

# model_agree log

test boundary-read {both sides at each voltage, one value a boundary code} -body {
    set boundary [boundary]
    list [dict keys $boundary] [llength [dict get $boundary 0.6 model]] \
        [lindex [dict get $boundary 0.6 transistors] 1]
} -result {0.6 32 -0.118}

test boundary-missing {a missing log fails} -body {
    kautrim::plots::read_boundary [file join $work absent.log]
} -returnCodes error -match glob -result {*cannot be read}

test boundary-short {a line one value short fails} -body {
    set values [join [lrepeat 31 0.000]]
    kautrim::plots::read_boundary [write_case short.log \
        "boundary inl at 0.6 V, model: $values\nboundary inl at 0.6 V, transistors: $values 0.000\n"]
} -returnCodes error -match glob -result {*31 model values at 0.6 V, expected 32}

test boundary-one-side {a model line without its transistor line fails} -body {
    kautrim::plots::read_boundary [write_case model.log "boundary inl at 1.2 V, model: [join [lrepeat 32 0.0]]\n"]
} -returnCodes error -match glob -result {*no transistors line at 1.2 V}

test boundary-none {a log of a failed run fails} -body {
    kautrim::plots::read_boundary [write_case failed.log "word 0101\nexpected floating-point number\n"]
} -returnCodes error -match glob -result {*holds no boundary inl lines}

# run folders

test run-corner {a folder of another corner fails} -body {
    file mkdir [file join $work ss_sample_1] [file join $work tt_sample_1]
    list [file tail [kautrim::plots::run_folder [file join $work tt_sample_1] tt]] \
        [catch {kautrim::plots::run_folder [file join $work ss_sample_1] tt} message] $message
} -result [list tt_sample_1 1 "run_folder: [file join $work ss_sample_1] is not a run at corner tt"]

test netlist-kind {the cells file tells an extracted array from the schematic} -body {
    write_case extracted/cells.spice "* The cells of bench settle\n* kautrim_array, extracted by the project\n"
    write_case schematic/cells.spice "* The cells of bench settle\n* kautrim_array\n"
    list [kautrim::plots::netlist_kind [file join $work extracted]] \
        [kautrim::plots::netlist_kind [file join $work schematic]] \
        [catch {kautrim::plots::netlist_kind [file join $work absent]}]
} -result {{extracted array} schematic 1}

# decks

test spice-number {scale suffixes} -body {
    lmap text {10.005u 2MEG 1e-3 5} {format %.6g [kautrim::plots::spice_number $text]}
} -result {1.0005e-05 2e+06 0.001 5}

test spice-number-garbled {a word fails} -body {
    kautrim::plots::spice_number 10x
} -returnCodes error -match glob -result {*'10x' is not a number}

test pwl-end {the time of the last point of a pwl source} -body {
    format %.6g [kautrim::plots::pwl_end [write_case step.sp "title\nvcode code_source 0 pwl(0 0 10u 0 10.005u {vdd})\n"] vcode]
} -result 1.0005e-05

test pwl-end-missing {a deck without the source fails} -body {
    kautrim::plots::pwl_end [write_case none.sp "title\nvcode code_source 0 dc 0\n"] vcode
} -returnCodes error -match glob -result {*has no pwl source vcode}

# waveforms

test average-ramp {time-weighted mean of a ramp over part of it} -body {
    kautrim::plots::average {0 1 2 4} {0 1 2 4} 1 3
} -result 2.0

test average-empty {a span without samples fails} -body {
    kautrim::plots::average {0 1} {0 1} 2 3
} -returnCodes error -match glob -result {*no samples*}

test rise-time {first rise through a level after the start} -body {
    list [kautrim::plots::rise_time {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5] \
        [kautrim::plots::rise_time {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 2]
} -result {1 4}

test rise-never {a waveform that never rises fails} -body {
    kautrim::plots::rise_time {0 1 2} {0 0 0} 0.5
} -returnCodes error -match glob -result {*never rises*}

test window-known {samples between two times, every column} -body {
    kautrim::plots::window {0 1 2 3} {{a b c d} {5 6 7 8}} 1 2
} -result {{1 2} {b c} {6 7}}

# gnuplot text

test tick-step {about four intervals of 1, 2 or 5} -body {
    list [kautrim::plots::tick_step {-0.6 0.9}] [kautrim::plots::tick_step {0 0.07}] [kautrim::plots::tick_step {2 2}]
} -result {0.5 0.02 0.5}

test quote {single quotes are doubled} -body {
    kautrim::plots::quote "sample's run"
} -result {'sample''s run'}

test datablock {rows from columns} -body {
    kautrim::plots::datablock data {{0 1} {a b}}
} -result "\$data << EOD\n0 a\n1 b\nEOD\n"

test datablock-lengths {columns of two lengths fail} -body {
    kautrim::plots::datablock data {{0 1} {a}}
} -returnCodes error -match glob -result {*columns of 1 and 2*}

test linearity-script {every code, the boundary word, title and caption} -body {
    set text [kautrim::plots::linearity_script [linearity] [boundary] out.png "INL at tt" "from run 'a'"]
    list [regexp -all -line {^\d+ \S+ \S+ \S+ \S+$} $text] [regexp -all -line {^\d+ \S+ \S+$} $text] \
        [regexp {set output 'out.png'} $text] [regexp {title 'INL at tt'} $text] [regexp {'from run ''a'''} $text]
} -result {1024 32 1 1 1}

test linearity-codes {a table short of code 1023 fails} -body {
    kautrim::plots::linearity_script [linearity 1023] [boundary] out.png t c
} -returnCodes error -match glob -result {*1023 codes, expected 0 to 1023}

test linearity-gap {a missing DNL above code 0 fails} -body {
    set table [linearity]
    dict set table dnl_after [lreplace [dict get $table dnl_after] 5 5 -]
    kautrim::plots::linearity_script $table [boundary] out.png t c
} -returnCodes error -match glob -result {*dnl_after has no value at a code above 0}

test gradient-script {each kind in order of size} -body {
    set text [kautrim::plots::gradient_script [gradients] out.png t c]
    regexp {\$linear << EOD\n(.*?)EOD} $text -> block
    set block
} -result "0 0.21 0.12\n10 1.02 0.19\n"

test gradient-kind {an unknown kind fails} -body {
    set columns [gradients]
    dict set columns kind {linear linear cubic quadratic}
    kautrim::plots::gradient_script $columns out.png t c
} -returnCodes error -match glob -result {*kind 'cubic'*}

test settle-script {current in uA, error in LSB from the final value, time from the step} -body {
    set times {0 1e-6 2e-6 2.1e-6 3e-6 4e-6}
    set sinks {0 0 0 100e-6 102.3e-6 102.3e-6}
    set text [kautrim::plots::settle_script $times $sinks 2.1e-6 out.png t c]
    regexp {\$settle << EOD\n(.*?)EOD} $text -> block
    lindex [split [string trim $block] \n] end
} -result {1.9 102.3 0.0000}

test sequence-script {the window ends two microseconds after DONE rises, or with the waveform} -body {
    set times {}
    for {set step 0} {$step <= 12} {incr step} { lappend times [expr {$step * 1e-6}] }
    set sense {1.2 1.2 0.9 0.9 0.91 0.9 0.91 0.9 1.2 1.2 1.2 1.2 1.2}
    set cmp {0 0 1.8 0 1.8 0 1.8 0 0 0 0 0 0}
    set done {0 0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8}
    set text [kautrim::plots::sequence_script $times $sense $cmp $done 1.8 out.png t c]
    regexp {\$sequence << EOD\n(.*?)EOD} $text -> block
    set short [kautrim::plots::sequence_script [lrange $times 0 7] [lrange $sense 0 7] [lrange $cmp 0 7] \
        [lrange $done 0 7] 1.8 out.png t c]
    list [llength [split [string trim $block] \n]] [regexp {set xrange \[0:8.0\]} $text] \
        [regexp {set xrange \[0:7.0\]} $short] [regexp {set yrange \[0.8980:0.9120\]} $text]
} -result {9 1 1 1}

test sequence-flat {a sense node that never moves fails} -body {
    kautrim::plots::sequence_script {0 1e-6 2e-6} {1.2 1.2 1.2} {0 0 0} {0 1.8 1.8} 1.8 out.png t c
} -returnCodes error -match glob -result {*never falls 0.1 V below its start}

# gnuplot

test render-gradients {a plot from a table, under the size limit} -constraints gnuplot -body {
    set png [file join $work gradients.png]
    set script [kautrim::plots::write_script [file join $work gradients.gp] \
        [kautrim::plots::gradient_script [gradients] $png "INL against process gradient at tt, model" "from a made-up table"]]
    kautrim::plots::render $script $png
    set handle [open $png rb]
    set signature [read $handle 4]
    close $handle
    list [string range $signature 1 3] [expr {[file size $png] < 61440}]
} -result {PNG 1}

test render-failure {a script gnuplot refuses fails and leaves no picture} -constraints gnuplot -body {
    set png [file join $work refused.png]
    set script [kautrim::plots::write_script [file join $work refused.gp] \
        "set terminal pngcairo\nset output '$png'\nplot \$absent using 1:2\n"]
    list [catch {kautrim::plots::render $script $png} message] [string match "*gnuplot failed*" $message] [file exists $png]
} -result {1 1 0}

# driver

proc driver {args} {
    list [catch {exec [info nameofexecutable] [file join $::here .. doc plots.tcl] {*}$args} message] $message
}

test driver-nothing {a call without records or runs fails} -body {
    driver -corner tt
} -match glob -result {1 {plots: no records or run folder given*}}

test driver-pair {records without a model_agree run fail} -body {
    driver -records [file join $work records]
} -match glob -result {1 {plots: the linearity plot needs both*}}

test driver-missing {a run folder that is not there fails} -body {
    driver -settle [file join $work absent tt] -run "test run" -out [file join $work png] -work [file join $work gp]
} -match glob -result {1 {plots: run_folder: * is not a folder}}

test driver-unnamed {a run folder without the name of its run fails} -body {
    driver -settle [file join $work absent tt] -out [file join $work png] -work [file join $work gp]
} -match glob -result {1 {plots: a run folder needs -run*}}

test driver-settle {a settle run folder gives its plot} -constraints gnuplot -body {
    set run [file join $work settle tt]
    write_case settle/tt/cells.spice "* The cells of bench settle\n* kautrim_array, extracted by the project\n"
    write_case settle/tt/run.sp "settle\nvcode code_source 0 pwl(0 0 1u 0 1.005u {vdd})\n"
    set rows {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 1e-8}]
        set sink [expr {$time < 1.005e-6 ? 0.0 : 128e-6 * (1 - exp(-($time - 1.005e-6) / 50e-9))}]
        append rows [format "%.6e %.6e\n" $time $sink]
    }
    write_case settle/tt/sink.txt $rows
    lassign [driver -settle $run -run "whole CI run of 03:40, commit abc1234" -out [file join $work png] -work [file join $work gp]] code message
    set channel [open [file join $work gp settle_tt.gp]]
    set script [read $channel]
    close $channel
    list $code $message [file exists [file join $work png settle_tt.png]] \
        [string match "*from settle, tt, whole CI run of 03:40, commit abc1234*" $script] [string match "*[file join $work settle tt]*" $script]
} -match glob -result {0 {plots: */settle_tt.png} 1 1 0}

file delete -force $work
# power_code runs

test power-read {one run a code, in code order} -body {
    write_case power/spec/tt_code_64.0/run.log "code_power_mw = 2.88e-01\n"
    write_case power/spec/tt_code_0.0/run.log "other = 1\ncode_power_mw = 3.03e-01\n"
    write_case power/spec/tt_code_1023.0/run.log "code_power_mw = 6.5e-02\n"
    kautrim::plots::read_power [file join $::work power spec]
} -result {{0 3.03e-01} {64 2.88e-01} {1023 6.5e-02}}

test power-missing {a run without its power fails} -body {
    write_case power_bad/spec/tt_code_0.0/run.log "code_power_mw = 3.03e-01\n"
    write_case power_bad/spec/tt_code_64.0/run.log "code_power_mw = nan\n"
    kautrim::plots::read_power [file join $::work power_bad spec]
} -returnCodes error -match glob -result {*tt_code_64.0/run.log gives no code_power_mw}

test power-empty {a folder with no runs fails} -body {
    file mkdir [file join $::work power_none]
    kautrim::plots::read_power [file join $::work power_none]
} -returnCodes error -match glob -result {*holds 0 power_code runs*}

test power-script {the plot spans every code} -body {
    set text [kautrim::plots::power_script {{0 0.30} {1023 0.065}} out.png title caption]
    list [regexp {set xrange \[0:1023\]} $text] [regexp {supply power \(mW\)} $text] [regexp -line {^1023 0.065$} $text]
} -result {1 1 1}

cleanupTests

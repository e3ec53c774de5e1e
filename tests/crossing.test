package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl crossing.tcl]

set typical {* tt
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/continuous/models_fet.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.include /kit/rescap/res_typical__cap_typical.spice
.include /kit/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
.param vref=1.2
}

# header

test header-slow-low {ss transistors with low resistors, cold, low supply} -body {
    set text [kautrim::crossing::header $typical ss low -40 1.7]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_low\.spice} $text] \
        [regexp {parameters_cap_low\.spice} $text] [regexp {corners/ss\.spice} $text] \
        [regexp {corners/ss/specialized_cells\.spice} $text] [regexp {res_low__cap_low\.spice} $text] \
        [regexp {res_low__cap_low__lin\.spice} $text] [regexp -line {^\.temp -40$} $text] \
        [regexp -line {^\.param vdd=1\.7$} $text] [regexp {_tt|typical|nom\.} $text]
} -result {1 1 1 1 1 1 1 1 1 0}

test header-fast-high {ff transistors with high resistors leave vref alone} -body {
    set text [kautrim::crossing::header $typical ff high 125 1.95]
    list [regexp {parameters_fet_ff\.spice} $text] [regexp {res_high__cap_high\.spice} $text] \
        [regexp -line {^\.param vdd=1\.95$} $text] [regexp -line {^\.param vref=1\.2$} $text]
} -result {1 1 1 1}

test header-missing-line {a header without its resistor corner fails} -body {
    kautrim::crossing::header [string map {parameters_res_nom parameters_res_other} $typical] ss low -40 1.7
} -returnCodes error -match glob -result {*no line matching parameters_res*}

test header-missing-temperature {a header without .temp fails} -body {
    kautrim::crossing::header [string map {.temp .option} $typical] ss low -40 1.7
} -returnCodes error -match glob -result {*no line matching*temp*}

test header-unknown-corner {an unknown process or resistor corner fails} -body {
    list [catch {kautrim::crossing::header $typical xx low -40 1.7}] \
        [catch {kautrim::crossing::header $typical ss medium -40 1.7}]
} -result {1 1}

test includes-missing {a model file that is not there fails} -body {
    kautrim::crossing::includes ".include /no/such/file.spice\n"
} -returnCodes error -match glob -result {*no model file /no/such/file.spice*}

# values

test values-read {both ratios come back by name} -body {
    kautrim::crossing::values "ratio_high = 1.0517e+00\nnoise\nratio_low = 6.569e-01\n" {ratio_low ratio_high}
} -result {ratio_low 6.569e-01 ratio_high 1.0517e+00}

test values-missing {a ratio that was never printed fails} -body {
    kautrim::crossing::values "ratio_high = 1.05\n" {ratio_low ratio_high}
} -returnCodes error -match glob -result {*0 values of ratio_low*}

test values-twice {a ratio printed twice fails} -body {
    kautrim::crossing::values "ratio_low = 0.9\nratio_low = 0.8\n" {ratio_low}
} -returnCodes error -match glob -result {*2 values of ratio_low*}

test values-garbled {a ratio that is not a number fails} -body {
    kautrim::crossing::values "ratio_low = 0.9x\n" {ratio_low}
} -returnCodes error -match glob -result {*not a number*}

# margins

proc rounded {margins} {
    dict map {name value} $margins { format %.4f $value }
}

test margins-known {0.8 to 1.3 of the target} -body {
    rounded [kautrim::crossing::margins 0.8 1.3 1.0]
} -result {low_margin_pct 25.0000 high_margin_pct 30.0000 needed_code 14.2479 step_pct 1.5785}

test margins-scaled {currents and target scale together} -body {
    rounded [kautrim::crossing::margins 4e-6 6.5e-6 5e-6]
} -result {low_margin_pct 25.0000 high_margin_pct 30.0000 needed_code 14.2479 step_pct 1.5785}

test margins-outside {a target above the range gives a negative room above} -body {
    rounded [kautrim::crossing::margins 0.7 0.95 1.0]
} -result {low_margin_pct 42.8571 high_margin_pct -5.0000 needed_code 36.2069 step_pct 0.9900}

test margins-swapped {ends given in the wrong order fail} -body {
    kautrim::crossing::margins 1.3 0.8 1.0
} -returnCodes error -match glob -result {*not rising*}

test margins-garbled {a missing or negative current fails} -body {
    list [catch {kautrim::crossing::margins {} 1.3 1.0}] [catch {kautrim::crossing::margins 0.8 1.3 -1.0}]
} -result {1 1}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extracted_netlist.tcl]
set cases [file join $root tests cases]

proc devices {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(X\d+) (\S+) (\S+) (\S+) (\S+) \S+ (.*)$} $line -> name drain gate source bulk rest]} {
            dict set found $name [list $drain $gate $source $bulk $rest]
        }
    }
    return $found
}

test extracted-counts {one shorted dummy left out, two fingers joined} -body {
    lassign [kautrim::extracted::simplify [file join $cases extracted_small.spice] vss] text dropped joined
    list $dropped $joined [dict size [devices $text]]
} -result {1 2 4}

test extracted-joined {three fingers in both orientations become one device of three fingers} -body {
    lassign [kautrim::extracted::simplify [file join $cases extracted_small.spice] vss] text
    lindex [dict get [devices $text] X3] 4
} -result {w=20.16 l=4 nf=3 ad=2.9232 as=3.1488 pd=21.03 ps=21.52}

test extracted-kept {units and a device on another gate stay as they were} -body {
    lassign [kautrim::extracted::simplify [file join $cases extracted_small.spice] vss] text
    set found [devices $text]
    list [lrange [dict get $found X0] 0 3] [lrange [dict get $found X6] 0 1] [dict exists $found X2]
} -result {{s0 vg mid0 vss} {s0 vg} 0}

test extracted-capacitors {every capacitor and the subcircuit lines stay} -body {
    lassign [kautrim::extracted::simplify [file join $cases extracted_small.spice] vss] text
    list [regexp -all -line {^C\d} $text] [regexp -all -line {^\.subckt small } $text] [regexp -all -line {^\.ends} $text]
} -result {2 1 1}

test extracted-suffix {spice scale suffixes are read} -body {
    lmap text {3.33234k 2.5u 1meg 7} {format %.6g [kautrim::extracted::value $text]}
} -result {3332.34 2.5e-06 1e+06 7}

test extracted-garbled {a parameter that is no number fails} -body {
    kautrim::extracted::simplify [file join $cases extracted_garbled.spice] vss
} -returnCodes error -match glob -result {*garbled parameter 'l=wide'*}

test extracted-missing {a missing netlist fails} -body {
    kautrim::extracted::simplify [file join $cases no_such.spice] vss
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl cpu_table.tcl]

proc samples {text} {
    set path [makeFile $text cpu_samples.txt]
    return $path
}

test label-spec {a spec run folder gives its configuration, bench and run} -body {
    kautrim::cputable::label ngspice /tmp/clone/build/signoff/kautrim/spec/trim_sequence/tt_sample_2
} -result {{kautrim trim_sequence} tt_sample_2}

test label-step {a configuration's other folders give their step} -body {
    kautrim::cputable::label magicdnull /tmp/clone/build/signoff/kautrim_array/cells/kautrim_array
} -result {{kautrim_array cells (magicdnull)} cells}

test last-sample {each process counts once, at its last sample} -body {
    set path [samples "10 ngspice 500 /c/build/signoff/kautrim/spec/settle/tt\n10 ngspice 1200 /c/build/signoff/kautrim/spec/settle/tt\n"]
    kautrim::cputable::read_samples $path 100
} -result {{kautrim settle} {tt 12.0}}

test two-processes {two processes of one run add up} -body {
    set path [samples "10 ngspice 300 /c/build/signoff/kautrim/spec/model_agree/ff_sample_1\n11 ngspice 200 /c/build/signoff/kautrim/spec/model_agree/ff_sample_1\n"]
    kautrim::cputable::read_samples $path 100
} -result {{kautrim model_agree} {ff_sample_1 5.0}}

test rows-order {the costliest bench comes first, in both orders of the input} -body {
    set first [samples "1 ngspice 100 /c/build/signoff/kautrim/spec/power/tt\n2 ngspice 900 /c/build/signoff/kautrim/spec/settle/ss\n3 ngspice 300 /c/build/signoff/kautrim/spec/settle/tt\n"]
    set one [kautrim::cputable::rows [kautrim::cputable::read_samples $first 100]]
    set second [samples "3 ngspice 300 /c/build/signoff/kautrim/spec/settle/tt\n2 ngspice 900 /c/build/signoff/kautrim/spec/settle/ss\n1 ngspice 100 /c/build/signoff/kautrim/spec/power/tt\n"]
    set two [kautrim::cputable::rows [kautrim::cputable::read_samples $second 100]]
    list $one [string equal $one $two]
} -result {{{{kautrim settle} 2 3.0 9.0 12.0} {{kautrim power} 1 1.0 1.0 1.0}} 1}

test garbled {a garbled sample line fails} -body {
    kautrim::cputable::read_samples [samples "10 ngspice many /c/run\n"] 100
} -returnCodes error -match glob -result {cputable: unreadable sample*}

test empty {a file with no samples fails} -body {
    kautrim::cputable::read_samples [samples ""] 100
} -returnCodes error -match glob -result {cputable: no samples in*}

test missing {a missing file fails} -body {
    kautrim::cputable::read_samples /nonexistent/cpu_samples.txt 100
} -returnCodes error -match glob -result {couldn't open*}

test ticks {ticks per second of zero fails} -body {
    kautrim::cputable::read_samples [samples "1 ngspice 1 /c\n"] 0
} -returnCodes error -match glob -result {cputable: ticks per second must be above zero*}

# the sampler that writes those samples

set sampler [file join $here .. tcl ci_sampler.tcl]

test sampler-once {one sample writes a peak of memory in use and a samples file} -body {
    set samples [makeFile "" sampler_samples.txt]
    set peak [makeFile "" sampler_peak.txt]
    exec [info nameofexecutable] $sampler $samples $peak 1
    set channel [open $peak]
    set used [string trim [read $channel]]
    close $channel
    list [string is integer -strict $used] [expr {$used > 0}] [file exists $samples]
} -result {1 1 1}

test sampler-usage {the sampler without its files fails} -body {
    exec [info nameofexecutable] $sampler
} -returnCodes error -match glob -result {usage: tclsh tcl/ci_sampler.tcl*}

cleanupTests

# The trim cell's own weighting check: each of the four trim bits of cell 0 must
# move the cell by twice the bit below it, from an eighth of an LSB up.
#
# It runs the trim_cell bench once with `signoff sim`, on the schematic at the
# typical corner, and reads the four single-bit steps that the bench prints. The
# planted circuit fault trim_pieces_swapped runs it on a faulty and a clean copy
# of the project, in place of the spec row that the fault would otherwise fail:
# signoff reruns the whole specification as the clean baseline of a spec-row
# fault (signoff/pending, signoff_fault_baseline).
#
#     tclsh tests/trim_weights.tcl [corner]
#
# Exits 1 and prints "trim weights wrong" when a step is off its weight by more
# than a third, and 2 when the bench cannot be run or read.

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set out build/trim_weights
file delete -force $out

# signoff sim exits non-zero when the bench misses one of its rows, as a faulty
# trim cell does, so its exit alone decides nothing: the bench's own log must hold
# all four steps
catch {exec signoff sim signoff/kautrim.toml trim_cell --corner $corner --schematic --out $out 2>@1} reply
set log [file join $out spec trim_cell $corner run.log]
if {![file readable $log]} {
    puts "trim weights: no bench log at $log; signoff sim said: $reply"
    exit 2
}
set handle [open $log]
set text [read $handle]
close $handle

set steps {}
for {set bit 0} {$bit < 4} {incr bit} {
    if {![regexp -line "^step_t${bit}_lsb\\s*=\\s*(\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value]} {
        puts "trim weights: no step of bit $bit in $log"
        exit 2
    }
    lappend steps $value
}

# an eighth of an LSB for bit 0, doubling with each bit
set wrong 0
foreach step $steps bit {0 1 2 3} {
    set weight [expr {0.125 * (1 << $bit)}]
    set ratio [expr {$step / $weight}]
    puts [format "bit %d: %.4f LSB against %.4f (%.2f of its weight)" $bit $step $weight $ratio]
    if {$ratio < 2.0 / 3.0 || $ratio > 4.0 / 3.0} {
        set wrong 1
    }
}
if {$wrong} {
    puts "trim weights wrong at $corner"
    exit 1
}
puts "trim weights right at $corner"

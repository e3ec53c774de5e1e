# Runs the model_trim bench on the schematic at the typical corner with no mismatch
# and exits 1 with "model inl after trim over the limit" when the model's INL after
# its own trim exceeds 0.5 LSB, or 2 when the bench cannot be run or read. The
# planted circuit fault bit5_unit_missing runs it on a faulty and a clean copy of the
# project, in place of the project row model_inl_trim (signoff/pending,
# signoff_fault_baseline). The schematic is needed because the fault is planted in
# the array's netlist, which the extracted layout does not follow.

set out build/model_check
file delete -force $out

# signoff sim exits non-zero when the bench misses a row, so only the log decides
catch {exec signoff sim signoff/kautrim.toml model_trim --corner tt --schematic --samples 0 --out $out 2>@1} reply
set log [file join $out spec model_trim tt command.log]
if {![file readable $log]} {
    puts "model check: no bench log at $log; signoff sim said: $reply"
    exit 2
}
set handle [open $log]
set text [read $handle]
close $handle

if {![regexp -line {^model_inl_trim_lsb = (\S+)$} $text -> inl] || ![string is double -strict $inl]} {
    puts "model check: no model_inl_trim_lsb in $log"
    exit 2
}
foreach line [split $text \n] {
    if {[string match "model * word at *" $line]} {
        puts $line
    }
}
if {$inl > 0.5} {
    puts "model inl after trim over the limit: $inl LSB"
    exit 1
}
puts "model inl after trim within the limit: $inl LSB"

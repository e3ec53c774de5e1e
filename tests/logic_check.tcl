# Runs the logic bench outside signoff and exits 1 with "logic bench failures" when
# any of its checks fails, or 2 when it cannot run or its count cannot be read. The
# planted logic fault runs it on a faulty and a clean copy of the project, in place of
# the spec row logic_bench (signoff/pending, signoff_fault_baseline).

set folder build/logic_check
file delete -force $folder
file mkdir $folder
set env(SIGNOFF_DIR) [file normalize $folder]

if {[catch {exec tclsh benches/logic_bench.tcl 2>@1} output]} {
    puts "logic check: the bench did not run: $output"
    exit 2
}
if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
    puts "logic check: no failure count in the bench output"
    exit 2
}
foreach line [split $output \n] {
    if {[string match "check * FAILED*" $line]} {
        puts $line
    }
}
if {$failures > 0} {
    puts "logic bench failures: $failures"
    exit 1
}
puts "logic bench clean"

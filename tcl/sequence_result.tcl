# the main job's verdict: every sample's own trim finished with a written fuse map
lappend auto_path [file dirname [file normalize [info script]]]
package require kautrim::production

if {$argc != 1} {
    puts stderr "usage: tclsh tcl/sequence_result.tcl RUN_FOLDER"
    exit 2
}
set folders [lsort [glob -nocomplain -type d -directory [lindex $argv 0] *]]
if {[llength $folders] == 0} {
    puts stderr "sequence: no sample folder in [lindex $argv 0]"
    exit 1
}
set failed 0
foreach folder $folders {
    if {[catch {kautrim::production::run_result $folder} result]} {
        puts "[file tail $folder]: $result"
        incr failed
        continue
    }
    puts "[file tail $folder]: trimmed in [dict get $result clocks] clocks, word [dict get $result hex]"
    puts "[file tail $folder]: fuse map [dict get $result map]"
}
exit [expr {$failed > 0}]

# samples every 5 s until killed, or COUNT times: the peak of memory in use (kB) into PEAK,
# and one line "pid command ticks folder" for each simulator and layout tool into SAMPLES
if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh tcl/ci_sampler.tcl SAMPLES PEAK ?COUNT?"
    exit 2
}
lassign $argv samples_path peak_path count
set wanted {ngspice magic* klayout netgen* openroad yosys* iverilog vvp openvaf}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set peak 0
set samples [open $samples_path a]
while {$count eq "" || [incr count -1] >= 0} {
    set meminfo [read_file /proc/meminfo]
    if {[regexp {MemTotal:\s+(\d+)} $meminfo -> total] && [regexp {MemAvailable:\s+(\d+)} $meminfo -> available]} {
        set used [expr {$total - $available}]
        if {$used > $peak} {
            set peak $used
            set channel [open $peak_path w]
            puts $channel $peak
            close $channel
        }
    }
    foreach process [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {
            set command [string trim [read_file $process/comm]]
            set match 0
            foreach pattern $wanted {
                if {[string match $pattern $command]} { set match 1 }
            }
            if {$match} {
                # the command name in stat may hold spaces, so the fields are counted after its ')'
                set stat [read_file $process/stat]
                set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
                set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
                puts $samples "[file tail $process] $command $ticks [file readlink $process/cwd]"
            }
        }]} {
            continue
        }
    }
    flush $samples
    if {$count eq "" || $count > 0} {
        after 5000
    }
}
close $samples

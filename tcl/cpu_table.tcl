# CPU of each bench in a whole run, from samples of its processes: one line a process and a
# sample, "pid command ticks folder", where ticks is the process's own user and system time
# so far. A process's last sample stands for its whole run, so a run shorter than the
# sampling period is missed in part

namespace eval kautrim::cputable {}

# the bench or step that a run folder belongs to, and the run within it
proc kautrim::cputable::label {command folder} {
    if {[regexp {/signoff/([^/]+)/spec/([^/]+)/([^/]+)} $folder -> configuration bench run]} {
        return [list "$configuration $bench" $run]
    }
    if {[regexp {/signoff/([^/]+)/([^/]+)} $folder -> configuration step]} {
        return [list "$configuration $step ($command)" $step]
    }
    return [list "$command in [file tail $folder]" [file tail $folder]]
}

# returns a dict: label -> dict of run -> seconds
proc kautrim::cputable::read_samples {path ticks_per_second} {
    if {![string is double -strict $ticks_per_second] || $ticks_per_second <= 0} {
        error "cputable: ticks per second must be above zero, got '$ticks_per_second'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set last [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\d+)\s+(\S+)\s+(\d+)\s+(/\S*)$} $line -> pid command ticks folder]} {
            error "cputable: unreadable sample '$line' in $path"
        }
        dict set last $pid [list $command $ticks $folder]
    }
    if {[dict size $last] == 0} {
        error "cputable: no samples in $path"
    }

    set table [dict create]
    dict for {pid sample} $last {
        lassign $sample command ticks folder
        lassign [label $command $folder] name run
        set seconds [expr {$ticks / double($ticks_per_second)}]
        if {[dict exists $table $name $run]} {
            set seconds [expr {$seconds + [dict get $table $name $run]}]
        }
        dict set table $name $run $seconds
    }
    return $table
}

# one row a bench, the costliest first: runs, least and most CPU of a run, and the sum
proc kautrim::cputable::rows {table} {
    set rows {}
    dict for {name runs} $table {
        set values [dict values $runs]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        lappend rows [list $name [llength $values] [tcl::mathfunc::min {*}$values] \
            [tcl::mathfunc::max {*}$values] $sum]
    }
    return [lsort -real -decreasing -index 4 $rows]
}

if {[info exists argv0] && [file tail $argv0] eq "cpu_table.tcl"} {
    if {$argc != 2} {
        puts stderr "usage: tclsh tcl/cpu_table.tcl SAMPLES TICKS_PER_SECOND"
        exit 2
    }
    set total 0.0
    puts [format "%-44s %5s %10s %10s %10s" bench runs "least s" "most s" "sum s"]
    foreach row [kautrim::cputable::rows [kautrim::cputable::read_samples {*}$argv]] {
        lassign $row name count least most sum
        puts [format "%-44s %5d %10.0f %10.0f %10.0f" $name $count $least $most $sum]
        set total [expr {$total + $sum}]
    }
    puts [format "%-44s %5s %10s %10s %10.0f" "all sampled processes" "" "" "" $total]
}

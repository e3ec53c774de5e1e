# writes the function deck: tclsh benches/gen_function.tcl benches/function.sp

set walk {0 1 2 4 8 16 32}
for {set cell 1} {$cell <= 15} {incr cell} {
    lappend walk [expr {64 * $cell - 1}] [expr {64 * $cell}]
}
lappend walk 1023

set cell_codes {}
for {set cell 0} {$cell <= 15} {incr cell} {
    lappend cell_codes [expr {64 * $cell}]
}
lappend cell_codes 1023

# every field differs from its own reversal and rotation
set asymmetric_gain 19
set asymmetric_cells {1 14 3 12 6 9 2 13 4 11 7 8 5 10 0}

proc encode {gain cells} {
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($gain >> $bit) & 1}]
    }
    lset bits 4 [expr {1 - [lindex $bits 4]}]
    foreach code $cells {
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend bits [expr {($code >> $bit) & 1}]
        }
        lappend bits [expr {1 - (($code >> 3) & 1)}]
    }
    return $bits
}

proc level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# a pwl source through 1 kohm for a pin that follows a list of (time level) changes
proc pin_source {output name changes} {
    set points [list 0 [level [lindex $changes 1]]]
    foreach {time bit} [lrange $changes 2 end] {
        set before [lindex $points end]
        lappend points [format %.3fu $time] $before [format %.3fu [expr {$time + 0.005}]] [level $bit]
    }
    if {[llength $points] == 2} {
        puts $output "v$name ${name}_source 0 [lindex $points 1]"
    } else {
        puts $output "v$name ${name}_source 0 pwl([join $points])"
    }
    puts $output "r$name ${name}_source $name 1k"
}

set phases [list \
    [list mid [lrepeat 65 0] $walk] \
    [list ones [lrepeat 65 1] $walk] \
    [list asymmetric [encode $asymmetric_gain $asymmetric_cells] $cell_codes]]

set hold 2.0
set settle 8.0
set tail 0.05

set time 0.0
for {set bit 0} {$bit < 10} {incr bit} {
    set code_changes($bit) {0 0}
}
for {set bit 0} {$bit < 65} {incr bit} {
    set fuse_changes($bit) [list 0 [lindex $phases 0 1 $bit]]
}
set samples {}
set code 0

foreach phase $phases {
    lassign $phase name word codes
    for {set bit 0} {$bit < 65} {incr bit} {
        if {[lindex $fuse_changes($bit) end] != [lindex $word $bit]} {
            lappend fuse_changes($bit) $time [lindex $word $bit]
        }
    }
    set time [expr {$time + $settle}]

    foreach next $codes {
        for {set bit 0} {$bit < 10} {incr bit} {
            set new [expr {($next >> $bit) & 1}]
            if {[lindex $code_changes($bit) end] != $new} {
                lappend code_changes($bit) $time $new
            }
        }
        set time [expr {$time + $hold}]
        lappend samples [list $name $next [expr {$time - $tail}]]
    }
}

set output [open [lindex $argv 0] w]
puts $output "function: code walk under three fuse words (written by benches/gen_function.tcl)"
puts $output {.option klu
.include $ROOT/spice/kautrim.spice
.include $ROOT/spice/kautrim_core.spice
.include $ROOT/spice/kautrim_logic.spice
.model kautrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kautrim_ctrl.vvp"]

.include $ROOT/benches/supplies.spice

* normal mode, clock stopped
vclk clk_source 0 0
rclk clk_source clk 1k
vtrim trim_source 0 0
rtrim trim_source trim 1k

* regulator feedback node
vload load 0 1.0
rload load iout 2k
cload iout 0 10p
}
puts $output "* code pins"
for {set bit 0} {$bit < 10} {incr bit} {
    pin_source $output code$bit $code_changes($bit)
}
puts $output "\n* fuse pins"
for {set bit 0} {$bit < 65} {incr bit} {
    pin_source $output fuse$bit $fuse_changes($bit)
}

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl dc_bench.tcl]
set ports [kautrim::dcbench::macro_ports]
puts $output "\n* macro"
set line "xdut"
foreach port [concat $ports kautrim] {
    if {[string length "$line $port"] > 96} {
        puts $output $line
        set line "+"
    }
    append line " $port"
}
puts $output $line

puts $output "\n.control"
# ngspice cuts trtol to 1 in a deck with XSPICE devices; the analog default of 7 gave the
# trim sequence the same decisions in half the timepoints
puts $output "set xtrtol=7"
puts $output "save i(vload)"
puts $output [format "tran 50n %.3fu" $time]

# a uniform grid, so that each sample is an index and no measure prints it
puts $output "linearize i(vload)"
puts $output "let current = i(vload)"
puts $output "echo \"asymmetric_word $asymmetric_gain $asymmetric_cells\" > function_currents.txt"
foreach sample $samples {
    lassign $sample name code at
    puts $output [format "let sample = current\[%d\]" [expr {round($at / 0.05)}]]
    puts $output "echo \"$name $code \$&sample\" >> function_currents.txt"
}
puts $output ".endc\n.end"
close $output

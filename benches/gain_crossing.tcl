set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {dc_bench crossing} {
    source [file join $root tcl $library.tcl]
}

set folder [kautrim::dcbench::environment SIGNOFF_DIR]
set handle [open [kautrim::dcbench::environment SIGNOFF_HEADER]]
set header [read $handle]
close $handle
set netlist [kautrim::dcbench::environment SIGNOFF_NETLIST]

# name, process, resistors, temperature, supply
set crossings {
    ss_low_res ss low -40 1.7
    ff_high_res_low_supply ff high 125 1.7
    ff_high_res ff high 125 1.95
}

# trim mode as in the gain search: cell 0 at code 4 on the sense resistor, the rest into the output
proc pin_levels {gain} {
    set levels [kautrim::dcbench::word_levels $gain [concat 4 [lrepeat 14 8]]]
    dict set levels sense_en 1
    for {set index 0} {$index < 21} {incr index} {
        dict set levels steer$index [expr {$index != 0}]
    }
    return $levels
}

proc deck {header netlist supply} {
    global root
    set text "gain range at a crossing\n$header\n.include $netlist\n"
    append text ".include [file join $root spice kautrim_core.spice]\n"
    set ports [list reference_current reference_voltage clk iout]
    set drives ""
    dict for {name level} [pin_levels 31] {
        append drives "v$name ${name}_in 0 dc [expr {$level * $supply}]\n"
        append drives "x${name}_buffer ${name}_in 0 0 vpwr vpwr $name sky130_fd_sc_hd__buf_1\n"
    }
    foreach name [kautrim::dcbench::control_names] {
        lappend ports $name
    }
    append text "xcore [join $ports] cmp vpwr 0 kautrim_core\n"
    append text ".include [file join $root benches supplies.spice]\n"
    append text {.option klu noopiter
vclk clk_source 0 0
rclk clk_source clk 1k
vout out 0 0.9
rout out iout 100
}
    append text $drives

    # the comparator judges exactly this ratio: sense drop over the drop to the tap
    # the cell's own current over the string's shows what the dump path adds or takes
    append text {.control
save v(reference_voltage) v(xcore.sense) v(xcore.tap) i(vvref) @m.xcore.xswitch0.xdump.msky130_fd_pr__nfet_01v8[id]
op
let ratio_high = (v(reference_voltage) - v(xcore.sense)) / (v(reference_voltage) - v(xcore.tap))
let cell_high = @m.xcore.xswitch0.xdump.msky130_fd_pr__nfet_01v8[id] * (1 + ratio_high) / -i(vvref)
print ratio_high cell_high
}
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "alter vbits$bit dc = 0\n"
    }
    append text {op
let ratio_low = (v(reference_voltage) - v(xcore.sense)) / (v(reference_voltage) - v(xcore.tap))
let cell_low = @m.xcore.xswitch0.xdump.msky130_fd_pr__nfet_01v8[id] * (1 + ratio_low) / -i(vvref)
print ratio_low cell_low
.endc
.end
}
    return $text
}

set worst_low {}
set worst_high {}
foreach {name process resistance temperature supply} $crossings {
    set directory [file join $folder $name]
    file mkdir $directory
    set text [kautrim::crossing::header $header $process $resistance $temperature $supply]
    kautrim::crossing::includes $text

    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set path [file join $directory crossing.sp]
    set handle [open $path w]
    puts -nonewline $handle [deck $text $netlist $supply]
    close $handle

    if {[catch {exec sh -c "cd [list $directory] && ngspice -b crossing.sp > run.log 2>&1"} message]} {
        puts "gain_crossing: ngspice failed at $name: $message"
        exit 1
    }
    set handle [open [file join $directory run.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $log line]} {
        puts "gain_crossing: $name: $line"
        exit 1
    }

    set ratios [kautrim::crossing::values $log {ratio_low ratio_high cell_low cell_high}]
    set margins [kautrim::crossing::margins [dict get $ratios ratio_low] [dict get $ratios ratio_high] 1.0]
    puts [format "%s: %s, %s V, %s C, res %s: range %.4f to %.4f of the target, needed code %.2f, step %.3f %%, cell's own current %.4f to %.4f" \
        $name $process $supply $temperature $resistance [dict get $ratios ratio_low] [dict get $ratios ratio_high] \
        [dict get $margins needed_code] [dict get $margins step_pct] [dict get $ratios cell_low] [dict get $ratios cell_high]]
    foreach end {low high} {
        set value [dict get $margins ${end}_margin_pct]
        puts [format "${name}_${end}_margin_pct = %.3f" $value]
        set variable worst_$end
        if {[set $variable] eq "" || $value < [set $variable]} {
            set $variable $value
        }
    }
}

puts [format "low_margin_pct = %.3f" $worst_low]
puts [format "high_margin_pct = %.3f" $worst_high]

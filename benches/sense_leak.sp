sense node leak in trim mode
.option klu
.include $ROOT/spice/kautrim_core.spice

.include $ROOT/benches/supplies.spice
vclk clk_source 0 0
rclk clk_source clk 1k

* every other cell and bit into the regulator node
vout out 0 0.9
rout out iout 100

* static pins through kit buffers: trim mode, cell 0 on the sense resistor, gain 16, cells at code 8
vhigh high_in 0 {vdd}
xhigh high_in 0 0 vpwr vpwr high sky130_fd_sc_hd__buf_2
vlow low_in 0 0
xlow low_in 0 0 vpwr vpwr low sky130_fd_sc_hd__buf_2

xcore reference_current reference_voltage clk iout low high high high high high high high high
+ high high high high high high high high high high high high low low low low high low low low high
+ low low low high low low low high low low low high low low low high low low low high low low
+ low high low low low high low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high high cmp vpwr 0 kautrim_core

.control
op

* the cell's own current at its cascode drain, and what reaches the sense resistor
let cell = @m.xcore.xswitch0.xdump.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xswitch0.xout.msky130_fd_pr__nfet_01v8[id]
let sense_resistor = @r.xcore.xladder.xsense4.rbody[i]
let cell_na = cell * 1e9
let sense_resistor_na = sense_resistor * 1e9

* branches on the dump and sense nodes, as magnitudes because the kit's fets report id in their
* own orientation, which turns over at the pass gates
let cell_dump_side_na = abs(@m.xcore.xswitch0.xdump.msky130_fd_pr__nfet_01v8[id]) * 1e9
let cell_iout_side_na = abs(@m.xcore.xswitch0.xout.msky130_fd_pr__nfet_01v8[id]) * 1e9
let dump_vdd_na = abs(@m.xcore.xladder.xdump_vdd.msky130_fd_pr__pfet_01v8[id]) * 1e9
let dump_vdd_junction_na = abs(@m.xcore.xladder.xdump_vdd.msky130_fd_pr__pfet_01v8[ibd]) * 1e9
let dump_vdd_upper_na = abs(@m.xcore.xladder.xdump_vdd_upper.msky130_fd_pr__pfet_01v8[id]) * 1e9
let pass_n_na = abs(@m.xcore.xladder.xdump_n.msky130_fd_pr__nfet_01v8[id]) * 1e9
let pass_p_na = abs(@m.xcore.xladder.xdump_p.msky130_fd_pr__pfet_01v8[id]) * 1e9

* dump side of the 20 switches that steer to iout
let off_switches = vector(20)
let off_switches[0] = @m.xcore.xswitch1.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[1] = @m.xcore.xswitch2.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[2] = @m.xcore.xswitch3.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[3] = @m.xcore.xswitch4.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[4] = @m.xcore.xswitch5.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[5] = @m.xcore.xswitch6.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[6] = @m.xcore.xswitch7.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[7] = @m.xcore.xswitch8.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[8] = @m.xcore.xswitch9.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[9] = @m.xcore.xswitch10.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[10] = @m.xcore.xswitch11.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[11] = @m.xcore.xswitch12.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[12] = @m.xcore.xswitch13.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[13] = @m.xcore.xswitch14.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[14] = @m.xcore.xswitch15.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[15] = @m.xcore.xswitch16.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[16] = @m.xcore.xswitch17.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[17] = @m.xcore.xswitch18.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[18] = @m.xcore.xswitch19.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches[19] = @m.xcore.xswitch20.xdump.msky130_fd_pr__nfet_01v8[id]
let off_switches_na = mean(abs(off_switches)) * length(off_switches) * 1e9
let off_switch_worst_na = vecmax(abs(off_switches)) * 1e9

let dump_volts = v(xcore.dump)
let sense_volts = v(xcore.sense)
let iout_volts = v(iout)
let sense_leak_pct = 100 * abs(sense_resistor - cell) / cell
print cell_na sense_resistor_na cell_dump_side_na cell_iout_side_na dump_vdd_na dump_vdd_junction_na dump_vdd_upper_na pass_n_na pass_p_na off_switches_na off_switch_worst_na dump_volts sense_volts iout_volts sense_leak_pct
.endc
.end

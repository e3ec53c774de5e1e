kautrim bias reference loop on the unit gate line, loaded by the core
.option klu
.include $ROOT/spice/kautrim_core.spice

.include $ROOT/benches/supplies.spice
vclk clk_source 0 0
rclk clk_source clk 1k

* regulator feedback node: 2 kohm to 1.0 V with 10 pF
vload load 0 1.0
rload load iout 2k
cload iout 0 10p

* static pins through kit buffers: normal mode, every cell and bit to iout, cells at code 8
vhigh high_in 0 {vdd}
xhigh high_in 0 0 vpwr vpwr high sky130_fd_sc_hd__buf_2
vlow low_in 0 0
xlow low_in 0 0 vpwr vpwr low sky130_fd_sc_hd__buf_2

* gain code 16, then 20 at 1 us
vgain2 gain2_source 0 pwl(0 0 1u 0 1.2u {vdd})
rgain2 gain2_source gain2_in 1k
xgain2 gain2_in 0 0 vpwr vpwr gain2 sky130_fd_sc_hd__buf_1

xcore reference_current reference_voltage clk iout high high high high high high high high high high
+ high high high high high high high high high high high low low gain2 low high low low low high low
+ low low high low low low high low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high low low low high low low low high low low low
+ high low low low high low low low high low cmp vpwr 0 kautrim_core

* tian injection, current half
iinject 0 xcore.xbias.fg dc 0 ac 0

.control
save v(xcore.vg) v(gain2) v(vpwr) i(vload) i(vsupply) v(xcore.xbias.sr) v(xcore.s0) v(xcore.vcas) v(xcore.vbn) v(xcore.xbias.rd) v(xcore.xbias.fg) i(v.xcore.xbias.vprobe)

* operating point
op
let supply_current_ua = -i(vsupply) * 1e6
let full_scale_ua = -i(vload) * 1e6
let unit_current_na = full_scale_ua / 1023 * 1e3
let unit_drain_v = v(xcore.xbias.sr)
let drain_mismatch_mv = (v(xcore.s0) - v(xcore.xbias.sr)) * 1e3
let vg_op = v(xcore.vg)
print supply_current_ua full_scale_ua unit_current_na unit_drain_v drain_mismatch_mv vg_op v(xcore.vcas) v(xcore.vbn) v(xcore.xbias.rd)

* loop gain by tian's double injection at the follower gate
* the loop crosses over near 1 MHz with its gain far above one at 1 kHz, so the sweep starts there.
alter @v.xcore.xbias.vprobe[acmag] = 1
ac dec 40 1k 100meg
let vprobe_node = v(xcore.xbias.fg)
let iprobe = i(v.xcore.xbias.vprobe)
alter @v.xcore.xbias.vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100meg
let vinject_node = v(xcore.xbias.fg)
let iinject_probe = i(v.xcore.xbias.vprobe)
let d = 2 * (ac1.iprobe * vinject_node - ac1.vprobe_node * iinject_probe) + ac1.vprobe_node + iinject_probe
let loop = -1 / (1 - 1 / d)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_mag = 1 fall = 1
meas ac phase_at_unity find loop_phase when loop_mag = 1 fall = 1
let phase_margin_deg = 180 + phase_at_unity
let loop_unity_khz = unity_hz / 1e3
let low_frequency_gain = loop_mag[0]
print phase_margin_deg loop_unity_khz low_frequency_gain

* gain step from code 16 to 20
* the run starts from the operating point. a supply ramp from 0 V at tt needs about 26 newton
* iterations a step below 0.1 V with a quarter of its steps rejected, and its first 4 us took
* over 6 minutes. steps of 200 ns read the time constant 10 % high, so the 20 ns step stays and
* the run ends 11 us after the edge, 14 time constants at the limit.
tran 20n 12u
meas tran vg_start find v(xcore.vg) at = 0.9u
meas tran vg_end find v(xcore.vg) at = 12u
let vg_63 = vg_start + 0.632 * (vg_end - vg_start)
let half = v(vpwr)[length(v(vpwr)) - 1] / 2
meas tran t_edge when v(gain2) = half rise = 1
meas tran t_63 when v(xcore.vg) = vg_63 cross = 1 from = 1u
let gate_tau_us = (t_63 - t_edge) * 1e6
let t_trial = t_edge + 3u
meas tran vg_trial find v(xcore.vg) at = t_trial
let trial_residue_pct = abs(vg_trial - vg_end) / abs(vg_end - vg_start) * 100
let vg_step_mv = (vg_end - vg_start) * 1e3
print gate_tau_us trial_residue_pct vg_step_mv
.endc
.end

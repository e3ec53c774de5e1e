powerup: output at full scale after a supply ramp in normal mode
.include $ROOT/spice/kautrim.spice
.include $ROOT/spice/kautrim_core.spice
.include $ROOT/spice/kautrim_logic.spice
.model kautrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kautrim_ctrl.vvp"]

.option klu

.include $ROOT/benches/supplies_powerup.spice

* normal mode, clock stopped, blank fuses
vclk clk_source 0 0
rclk clk_source clk 1k
vtrim trim_source 0 0
rtrim trim_source trim 1k
vfuse fuse_source 0 0
rfuse fuse_source fuse 1k

* code 1023, driven by logic on the same supply
vcode code_source 0 pwl(0 0 1u {vdd})
rcode0 code_source code0 1k
rcode1 code_source code1 1k
rcode2 code_source code2 1k
rcode3 code_source code3 1k
rcode4 code_source code4 1k
rcode5 code_source code5 1k
rcode6 code_source code6 1k
rcode7 code_source code7 1k
rcode8 code_source code8 1k
rcode9 code_source code9 1k

* regulator feedback node: 2 kohm to 1.0 V with 10 pF
vload load 0 1.0
rload load iout 2k
cload iout 0 10p

xdut code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 reference_current reference_voltage clk trim fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse iout word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22
+ word23 word24 word25 word26 word27 word28 word29 word30 word31 word32 word33 word34 word35
+ word36 word37 word38 word39 word40 word41 word42 word43 word44 word45 word46 word47 word48
+ word49 word50 word51 word52 word53 word54 word55 word56 word57 word58 word59 word60 word61
+ word62 word63 word64 done trim_err vpwr 0 kautrim

.control
* ngspice cuts trtol to 1 in a deck with XSPICE devices, and the logic's bridges are such devices;
* the analog default of 7 gave the trim sequence the same decisions in half the timepoints
set xtrtol=7
save i(vload) v(vpwr) v(xdut.xcore.vg)
tran 20n 50u 0 50n
let sink = -i(vload)
wrdata powerup.txt v(vpwr) sink v(xdut.xcore.vg)
meas tran supply_ready when v(vpwr) = 1.7 rise = 1
meas tran final avg sink from=48u to=50u
let lsb = final / 1023

* the last time the output is outside 0.5 and 0.1 LSB of its settled value, from VDD at 1.7 V
let outside = abs(sink - final) gt 0.5 * lsb
let late = time * outside
let settle_us = (vecmax(late) - supply_ready) * 1e6
let outside_tenth = abs(sink - final) gt 0.1 * lsb
let late_tenth = time * outside_tenth
let settle_tenth_us = (vecmax(late_tenth) - supply_ready) * 1e6
let peak_full_scale = vecmax(sink) / final
let full_scale_ua = final * 1e6
print settle_us settle_tenth_us peak_full_scale full_scale_ua
.endc
.end

power against code: supply power in normal mode at one static code
.include $ROOT/spice/kautrim.spice
.include $ROOT/spice/kautrim_core.spice
.include $ROOT/spice/kautrim_logic.spice
.model kautrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kautrim_ctrl.vvp"]

.option klu

.include $ROOT/benches/supplies.spice

* normal mode, clock stopped, blank fuses
vclk clk_source 0 0
rclk clk_source clk 1k
vtrim trim_source 0 0
rtrim trim_source trim 1k
vfuse fuse_source 0 0
rfuse fuse_source fuse 1k

* one static code for the whole run, bit n from the parameter code
.param code=1023
vcode0 code_source0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
rcode0 code_source0 code0 1k
vcode1 code_source1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rcode1 code_source1 code1 1k
vcode2 code_source2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rcode2 code_source2 code2 1k
vcode3 code_source3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rcode3 code_source3 code3 1k
vcode4 code_source4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rcode4 code_source4 code4 1k
vcode5 code_source5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rcode5 code_source5 code5 1k
vcode6 code_source6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
rcode6 code_source6 code6 1k
vcode7 code_source7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
rcode7 code_source7 code7 1k
vcode8 code_source8 0 {vdd * (floor(code / 256) - 2 * floor(code / 512))}
rcode8 code_source8 code8 1k
vcode9 code_source9 0 {vdd * (floor(code / 512) - 2 * floor(code / 1024))}
rcode9 code_source9 code9 1k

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
save i(vsupply) i(vvref) v(vpwr) v(vref_source)
tran 20n 20u
meas tran supply_volts avg v(vpwr) from=12u to=20u
meas tran reference_volts avg v(vref_source) from=12u to=20u
meas tran supply_current avg i(vsupply) from=12u to=20u
meas tran reference_current avg i(vvref) from=12u to=20u
let code_power_mw = -(supply_current * supply_volts + reference_current * reference_volts) * 1e3
print code_power_mw
.endc
.end

kautrim comparator decisions on the analog core
.option klu
.include $ROOT/spice/kautrim_core.spice

* supplies and references as in supplies.spice, with a step source in series with vref
* a vref step moves the sense node by about 1 and the tap by 3/4 of it, which sets the comparator input
vsupply vpwr 0 {vdd}
iiref vpwr reference_current {iref}
riref vpwr reference_current 100meg
ciref reference_current 0 2p
vvref vref_base 0 {vref}
vstep_unit step_unit 0 pwl(0 0 10n 0 11n 1 2u 1 2.001u -1 3u -1 3.001u 1 4u 1 4.001u -1
+ 5u -1 5.001u 1 8u 1 8.001u -1)
estep vref_source vref_base step_unit 0 1.2m
rvref vref_source reference_voltage 50
cvref reference_voltage 0 10p

* clock, falling edges at 0.5 us and every 1 us after
vclk clk_source 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
rclk clk_source clk 1k

* every other cell and bit into the regulator node
vout out 0 0.9
rout out iout 100

* static pins through kit buffers: trim mode, gain 16, cells at code 8
vhigh high_in 0 {vdd}
xhigh high_in 0 0 vpwr vpwr high sky130_fd_sc_hd__buf_2
vlow low_in 0 0
xlow low_in 0 0 vpwr vpwr low sky130_fd_sc_hd__buf_2

* cell 0 leaves the sense resistor for one clock at 1 us and at 6 us
vsteer steer_source 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
rsteer steer_source steer_in 1k
xsteer steer_in 0 0 vpwr vpwr steer0 sky130_fd_sc_hd__buf_1

xcore reference_current reference_voltage clk iout steer0 high high high high high high high high
+ high high high high high high high high high high high high low low low low high low low low high
+ low low low high low low low high low low low high low low low high low low low high low low
+ low high low low low high low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high high cmp vpwr 0 kautrim_core

.control
set num_threads=1
save v(cmp) v(vpwr) v(vref_base) v(xcore.sense) v(xcore.tap) v(xcore.xcomparator.prep) v(xcore.xcomparator.pren)
setplot const
let balance = 0

* balance vref where the first stage output changes sign, from a coarse sweep and a fine one
* the slope of the tap and sense difference over vref sets the step that makes 0.3 mV at the input
dc vvref 0.9 1.5 0.1
let difference = v(xcore.tap) - v(xcore.sense)
meas dc coarse find v(vref_base) when difference = 0 cross = 1
let start = coarse - 1.5m
let stop = coarse + 1.5m
set start_value = "$&start"
set stop_value = "$&stop"
dc vvref $start_value $stop_value 0.5m
let preamp = v(xcore.xcomparator.prep) - v(xcore.xcomparator.pren)
let difference = v(xcore.tap) - v(xcore.sense)
meas dc crossing find v(vref_base) when preamp = 0 cross = 1
let slope = (difference[6] - difference[0]) / (v(vref_base)[6] - v(vref_base)[0])
let amplitude = 0.3m / abs(slope)
let supply_half = v(vpwr)[0] / 2
set crossing_value = "$&crossing"
set amplitude_value = "$&amplitude"
set slope_value = "$&slope"
set half_value = "$&supply_half"
setplot const
let balance = $crossing_value
let half = $half_value
let vref_balance = $crossing_value
let step_gain = $amplitude_value
let vref_step_mv = step_gain * 1e3
let input_slope = $slope_value
print vref_balance vref_step_mv input_slope

* decisions, 0.3 mV either way from balance, two after a whole-cell step
alter vvref dc = $&balance
alter @estep[gain] = $&step_gain
* at the default reltol of 1e-3 the latch resolves inside one time step and decides wrongly
option reltol=1e-4
tran 100n 8.95u
* cell off, then +, -, +, -, cell off, - and + 0.3 mV (1 when the tap is above the sense node)
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 0
let expected[6] = 0
let expected[7] = 1
let decided = vector(8)
let margin = vector(8)
let index = 0
while index < 8
  let sample = 1.9u + index * 1u
  let edge = 1.498u + index * 1u
  meas tran level find v(cmp) at = $&sample
  meas tran first_p find v(xcore.xcomparator.prep) at = $&edge
  meas tran first_n find v(xcore.xcomparator.pren) at = $&edge
  let decided[index] = level gt half
  let margin[index] = (2 * expected[index] - 1) * (first_p - first_n)
  let index = index + 1
end
let resolve_errors = mean(abs(decided - expected)) * length(decided)
let first_stage_margin_mv = vecmin(margin) * 1e3
meas tran sense_final find v(xcore.sense) at = 2.499u
meas tran sense_early find v(xcore.sense) at = 2.4u
let sense_error_mv = abs(sense_early - sense_final) * 1e3
print decided
print resolve_errors first_stage_margin_mv sense_error_mv
.endc
.end

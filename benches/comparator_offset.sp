kautrim comparator offset and noise, comparator alone

* tap and sense levels, each through the string resistance that drives it
* three segments stand for the tap's thevenin resistance, four for the sense resistor
vsupply vdd 0 {vdd}
vsense sense_source 0 {0.75 * vref}
vdifference tap_source sense_source dc 0
xtap1 tap_source tap1 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
xtap2 tap1 tap2 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
xtap3 tap2 tap 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense1 sense_source sense1 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense2 sense1 sense2 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense3 sense2 sense3 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense4 sense3 sense 0 sky130_fd_pr__res_high_po w=1.41 l=39.6
ctap tap 0 15f
csense sense 0 15f

* preamp bias, one vbn diode fed as in the bias block
iiref vdd vbn 1u
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim mode and clock through kit buffers
ven en_in 0 {vdd}
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vclk clk_source 0 pulse({vdd} 0 0.5u 1n 1n 0.499u 1u)
rclk clk_source clk_in 1k
xbufclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* noise probe, 0 V
vprobe tap tap_in dc 0 ac 0
xcmp tap_in sense clk en vbn out vdd 0 kautrim_comparator
xload out 0 0 vdd vdd out_logic sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(out) v(xcmp.prep) v(xcmp.pren) v(xcmp.secp) v(xcmp.secn) v(tap_source) v(sense_source) v(vdd)
setplot const
let preamp_offset = 0
let low = 0
let high = 0
let middle = 0
let half = 0

* input offset of the preamp alone, where its output changes sign
dc vdifference -10m 10m 0.05m
let preamp = v(xcmp.prep) - v(xcmp.pren)
let applied = v(tap_source) - v(sense_source)
meas dc crossing find applied when preamp = 0 cross = 1
let supply_half = v(vdd)[0] / 2
set crossing_value = "$&crossing"
set half_value = "$&supply_half"
setplot const
let preamp_offset = $crossing_value
let preamp_offset_mv = preamp_offset * 1e3
let half = $half_value
destroy all

* decision threshold by bisection, one fresh transient for each trial
* the second falling edge decides, so the first cycle clears the state of the operating point
* the bisection needs decisions on microvolts, which the default reltol of 1e-3 does not follow
option method=gear reltol=1e-5 vntol=1e-8
let low = preamp_offset - 3m
let high = preamp_offset + 3m
let trial = 0
while trial < 12
  setplot const
  let middle = (low + high) / 2
  alter vdifference dc = $&middle
  tran 2n 1.9u
  meas tran level find v(out) at = 1.85u
  if level > half
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
  setplot const
  let trial = trial + 1
end
let threshold = (low + high) / 2
let input_offset_mv = threshold * 1e3
let latch_offset_mv = (threshold - preamp_offset) * 1e3
print preamp_offset_mv input_offset_mv latch_offset_mv

* input-referred noise at the latch input, gain taken at 1 khz
* the comparator and the string alone; the noise at the decision, with the cell under test and the
* settled fraction at the falling edge, is comparator_decision's (row comparator_noise)
delete all
alter vdifference dc = $&preamp_offset
alter @vprobe[acmag] = 1
ac dec 10 1k 10k
let response = abs(v(xcmp.secp) - v(xcmp.secn))
let gain_dc = response[0]
set gain_value = "$&gain_dc"
noise v(xcmp.secp, xcmp.secn) vprobe dec 20 1k 10g
let noise_uv_rms = onoise_total / $gain_value * 1e6
let gain = $gain_value
print gain noise_uv_rms
.endc
.end

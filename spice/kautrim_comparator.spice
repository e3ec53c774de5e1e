.subckt kautrim_comparator inp inn clk en vbn out vdd vss

* enable and clock
xeninvp en_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeninvn en_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch clock is high while clk is low, so the latch evaluates on the falling edge of clk
xnorpa nor_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnorpb latch_clk en_bar nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnorna latch_clk clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnornb latch_clk en_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first stage
* wide and short for gm at the same area, so the same offset and flicker noise and input capacitance
xinp pren inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 40 um2, 0.6 mV pair sigma
xinn prep inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 15 uA a side lowers the pair's thermal noise against 5 uA, and a third of the load keeps the output
* level. The noise at the decision is estimated by benches/comparator_decision.sp.
xloadn vdd pren vss sky130_fd_pr__res_high_po w=1 l=82 $ 27k
xloadp vdd prep vss sky130_fd_pr__res_high_po w=1 l=82
xfiltn pren vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ with the second stage gates, sets the noise band
xfiltp prep vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xtail tail vbn tail_en vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ thirty times the vbn diode, 30 uA
xtailen tail_en en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
* the pair is as large as the first one because its offset reaches the input divided by only about 9
xsecondp secn prep second_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsecondn secp pren second_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsecondloadn vdd secn vss sky130_fd_pr__res_high_po w=1 l=245
xsecondloadp vdd secp vss sky130_fd_pr__res_high_po w=1 l=245
xsecondfiltn secn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ second pole, cuts this stage's own noise
xsecondfiltp secp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsecondtail second_tail vbn second_tail_en vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsecondtailen second_tail_en en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset of both stages after each rising clk edge
* the outputs are shorted from each rising edge until a ramp, held at vss while clk is low and
* charged by one vbn diode's current (1 uA, mirrored from iref through a pmos pair) into a mim
* capacitor, crosses the threshold of a long inverter. No resistor sets the release, so it does not
* come later with the resistor corner or with temperature: 112 to 143 ns after the edge at the
* corners and crossings, where the resistor-capacitor delay before it gave 206 to 383 ns. The sense
* node is within 0.01 mV at ss by then; at the fast hot crossings with high resistance it is still
* 3 to 5 mV away, which the first stage carries linearly. The second stage is shorted too, so that
* it does not hold the limiting of the clock before across the release.
* the vbn device's drain sits on the pmos diode and never swings: a vbn device that discharged the
* ramp itself kicked vbn every clock, and through the bias the gate line, so that the sense node
* drifted by 0.08 mV in the last 100 ns before each decision at ss.
xrampsink ramp_mirror vbn ramp_sink_en vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn diode, 1 uA
xrampsinken ramp_sink_en en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrampdiode ramp_mirror ramp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one with the source, long for matching
xrampsource ramp ramp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrampcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 0.15 pF, which 1 uA takes to the inverter threshold in about 120 ns
xrampreset ramp latch_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ while clk is low
xrampoff ramp en_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and while en is low
xrampinvp ramp_bar ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its input ramps slowly
xrampinvn ramp_bar ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrampbufp ramp_buf ramp_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrampbufn ramp_buf ramp_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslowp slow_bar ramp_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslown slow_bar ramp_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamppa clamp_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamppb clamp_bar slow_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclampna clamp_bar clk clamp_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclampnb clamp_mid slow_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp prep clamp_bar pren vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampsecond secp clamp_bar secn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strongarm latch
* pair and cross-coupled devices are long, so their own offset stays under 10 mV ahead of a gain of about 75
* the weak tail spreads regeneration over about 2 ns, so a transient at the default reltol still follows the input
xlatchp nodep secp latch_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatchn noden secn latch_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatchtail latch_tail latch_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrossnp decn decp nodep vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossnn decp decn noden vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspp decn decp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspn decp decn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdp decp latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetdn decn latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetnp nodep latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetnn noden latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equal loads on the latch outputs
* each output drives one inverter, so the sr latch state cannot load one side more than the other
xsetinvp set decn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetinvn set decn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstinvp rst decp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstinvn rst decp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sr latch
* q is a three-input nor with en_bar, so the latch rests at q low while en is low. Without it the
* latch has no defined state in normal mode and can rest midway, with crowbar current in the buffer.
xqpen q_top en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static in trim mode
xqpa q_mid rst q_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpb q q_bar q_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqna q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnb q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnen q en_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbpa q_bar_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbpb q_bar q q_bar_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbna q_bar set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbnb q_bar q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xbufap out_bar q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufan out_bar q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufbp out out_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbufbn out out_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends kautrim_comparator

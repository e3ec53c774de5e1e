.subckt kautrim_ladder vref dump sense tap en vdd vss

* mode inverter
xinvp en_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn en_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* string, segment 1 at the bottom
xseg1 string1 bottom vss sky130_fd_pr__res_high_po w=1.41 l=39.6 $ 9.4k, wide for matching
xseg2 string2 string1 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg3 string3 string2 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg4 string4 string3 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg5 string5 string4 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg6 string6 string5 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg7 string7 string6 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg8 string8 string7 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg9 string9 string8 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg10 string10 string9 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg11 string11 string10 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg12 tap string11 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg13 string13 tap vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg14 string14 string13 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg15 string15 string14 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xseg16 vref string15 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xstring_en bottom en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 ohm, moves the tap by 0.05 mV

* sense resistor, four string segments
xsense1 vref sense1 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense2 sense1 sense2 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense3 sense2 sense3 vss sky130_fd_pr__res_high_po w=1.41 l=39.6
xsense4 sense3 sense vss sky130_fd_pr__res_high_po w=1.41 l=39.6

* dump to sense in trim mode
xdump_n dump en sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_p dump en_bar sense vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump in normal mode
* the node between the two pfets is pulled to vss in trim mode, so the lower one's gate sits 1 V above
* both terminals and no off leak reaches the sense node. The upper one's leak (6.3 uA at ff, 125 C,
* 1.95 V) goes to vss instead.
xdump_vdd_upper dump_vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice as wide as a single device for the same drop, 21 mV at 128 uA at tt
xdump_vdd dump_drain en dump_vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdump_vdd_clamp dump_vdd en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks only the upper pfet's leak

* dump level
* the follower holds dump near the level of iout (0.58, 0.65 and 0.73 V at ss, tt and ff with every
* cell on it), so a cascode drain hardly moves when its cell is steered across and no charge kicks vcas.
* Its gate is pulled to vss in trim mode, because a follower left on vref trades charge between its
* floating drain and the sense node and held the sense node 0.1 LSB off 400 ns after a trim step.
xdump_follow dump_drain follow_gate follow_source vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 nf=16 ad=92.8 as=104.4 pd=644.64 ps=725.22 $ low threshold and weak inversion put dump as high as it goes below vref; l=0.5 spreads less over corners than l=0.15
xfollow_connect follow_source en_bar dump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 11 mV at 128 uA; open in trim mode, so the follower's 0.3 pf stays off the sense node
xfollow_pass follow_gate en vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no dc current, so vref is still loaded only in trim mode
xfollow_off follow_gate en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated until drawn
cwire_dump dump vss 20f $ 200 um of met2 from the bus to the switches
cwire_sense sense vss 15f $ 150 um of met2 to the comparator
cwire_tap tap vss 15f $ 150 um of met2 to the comparator
.ends kautrim_ladder

kautrim comparator noise and settling at the decision, on the trim-mode path

* the path of the cell under test in trim mode: the string and sense resistor (kautrim_ladder),
* one 64-unit msb cell as in kautrim_array under its cascode, its steering switch, the dump bus,
* and the comparator. The comparator's figures alone are in comparator_offset.
vsupply vdd 0 {vdd}
vvref vref 0 {vref}

* gate line on an ideal source, set by a dc search so that the cell balances the string, as the
* gain trim does; its noise is left out here, as is that of vref
vvg vg 0 0.6
* cascode bias, one stack of kautrim_bias at its 1 uA
ivcas vdd vcas 1u
xvcas vcas vcas vx 0 sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri vx vcas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvcas vcas 0 40p

* the cell under test: 64 units of two series 0.7/16.8 devices, each its own instance
xu0a s vg u0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu0b u0 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu1a s vg u1 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu1b u1 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu2a s vg u2 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu2b u2 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu3a s vg u3 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu3b u3 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu4a s vg u4 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu4b u4 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu5a s vg u5 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu5b u5 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu6a s vg u6 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu6b u6 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu7a s vg u7 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu7b u7 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu8a s vg u8 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu8b u8 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu9a s vg u9 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu9b u9 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu10a s vg u10 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu10b u10 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu11a s vg u11 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu11b u11 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu12a s vg u12 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu12b u12 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu13a s vg u13 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu13b u13 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu14a s vg u14 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu14b u14 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu15a s vg u15 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu15b u15 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu16a s vg u16 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu16b u16 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu17a s vg u17 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu17b u17 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu18a s vg u18 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu18b u18 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu19a s vg u19 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu19b u19 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu20a s vg u20 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu20b u20 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu21a s vg u21 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu21b u21 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu22a s vg u22 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu22b u22 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu23a s vg u23 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu23b u23 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu24a s vg u24 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu24b u24 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu25a s vg u25 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu25b u25 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu26a s vg u26 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu26b u26 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu27a s vg u27 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu27b u27 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu28a s vg u28 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu28b u28 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu29a s vg u29 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu29b u29 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu30a s vg u30 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu30b u30 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu31a s vg u31 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu31b u31 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu32a s vg u32 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu32b u32 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu33a s vg u33 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu33b u33 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu34a s vg u34 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu34b u34 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu35a s vg u35 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu35b u35 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu36a s vg u36 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu36b u36 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu37a s vg u37 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu37b u37 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu38a s vg u38 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu38b u38 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu39a s vg u39 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu39b u39 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu40a s vg u40 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu40b u40 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu41a s vg u41 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu41b u41 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu42a s vg u42 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu42b u42 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu43a s vg u43 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu43b u43 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu44a s vg u44 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu44b u44 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu45a s vg u45 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu45b u45 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu46a s vg u46 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu46b u46 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu47a s vg u47 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu47b u47 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu48a s vg u48 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu48b u48 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu49a s vg u49 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu49b u49 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu50a s vg u50 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu50b u50 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu51a s vg u51 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu51b u51 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu52a s vg u52 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu52b u52 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu53a s vg u53 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu53b u53 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu54a s vg u54 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu54b u54 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu55a s vg u55 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu55b u55 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu56a s vg u56 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu56b u56 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu57a s vg u57 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu57b u57 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu58a s vg u58 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu58b u58 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu59a s vg u59 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu59b u59 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu60a s vg u60 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu60b u60 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu61a s vg u61 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu61b u61 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu62a s vg u62 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu62b u62 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu63a s vg u63 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu63b u63 vg 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcas c vcas s 0 sky130_fd_pr__nfet_01v8 w=107.52 l=4 nf=16 ad=15.5904 as=17.5392 pd=112.16 ps=126.18

* steering: low steers the cell to dump, high to the regulator node
* the cell leaves the sense resistor for one clock and returns on the rising edge at 1 us,
* which is the whole-cell step that the first stage must not carry to the falling edge at 1.5 us
vsteer steer_source 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.001u {vdd} 1.003u 0)
rsteer steer_source steer_in 1k
xbufsteer steer_in 0 0 vdd vdd steer sky130_fd_sc_hd__buf_1
xswitch c iout dump steer vdd 0 kautrim_switch
* the regulator node through the same 100 Ohm as the dc benches
vout out 0 0.9
rout out iout 100
* dump bus as in kautrim_core, and the off dump devices of the other 20 switches
cwire_dump dump 0 0.4p
cother_dump dump 0 40f

* trim mode
ven en_in 0 {vdd}
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xladder vref dump sense tap en vdd 0 kautrim_ladder

* comparator bias and clock as in comparator_offset
iiref vdd vbn 1u
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vclk clk_source 0 pulse({vdd} 0 0.5u 1n 1n 0.499u 1u)
rclk clk_source clk_in 1k
xbufclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* input step for the settled fraction, and noise probe, in series with the tap
vprobe tap tap_in dc 0 ac 0
xcmp tap_in sense clk en vbn out vdd 0 kautrim_comparator
xload out 0 0 vdd vdd out_logic sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vg) v(tap) v(sense) v(tap_in) v(xcmp.secp) v(xcmp.secn) v(xcmp.prep) v(xcmp.pren) v(xcmp.clamp_bar) v(clk) v(vdd) v(out)
setplot const
let vg_balance = 0
let half = 0

* gate voltage where the cell balances the string, coarse and then fine
dc vvg 0.3 1.2 0.01
let difference = v(tap) - v(sense)
meas dc coarse find v(vg) when difference = 0 cross = 1
let start = coarse - 0.01
let stop = coarse + 0.01
set start_value = "$&start"
set stop_value = "$&stop"
dc vvg $start_value $stop_value 0.1m
let difference = v(tap) - v(sense)
meas dc fine find v(vg) when difference = 0 cross = 1
let supply_half = v(vdd)[0] / 2
set fine_value = "$&fine"
set half_value = "$&supply_half"
setplot const
let vg_balance = $fine_value
let half = $half_value
print vg_balance
destroy all
alter vvg dc = $&vg_balance

* settled latch input for plus and minus 1 mV at the tap, from the operating point with the clamp released
setplot const
let step = 1m
let settled = vector(2)
let edge = vector(2)
let release_ns = 0
let sense_at_release_mv = 0
option method=gear reltol=1e-4
let trial = 0
while trial < 2
  setplot const
  let applied = (1 - 2 * trial) * step
  let probe_value = -applied
  alter vprobe dc = $&probe_value
  op
  let latch_in = v(xcmp.secp) - v(xcmp.secn)
  set latch_value = "$&latch_in"
  setplot const
  let settled[trial] = $latch_value
  destroy all
  * the whole-cell step at the rising edge at 1 us, the decision at the falling edge at 1.5 us
  tran 2n 1.5u
  let latch_in = v(xcmp.secp) - v(xcmp.secn)
  meas tran at_edge find latch_in at = 1.499u
  meas tran released when v(xcmp.clamp_bar) = half rise = 1 from = 1.0u
  meas tran sense_release find v(sense) at = released
  meas tran sense_edge find v(sense) at = 1.499u
  let sense_gap = abs(sense_release - sense_edge) * 1e3
  set edge_value = "$&at_edge"
  set released_value = "$&released"
  set gap_value = "$&sense_gap"
  setplot const
  let edge[trial] = $edge_value
  let release_ns = ($released_value - 1.0u) * 1e9
  let sense_at_release_mv = $gap_value
  destroy all
  let trial = trial + 1
end
setplot const
let settled_fraction_pct = 100 * (edge[0] - edge[1]) / (settled[0] - settled[1])
* what is left of the step at the decision, referred to the input by the settled gain
let step_residue_uv = 1e6 * step * ((edge[0] + edge[1]) - (settled[0] + settled[1])) / (settled[0] - settled[1])
print release_ns sense_at_release_mv settled_fraction_pct step_residue_uv

* input-referred noise at the latch input at balance, gain taken at 1 khz
delete all
alter vprobe dc = 0
alter @vprobe[acmag] = 1
ac dec 10 1k 10k
let response = abs(v(xcmp.secp) - v(xcmp.secn))
let gain_dc = response[0]
set gain_value = "$&gain_dc"
noise v(xcmp.secp, xcmp.secn) vprobe dec 20 1k 10g
let path_noise_uv_rms = onoise_total / $gain_value * 1e6
set noise_value = "$&path_noise_uv_rms"
print path_noise_uv_rms
setplot const
let path_gain = $gain_value
let path_noise = $noise_value
* the noise at the decision: the stationary noise over the fraction of the signal that the latch
* input has reached at the falling edge
let decision_noise_uv_rms = path_noise * 100 / settled_fraction_pct
print path_gain decision_noise_uv_rms
.endc
.end

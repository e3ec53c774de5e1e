* kautrim_array, extracted by Magic
.subckt kautrim_array vg vcas s0 u0 c0 b0 vss
X0 s0__s0n4 vg net_10_20 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X3 net_30_20 vg u0 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X4 vss vg net_30_20 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
.ends kautrim_array

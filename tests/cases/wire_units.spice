* kautrim_array, extracted by Magic
.subckt kautrim_array vg vcas s0 u0 c0 b0 vss
X0 s0__s0n4 vg net_10_20 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X1 net_10_20 vg__vgn2 vss__vssn7 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X2 vss__vssn9 vss vss vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X3 net_30_20__net_30_20n1 vg u0 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7
+ l=16.8
X4 vss vg net_30_20 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X5 c0 vcas s0 vss sky130_fd_pr__nfet_01v8 ad=0.97 pd=7.01 as=0.97 ps=7.01 w=6.72 l=4
Rw0 s0 s0__s0n4 0.5
Rw1 vss vss__vssn7 0.25
Rw2 vss__vssn7 vss__vssn9 0.1
Rw3 net_30_20 net_30_20__net_30_20n1 266.358
Cw0 vss__vssn9 vg 1e-15
.ends kautrim_array

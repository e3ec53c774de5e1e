* kautrim_array, extracted by Magic
.subckt kautrim_array vg vcas s0 u0 c0 b0 vss
X0 s0__3 vg a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X1 a_10_20# vg__2 vss vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X3 a_30_20# vg u0 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7
+ l=16.8
X4 vss vg a_30_20# vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X5 c0 vcas s0 vss sky130_fd_pr__nfet_01v8 ad=0.97 pd=7.01 as=0.97 ps=7.01 w=6.72 l=4
Rw0 s0 s0__3 0.5
.ends kautrim_array

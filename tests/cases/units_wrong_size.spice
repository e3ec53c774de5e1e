* kautrim_array with one unit drawn short
.subckt kautrim_array vg vcas s0 vss
X0 s0 vg a_10_20# vss sky130_fd_pr__nfet_01v8 w=0.7 l=8.4
X1 a_10_20# vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8
.ends kautrim_array

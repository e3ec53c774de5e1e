* a small array in the form of Magic's extraction
.subckt small vg vcas s0 c0 vss
X0 s0 vg mid0 vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X1 mid0 vg vss vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=16.8
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=341.6 ps=3.33234k w=0.7 l=16.8
X3 s0 vcas c0 vss sky130_fd_pr__nfet_01v8 ad=0.9744 pd=7.01 as=0.9744 ps=7.01 w=6.72 l=4
X4 c0 vcas s0 vss sky130_fd_pr__nfet_01v8 ad=0.9744 pd=7.01 as=1.2 ps=7.5 w=6.72 l=4
X5 s0 vcas c0 vss sky130_fd_pr__nfet_01v8 ad=0.9744 pd=7.01 as=0.9744 ps=7.01 w=6.72 l=4
X6 s0 vg c0 vss sky130_fd_pr__nfet_01v8 ad=0.9744 pd=7.01 as=0.9744 ps=7.01 w=6.72 l=4
C0 vg vss 9.78f
C1 s0 c0 0.5f
.ends small

* a device line with a parameter that is no number
.subckt bad a vss
X0 a a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.7 l=wide
.ends bad

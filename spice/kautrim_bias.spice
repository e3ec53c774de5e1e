.subckt kautrim_bias iref g0 g1 g2 g3 g4 vg vcas vbn vdd vss

* gain code inverters
xinvp0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 gb4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 gb4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim mirror cascodes
xcasin iref vcas tin vss sky130_fd_pr__nfet_01v8 w=107.52 l=4 nf=64 ad=15.5904 as=16.0776 pd=126.08 ps=130.02 $ same finger and density as the array cascode, so tin sits at the unit drain voltage
xcasout pt vcas tout vss sky130_fd_pr__nfet_01v8 w=107.52 l=4 nf=64 ad=15.5904 as=16.0776 pd=126.08 ps=130.02

* trim mirror, input side
* 112 fixed units in and 117 out put the ratio of one at code 13, below mid code, because the
* slow cold crossing needs more gain above nominal than the fast hot one needs below it.
xin0 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 keeps the 260 gates near 12 pF
xin1 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin6 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin7 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin8 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin9 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin10 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin11 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin12 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin13 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin14 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin15 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin16 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin17 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin18 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin19 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin20 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin21 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin22 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin23 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin24 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin25 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin26 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin27 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin28 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin29 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin30 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin31 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin32 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin33 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin34 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin35 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin36 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin37 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin38 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin39 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin40 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin41 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin42 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin43 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin44 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin45 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin46 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin47 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin48 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin49 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin50 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin51 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin52 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin53 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin54 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin55 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin56 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin57 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin58 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin59 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin60 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin61 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin62 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin63 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin64 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin65 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin66 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin67 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin68 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin69 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin70 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin71 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin72 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin73 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin74 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin75 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin76 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin77 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin78 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin79 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin80 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin81 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin82 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin83 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin84 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin85 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin86 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin87 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin88 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin89 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin90 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin91 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin92 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin93 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin94 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin95 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin96 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin97 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin98 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin99 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin100 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin101 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin102 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin103 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin104 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin105 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin106 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin107 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin108 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin109 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin110 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin111 tin iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim mirror, output side
xout0 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout1 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout3 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout4 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout5 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout6 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout7 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout8 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout9 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout10 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout11 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout12 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout13 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout14 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout15 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout16 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout17 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout18 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout19 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout20 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout21 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout22 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout23 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout24 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout25 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout26 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout27 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout28 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout29 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout30 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout31 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout32 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout33 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout34 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout35 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout36 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout37 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout38 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout39 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout40 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout41 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout42 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout43 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout44 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout45 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout46 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout47 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout48 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout49 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout50 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout51 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout52 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout53 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout54 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout55 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout56 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout57 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout58 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout59 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout60 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout61 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout62 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout63 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout64 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout65 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout66 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout67 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout68 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout69 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout70 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout71 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout72 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout73 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout74 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout75 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout76 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout77 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout78 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout79 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout80 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout81 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout82 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout83 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout84 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout85 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout86 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout87 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout88 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout89 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout90 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout91 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout92 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout93 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout94 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout95 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout96 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout97 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout98 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout99 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout100 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout101 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout102 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout103 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout104 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout105 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout106 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout107 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout108 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout109 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout110 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout111 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout112 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout113 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout114 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout115 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout116 tout iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain bit 0
xbit0_0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin0 d0 gb0 tin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsout0 d0 g0 tout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain bit 1
xbit1_0 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin1 d1 gb1 tin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsout1 d1 g1 tout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain bit 2
xbit2_0 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_1 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_3 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin2 d2 gb2 tin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsout2 d2 g2 tout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain bit 3
xbit3_0 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_1 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_2 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_4 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_5 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_6 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_7 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin3 d3 gb3 tin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsout3 d3 g3 tout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain bit 4
xbit4_0 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_1 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_2 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_3 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_4 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_5 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_6 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_7 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_8 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_9 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_10 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_11 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_12 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_13 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_14 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_15 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin4 d4 gb4 tin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsout4 d4 g4 tout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trimmed current to the reference
xpt pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xprd rd pt vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ w=64 stays saturated with the 0.23 V left at ss, -40 C, 1.7 V

* reference, 64 array units
xcasref rd vcas sr vss sky130_fd_pr__nfet_01v8 w=107.52 l=4 nf=64 ad=15.5904 as=16.0776 pd=126.08 ps=130.02 $ copy of the array cascode
xref0a sr vg rm0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref0b rm0 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref1a sr vg rm1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref1b rm1 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref2a sr vg rm2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref2b rm2 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref3a sr vg rm3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref3b rm3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref4a sr vg rm4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref4b rm4 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref5a sr vg rm5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref5b rm5 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref6a sr vg rm6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref6b rm6 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref7a sr vg rm7 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref7b rm7 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref8a sr vg rm8 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref8b rm8 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref9a sr vg rm9 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref9b rm9 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref10a sr vg rm10 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref10b rm10 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref11a sr vg rm11 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref11b rm11 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref12a sr vg rm12 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref12b rm12 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref13a sr vg rm13 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref13b rm13 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref14a sr vg rm14 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref14b rm14 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref15a sr vg rm15 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref15b rm15 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref16a sr vg rm16 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref16b rm16 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref17a sr vg rm17 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref17b rm17 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref18a sr vg rm18 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref18b rm18 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref19a sr vg rm19 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref19b rm19 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref20a sr vg rm20 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref20b rm20 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref21a sr vg rm21 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref21b rm21 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref22a sr vg rm22 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref22b rm22 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref23a sr vg rm23 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref23b rm23 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref24a sr vg rm24 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref24b rm24 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref25a sr vg rm25 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref25b rm25 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref26a sr vg rm26 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref26b rm26 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref27a sr vg rm27 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref27b rm27 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref28a sr vg rm28 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref28b rm28 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref29a sr vg rm29 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref29b rm29 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref30a sr vg rm30 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref30b rm30 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref31a sr vg rm31 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref31b rm31 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref32a sr vg rm32 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref32b rm32 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref33a sr vg rm33 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref33b rm33 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref34a sr vg rm34 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref34b rm34 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref35a sr vg rm35 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref35b rm35 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref36a sr vg rm36 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref36b rm36 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref37a sr vg rm37 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref37b rm37 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref38a sr vg rm38 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref38b rm38 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref39a sr vg rm39 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref39b rm39 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref40a sr vg rm40 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref40b rm40 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref41a sr vg rm41 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref41b rm41 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref42a sr vg rm42 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref42b rm42 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref43a sr vg rm43 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref43b rm43 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref44a sr vg rm44 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref44b rm44 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref45a sr vg rm45 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref45b rm45 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref46a sr vg rm46 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref46b rm46 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref47a sr vg rm47 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref47b rm47 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref48a sr vg rm48 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref48b rm48 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref49a sr vg rm49 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref49b rm49 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref50a sr vg rm50 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref50b rm50 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref51a sr vg rm51 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref51b rm51 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref52a sr vg rm52 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref52b rm52 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref53a sr vg rm53 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref53b rm53 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref54a sr vg rm54 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref54b rm54 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref55a sr vg rm55 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref55b rm55 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref56a sr vg rm56 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref56b rm56 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref57a sr vg rm57 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref57b rm57 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref58a sr vg rm58 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref58b rm58 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref59a sr vg rm59 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref59b rm59 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref60a sr vg rm60 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref60b rm60 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref61a sr vg rm61 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref61b rm61 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref62a sr vg rm62 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref62b rm62 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref63a sr vg rm63 vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xref63b rm63 vg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=16.8 ad=0.203 as=0.203 pd=1.98 ps=1.98

* gate line driver
vprobe fg rd 0 $ loop probe for tian's method in bias_loop; a wire in layout
xrz rd rc vss sky130_fd_pr__res_high_po w=0.35 l=100 $ zero resistor, 100k
xcc rc vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xfollow vdd fg vg vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low threshold, so rd sits low enough for the pmos above it
xsink0 vg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six vbn diodes, 6 uA for the follower
xsink1 vg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 vg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 vg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 vg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 vg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias currents
xbias pb iref vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=8 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ 10.8/130 of iref at the nominal code 13
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas0 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve copies of pb for the twelve stacks below
xpcas1 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas2 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas3 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas4 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas5 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas6 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas7 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas8 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas9 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas10 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas11 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn vbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
* twelve copies of the former single stack keep vcas at its voltage and cut its impedance
* twelvefold, so the charge that the cascode gates draw at a code step is put back within about 1 us.
xvcas0 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7 $ eight cascode fingers at 125 nA each
xvtri0 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, sets the unit drain
xvcas1 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri1 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas2 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri2 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas3 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri3 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas4 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri4 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas5 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri5 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas6 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri6 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas7 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri7 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas8 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri8 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas9 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri9 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas10 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri10 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcas11 vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xvtri11 vx vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcasdc vcas vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ 40 pF, about as much as the 21 cascodes' gates (6,900 um2 of channel in saturation), so with the stacks vcas dips about 3 mV at a step, not 11

* preamp tail bias
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kautrim_bias

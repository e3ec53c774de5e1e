kautrim bias gain trim over all 32 codes


* supplies and reference current
vdd vdd 0 {vdd}
iiref 0 iref {iref}
riref iref 0 10meg
ciref iref 0 3p

* gain code through kit buffers, swept as one source so that each point warm-starts from the last
vcode code 0 0
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode4 code4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
xbuf0 code0 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_1
xbuf4 code4 0 0 vdd vdd g4 sky130_fd_sc_hd__buf_1

xbias iref g0 g1 g2 g3 g4 vg vcas vbn vdd 0 kautrim_bias

* whole gate line, every cell at code 8
xarray vg vcas s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9
+ u10 u11 u12 u13 u14 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 b0 b1 b2 b3 b4 b5 0
+ kautrim_array
vtrimhi trimhi 0 {vdd}
xbufhi trimhi 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbuflo 0 0 0 vdd vdd tlow sky130_fd_sc_hd__buf_1
xtrim0 s0 u0 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim1 s1 u1 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim2 s2 u2 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim3 s3 u3 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim4 s4 u4 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim5 s5 u5 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim6 s6 u6 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim7 s7 u7 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim8 s8 u8 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim9 s9 u9 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim10 s10 u10 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim11 s11 u11 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim12 s12 u12 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim13 s13 u13 tlow tlow tlow t3 vg vdd 0 kautrim_trim
xtrim14 s14 u14 tlow tlow tlow t3 vg vdd 0 kautrim_trim

* drains held at mid compliance, cell 0 measured
vout out 0 0.9
vcell0 c0 out 0
vc1 c1 out 0
vc2 c2 out 0
vc3 c3 out 0
vc4 c4 out 0
vc5 c5 out 0
vc6 c6 out 0
vc7 c7 out 0
vc8 c8 out 0
vc9 c9 out 0
vc10 c10 out 0
vc11 c11 out 0
vc12 c12 out 0
vc13 c13 out 0
vc14 c14 out 0
vb0 b0 out 0
vb1 b1 out 0
vb2 b2 out 0
vb3 b3 out 0
vb4 b4 out 0
vb5 b5 out 0

.control
set num_threads=1
option klu
dc vcode 0 31 1
let cell = i(vcell0)

* figures
let unit_current_na = -cell[16] / 64 * 1e9
let gain_low = cell[0] / cell[16]
let gain_high = cell[31] / cell[16]
let ratio = cell[1,31] / cell[0,30]
let step_pct = (ratio - 1) * 100
let gain_step_min_pct = vecmin(step_pct)
let gain_step_max_pct = vecmax(step_pct)
print unit_current_na gain_low gain_high gain_step_min_pct gain_step_max_pct
print step_pct
.endc
.end

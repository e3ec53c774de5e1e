function: code walk under three fuse words (written by benches/gen_function.tcl)
.option klu
.include $ROOT/spice/kautrim.spice
.include $ROOT/spice/kautrim_core.spice
.include $ROOT/spice/kautrim_logic.spice
.model kautrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kautrim_ctrl.vvp"]

.include $ROOT/benches/supplies.spice

* normal mode, clock stopped
vclk clk_source 0 0
rclk clk_source clk 1k
vtrim trim_source 0 0
rtrim trim_source trim 1k

* regulator feedback node
vload load 0 1.0
rload load iout 2k
cload iout 0 10p

* code pins
vcode0 code0_source 0 pwl(0 0 10.000u 0 10.005u {vdd} 12.000u {vdd} 12.005u 0 22.000u 0 22.005u {vdd} 24.000u {vdd} 24.005u 0 26.000u 0 26.005u {vdd} 28.000u {vdd} 28.005u 0 30.000u 0 30.005u {vdd} 32.000u {vdd} 32.005u 0 34.000u 0 34.005u {vdd} 36.000u {vdd} 36.005u 0 38.000u 0 38.005u {vdd} 40.000u {vdd} 40.005u 0 42.000u 0 42.005u {vdd} 44.000u {vdd} 44.005u 0 46.000u 0 46.005u {vdd} 48.000u {vdd} 48.005u 0 50.000u 0 50.005u {vdd} 52.000u {vdd} 52.005u 0 54.000u 0 54.005u {vdd} 56.000u {vdd} 56.005u 0 58.000u 0 58.005u {vdd} 60.000u {vdd} 60.005u 0 62.000u 0 62.005u {vdd} 64.000u {vdd} 64.005u 0 66.000u 0 66.005u {vdd} 68.000u {vdd} 68.005u 0 70.000u 0 70.005u {vdd} 72.000u {vdd} 72.005u 0 74.000u 0 74.005u {vdd} 76.000u {vdd} 76.005u 0 78.000u 0 78.005u {vdd} 80.000u {vdd} 80.005u 0 82.000u 0 82.005u {vdd} 92.000u {vdd} 92.005u 0 94.000u 0 94.005u {vdd} 96.000u {vdd} 96.005u 0 106.000u 0 106.005u {vdd} 108.000u {vdd} 108.005u 0 110.000u 0 110.005u {vdd} 112.000u {vdd} 112.005u 0 114.000u 0 114.005u {vdd} 116.000u {vdd} 116.005u 0 118.000u 0 118.005u {vdd} 120.000u {vdd} 120.005u 0 122.000u 0 122.005u {vdd} 124.000u {vdd} 124.005u 0 126.000u 0 126.005u {vdd} 128.000u {vdd} 128.005u 0 130.000u 0 130.005u {vdd} 132.000u {vdd} 132.005u 0 134.000u 0 134.005u {vdd} 136.000u {vdd} 136.005u 0 138.000u 0 138.005u {vdd} 140.000u {vdd} 140.005u 0 142.000u 0 142.005u {vdd} 144.000u {vdd} 144.005u 0 146.000u 0 146.005u {vdd} 148.000u {vdd} 148.005u 0 150.000u 0 150.005u {vdd} 152.000u {vdd} 152.005u 0 154.000u 0 154.005u {vdd} 156.000u {vdd} 156.005u 0 158.000u 0 158.005u {vdd} 160.000u {vdd} 160.005u 0 162.000u 0 162.005u {vdd} 164.000u {vdd} 164.005u 0 166.000u 0 166.005u {vdd} 176.000u {vdd} 176.005u 0 208.000u 0 208.005u {vdd})
rcode0 code0_source code0 1k
vcode1 code1_source 0 pwl(0 0 12.000u 0 12.005u {vdd} 14.000u {vdd} 14.005u 0 22.000u 0 22.005u {vdd} 24.000u {vdd} 24.005u 0 26.000u 0 26.005u {vdd} 28.000u {vdd} 28.005u 0 30.000u 0 30.005u {vdd} 32.000u {vdd} 32.005u 0 34.000u 0 34.005u {vdd} 36.000u {vdd} 36.005u 0 38.000u 0 38.005u {vdd} 40.000u {vdd} 40.005u 0 42.000u 0 42.005u {vdd} 44.000u {vdd} 44.005u 0 46.000u 0 46.005u {vdd} 48.000u {vdd} 48.005u 0 50.000u 0 50.005u {vdd} 52.000u {vdd} 52.005u 0 54.000u 0 54.005u {vdd} 56.000u {vdd} 56.005u 0 58.000u 0 58.005u {vdd} 60.000u {vdd} 60.005u 0 62.000u 0 62.005u {vdd} 64.000u {vdd} 64.005u 0 66.000u 0 66.005u {vdd} 68.000u {vdd} 68.005u 0 70.000u 0 70.005u {vdd} 72.000u {vdd} 72.005u 0 74.000u 0 74.005u {vdd} 76.000u {vdd} 76.005u 0 78.000u 0 78.005u {vdd} 80.000u {vdd} 80.005u 0 82.000u 0 82.005u {vdd} 92.000u {vdd} 92.005u 0 96.000u 0 96.005u {vdd} 98.000u {vdd} 98.005u 0 106.000u 0 106.005u {vdd} 108.000u {vdd} 108.005u 0 110.000u 0 110.005u {vdd} 112.000u {vdd} 112.005u 0 114.000u 0 114.005u {vdd} 116.000u {vdd} 116.005u 0 118.000u 0 118.005u {vdd} 120.000u {vdd} 120.005u 0 122.000u 0 122.005u {vdd} 124.000u {vdd} 124.005u 0 126.000u 0 126.005u {vdd} 128.000u {vdd} 128.005u 0 130.000u 0 130.005u {vdd} 132.000u {vdd} 132.005u 0 134.000u 0 134.005u {vdd} 136.000u {vdd} 136.005u 0 138.000u 0 138.005u {vdd} 140.000u {vdd} 140.005u 0 142.000u 0 142.005u {vdd} 144.000u {vdd} 144.005u 0 146.000u 0 146.005u {vdd} 148.000u {vdd} 148.005u 0 150.000u 0 150.005u {vdd} 152.000u {vdd} 152.005u 0 154.000u 0 154.005u {vdd} 156.000u {vdd} 156.005u 0 158.000u 0 158.005u {vdd} 160.000u {vdd} 160.005u 0 162.000u 0 162.005u {vdd} 164.000u {vdd} 164.005u 0 166.000u 0 166.005u {vdd} 176.000u {vdd} 176.005u 0 208.000u 0 208.005u {vdd})
rcode1 code1_source code1 1k
vcode2 code2_source 0 pwl(0 0 14.000u 0 14.005u {vdd} 16.000u {vdd} 16.005u 0 22.000u 0 22.005u {vdd} 24.000u {vdd} 24.005u 0 26.000u 0 26.005u {vdd} 28.000u {vdd} 28.005u 0 30.000u 0 30.005u {vdd} 32.000u {vdd} 32.005u 0 34.000u 0 34.005u {vdd} 36.000u {vdd} 36.005u 0 38.000u 0 38.005u {vdd} 40.000u {vdd} 40.005u 0 42.000u 0 42.005u {vdd} 44.000u {vdd} 44.005u 0 46.000u 0 46.005u {vdd} 48.000u {vdd} 48.005u 0 50.000u 0 50.005u {vdd} 52.000u {vdd} 52.005u 0 54.000u 0 54.005u {vdd} 56.000u {vdd} 56.005u 0 58.000u 0 58.005u {vdd} 60.000u {vdd} 60.005u 0 62.000u 0 62.005u {vdd} 64.000u {vdd} 64.005u 0 66.000u 0 66.005u {vdd} 68.000u {vdd} 68.005u 0 70.000u 0 70.005u {vdd} 72.000u {vdd} 72.005u 0 74.000u 0 74.005u {vdd} 76.000u {vdd} 76.005u 0 78.000u 0 78.005u {vdd} 80.000u {vdd} 80.005u 0 82.000u 0 82.005u {vdd} 92.000u {vdd} 92.005u 0 98.000u 0 98.005u {vdd} 100.000u {vdd} 100.005u 0 106.000u 0 106.005u {vdd} 108.000u {vdd} 108.005u 0 110.000u 0 110.005u {vdd} 112.000u {vdd} 112.005u 0 114.000u 0 114.005u {vdd} 116.000u {vdd} 116.005u 0 118.000u 0 118.005u {vdd} 120.000u {vdd} 120.005u 0 122.000u 0 122.005u {vdd} 124.000u {vdd} 124.005u 0 126.000u 0 126.005u {vdd} 128.000u {vdd} 128.005u 0 130.000u 0 130.005u {vdd} 132.000u {vdd} 132.005u 0 134.000u 0 134.005u {vdd} 136.000u {vdd} 136.005u 0 138.000u 0 138.005u {vdd} 140.000u {vdd} 140.005u 0 142.000u 0 142.005u {vdd} 144.000u {vdd} 144.005u 0 146.000u 0 146.005u {vdd} 148.000u {vdd} 148.005u 0 150.000u 0 150.005u {vdd} 152.000u {vdd} 152.005u 0 154.000u 0 154.005u {vdd} 156.000u {vdd} 156.005u 0 158.000u 0 158.005u {vdd} 160.000u {vdd} 160.005u 0 162.000u 0 162.005u {vdd} 164.000u {vdd} 164.005u 0 166.000u 0 166.005u {vdd} 176.000u {vdd} 176.005u 0 208.000u 0 208.005u {vdd})
rcode2 code2_source code2 1k
vcode3 code3_source 0 pwl(0 0 16.000u 0 16.005u {vdd} 18.000u {vdd} 18.005u 0 22.000u 0 22.005u {vdd} 24.000u {vdd} 24.005u 0 26.000u 0 26.005u {vdd} 28.000u {vdd} 28.005u 0 30.000u 0 30.005u {vdd} 32.000u {vdd} 32.005u 0 34.000u 0 34.005u {vdd} 36.000u {vdd} 36.005u 0 38.000u 0 38.005u {vdd} 40.000u {vdd} 40.005u 0 42.000u 0 42.005u {vdd} 44.000u {vdd} 44.005u 0 46.000u 0 46.005u {vdd} 48.000u {vdd} 48.005u 0 50.000u 0 50.005u {vdd} 52.000u {vdd} 52.005u 0 54.000u 0 54.005u {vdd} 56.000u {vdd} 56.005u 0 58.000u 0 58.005u {vdd} 60.000u {vdd} 60.005u 0 62.000u 0 62.005u {vdd} 64.000u {vdd} 64.005u 0 66.000u 0 66.005u {vdd} 68.000u {vdd} 68.005u 0 70.000u 0 70.005u {vdd} 72.000u {vdd} 72.005u 0 74.000u 0 74.005u {vdd} 76.000u {vdd} 76.005u 0 78.000u 0 78.005u {vdd} 80.000u {vdd} 80.005u 0 82.000u 0 82.005u {vdd} 92.000u {vdd} 92.005u 0 100.000u 0 100.005u {vdd} 102.000u {vdd} 102.005u 0 106.000u 0 106.005u {vdd} 108.000u {vdd} 108.005u 0 110.000u 0 110.005u {vdd} 112.000u {vdd} 112.005u 0 114.000u 0 114.005u {vdd} 116.000u {vdd} 116.005u 0 118.000u 0 118.005u {vdd} 120.000u {vdd} 120.005u 0 122.000u 0 122.005u {vdd} 124.000u {vdd} 124.005u 0 126.000u 0 126.005u {vdd} 128.000u {vdd} 128.005u 0 130.000u 0 130.005u {vdd} 132.000u {vdd} 132.005u 0 134.000u 0 134.005u {vdd} 136.000u {vdd} 136.005u 0 138.000u 0 138.005u {vdd} 140.000u {vdd} 140.005u 0 142.000u 0 142.005u {vdd} 144.000u {vdd} 144.005u 0 146.000u 0 146.005u {vdd} 148.000u {vdd} 148.005u 0 150.000u 0 150.005u {vdd} 152.000u {vdd} 152.005u 0 154.000u 0 154.005u {vdd} 156.000u {vdd} 156.005u 0 158.000u 0 158.005u {vdd} 160.000u {vdd} 160.005u 0 162.000u 0 162.005u {vdd} 164.000u {vdd} 164.005u 0 166.000u 0 166.005u {vdd} 176.000u {vdd} 176.005u 0 208.000u 0 208.005u {vdd})
rcode3 code3_source code3 1k
vcode4 code4_source 0 pwl(0 0 18.000u 0 18.005u {vdd} 20.000u {vdd} 20.005u 0 22.000u 0 22.005u {vdd} 24.000u {vdd} 24.005u 0 26.000u 0 26.005u {vdd} 28.000u {vdd} 28.005u 0 30.000u 0 30.005u {vdd} 32.000u {vdd} 32.005u 0 34.000u 0 34.005u {vdd} 36.000u {vdd} 36.005u 0 38.000u 0 38.005u {vdd} 40.000u {vdd} 40.005u 0 42.000u 0 42.005u {vdd} 44.000u {vdd} 44.005u 0 46.000u 0 46.005u {vdd} 48.000u {vdd} 48.005u 0 50.000u 0 50.005u {vdd} 52.000u {vdd} 52.005u 0 54.000u 0 54.005u {vdd} 56.000u {vdd} 56.005u 0 58.000u 0 58.005u {vdd} 60.000u {vdd} 60.005u 0 62.000u 0 62.005u {vdd} 64.000u {vdd} 64.005u 0 66.000u 0 66.005u {vdd} 68.000u {vdd} 68.005u 0 70.000u 0 70.005u {vdd} 72.000u {vdd} 72.005u 0 74.000u 0 74.005u {vdd} 76.000u {vdd} 76.005u 0 78.000u 0 78.005u {vdd} 80.000u {vdd} 80.005u 0 82.000u 0 82.005u {vdd} 92.000u {vdd} 92.005u 0 102.000u 0 102.005u {vdd} 104.000u {vdd} 104.005u 0 106.000u 0 106.005u {vdd} 108.000u {vdd} 108.005u 0 110.000u 0 110.005u {vdd} 112.000u {vdd} 112.005u 0 114.000u 0 114.005u {vdd} 116.000u {vdd} 116.005u 0 118.000u 0 118.005u {vdd} 120.000u {vdd} 120.005u 0 122.000u 0 122.005u {vdd} 124.000u {vdd} 124.005u 0 126.000u 0 126.005u {vdd} 128.000u {vdd} 128.005u 0 130.000u 0 130.005u {vdd} 132.000u {vdd} 132.005u 0 134.000u 0 134.005u {vdd} 136.000u {vdd} 136.005u 0 138.000u 0 138.005u {vdd} 140.000u {vdd} 140.005u 0 142.000u 0 142.005u {vdd} 144.000u {vdd} 144.005u 0 146.000u 0 146.005u {vdd} 148.000u {vdd} 148.005u 0 150.000u 0 150.005u {vdd} 152.000u {vdd} 152.005u 0 154.000u 0 154.005u {vdd} 156.000u {vdd} 156.005u 0 158.000u 0 158.005u {vdd} 160.000u {vdd} 160.005u 0 162.000u 0 162.005u {vdd} 164.000u {vdd} 164.005u 0 166.000u 0 166.005u {vdd} 176.000u {vdd} 176.005u 0 208.000u 0 208.005u {vdd})
rcode4 code4_source code4 1k
vcode5 code5_source 0 pwl(0 0 20.000u 0 20.005u {vdd} 24.000u {vdd} 24.005u 0 26.000u 0 26.005u {vdd} 28.000u {vdd} 28.005u 0 30.000u 0 30.005u {vdd} 32.000u {vdd} 32.005u 0 34.000u 0 34.005u {vdd} 36.000u {vdd} 36.005u 0 38.000u 0 38.005u {vdd} 40.000u {vdd} 40.005u 0 42.000u 0 42.005u {vdd} 44.000u {vdd} 44.005u 0 46.000u 0 46.005u {vdd} 48.000u {vdd} 48.005u 0 50.000u 0 50.005u {vdd} 52.000u {vdd} 52.005u 0 54.000u 0 54.005u {vdd} 56.000u {vdd} 56.005u 0 58.000u 0 58.005u {vdd} 60.000u {vdd} 60.005u 0 62.000u 0 62.005u {vdd} 64.000u {vdd} 64.005u 0 66.000u 0 66.005u {vdd} 68.000u {vdd} 68.005u 0 70.000u 0 70.005u {vdd} 72.000u {vdd} 72.005u 0 74.000u 0 74.005u {vdd} 76.000u {vdd} 76.005u 0 78.000u 0 78.005u {vdd} 80.000u {vdd} 80.005u 0 82.000u 0 82.005u {vdd} 92.000u {vdd} 92.005u 0 104.000u 0 104.005u {vdd} 108.000u {vdd} 108.005u 0 110.000u 0 110.005u {vdd} 112.000u {vdd} 112.005u 0 114.000u 0 114.005u {vdd} 116.000u {vdd} 116.005u 0 118.000u 0 118.005u {vdd} 120.000u {vdd} 120.005u 0 122.000u 0 122.005u {vdd} 124.000u {vdd} 124.005u 0 126.000u 0 126.005u {vdd} 128.000u {vdd} 128.005u 0 130.000u 0 130.005u {vdd} 132.000u {vdd} 132.005u 0 134.000u 0 134.005u {vdd} 136.000u {vdd} 136.005u 0 138.000u 0 138.005u {vdd} 140.000u {vdd} 140.005u 0 142.000u 0 142.005u {vdd} 144.000u {vdd} 144.005u 0 146.000u 0 146.005u {vdd} 148.000u {vdd} 148.005u 0 150.000u 0 150.005u {vdd} 152.000u {vdd} 152.005u 0 154.000u 0 154.005u {vdd} 156.000u {vdd} 156.005u 0 158.000u 0 158.005u {vdd} 160.000u {vdd} 160.005u 0 162.000u 0 162.005u {vdd} 164.000u {vdd} 164.005u 0 166.000u 0 166.005u {vdd} 176.000u {vdd} 176.005u 0 208.000u 0 208.005u {vdd})
rcode5 code5_source code5 1k
vcode6 code6_source 0 pwl(0 0 24.000u 0 24.005u {vdd} 28.000u {vdd} 28.005u 0 32.000u 0 32.005u {vdd} 36.000u {vdd} 36.005u 0 40.000u 0 40.005u {vdd} 44.000u {vdd} 44.005u 0 48.000u 0 48.005u {vdd} 52.000u {vdd} 52.005u 0 56.000u 0 56.005u {vdd} 60.000u {vdd} 60.005u 0 64.000u 0 64.005u {vdd} 68.000u {vdd} 68.005u 0 72.000u 0 72.005u {vdd} 76.000u {vdd} 76.005u 0 80.000u 0 80.005u {vdd} 92.000u {vdd} 92.005u 0 108.000u 0 108.005u {vdd} 112.000u {vdd} 112.005u 0 116.000u 0 116.005u {vdd} 120.000u {vdd} 120.005u 0 124.000u 0 124.005u {vdd} 128.000u {vdd} 128.005u 0 132.000u 0 132.005u {vdd} 136.000u {vdd} 136.005u 0 140.000u 0 140.005u {vdd} 144.000u {vdd} 144.005u 0 148.000u 0 148.005u {vdd} 152.000u {vdd} 152.005u 0 156.000u 0 156.005u {vdd} 160.000u {vdd} 160.005u 0 164.000u 0 164.005u {vdd} 176.000u {vdd} 176.005u 0 178.000u 0 178.005u {vdd} 180.000u {vdd} 180.005u 0 182.000u 0 182.005u {vdd} 184.000u {vdd} 184.005u 0 186.000u 0 186.005u {vdd} 188.000u {vdd} 188.005u 0 190.000u 0 190.005u {vdd} 192.000u {vdd} 192.005u 0 194.000u 0 194.005u {vdd} 196.000u {vdd} 196.005u 0 198.000u 0 198.005u {vdd} 200.000u {vdd} 200.005u 0 202.000u 0 202.005u {vdd} 204.000u {vdd} 204.005u 0 206.000u 0 206.005u {vdd})
rcode6 code6_source code6 1k
vcode7 code7_source 0 pwl(0 0 28.000u 0 28.005u {vdd} 36.000u {vdd} 36.005u 0 44.000u 0 44.005u {vdd} 52.000u {vdd} 52.005u 0 60.000u 0 60.005u {vdd} 68.000u {vdd} 68.005u 0 76.000u 0 76.005u {vdd} 92.000u {vdd} 92.005u 0 112.000u 0 112.005u {vdd} 120.000u {vdd} 120.005u 0 128.000u 0 128.005u {vdd} 136.000u {vdd} 136.005u 0 144.000u 0 144.005u {vdd} 152.000u {vdd} 152.005u 0 160.000u 0 160.005u {vdd} 176.000u {vdd} 176.005u 0 180.000u 0 180.005u {vdd} 184.000u {vdd} 184.005u 0 188.000u 0 188.005u {vdd} 192.000u {vdd} 192.005u 0 196.000u 0 196.005u {vdd} 200.000u {vdd} 200.005u 0 204.000u 0 204.005u {vdd})
rcode7 code7_source code7 1k
vcode8 code8_source 0 pwl(0 0 36.000u 0 36.005u {vdd} 52.000u {vdd} 52.005u 0 68.000u 0 68.005u {vdd} 92.000u {vdd} 92.005u 0 120.000u 0 120.005u {vdd} 136.000u {vdd} 136.005u 0 152.000u 0 152.005u {vdd} 176.000u {vdd} 176.005u 0 184.000u 0 184.005u {vdd} 192.000u {vdd} 192.005u 0 200.000u 0 200.005u {vdd})
rcode8 code8_source code8 1k
vcode9 code9_source 0 pwl(0 0 52.000u 0 52.005u {vdd} 92.000u {vdd} 92.005u 0 136.000u 0 136.005u {vdd} 176.000u {vdd} 176.005u 0 192.000u 0 192.005u {vdd})
rcode9 code9_source code9 1k

* fuse pins
vfuse0 fuse0_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse0 fuse0_source fuse0 1k
vfuse1 fuse1_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse1 fuse1_source fuse1 1k
vfuse2 fuse2_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse2 fuse2_source fuse2 1k
vfuse3 fuse3_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse3 fuse3_source fuse3 1k
vfuse4 fuse4_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse4 fuse4_source fuse4 1k
vfuse5 fuse5_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse5 fuse5_source fuse5 1k
vfuse6 fuse6_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse6 fuse6_source fuse6 1k
vfuse7 fuse7_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse7 fuse7_source fuse7 1k
vfuse8 fuse8_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse8 fuse8_source fuse8 1k
vfuse9 fuse9_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse9 fuse9_source fuse9 1k
vfuse10 fuse10_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse10 fuse10_source fuse10 1k
vfuse11 fuse11_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse11 fuse11_source fuse11 1k
vfuse12 fuse12_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse12 fuse12_source fuse12 1k
vfuse13 fuse13_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse13 fuse13_source fuse13 1k
vfuse14 fuse14_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse14 fuse14_source fuse14 1k
vfuse15 fuse15_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse15 fuse15_source fuse15 1k
vfuse16 fuse16_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse16 fuse16_source fuse16 1k
vfuse17 fuse17_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse17 fuse17_source fuse17 1k
vfuse18 fuse18_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse18 fuse18_source fuse18 1k
vfuse19 fuse19_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse19 fuse19_source fuse19 1k
vfuse20 fuse20_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse20 fuse20_source fuse20 1k
vfuse21 fuse21_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse21 fuse21_source fuse21 1k
vfuse22 fuse22_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse22 fuse22_source fuse22 1k
vfuse23 fuse23_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse23 fuse23_source fuse23 1k
vfuse24 fuse24_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse24 fuse24_source fuse24 1k
vfuse25 fuse25_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse25 fuse25_source fuse25 1k
vfuse26 fuse26_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse26 fuse26_source fuse26 1k
vfuse27 fuse27_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse27 fuse27_source fuse27 1k
vfuse28 fuse28_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse28 fuse28_source fuse28 1k
vfuse29 fuse29_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse29 fuse29_source fuse29 1k
vfuse30 fuse30_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse30 fuse30_source fuse30 1k
vfuse31 fuse31_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse31 fuse31_source fuse31 1k
vfuse32 fuse32_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse32 fuse32_source fuse32 1k
vfuse33 fuse33_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse33 fuse33_source fuse33 1k
vfuse34 fuse34_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse34 fuse34_source fuse34 1k
vfuse35 fuse35_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse35 fuse35_source fuse35 1k
vfuse36 fuse36_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse36 fuse36_source fuse36 1k
vfuse37 fuse37_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse37 fuse37_source fuse37 1k
vfuse38 fuse38_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse38 fuse38_source fuse38 1k
vfuse39 fuse39_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse39 fuse39_source fuse39 1k
vfuse40 fuse40_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse40 fuse40_source fuse40 1k
vfuse41 fuse41_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse41 fuse41_source fuse41 1k
vfuse42 fuse42_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse42 fuse42_source fuse42 1k
vfuse43 fuse43_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse43 fuse43_source fuse43 1k
vfuse44 fuse44_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse44 fuse44_source fuse44 1k
vfuse45 fuse45_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse45 fuse45_source fuse45 1k
vfuse46 fuse46_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse46 fuse46_source fuse46 1k
vfuse47 fuse47_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse47 fuse47_source fuse47 1k
vfuse48 fuse48_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse48 fuse48_source fuse48 1k
vfuse49 fuse49_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse49 fuse49_source fuse49 1k
vfuse50 fuse50_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse50 fuse50_source fuse50 1k
vfuse51 fuse51_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse51 fuse51_source fuse51 1k
vfuse52 fuse52_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse52 fuse52_source fuse52 1k
vfuse53 fuse53_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse53 fuse53_source fuse53 1k
vfuse54 fuse54_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse54 fuse54_source fuse54 1k
vfuse55 fuse55_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse55 fuse55_source fuse55 1k
vfuse56 fuse56_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse56 fuse56_source fuse56 1k
vfuse57 fuse57_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse57 fuse57_source fuse57 1k
vfuse58 fuse58_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse58 fuse58_source fuse58 1k
vfuse59 fuse59_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse59 fuse59_source fuse59 1k
vfuse60 fuse60_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse60 fuse60_source fuse60 1k
vfuse61 fuse61_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse61 fuse61_source fuse61 1k
vfuse62 fuse62_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse62 fuse62_source fuse62 1k
vfuse63 fuse63_source 0 pwl(0 0 84.000u 0 84.005u {vdd} 168.000u {vdd} 168.005u 0)
rfuse63 fuse63_source fuse63 1k
vfuse64 fuse64_source 0 pwl(0 0 84.000u 0 84.005u {vdd})
rfuse64 fuse64_source fuse64 1k

* macro
xdut code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 reference_current
+ reference_voltage clk trim fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10
+ fuse11 fuse12 fuse13 fuse14 fuse15 fuse16 fuse17 fuse18 fuse19 fuse20 fuse21 fuse22 fuse23
+ fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31 fuse32 fuse33 fuse34 fuse35 fuse36
+ fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45 fuse46 fuse47 fuse48 fuse49
+ fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62
+ fuse63 fuse64 iout word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11
+ word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24
+ word25 word26 word27 word28 word29 word30 word31 word32 word33 word34 word35 word36 word37
+ word38 word39 word40 word41 word42 word43 word44 word45 word46 word47 word48 word49 word50
+ word51 word52 word53 word54 word55 word56 word57 word58 word59 word60 word61 word62 word63
+ word64 done trim_err vpwr 0 kautrim

.control
set xtrtol=7
save i(vload)
tran 50n 210.000u
linearize i(vload)
let current = i(vload)
echo "asymmetric_word 19 1 14 3 12 6 9 2 13 4 11 7 8 5 10 0" > function_currents.txt
let sample = current[199]
echo "mid 0 $&sample" >> function_currents.txt
let sample = current[239]
echo "mid 1 $&sample" >> function_currents.txt
let sample = current[279]
echo "mid 2 $&sample" >> function_currents.txt
let sample = current[319]
echo "mid 4 $&sample" >> function_currents.txt
let sample = current[359]
echo "mid 8 $&sample" >> function_currents.txt
let sample = current[399]
echo "mid 16 $&sample" >> function_currents.txt
let sample = current[439]
echo "mid 32 $&sample" >> function_currents.txt
let sample = current[479]
echo "mid 63 $&sample" >> function_currents.txt
let sample = current[519]
echo "mid 64 $&sample" >> function_currents.txt
let sample = current[559]
echo "mid 127 $&sample" >> function_currents.txt
let sample = current[599]
echo "mid 128 $&sample" >> function_currents.txt
let sample = current[639]
echo "mid 191 $&sample" >> function_currents.txt
let sample = current[679]
echo "mid 192 $&sample" >> function_currents.txt
let sample = current[719]
echo "mid 255 $&sample" >> function_currents.txt
let sample = current[759]
echo "mid 256 $&sample" >> function_currents.txt
let sample = current[799]
echo "mid 319 $&sample" >> function_currents.txt
let sample = current[839]
echo "mid 320 $&sample" >> function_currents.txt
let sample = current[879]
echo "mid 383 $&sample" >> function_currents.txt
let sample = current[919]
echo "mid 384 $&sample" >> function_currents.txt
let sample = current[959]
echo "mid 447 $&sample" >> function_currents.txt
let sample = current[999]
echo "mid 448 $&sample" >> function_currents.txt
let sample = current[1039]
echo "mid 511 $&sample" >> function_currents.txt
let sample = current[1079]
echo "mid 512 $&sample" >> function_currents.txt
let sample = current[1119]
echo "mid 575 $&sample" >> function_currents.txt
let sample = current[1159]
echo "mid 576 $&sample" >> function_currents.txt
let sample = current[1199]
echo "mid 639 $&sample" >> function_currents.txt
let sample = current[1239]
echo "mid 640 $&sample" >> function_currents.txt
let sample = current[1279]
echo "mid 703 $&sample" >> function_currents.txt
let sample = current[1319]
echo "mid 704 $&sample" >> function_currents.txt
let sample = current[1359]
echo "mid 767 $&sample" >> function_currents.txt
let sample = current[1399]
echo "mid 768 $&sample" >> function_currents.txt
let sample = current[1439]
echo "mid 831 $&sample" >> function_currents.txt
let sample = current[1479]
echo "mid 832 $&sample" >> function_currents.txt
let sample = current[1519]
echo "mid 895 $&sample" >> function_currents.txt
let sample = current[1559]
echo "mid 896 $&sample" >> function_currents.txt
let sample = current[1599]
echo "mid 959 $&sample" >> function_currents.txt
let sample = current[1639]
echo "mid 960 $&sample" >> function_currents.txt
let sample = current[1679]
echo "mid 1023 $&sample" >> function_currents.txt
let sample = current[1879]
echo "ones 0 $&sample" >> function_currents.txt
let sample = current[1919]
echo "ones 1 $&sample" >> function_currents.txt
let sample = current[1959]
echo "ones 2 $&sample" >> function_currents.txt
let sample = current[1999]
echo "ones 4 $&sample" >> function_currents.txt
let sample = current[2039]
echo "ones 8 $&sample" >> function_currents.txt
let sample = current[2079]
echo "ones 16 $&sample" >> function_currents.txt
let sample = current[2119]
echo "ones 32 $&sample" >> function_currents.txt
let sample = current[2159]
echo "ones 63 $&sample" >> function_currents.txt
let sample = current[2199]
echo "ones 64 $&sample" >> function_currents.txt
let sample = current[2239]
echo "ones 127 $&sample" >> function_currents.txt
let sample = current[2279]
echo "ones 128 $&sample" >> function_currents.txt
let sample = current[2319]
echo "ones 191 $&sample" >> function_currents.txt
let sample = current[2359]
echo "ones 192 $&sample" >> function_currents.txt
let sample = current[2399]
echo "ones 255 $&sample" >> function_currents.txt
let sample = current[2439]
echo "ones 256 $&sample" >> function_currents.txt
let sample = current[2479]
echo "ones 319 $&sample" >> function_currents.txt
let sample = current[2519]
echo "ones 320 $&sample" >> function_currents.txt
let sample = current[2559]
echo "ones 383 $&sample" >> function_currents.txt
let sample = current[2599]
echo "ones 384 $&sample" >> function_currents.txt
let sample = current[2639]
echo "ones 447 $&sample" >> function_currents.txt
let sample = current[2679]
echo "ones 448 $&sample" >> function_currents.txt
let sample = current[2719]
echo "ones 511 $&sample" >> function_currents.txt
let sample = current[2759]
echo "ones 512 $&sample" >> function_currents.txt
let sample = current[2799]
echo "ones 575 $&sample" >> function_currents.txt
let sample = current[2839]
echo "ones 576 $&sample" >> function_currents.txt
let sample = current[2879]
echo "ones 639 $&sample" >> function_currents.txt
let sample = current[2919]
echo "ones 640 $&sample" >> function_currents.txt
let sample = current[2959]
echo "ones 703 $&sample" >> function_currents.txt
let sample = current[2999]
echo "ones 704 $&sample" >> function_currents.txt
let sample = current[3039]
echo "ones 767 $&sample" >> function_currents.txt
let sample = current[3079]
echo "ones 768 $&sample" >> function_currents.txt
let sample = current[3119]
echo "ones 831 $&sample" >> function_currents.txt
let sample = current[3159]
echo "ones 832 $&sample" >> function_currents.txt
let sample = current[3199]
echo "ones 895 $&sample" >> function_currents.txt
let sample = current[3239]
echo "ones 896 $&sample" >> function_currents.txt
let sample = current[3279]
echo "ones 959 $&sample" >> function_currents.txt
let sample = current[3319]
echo "ones 960 $&sample" >> function_currents.txt
let sample = current[3359]
echo "ones 1023 $&sample" >> function_currents.txt
let sample = current[3559]
echo "asymmetric 0 $&sample" >> function_currents.txt
let sample = current[3599]
echo "asymmetric 64 $&sample" >> function_currents.txt
let sample = current[3639]
echo "asymmetric 128 $&sample" >> function_currents.txt
let sample = current[3679]
echo "asymmetric 192 $&sample" >> function_currents.txt
let sample = current[3719]
echo "asymmetric 256 $&sample" >> function_currents.txt
let sample = current[3759]
echo "asymmetric 320 $&sample" >> function_currents.txt
let sample = current[3799]
echo "asymmetric 384 $&sample" >> function_currents.txt
let sample = current[3839]
echo "asymmetric 448 $&sample" >> function_currents.txt
let sample = current[3879]
echo "asymmetric 512 $&sample" >> function_currents.txt
let sample = current[3919]
echo "asymmetric 576 $&sample" >> function_currents.txt
let sample = current[3959]
echo "asymmetric 640 $&sample" >> function_currents.txt
let sample = current[3999]
echo "asymmetric 704 $&sample" >> function_currents.txt
let sample = current[4039]
echo "asymmetric 768 $&sample" >> function_currents.txt
let sample = current[4079]
echo "asymmetric 832 $&sample" >> function_currents.txt
let sample = current[4119]
echo "asymmetric 896 $&sample" >> function_currents.txt
let sample = current[4159]
echo "asymmetric 960 $&sample" >> function_currents.txt
let sample = current[4199]
echo "asymmetric 1023 $&sample" >> function_currents.txt
.endc
.end

.subckt phases clk ph1 ph1e ph2 ph2e vdd vss

* clock delay line
xdelay1 tap1 clk vdd vss sg13g2_dlygate4sd3_1
xdelay2 tap2 tap1 vdd vss sg13g2_dlygate4sd3_1
xdelay3 tap3 tap2 vdd vss sg13g2_dlygate4sd3_1
xdelay4 tap4 tap3 vdd vss sg13g2_dlygate4sd3_1
xdelay5 tap5 tap4 vdd vss sg13g2_dlygate4sd3_1
xdelay6 tap6 tap5 vdd vss sg13g2_dlygate4sd3_1
xdelay7 tap7 tap6 vdd vss sg13g2_dlygate4sd3_1
xdelay8 tap8 tap7 vdd vss sg13g2_dlygate4sd3_1
xdelay9 tap9 tap8 vdd vss sg13g2_dlygate4sd3_1
xdelay10 tap10 tap9 vdd vss sg13g2_dlygate4sd3_1
xdelay11 tap11 tap10 vdd vss sg13g2_dlygate4sd3_1
xdelay12 tap12 tap11 vdd vss sg13g2_dlygate4sd3_1
xdelay13 tap13 tap12 vdd vss sg13g2_dlygate4sd3_1
xdelay14 tap14 tap13 vdd vss sg13g2_dlygate4sd3_1
xdelay15 tap15 tap14 vdd vss sg13g2_dlygate4sd3_1

xclkb clkb clk vdd vss sg13g2_inv_1
xtap3b tap3b tap3 vdd vss sg13g2_inv_1
xtap15b tap15b tap15 vdd vss sg13g2_inv_1

* a phase rises at the end of the line and falls on the clock edge
xstart1 early1 clkb tap15b ph2 vdd vss sg13g2_nor3_1
xstart2 early2 clk tap15 ph1 vdd vss sg13g2_nor3_1

* main phases stay on until tap 3 follows the clock
xhold1 main1 tap3 tap15 early1 vdd vss sg13g2_a21o_1
xhold2 main2 tap3b tap15b early2 vdd vss sg13g2_a21o_1
xmatch1 even1 vss vss early1 vdd vss sg13g2_a21o_1
xmatch2 even2 vss vss early2 vdd vss sg13g2_a21o_1

* output drivers
xbuf1 ph1 main1 vdd vss sg13g2_buf_4
xbuf1e ph1e even1 vdd vss sg13g2_buf_4
xbuf2 ph2 main2 vdd vss sg13g2_buf_4
xbuf2e ph2e even2 vdd vss sg13g2_buf_4

.ends phases

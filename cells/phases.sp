.subckt phases clk ph1 ph1e ph2 ph2e vdd vss

xclkb clkb clk vdd vss sg13g2_inv_1

* cross-coupled start gates
* a phase starts once the other main phase has fallen and its gap delay has run out
xstart1 early1 clkb late2 vdd vss sg13g2_nor2_1
xstart2 early2 clk late1 vdd vss sg13g2_nor2_1

* lead delays
* a main phase holds until its early phase has passed through the lead delay
xlead1_r early1 lead1 vss rppd w=0.5u l=12.5u $ 6.6 kohm, about 1 ns with 100 fF
xlead1_c lead1 vss cap_cmim w=8.1u l=8.1u
xlead2_r early2 lead2 vss rppd w=0.5u l=12.5u
xlead2_c lead2 vss cap_cmim w=8.1u l=8.1u
xmain1b main1b early1 lead1 vdd vss sg13g2_nor2_1
xmain2b main2b early2 lead2 vdd vss sg13g2_nor2_1
xmain1 main1 main1b vdd vss sg13g2_inv_1
xmain2 main2 main2b vdd vss sg13g2_inv_1

* gap delays
* an inverter squares the slow edge, because its threshold moves less over corners than a nor input
xgap1_r main1b slow1 vss rppd w=0.5u l=42u $ 22 kohm, about 4.5 ns with 200 fF
xgap1_c slow1 vss cap_cmim w=11.5u l=11.5u
xgap2_r main2b slow2 vss rppd w=0.5u l=42u
xgap2_c slow2 vss cap_cmim w=11.5u l=11.5u
xlate1 late1 slow1 vdd vss sg13g2_inv_1
xlate2 late2 slow2 vdd vss sg13g2_inv_1

* output drivers
xbuf1 ph1 main1 vdd vss sg13g2_buf_4
xbuf1e ph1e early1 vdd vss sg13g2_buf_4
xbuf2 ph2 main2 vdd vss sg13g2_buf_4
xbuf2e ph2e early2 vdd vss sg13g2_buf_4

.ends phases

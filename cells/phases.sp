.subckt phases clk ph1 ph1e ph2 ph2e vdd vss

xclkb clkb clk vdd vss sg13g2_inv_1

* cross-coupled start gates
* a phase starts once the other main phase has fallen and its gap delay has run out
xstart1 early1 clkb late2 vdd vss sg13g2_nor2_1
xstart2 early2 clk late1 vdd vss sg13g2_nor2_1

* lead delays
* a main phase holds until its early phase has passed through the lead delay
xlead1_p lead1_b early1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow pull-up: 100 fF in 1.2 ns at tt, 0.7 ns at fast_hot
xlead1_n lead1_b early1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlead1_c lead1_b vss cap_cmim w=8.1u l=8.1u
xlead1 lead1 lead1_b vdd vss sg13g2_inv_1
xlead2_p lead2_b early2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlead2_n lead2_b early2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlead2_c lead2_b vss cap_cmim w=8.1u l=8.1u
xlead2 lead2 lead2_b vdd vss sg13g2_inv_1
xmain1b main1b early1 lead1 vdd vss sg13g2_nor2_1
xmain2b main2b early2 lead2 vdd vss sg13g2_nor2_1
xmain1 main1 main1b vdd vss sg13g2_inv_1
xmain2 main2 main2b vdd vss sg13g2_inv_1

* gap delays
* a buffer squares the slow edge, because its threshold moves less over corners than a nor input
xgap1_n slow1 main1b vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow pull-down: 200 fF in 3.9 ns at tt, 3.4 ns at fast_hot
xgap1_p slow1 main1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgap1_c slow1 vss cap_cmim w=11.5u l=11.5u
xgap2_n slow2 main2b vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap2_p slow2 main2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgap2_c slow2 vss cap_cmim w=11.5u l=11.5u
xlate1 late1 slow1 vdd vss sg13g2_buf_1
xlate2 late2 slow2 vdd vss sg13g2_buf_1

* output drivers
xbuf1 ph1 main1 vdd vss sg13g2_buf_4
xbuf1e ph1e early1 vdd vss sg13g2_buf_4
xbuf2 ph2 main2 vdd vss sg13g2_buf_4
xbuf2e ph2e early2 vdd vss sg13g2_buf_4

.ends phases

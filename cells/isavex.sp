.subckt isavex vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n exch_off
+ l_clk l_rst_n l_exch_off l_one_hi l_one_mid l_one_lo l_two_hi l_two_lo
+ l_sh_hold l_one_reset l_one_exch l_sh_track l_one_sel_a l_two_reset l_two_exch
+ vdd vss

* clock, phases, bias
xbuf_clk clk_i clk vdd vss sg13g2_buf_4
xphases clk_i ph1 ph1e ph2 ph2e vdd vss phases
xbias ibias ib_sh ib_one ib_two vdd vss bias

* supply and reference decoupling
xdec_vdd_0 vdd vss cap_cmim w=25.8u l=25.8u
xdec_vdd_1 vdd vss cap_cmim w=25.8u l=25.8u
xdec_vdd_2 vdd vss cap_cmim w=25.8u l=25.8u
xdec_vdd_3 vdd vss cap_cmim w=25.8u l=25.8u
xdec_refp_0 vrefp vss cap_cmim w=25.8u l=25.8u
xdec_refp_1 vrefp vss cap_cmim w=25.8u l=25.8u
xdec_refp_2 vrefp vss cap_cmim w=25.8u l=25.8u
xdec_refp_3 vrefp vss cap_cmim w=25.8u l=25.8u
xdec_refn_0 vrefn vss cap_cmim w=25.8u l=25.8u
xdec_refn_1 vrefn vss cap_cmim w=25.8u l=25.8u
xdec_refn_2 vrefn vss cap_cmim w=25.8u l=25.8u
xdec_refn_3 vrefn vss cap_cmim w=25.8u l=25.8u
xdec_vcm_0 vcm vss cap_cmim w=25.8u l=25.8u
xdec_vcm_1 vcm vss cap_cmim w=25.8u l=25.8u
xdec_vcmi_0 vcmi vss cap_cmim w=25.8u l=25.8u
xdec_vcmi_1 vcmi vss cap_cmim w=25.8u l=25.8u

* sample-and-hold gating
xbuf_track_en sh_track_en l_sh_track vdd vss sg13g2_buf_1
xbuf_hold_en sh_hold_en l_sh_hold vdd vss sg13g2_buf_1
xand_track track sh_track_en ph2 vdd vss sg13g2_and2_1
xand_track_e track_e sh_track_en ph2e vdd vss sg13g2_and2_1
* hold waits for track to open, whichever of the two edges comes first
xnor_hold hold track sh_hold_en vdd vss sg13g2_nor2b_1

* analog core
xsh vinp vinn sh_p sh_n sh_sum_p sh_sum_n sh_sum_p sh_sum_n sh_cm sh_cm vcm vcmi ib_sh track track_e hold ph1 ph2 vdd vss sample_hold
xone sh_p sh_n two_p two_n one_p one_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e one_reset one_sel_a one_exch one_hi one_mid one_lo vdd vss stage_one
xtwo one_p one_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e two_reset two_exch two_hi two_lo vdd vss stage_two

* estimated wire loads
cwire_sh_p sh_p vss 8f $ estimate: s/h to stage one, 60 um
cwire_sh_n sh_n vss 8f $ estimate: s/h to stage one, 60 um
cwire_one_p one_p vss 10f $ estimate: stage one to stage two, 80 um
cwire_one_n one_n vss 10f $ estimate: stage one to stage two, 80 um
cwire_two_p two_p vss 12f $ estimate: stage two back to stage one, 100 um
cwire_two_n two_n vss 12f $ estimate: stage two back to stage one, 100 um
cwire_ph1 ph1 vss 20f $ estimate: phase line, 150 um
cwire_ph1e ph1e vss 20f $ estimate: phase line, 150 um
cwire_ph2 ph2 vss 20f $ estimate: phase line, 150 um
cwire_ph2e ph2e vss 20f $ estimate: phase line, 150 um

* logic boundary
xbuf_l_clk l_clk clk_i vdd vss sg13g2_buf_1
xbuf_l_rst l_rst_n rst_n vdd vss sg13g2_buf_1
xbuf_l_exch l_exch_off exch_off vdd vss sg13g2_buf_1
xbuf_l_one_hi l_one_hi one_hi vdd vss sg13g2_buf_1
xbuf_l_one_mid l_one_mid one_mid vdd vss sg13g2_buf_1
xbuf_l_one_lo l_one_lo one_lo vdd vss sg13g2_buf_1
xbuf_l_two_hi l_two_hi two_hi vdd vss sg13g2_buf_1
xbuf_l_two_lo l_two_lo two_lo vdd vss sg13g2_buf_1
xbuf_one_reset one_reset l_one_reset vdd vss sg13g2_buf_1
xbuf_one_exch one_exch l_one_exch vdd vss sg13g2_buf_1
xbuf_one_sel_a one_sel_a l_one_sel_a vdd vss sg13g2_buf_1
xbuf_two_reset two_reset l_two_reset vdd vss sg13g2_buf_1
xbuf_two_exch two_exch l_two_exch vdd vss sg13g2_buf_1
.ends isavex

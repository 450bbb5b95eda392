stage_one_settle: stage one's residue at the end of the amplify phase, stepped as the sequencer steps it, against the same pass held 200 ns

* the two stages as in the top (cells/isavex.sp): the clock through its buffer, the enables through its
* boundary buffers, and its estimated wire loads
.subckt stage_pair clk inp inn vrefp vrefn vcm vcmi ibias l_one_reset l_one_sel_a l_one_exch l_two_reset l_two_exch
+ out_p out_n ph1 ph1e vdd vss
xbuf_clk clk_i clk vdd vss sg13g2_buf_4
xphases clk_i ph1 ph1e ph2 ph2e vdd vss phases
xbias ibias ib_spare ib_one ib_two vdd vss bias
rspare vdd ib_spare 1k
xbuf_one_reset one_reset l_one_reset vdd vss sg13g2_buf_1
xbuf_one_sel_a one_sel_a l_one_sel_a vdd vss sg13g2_buf_1
xbuf_one_exch one_exch l_one_exch vdd vss sg13g2_buf_1
xbuf_two_reset two_reset l_two_reset vdd vss sg13g2_buf_1
xbuf_two_exch two_exch l_two_exch vdd vss sg13g2_buf_1
xone inp inn two_p two_n out_p out_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e one_reset one_sel_a one_exch one_hi one_mid one_lo vdd vss stage_one
xtwo out_p out_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e two_reset two_exch two_hi two_lo vdd vss stage_two
cwire_one_p out_p vss 10f $ estimate: stage one to stage two, 80 um
cwire_one_n out_n vss 10f $ estimate: stage one to stage two, 80 um
cwire_two_p two_p vss 12f $ estimate: stage two back to stage one, 100 um
cwire_two_n two_n vss 12f $ estimate: stage two back to stage one, 100 um
cwire_ph1 ph1 vss 20f $ estimate: phase line, 150 um
cwire_ph1e ph1e vss 20f $ estimate: phase line, 150 um
cwire_ph2 ph2 vss 20f $ estimate: phase line, 150 um
cwire_ph2e ph2e vss 20f $ estimate: phase line, 150 um
.ends stage_pair

* supply ramped from zero, so that the run needs no operating point; references, bias
vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 1
cdec_vdd vdd 0 4p
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_l 100
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_l 100
lrefn vrefn_l vrefn 1n
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm_l 100
lvcm vcm_l vcm 1n
vcmi_src vcmi_s 0 0.3
rvcmi vcmi_s vcmi_l 100
lvcmi vcmi_l vcmi 1n
cdec_refp vrefp 0 4p
cdec_refn vrefn 0 4p
cdec_vcm vcm 0 2p
cdec_vcmi vcmi 0 2p
ibias_src 0 ibias 10u
ribias ibias 0 10meg
cibias ibias 0 1p

* clock offset, moved by the robustness set
.param clock_delay=0

* clock, enables and held input as the sequencer steps them (isavex/sequence.py): a startup reset,
* a warm-up conversion, then in each exchange state a conversion of each sign whose first pass and
* pass inside are held 200 ns; the input, +-0.5 V, gives a full-scale residue on every pass and
* changes sign from one conversion to the next
.include stage_one_sequence.inc
rclk clk_s clk 50
rinp inp_s vinp 300 $ the sample-and-hold's output, as a source through its switch
cinp vinp 0 1p
rinn inn_s vinn 300
cinn vinn 0 1p

xpair clk vinp vinn vrefp vrefn vcm vcmi ibias l_one_reset l_one_sel_a l_one_exch l_two_reset l_two_exch
+ out_p out_n ph1 ph1e vdd 0 stage_pair

* a tight tolerance, because the row is read to tens of microvolts; the edge windows, because gear
* alone stopped at fast_hot
* the levels that the stage one configuration does not list
.include ../cells/phases.sp
.include ../cells/bias.sp
.include ../cells/stage_two.sp
.include ../cells/mdac.sp
.include ../cells/ota.sp
.include ../cells/comparator.sp
.include edges.inc
.include edges_ramp_100n.inc
.options reltol=1e-4 method=gear klu

.control
save ph1e out_p out_n
tran 0.5n 4u uic
rusage time
wrdata settle.txt ph1e out_p out_n
.endc
.end

stage_one_settle: stage one's residue after a full-scale step, against a long amplify phase

.subckt stage_pair clk inp inn vrefp vrefn vcm vcmi ibias exch out_p out_n ph1 ph1e vdd vss
xphases clk ph1 ph1e ph2 ph2e vdd vss phases
xbias ibias ib_spare ib_one ib_two vdd vss bias
rspare vdd ib_spare 1k
xone inp inn two_p two_n out_p out_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e vss vdd exch one_hi one_mid one_lo vdd vss stage_one
xtwo out_p out_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e vss vss two_hi two_lo vdd vss stage_two
.ends stage_pair

* supply ramped from zero, so that the run needs no operating point; references, bias
vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 1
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
ibias_normal 0 ibias_n 10u
ribias_normal ibias_n 0 10meg
cibias_normal ibias_n 0 1p
ibias_long 0 ibias_l 10u
ribias_long ibias_l 0 10meg
cibias_long ibias_l 0 1p
ibias_normal_x 0 ibias_nx 10u
ribias_normal_x ibias_nx 0 10meg
cibias_normal_x ibias_nx 0 1p
ibias_long_x 0 ibias_lx 10u
ribias_long_x ibias_lx 0 10meg
cibias_long_x ibias_lx 0 1p

* 5 mhz clock, and one ten times slower for the settled value
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_s clk 50
vclk_long clk_long_s 0 pulse(0 {vdd} 0 1n 1n 999n 2000n)
rclk_long clk_long_s clk_long 50

* input steps from zero to 0.49 V differential after 2 us
vinp_src inp_s 0 pwl(0 {vcm} 2050n {vcm} 2051n {vcm+0.245})
vinn_src inn_s 0 pwl(0 {vcm} 2050n {vcm} 2051n {vcm-0.245})
rinp inp_s vinp 500
cinp vinp 0 1p
rinn inn_s vinn 500
cinn vinn 0 1p

xnormal clk vinp vinn vrefp vrefn vcm vcmi ibias_n 0 out_p out_n ph1 ph1e vdd 0 stage_pair
xlong clk_long vinp vinn vrefp vrefn vcm vcmi ibias_l 0 long_p long_n ph1_long ph1e_long vdd 0 stage_pair
xnormal_x clk vinp vinn vrefp vrefn vcm vcmi ibias_nx vdd out_xp out_xn ph1_x ph1e_x vdd 0 stage_pair
xlong_x clk_long vinp vinn vrefp vrefn vcm vcmi ibias_lx vdd long_xp long_xn ph1_long_x ph1e_long_x vdd 0 stage_pair

* a tight tolerance, because the row is read to tens of microvolts
.options reltol=1e-4

.control
save ph1e ph1e_long out_p out_n long_p long_n out_xp out_xn long_xp long_xn
tran 0.5n 5.05u uic
rusage time
wrdata settle.txt ph1e ph1e_long out_p out_n long_p long_n out_xp out_xn long_xp long_xn
.endc
.end

* the converter as an soc would see it, shared by the whole-converter decks; each deck adds its
* supply ramp, reset and inputs
.include edges.inc

* references and bias through their bench impedance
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
ibias_src 0 ibias 10u
ribias ibias 0 10meg
cibias ibias 0 1p

* clock, moved by clock_delay in the robustness set; exchange on
.param clock_delay=0
vclk clk_s 0 pulse(0 {vdd} {clock_delay} 1n 1n 99n 200n)
rclk clk_s clk 50
vexch exch_off 0 0

* input network
rinp inp_s vinp 500
cinp vinp 0 1p
rinn inn_s vinn 500
cinn vinn 0 1p

xadc vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n exch_off
+ l_clk l_rst_n l_exch_off l_one_hi l_one_mid l_one_lo l_two_hi l_two_lo
+ l_sh_hold l_one_reset l_one_exch l_sh_track l_one_sel_a l_two_reset l_two_exch vdd 0 isavex
xlogic l_clk l_rst_n l_exch_off l_one_hi l_one_mid l_one_lo l_two_hi l_two_lo
+ l_sh_hold l_one_reset l_one_exch l_sh_track l_one_sel_a l_two_reset l_two_exch
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid isavex_digital

* code outputs loaded as by an soc input
cload_valid valid 0 5f
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_code3 code3 0 5f
cload_code4 code4 0 5f
cload_code5 code5 0 5f
cload_code6 code6 0 5f
cload_code7 code7 0 5f
cload_code8 code8 0 5f
cload_code9 code9 0 5f

* the bridges would cut trtol to 1 and triple the timepoints; the edge windows hold the step short
* where the cells switch
.options xtrtol=7 klu

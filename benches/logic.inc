.subckt isavex_digital l_clk l_rst_n l_exch_off l_one_hi l_one_mid l_one_lo l_two_hi l_two_lo
+ l_sh_hold l_one_reset l_one_exch l_sh_track l_one_sel_a l_two_reset l_two_exch
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8 l_code9 l_valid
abridge_in [l_exch_off l_two_lo l_two_hi l_one_lo l_one_mid l_one_hi l_rst_n l_clk]
+ [d_exch_off d_two_lo d_two_hi d_one_lo d_one_mid d_one_hi d_rst_n d_clk] to_logic
* vectors run from the most significant bit, as din and dout are declared
alogic [d_exch_off d_two_lo d_two_hi d_one_lo d_one_mid d_one_hi d_rst_n d_clk]
+ [d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_two_exch d_two_reset d_one_sel_a d_sh_track d_one_exch d_one_reset d_sh_hold] isavex_logic
abridge_out [d_sh_hold d_one_reset d_one_exch d_sh_track d_one_sel_a d_two_reset d_two_exch
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_valid]
+ [l_sh_hold l_one_reset l_one_exch l_sh_track l_one_sel_a l_two_reset l_two_exch
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8 l_code9 l_valid] from_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model isavex_logic d_cosim simulation="$ROOT/build/logic/isavex_logic.so"
.ends isavex_digital

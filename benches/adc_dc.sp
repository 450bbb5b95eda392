adc_dc: whole converter with its logic, three DC inputs
.include ../cells/isavex.sp
.include logic.inc
.include converter.inc
.include edges_ramp_100n.inc

* supply ramped from zero, so that the run needs no operating point
vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 1
vrst rst_n 0 pwl(0 0 450n 0 451n {vdd})

* inputs -0.45, 0, +0.3 V differential, each changed while the s/h holds
vinp_src inp_s 0 pwl(0 {vcm-0.225} 1900n {vcm-0.225} 1901n {vcm} 3900n {vcm} 3901n {vcm+0.15})
vinn_src inn_s 0 pwl(0 {vcm+0.225} 1900n {vcm+0.225} 1901n {vcm} 3900n {vcm} 3901n {vcm-0.15})

.control
save vinp vinn valid rst_n xadc.track xadc.ph1 xadc.ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xadc.sh_hold_en xadc.one_reset xadc.one_exch xadc.sh_track_en xadc.one_sel_a xadc.two_reset xadc.two_exch xadc.track_e
tran 0.5n 7.7u 0 1n uic
rusage time
wrdata adc.txt vinp vinn valid rst_n xadc.track xadc.ph1 xadc.ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xadc.sh_hold_en xadc.one_reset xadc.one_exch xadc.sh_track_en xadc.one_sel_a xadc.two_reset xadc.two_exch xadc.track_e
.endc
.end

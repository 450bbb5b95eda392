adc_ten_b: whole converter with its logic, the five upper inputs of the ten
.include ../cells/isavex.sp
.include logic.inc
.include converter.inc
.include edges_ramp_100n.inc

* supply ramped from zero, so that the run needs no operating point
vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 1
vrst rst_n 0 pwl(0 0 450n 0 451n {vdd})

* inputs +0.05 to +0.45 V differential in 0.1 V steps, each changed while the s/h holds
vinp_src inp_s 0 pwl(
+ 0 {vcm+0.025}
+ 1900n {vcm+0.025} 1901n {vcm+0.075}
+ 3900n {vcm+0.075} 3901n {vcm+0.125}
+ 5900n {vcm+0.125} 5901n {vcm+0.175}
+ 7900n {vcm+0.175} 7901n {vcm+0.225})
vinn_src inn_s 0 pwl(
+ 0 {vcm-0.025}
+ 1900n {vcm-0.025} 1901n {vcm-0.075}
+ 3900n {vcm-0.075} 3901n {vcm-0.125}
+ 5900n {vcm-0.125} 5901n {vcm-0.175}
+ 7900n {vcm-0.175} 7901n {vcm-0.225})

.control
save vsupply#branch vinp vinn valid rst_n xadc.track xadc.ph1 xadc.ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xadc.sh_hold_en xadc.one_reset xadc.one_exch xadc.sh_track_en xadc.one_sel_a xadc.two_reset xadc.two_exch xadc.track_e
+ xadc.hold xadc.sh_p xadc.sh_n xadc.one_p xadc.one_n xadc.two_p xadc.two_n
tran 0.5n 11.7u 0 1n uic
rusage time
wrdata adc.txt vinp vinn valid rst_n xadc.track xadc.ph1 xadc.ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xadc.sh_hold_en xadc.one_reset xadc.one_exch xadc.sh_track_en xadc.one_sel_a xadc.two_reset xadc.two_exch xadc.track_e vsupply#branch
+ xadc.hold xadc.sh_p xadc.sh_n xadc.one_p xadc.one_n xadc.two_p xadc.two_n
.endc
.end

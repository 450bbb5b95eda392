adc_ten_a: whole converter with its logic from a ramped supply, the five lower inputs of the ten
.include ../cells/isavex.sp
.include logic.inc
.include converter.inc
.include edges_ramp_1u.inc

* supply ramped in 1 us with bias, references and clock applied; reset held past the ramp
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
vrst rst_n 0 pwl(0 0 1450n 0 1451n {vdd})

* inputs -0.45 to -0.05 V differential in 0.1 V steps, each changed while the s/h holds
vinp_src inp_s 0 pwl(
+ 0 {vcm-0.225}
+ 2900n {vcm-0.225} 2901n {vcm-0.175}
+ 4900n {vcm-0.175} 4901n {vcm-0.125}
+ 6900n {vcm-0.125} 6901n {vcm-0.075}
+ 8900n {vcm-0.075} 8901n {vcm-0.025})
vinn_src inn_s 0 pwl(
+ 0 {vcm+0.225}
+ 2900n {vcm+0.225} 2901n {vcm+0.175}
+ 4900n {vcm+0.175} 4901n {vcm+0.125}
+ 6900n {vcm+0.125} 6901n {vcm+0.075}
+ 8900n {vcm+0.075} 8901n {vcm+0.025})

.control
save vsupply#branch vinp vinn valid rst_n xadc.track xadc.ph1 xadc.ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xadc.sh_hold_en xadc.one_reset xadc.one_exch xadc.sh_track_en xadc.one_sel_a xadc.two_reset xadc.two_exch xadc.track_e
+ xadc.hold xadc.sh_p xadc.sh_n xadc.one_p xadc.one_n xadc.two_p xadc.two_n
tran 0.5n 12.7u 0 1n uic
rusage time
wrdata adc.txt vinp vinn valid rst_n xadc.track xadc.ph1 xadc.ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xadc.sh_hold_en xadc.one_reset xadc.one_exch xadc.sh_track_en xadc.one_sel_a xadc.two_reset xadc.two_exch xadc.track_e vsupply#branch
+ xadc.hold xadc.sh_p xadc.sh_n xadc.one_p xadc.one_n xadc.two_p xadc.two_n
.endc
.end

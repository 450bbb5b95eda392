* stage one step response
* The run starts from zero (uic) because latches and floating plates leave the operating point undefined.
.options method=gear reltol=1e-4

* supply, references, bias
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vrefp_source vrefp_far 0 {vrefp}
rrefp vrefp_far vrefp_mid 100
lrefp vrefp_mid vrefp 1n
vrefn_source vrefn_far 0 {vrefn}
rrefn vrefn_far vrefn_mid 100
lrefn vrefn_mid vrefn 1n
vcm_source vcm_far 0 {vcm}
rcm vcm_far vcm_mid 100
lcm vcm_mid vcm 1n
vcmi_source vcmi_far 0 0.3
rcmi vcmi_far vcmi_mid 100
lcmi vcmi_mid vcmi 1n
xdec_refp_0 vrefp vss cap_cmim w=25.8u l=25.8u
xdec_refp_1 vrefp vss cap_cmim w=25.8u l=25.8u
xdec_refn_0 vrefn vss cap_cmim w=25.8u l=25.8u
xdec_refn_1 vrefn vss cap_cmim w=25.8u l=25.8u
xdec_vcm vcm vss cap_cmim w=25.8u l=25.8u
xdec_vcmi vcmi vss cap_cmim w=25.8u l=25.8u
ibias_source 0 ibias 10u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias ib_sh ib_one ib_two vdd vss bias
rspare_sh vdd_source ib_sh 1k

* clock and phases
vclock clock_source 0 pulse(0 {vdd} 100n 0.3n 0.3n 99.7n 200n)
xclock clock clock_source vdd vss sg13g2_buf_1
xphases clock ph1 ph1e ph2 ph2e vdd vss phases

* enables: exchange from the rising edge of the fourth cycle
vexch exch_source 0 pwl(0 0 700.5n 0 700.8n {vdd})
xbexch exch exch_source vdd vss sg13g2_buf_1
vhigh high_source 0 {vdd}
xbhigh high high_source vdd vss sg13g2_buf_1
xblow low 0 vdd vss sg13g2_buf_1

* full-scale steps, -0.45 V then +0.45 V differential in each exchange state
.param step=0.45
vinp inp_source 0 pwl(0 {vcm} 150n {vcm} 150.5n {vcm-step/2} 350n {vcm-step/2} 350.5n {vcm+step/2}
+ 550n {vcm+step/2} 550.5n {vcm-step/2} 750n {vcm-step/2} 750.5n {vcm+step/2})
vinn inn_source 0 pwl(0 {vcm} 150n {vcm} 150.5n {vcm+step/2} 350n {vcm+step/2} 350.5n {vcm-step/2}
+ 550n {vcm-step/2} 550.5n {vcm+step/2} 750n {vcm+step/2} 750.5n {vcm-step/2})
rinp inp_source in_p 500
rinn inn_source in_n 500
cinp in_p 0 1p
cinn in_n 0 1p

* stage one, with stage two as its load and its second input
xone in_p in_n two_p two_n one_p one_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e low high exch hi mid lo vdd vss stage_one
xtwo one_p one_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e low exch two_hi two_lo vdd vss stage_two

.csparam step={step} vref={vrefp-vrefn} vmid={vdd/2}

.control
save v(one_p) v(one_n) v(two_p) v(two_n) v(ph1e) v(ph2e) v(hi) v(mid) v(lo)
tran 0.5n 1010n uic
let residue = v(one_p) - v(one_n)
let residue_two = v(two_p) - v(two_n)
meas tran end_normal when v(ph1e)=vmid fall=1 td=550n
meas tran end_exchanged when v(ph1e)=vmid fall=1 td=950n
meas tran before_normal when v(ph1e)=vmid fall=1 td=350n
meas tran before_exchanged when v(ph1e)=vmid fall=1 td=750n
meas tran end_two when v(ph2e)=vmid fall=1 td=650n
let late_normal = end_normal - 10n
let late_exchanged = end_exchanged - 10n
meas tran r_normal find residue at=end_normal
meas tran r_exchanged find residue at=end_exchanged
meas tran r_normal_late find residue at=late_normal
meas tran r_exchanged_late find residue at=late_exchanged
meas tran r_normal_before find residue at=before_normal
meas tran r_exchanged_before find residue at=before_exchanged
meas tran r_two find residue_two at=end_two
meas tran hi_normal find v(hi) at=end_normal
meas tran lo_normal find v(lo) at=end_normal
let ideal = 2*step - vref
let residue_normal_mv = 1000*r_normal
let residue_exchanged_mv = 1000*r_exchanged
let step_normal_mv = 1000*(r_normal - r_normal_before)
let step_exchanged_mv = 1000*(r_exchanged - r_exchanged_before)
let error_normal_mv = 1000*(r_normal - ideal)
let error_exchanged_mv = 1000*(r_exchanged - ideal)
let drift_normal_mv = 1000*(r_normal - r_normal_late)
let drift_exchanged_mv = 1000*(r_exchanged - r_exchanged_late)
let error_two_mv = 1000*(r_two - (2*r_normal - vref))
print residue_normal_mv residue_exchanged_mv step_normal_mv step_exchanged_mv
print error_normal_mv error_exchanged_mv drift_normal_mv drift_exchanged_mv
print error_two_mv hi_normal lo_normal
.endc

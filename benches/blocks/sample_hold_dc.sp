* sample-and-hold on held dc inputs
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

* clock and phases
vclock clock_source 0 pulse(0 {vdd} 100n 0.3n 0.3n 99.7n 200n)
xclock clock clock_source vdd vss sg13g2_buf_1
xphases clock ph1 ph1e ph2 ph2e vdd vss phases

* track for two cycles, then hold; the gating is the top level's
vtrack_en track_en_source 0 pwl(0 {vdd} 400.5n {vdd} 400.8n 0)
vhold_en hold_en_source 0 pwl(0 0 300.5n 0 300.8n {vdd})
xbtrack_en track_en track_en_source vdd vss sg13g2_buf_1
xbhold_en hold_en hold_en_source vdd vss sg13g2_buf_1
xand_track track track_en ph2 vdd vss sg13g2_and2_1
xand_track_e track_e track_en ph2e vdd vss sg13g2_and2_1
xnor_hold hold track hold_en vdd vss sg13g2_nor2b_1
vhigh high_source 0 {vdd}
xbhigh high high_source vdd vss sg13g2_buf_1
xblow low 0 vdd vss sg13g2_buf_1

* dc input near full scale
.param input=0.45
vinp inp_source 0 {vcm+input/2}
vinn inn_source 0 {vcm-input/2}
rinp inp_source in_p 500
rinn inn_source in_n 500
cinp in_p 0 1p
cinn in_n 0 1p

* sample-and-hold, with stage one sampling it in ph2 as load
xsh in_p in_n sh_p sh_n sh_sum_p sh_sum_n sh_sum_p sh_sum_n sh_cm sh_cm vcm vcmi ib_sh track track_e hold ph1 ph2 vdd vss sample_hold
rspare_two vdd_source ib_two 1k
rbp vcm one_bp 500
rbn vcm one_bn 500
xone sh_p sh_n one_bp one_bn one_p one_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e low high low hi mid lo vdd vss stage_one
cwire_sh_p sh_p vss 8f $ estimate: s/h to stage one
cwire_sh_n sh_n vss 8f $ estimate: s/h to stage one

.csparam input={input} vcm={vcm} vmid={vdd/2}

.control
save v(sh_p) v(sh_n) v(ph1e) v(ph2e) v(hi) v(mid) v(lo) v(in_p) v(in_n)
tran 0.5n 910n uic
let held = v(sh_p) - v(sh_n)
let common = (v(sh_p) + v(sh_n))/2
let source = v(in_p) - v(in_n)
meas tran first_end when v(ph1e)=vmid fall=1 td=350n
meas tran load_end when v(ph2e)=vmid fall=1 td=450n
meas tran last_end when v(ph1e)=vmid fall=1 td=750n
let first_late = first_end - 10n
meas tran h_first find held at=first_end
meas tran h_first_late find held at=first_late
meas tran h_load find held at=load_end
meas tran h_last find held at=last_end
meas tran cm_first find common at=first_end
meas tran x_in find source at=first_end
meas tran mid_load find v(mid) at=600n
meas tran hi_load find v(hi) at=600n
let hold_error_mv = 1000*(h_first - x_in)
let hold_drift_mv = 1000*(h_first - h_first_late)
let load_error_mv = 1000*(h_load - x_in)
let droop_mv = 1000*(h_last - h_first)
let output_cm_error_mv = 1000*(cm_first - vcm)
print hold_error_mv hold_drift_mv load_error_mv droop_mv output_cm_error_mv mid_load hi_load
.endc

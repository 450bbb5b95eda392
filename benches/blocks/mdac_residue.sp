* mdac residue with its amplifier, both exchange states
* A 1 Tohm shunt on every node gives the floating plates a DC path, so the operating point converges.
.options method=gear reltol=1e-4 rshunt=1e12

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

* six cases after a warm-up cycle: d = +1, 0, -1 with normal roles, then exchanged
* Exch, up and down change just after the falling edge and the input in mid ph1, so each is steady while it is used.
vexch exch_source 0 pwl(0 0 802n 0 802.3n {vdd})
vup up_source 0 pwl(0 0 202n 0 202.3n {vdd} 402n {vdd} 402.3n 0 802n 0 802.3n {vdd} 1002n {vdd} 1002.3n 0)
vdown down_source 0 pwl(0 0 602n 0 602.3n {vdd} 802n {vdd} 802.3n 0 1202n 0 1202.3n {vdd})
xbexch exch exch_source vdd vss sg13g2_buf_1
xbup up up_source vdd vss sg13g2_buf_1
xbdown down down_source vdd vss sg13g2_buf_1
vhigh high_source 0 {vdd}
xbhigh high high_source vdd vss sg13g2_buf_1
xblow low 0 vdd vss sg13g2_buf_1
.param x1=0.2 x2=0.05 x3=-0.2 x4=0.2 x5=-0.05 x6=-0.2
vinp inp_source 0 pwl(0 {vcm} 150n {vcm} 150.5n {vcm+x1/2} 350n {vcm+x1/2} 350.5n {vcm+x2/2} 550n {vcm+x2/2}
+ 550.5n {vcm+x3/2} 750n {vcm+x3/2} 750.5n {vcm+x4/2} 950n {vcm+x4/2} 950.5n {vcm+x5/2} 1150n {vcm+x5/2} 1150.5n {vcm+x6/2})
vinn inn_source 0 pwl(0 {vcm} 150n {vcm} 150.5n {vcm-x1/2} 350n {vcm-x1/2} 350.5n {vcm-x2/2} 550n {vcm-x2/2}
+ 550.5n {vcm-x3/2} 750n {vcm-x3/2} 750.5n {vcm-x4/2} 950n {vcm-x4/2} 950.5n {vcm-x5/2} 1150n {vcm-x5/2} 1150.5n {vcm-x6/2})
rinp inp_source ina_p 500
rinn inn_source ina_n 500
cinp ina_p 0 1p
cinn ina_n 0 1p
rinbp vcm inb_p 500
rinbn vcm inb_n 500

* mdac and amplifier under test, stage one phases
xmdac ina_p ina_n inb_p inb_n sum_p sum_n out_p out_n vrefp vrefn vcmi ph2 ph2e ph1 low high low exch up down vdd vss mdac
xota sum_n sum_p out_p out_n vcm ph1 ph2 ph2 ib_one cm cm vdd vss ota cc=12

* next stage as load
xload out_p out_n load_p load_n load_sum_p load_sum_n load_sum_p load_sum_n load_cm load_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e low low load_hi load_lo vdd vss stage_two

.csparam x1={x1} x2={x2} x3={x3} x4={x4} x5={x5} x6={x6} vref={vrefp-vrefn}

.control
save v(out_p) v(out_n)
tran 0.5n 1400n
let residue = v(out_p) - v(out_n)
meas tran r1 find residue at=399n
meas tran r2 find residue at=599n
meas tran r3 find residue at=799n
meas tran r4 find residue at=999n
meas tran r5 find residue at=1199n
meas tran r6 find residue at=1399n
let err_normal_up_mv = 1000*(r1 - (2*x1 - vref))
let err_normal_zero_mv = 1000*(r2 - 2*x2)
let err_normal_down_mv = 1000*(r3 - (2*x3 + vref))
let err_exchanged_up_mv = 1000*(r4 - (2*x4 - vref))
let err_exchanged_zero_mv = 1000*(r5 - 2*x5)
let err_exchanged_down_mv = 1000*(r6 - (2*x6 + vref))
print err_normal_up_mv err_normal_zero_mv err_normal_down_mv
print err_exchanged_up_mv err_exchanged_zero_mv err_exchanged_down_mv

* The roles swap between the two halves, so a ratio Cs/Cf = 1 + e moves the residue by
* 2e(x - d vref) between them, with the amplifier's offset and gain loss common to both.
let ratio_up_pct = 100*(r1 - r4)/(2*(x1 - vref))
let ratio_down_pct = 100*(r3 - r6)/(2*(x3 + vref))
let ratio_error_pct = (ratio_up_pct + ratio_down_pct)/2
let residue_offset_mv = 1000*(r2 + r5)/2
echo "ratio_error_pct = $&ratio_error_pct"
echo "residue_offset_mv = $&residue_offset_mv"
.endc

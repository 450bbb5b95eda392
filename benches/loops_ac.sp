loops_ac: loop gain of stage two in amplify and of the sample-and-hold in hold, each loaded by stage one sampling

* The two amplifiers have their own supply, reference and bias networks, joined
* only at ideal sources, so that both loops can be swept at once.

* sources, ramped together for the transient
vsupply vdd_s 0 dc {vdd} pwl(0 0 20n {vdd})
vrefp_source vrefp_s 0 dc {vrefp} pwl(0 0 20n {vrefp})
vrefn_source vrefn_s 0 dc {vrefn} pwl(0 0 20n {vrefn})
vcm_source vcm_s 0 dc {vcm} pwl(0 0 20n {vcm})
vcmi_source vcmi_s 0 dc 0.3 pwl(0 0 20n 0.3)
.param input_step=0
vin_p in_p_s 0 dc {vcm+0.025+input_step/2} pwl(0 0 20n {vcm+0.025+input_step/2})
vin_n in_n_s 0 dc {vcm-0.025-input_step/2} pwl(0 0 20n {vcm-0.025-input_step/2})

* The dc levels are those of the measured state: ph2 high, the sample-and-hold
* holding. The transient needs no operating point: it ramps the supply with every
* phase high, where the summing nodes sit at vcmi, waits there while the bias
* settles, then runs ph1 from 451 ns (stage one amplifies, stage two samples, the
* sample-and-hold tracks) and ph2 from 544 ns.
vph1 ph1_s 0 dc 0 pwl(0 0 20n {vdd} 539.5n {vdd} 540n 0)
vph1e ph1e_s 0 dc 0 pwl(0 0 20n {vdd} 538.5n {vdd} 539n 0)
vph2 ph2_s 0 dc {vdd} pwl(0 0 20n {vdd} 450.5n {vdd} 451n 0 543.5n 0 544n {vdd})
vph2e ph2e_s 0 dc {vdd} pwl(0 0 20n {vdd} 449.5n {vdd} 450n 0 543.5n 0 544n {vdd})
vtrack track_s 0 dc 0 pwl(0 0 20n {vdd} 540.5n {vdd} 541n 0)
vtrack_e track_e_s 0 dc 0 pwl(0 0 20n {vdd} 539.5n {vdd} 540n 0)
vhold hold_s 0 dc {vdd} pwl(0 0 20n {vdd} 450.5n {vdd} 451n 0 543.5n 0 544n {vdd})
vhigh high_s 0 dc {vdd} pwl(0 0 20n {vdd})

* stage two's supply, references, bias
rsupply_two vdd_s vdd_two 1
rrefp_two vrefp_s vrefp_two_l 100
lrefp_two vrefp_two_l vrefp_two 1n
rrefn_two vrefn_s vrefn_two_l 100
lrefn_two vrefn_two_l vrefn_two 1n
rvcm_two vcm_s vcm_two_l 100
lvcm_two vcm_two_l vcm_two 1n
rvcmi_two vcmi_s vcmi_two_l 100
lvcmi_two vcmi_two_l vcmi_two 1n
cdecouple_vdd_two vdd_two 0 4p
cdecouple_refp_two vrefp_two 0 4p
cdecouple_refn_two vrefn_two 0 4p
cdecouple_vcm_two vcm_two 0 2p
cdecouple_vcmi_two vcmi_two 0 2p
ibias_two_source 0 ibias_two 10u
ribias_two ibias_two 0 10meg
cibias_two ibias_two 0 1p
xbias_two ibias_two ib_sh_spare ib_one_two ib_two vdd_two 0 bias
rspare_sh vdd_two ib_sh_spare 1k
rph1_two ph1_s ph1_two 50
rph1e_two ph1e_s ph1e_two 50
rph2_two ph2_s ph2_two 50
rph2e_two ph2e_s ph2e_two 50
rin_two_p in_p_s in_two_p 500
rin_two_n in_n_s in_two_n 500

* stage two amplifying into stage one, which samples it
xtwo one_p one_n two_p two_n two_sum_p two_sum_n two_gate_p two_gate_n two_cms two_cmg
+ vrefp_two vrefn_two vcm_two vcmi_two ib_two ph1_two ph1e_two ph2_two ph2e_two 0 0 two_hi two_lo vdd_two 0 stage_two
xone in_two_p in_two_n two_p two_n one_p one_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm
+ vrefp_two vrefn_two vcm_two vcmi_two ib_one_two ph1_two ph1e_two ph2_two ph2e_two 0 0 0 one_hi one_mid one_lo vdd_two 0 stage_one
cwire_one_p one_p 0 10f $ estimate: stage one to stage two, 80 um
cwire_one_n one_n 0 10f $ estimate: stage one to stage two, 80 um
cwire_two_p two_p 0 12f $ estimate: stage two back to stage one, 100 um
cwire_two_n two_n 0 12f $ estimate: stage two back to stage one, 100 um

* sample-and-hold's supply, references, bias
rsupply_hold vdd_s vdd_hold 1
rrefp_hold vrefp_s vrefp_hold_l 100
lrefp_hold vrefp_hold_l vrefp_hold 1n
rrefn_hold vrefn_s vrefn_hold_l 100
lrefn_hold vrefn_hold_l vrefn_hold 1n
rvcm_hold vcm_s vcm_hold_l 100
lvcm_hold vcm_hold_l vcm_hold 1n
rvcmi_hold vcmi_s vcmi_hold_l 100
lvcmi_hold vcmi_hold_l vcmi_hold 1n
cdecouple_vdd_hold vdd_hold 0 4p
cdecouple_refp_hold vrefp_hold 0 4p
cdecouple_refn_hold vrefn_hold 0 4p
cdecouple_vcm_hold vcm_hold 0 2p
cdecouple_vcmi_hold vcmi_hold 0 2p
ibias_hold_source 0 ibias_hold 10u
ribias_hold ibias_hold 0 10meg
cibias_hold ibias_hold 0 1p
xbias_hold ibias_hold ib_sh ib_one_hold ib_two_spare vdd_hold 0 bias
rspare_two vdd_hold ib_two_spare 1k
rph1_hold ph1_s ph1_hold 50
rph1e_hold ph1e_s ph1e_hold 50
rph2_hold ph2_s ph2_hold 50
rph2e_hold ph2e_s ph2e_hold 50
rtrack track_s track 50
rtrack_e track_e_s track_e 50
rhold hold_s hold 50
rhigh high_s high 50
rin_hold_p in_p_s in_hold_p 500
rin_hold_n in_n_s in_hold_n 500

* sample-and-hold holding the input into stage one, which samples it
xsh in_hold_p in_hold_n sh_p sh_n sh_sum_p sh_sum_n sh_gate_p sh_gate_n sh_cms sh_cmg vcm_hold vcmi_hold ib_sh
+ track track_e hold ph1_hold ph2_hold vdd_hold 0 sample_hold
xload sh_p sh_n vcm_hold vcm_hold load_p load_n load_sum_p load_sum_n load_sum_p load_sum_n load_cm load_cm
+ vrefp_hold vrefn_hold vcm_hold vcmi_hold ib_one_hold ph1_hold ph1e_hold ph2_hold ph2e_hold 0 high 0
+ load_hi load_mid load_lo vdd_hold 0 stage_one
cwire_sh_p sh_p 0 8f $ estimate: sample-and-hold to stage one, 60 um
cwire_sh_n sh_n 0 8f $ estimate: sample-and-hold to stage one, 60 um

* While the bias settles, the outputs are held at vcm and each common-mode sense node
* at its amplifier's vbn, which leaves the sense capacitors with the charge of a
* settled refresh. With the phases alone that charge would be set by the amplifiers
* fighting the refresh switches.
vinit init 0 dc 0 pwl(0 {vdd} 447n {vdd} 448n 0)
sinit_two_p two_p vcm_two init 0 init_switch
sinit_two_n two_n vcm_two init 0 init_switch
sinit_two_cms two_cms xtwo.xota.vbn init 0 init_switch
sinit_one_p one_p vcm_two init 0 init_switch
sinit_one_n one_n vcm_two init 0 init_switch
sinit_one_cm one_cm xone.xota_vbn init 0 init_switch
sinit_sh_p sh_p vcm_hold init 0 init_switch
sinit_sh_n sh_n vcm_hold init 0 init_switch
sinit_sh_cms sh_cms xsh.xota.vbn init 0 init_switch
sinit_load_p load_p vcm_hold init 0 init_switch
sinit_load_n load_n vcm_hold init 0 init_switch
sinit_load_cm load_cm xload.xota_vbn init 0 init_switch
.model init_switch sw vt={vdd/2} ron=100 roff=1e15

* both stage-one copies sample in this phase, so their comparators track and their top
* plates float; in the sweeps rshunt alone would set them from the devices' leakage
rfloat_one_hi_p xone.xhi_top_p vrefn_two 1g
rfloat_one_hi_n xone.xhi_top_n vrefn_two 1g
rfloat_one_mid_p xone.xmid_top_p vrefn_two 1g
rfloat_one_mid_n xone.xmid_top_n vrefn_two 1g
rfloat_one_lo_p xone.xlo_top_p vrefn_two 1g
rfloat_one_lo_n xone.xlo_top_n vrefn_two 1g
rfloat_load_hi_p xload.xhi_top_p vrefn_hold 1g
rfloat_load_hi_n xload.xhi_top_n vrefn_hold 1g
rfloat_load_mid_p xload.xmid_top_p vrefn_hold 1g
rfloat_load_mid_n xload.xmid_top_n vrefn_hold 1g
rfloat_load_lo_p xload.xlo_top_p vrefn_hold 1g
rfloat_load_lo_n xload.xlo_top_n vrefn_hold 1g

* Stage two's comparators fire in its amplify phase with both plates on vrefn, so at dc
* each StrongARM latch sits on its balanced, unstable point, which the sweeps' operating
* point cannot solve from zero. A 1 Mohm pull on one latch node decides it; the outputs
* are forced anyway.
rtilt_two_hi xtwo.xhi.above 0 1meg
rtilt_two_lo xtwo.xlo.above 0 1meg

* The comparator outputs are forced to the codes of a small residue and of the
* held input (d = 0). A latch left metastable at dc would leave the dac switches
* half on.
vtwo_hi two_hi 0 0
vtwo_lo two_lo 0 dc {vdd} pwl(0 0 20n {vdd})
vone_hi one_hi 0 0
vone_mid one_mid 0 dc {vdd} pwl(0 0 20n {vdd})
vone_lo one_lo 0 dc {vdd} pwl(0 0 20n {vdd})
vload_hi load_hi 0 0
vload_mid load_mid 0 dc {vdd} pwl(0 0 20n {vdd})
vload_lo load_lo 0 dc {vdd} pwl(0 0 20n {vdd})

* loop breaks, voltage and current injection
vbreak_two_p two_gate_p two_sum_p dc 0 ac 0
vbreak_two_n two_gate_n two_sum_n dc 0 ac 0
vbreak_two_cm two_cmg two_cms dc 0 ac 0
ibreak_two_p 0 two_gate_p dc 0 ac 0
ibreak_two_n 0 two_gate_n dc 0 ac 0
ibreak_two_cm 0 two_cmg dc 0 ac 0
vbreak_sh_p sh_gate_p sh_sum_p dc 0 ac 0
vbreak_sh_n sh_gate_n sh_sum_n dc 0 ac 0
vbreak_sh_cm sh_cmg sh_cms dc 0 ac 0
ibreak_sh_p 0 sh_gate_p dc 0 ac 0
ibreak_sh_n 0 sh_gate_n dc 0 ac 0
ibreak_sh_cm 0 sh_cmg dc 0 ac 0

* The summing and sense nodes of both amplifiers float, and so do the sense nodes
* of the sampling loads. For the operating point of the sweeps these paths hold them
* at the values that the transient reaches at its end. At 1 MH they carry next to no
* current in the transient, and they become 1 TH for the sweeps.
* The summing paths follow only the differential output and hold the summing common
* mode at a fixed level, and the sense paths follow a fifth of the output common mode.
* Paths that followed the outputs in full let an output near 0 V pull its inputs or
* its common-mode control below ground, which gave gmin stepping a latched branch
* that ends before gmin reaches zero (at slow_cold and at tt).
vshift_two_p level_two_p 0 0
ehalf_two_p shifted_two_p level_two_p poly(2) two_p 0 two_n 0 0 0.5 -0.5
ldc_two_p shifted_two_p two_sum_p 1e6
vshift_two_n level_two_n 0 0
ehalf_two_n shifted_two_n level_two_n poly(2) two_p 0 two_n 0 0 -0.5 0.5
ldc_two_n shifted_two_n two_sum_n 1e6
efollow_two follow_two 0 poly(2) two_p 0 two_n 0 0 0.1 0.1
vshift_two_cm shifted_two_cm follow_two 0
ldc_two_cm shifted_two_cm two_cms 1e6
efollow_one follow_one 0 poly(2) one_p 0 one_n 0 0 0.1 0.1
vshift_one_cm shifted_one_cm follow_one 0
ldc_one_cm shifted_one_cm one_cm 1e6
vshift_sh_p level_sh_p 0 0
ehalf_sh_p shifted_sh_p level_sh_p poly(2) sh_p 0 sh_n 0 0 0.5 -0.5
ldc_sh_p shifted_sh_p sh_sum_p 1e6
vshift_sh_n level_sh_n 0 0
ehalf_sh_n shifted_sh_n level_sh_n poly(2) sh_p 0 sh_n 0 0 -0.5 0.5
ldc_sh_n shifted_sh_n sh_sum_n 1e6
efollow_sh follow_sh 0 poly(2) sh_p 0 sh_n 0 0 0.1 0.1
vshift_sh_cm shifted_sh_cm follow_sh 0
ldc_sh_cm shifted_sh_cm sh_cms 1e6
efollow_load follow_load 0 poly(2) load_p 0 load_n 0 0 0.1 0.1
vshift_load_cm shifted_load_cm follow_load 0
ldc_load_cm shifted_load_cm load_cm 1e6

* The bench (isavex.loop_ac) runs the transient alone first and then gives each sweep's
* operating point nodesets at its end state, because from zero neither gmin nor source
* stepping finds it at every corner with the drawn stage one as load. ngspice then tries the
* iteration, gmin stepping and source stepping in turn, and keepopinfo keeps the point.
* gminfactor caps each dynamic gmin step at a factor of 3 instead of 10. Gmin stepping would
* fail at its last step on the comparators' floating plates, which rshunt gives a dc path.
.options rshunt=1e12 itl2=200 keepopinfo gminfactor=3
* bias lines precharged for the transient, which still takes 400 ns to settle them
.ic v(ibias_two)=0.6 v(xbias_two.gate_bottom)=0.41 v(ibias_hold)=0.6 v(xbias_hold.gate_bottom)=0.41

.control
save two_p two_n two_sum_p two_sum_n two_cms one_p one_n one_cm vcm_two
save sh_p sh_n sh_sum_p sh_sum_n sh_cms load_p load_n load_cm

tran 1n 634n uic
let end_two_p = -1e3
let end_two_n = -1e3
let end_two_sum_p = -1e3
let end_two_sum_n = -1e3
let end_two_cms = -1e3
let end_one_p = -1e3
let end_one_n = -1e3
let end_one_cm = -1e3
let end_sh_p = -1e3
let end_sh_n = -1e3
let end_sh_sum_p = -1e3
let end_sh_sum_n = -1e3
let end_sh_cms = -1e3
let end_load_p = -1e3
let end_load_n = -1e3
let end_load_cm = -1e3
meas tran end_two_p find v(two_p) at=633n
meas tran end_two_n find v(two_n) at=633n
meas tran end_two_sum_p find v(two_sum_p) at=633n
meas tran end_two_sum_n find v(two_sum_n) at=633n
meas tran end_two_cms find v(two_cms) at=633n
meas tran end_one_p find v(one_p) at=633n
meas tran end_one_n find v(one_n) at=633n
meas tran end_one_cm find v(one_cm) at=633n
meas tran end_sh_p find v(sh_p) at=633n
meas tran end_sh_n find v(sh_n) at=633n
meas tran end_sh_sum_p find v(sh_sum_p) at=633n
meas tran end_sh_sum_n find v(sh_sum_n) at=633n
meas tran end_sh_cms find v(sh_cms) at=633n
meas tran end_load_p find v(load_p) at=633n
meas tran end_load_n find v(load_n) at=633n
meas tran end_load_cm find v(load_cm) at=633n
let end_vcm = -1e3
meas tran end_vcm find v(vcm_two) at=633n
let found = (end_two_p gt -1e3) & (end_two_n gt -1e3) & (end_two_sum_p gt -1e3) & (end_two_sum_n gt -1e3)
let found = found & (end_two_cms gt -1e3) & (end_one_p gt -1e3) & (end_one_n gt -1e3) & (end_one_cm gt -1e3)
let found = found & (end_sh_p gt -1e3) & (end_sh_n gt -1e3) & (end_sh_sum_p gt -1e3) & (end_sh_sum_n gt -1e3)
let found = found & (end_sh_cms gt -1e3) & (end_load_p gt -1e3) & (end_load_n gt -1e3) & (end_load_cm gt -1e3)
let found = found & (end_vcm gt -1e3)
let shift_two_p = end_two_sum_p - (end_two_p - end_two_n)/2
let shift_two_n = end_two_sum_n + (end_two_p - end_two_n)/2
let shift_two_cm = end_two_cms - (end_two_p + end_two_n)/10
let shift_one_cm = end_one_cm - (end_one_p + end_one_n)/10
let shift_sh_p = end_sh_sum_p - (end_sh_p - end_sh_n)/2
let shift_sh_n = end_sh_sum_n + (end_sh_p - end_sh_n)/2
let shift_sh_cm = end_sh_cms - (end_sh_p + end_sh_n)/10
let shift_load_cm = end_load_cm - (end_load_p + end_load_n)/10

* Each sweep starts from a circuit set up afresh, because an operating point solved
* after another keeps its pivot order and then fails to converge at some corners.
* A point left by the transient fallback is no dc solution and shows as a voltage
* across the inductors, so nothing is printed then.
* The analysis time is printed before each reset, which restarts its count.
rusage time
reset
setplot tran1
optran 0 1 1 1n 5n 0
alter vshift_two_p dc = $&shift_two_p
alter vshift_two_n dc = $&shift_two_n
alter vshift_two_cm dc = $&shift_two_cm
alter vshift_one_cm dc = $&shift_one_cm
alter vshift_sh_p dc = $&shift_sh_p
alter vshift_sh_n dc = $&shift_sh_n
alter vshift_sh_cm dc = $&shift_sh_cm
alter vshift_load_cm dc = $&shift_load_cm
alter ldc_two_p = 1e12
alter ldc_two_n = 1e12
alter ldc_two_cm = 1e12
alter ldc_one_cm = 1e12
alter ldc_sh_p = 1e12
alter ldc_sh_n = 1e12
alter ldc_sh_cm = 1e12
alter ldc_load_cm = 1e12
alter @vbreak_two_p[acmag] = 0.5
alter @vbreak_two_n[acmag] = 0.5
alter @vbreak_two_n[acphase] = 180
alter @vbreak_two_cm[acmag] = 1
alter @vbreak_sh_p[acmag] = 0.5
alter @vbreak_sh_n[acmag] = 0.5
alter @vbreak_sh_n[acphase] = 180
alter @vbreak_sh_cm[acmag] = 1
ac dec 20 10 10g
let two_voltage = -(v(two_sum_p) - v(two_sum_n))/(v(two_gate_p) - v(two_gate_n))
let two_cm_voltage = -v(two_cms)/v(two_cmg)
let sh_voltage = -(v(sh_sum_p) - v(sh_sum_n))/(v(sh_gate_p) - v(sh_gate_n))
let sh_cm_voltage = -v(sh_cms)/v(sh_cmg)

rusage time
reset
setplot tran1
optran 0 1 1 1n 5n 0
alter vshift_two_p dc = $&shift_two_p
alter vshift_two_n dc = $&shift_two_n
alter vshift_two_cm dc = $&shift_two_cm
alter vshift_one_cm dc = $&shift_one_cm
alter vshift_sh_p dc = $&shift_sh_p
alter vshift_sh_n dc = $&shift_sh_n
alter vshift_sh_cm dc = $&shift_sh_cm
alter vshift_load_cm dc = $&shift_load_cm
alter ldc_two_p = 1e12
alter ldc_two_n = 1e12
alter ldc_two_cm = 1e12
alter ldc_one_cm = 1e12
alter ldc_sh_p = 1e12
alter ldc_sh_n = 1e12
alter ldc_sh_cm = 1e12
alter ldc_load_cm = 1e12
alter @ibreak_two_p[acmag] = 0.5
alter @ibreak_two_n[acmag] = 0.5
alter @ibreak_two_n[acphase] = 180
alter @ibreak_two_cm[acmag] = 1
alter @ibreak_sh_p[acmag] = 0.5
alter @ibreak_sh_n[acmag] = 0.5
alter @ibreak_sh_n[acphase] = 180
alter @ibreak_sh_cm[acmag] = 1
ac dec 20 10 10g

* Middlebrook's loop gain from the voltage and current injections
let returned = i(vbreak_two_p) - i(vbreak_two_n)
let current = returned/(1 - returned)
let two_loop = (ac1.two_voltage*current - 1)/(ac1.two_voltage + current + 2)
let returned = i(vbreak_two_cm)
let current = returned/(1 - returned)
let two_cm_loop = (ac1.two_cm_voltage*current - 1)/(ac1.two_cm_voltage + current + 2)
let returned = i(vbreak_sh_p) - i(vbreak_sh_n)
let current = returned/(1 - returned)
let sh_loop = (ac1.sh_voltage*current - 1)/(ac1.sh_voltage + current + 2)
let returned = i(vbreak_sh_cm)
let current = returned/(1 - returned)
let sh_cm_loop = (ac1.sh_cm_voltage*current - 1)/(ac1.sh_cm_voltage + current + 2)

let two_db = db(two_loop)
let two_phase = 180/pi*cph(two_loop)
let two_phase = two_phase - 360*floor((two_phase[0] + 180)/360)
let two_unity_hz = -1
let two_unity_phase = -1e3
meas ac two_unity_hz when two_db=0
meas ac two_unity_phase find two_phase when two_db=0

let two_cm_db = db(two_cm_loop)
let two_cm_phase = 180/pi*cph(two_cm_loop)
let two_cm_phase = two_cm_phase - 360*floor((two_cm_phase[0] + 180)/360)
let two_cm_unity_hz = -1
let two_cm_unity_phase = -1e3
meas ac two_cm_unity_hz when two_cm_db=0
meas ac two_cm_unity_phase find two_cm_phase when two_cm_db=0

let sh_db = db(sh_loop)
let sh_phase = 180/pi*cph(sh_loop)
let sh_phase = sh_phase - 360*floor((sh_phase[0] + 180)/360)
let sh_unity_hz = -1
let sh_unity_phase = -1e3
meas ac sh_unity_hz when sh_db=0
meas ac sh_unity_phase find sh_phase when sh_db=0

let sh_cm_db = db(sh_cm_loop)
let sh_cm_phase = 180/pi*cph(sh_cm_loop)
let sh_cm_phase = sh_cm_phase - 360*floor((sh_cm_phase[0] + 180)/360)
let sh_cm_unity_hz = -1
let sh_cm_unity_phase = -1e3
meas ac sh_cm_unity_hz when sh_cm_db=0
meas ac sh_cm_unity_phase find sh_cm_phase when sh_cm_db=0

* operating points of the two sweeps against the transient
let path = vector(16)
let path[0] = abs(op1.shifted_two_p - op1.two_sum_p)
let path[1] = abs(op1.shifted_two_n - op1.two_sum_n)
let path[2] = abs(op1.shifted_two_cm - op1.two_cms)
let path[3] = abs(op1.shifted_one_cm - op1.one_cm)
let path[4] = abs(op1.shifted_sh_p - op1.sh_sum_p)
let path[5] = abs(op1.shifted_sh_n - op1.sh_sum_n)
let path[6] = abs(op1.shifted_sh_cm - op1.sh_cms)
let path[7] = abs(op1.shifted_load_cm - op1.load_cm)
let path[8] = abs(op2.shifted_two_p - op2.two_sum_p)
let path[9] = abs(op2.shifted_two_n - op2.two_sum_n)
let path[10] = abs(op2.shifted_two_cm - op2.two_cms)
let path[11] = abs(op2.shifted_one_cm - op2.one_cm)
let path[12] = abs(op2.shifted_sh_p - op2.sh_sum_p)
let path[13] = abs(op2.shifted_sh_n - op2.sh_sum_n)
let path[14] = abs(op2.shifted_sh_cm - op2.sh_cms)
let path[15] = abs(op2.shifted_load_cm - op2.load_cm)
let shifts = vector(12)
let shifts[0] = abs(op1.two_p - tran1.end_two_p)
let shifts[1] = abs(op1.two_n - tran1.end_two_n)
let shifts[2] = abs(op1.two_sum_p - tran1.end_two_sum_p)
let shifts[3] = abs(op1.two_sum_n - tran1.end_two_sum_n)
let shifts[4] = abs(op1.two_cms - tran1.end_two_cms)
let shifts[5] = abs(op1.one_cm - tran1.end_one_cm)
let shifts[6] = abs(op1.sh_p - tran1.end_sh_p)
let shifts[7] = abs(op1.sh_n - tran1.end_sh_n)
let shifts[8] = abs(op1.sh_sum_p - tran1.end_sh_sum_p)
let shifts[9] = abs(op1.sh_sum_n - tran1.end_sh_sum_n)
let shifts[10] = abs(op1.sh_cms - tran1.end_sh_cms)
let shifts[11] = abs(op1.load_cm - tran1.end_load_cm)
let sweeps_agree = abs(op1.two_p - op2.two_p) + abs(op1.sh_p - op2.sh_p)

if tran1.found & (vecmax(path) lt 1e-6) & (sweeps_agree lt 1e-6)
  let op_shift_mv = vecmax(shifts)*1e3
  let stage_two_residue_mv = (tran1.end_two_p - tran1.end_two_n)*1e3
  let hold_output_mv = (tran1.end_sh_p - tran1.end_sh_n)*1e3
  let stage_two_cm_mv = ((tran1.end_two_p + tran1.end_two_n)/2 - tran1.end_vcm)*1e3
  let hold_cm_mv = ((tran1.end_sh_p + tran1.end_sh_n)/2 - tran1.end_vcm)*1e3
  echo "stage_two_residue_mv = $&stage_two_residue_mv"
  echo "stage_two_output_cm_mv = $&stage_two_cm_mv"
  echo "hold_output_mv = $&hold_output_mv"
  echo "hold_output_cm_mv = $&hold_cm_mv"
  echo "op_shift_mv = $&op_shift_mv"
  if (two_unity_hz gt 0) & (two_unity_phase gt -1e3)
    let stage_two_unity_mhz = two_unity_hz/1e6
    let stage_two_pm_deg = 180 + two_unity_phase
    echo "stage_two_unity_mhz = $&stage_two_unity_mhz"
    echo "stage_two_pm_deg = $&stage_two_pm_deg"
  end
  if (two_cm_unity_hz gt 0) & (two_cm_unity_phase gt -1e3)
    let stage_two_cm_unity_mhz = two_cm_unity_hz/1e6
    let stage_two_cm_pm_deg = 180 + two_cm_unity_phase
    echo "stage_two_cm_unity_mhz = $&stage_two_cm_unity_mhz"
    echo "stage_two_cm_pm_deg = $&stage_two_cm_pm_deg"
  end
  if (sh_unity_hz gt 0) & (sh_unity_phase gt -1e3)
    let hold_unity_mhz = sh_unity_hz/1e6
    let hold_pm_deg = 180 + sh_unity_phase
    echo "hold_unity_mhz = $&hold_unity_mhz"
    echo "hold_pm_deg = $&hold_pm_deg"
  end
  if (sh_cm_unity_hz gt 0) & (sh_cm_unity_phase gt -1e3)
    let hold_cm_unity_mhz = sh_cm_unity_hz/1e6
    let hold_cm_pm_deg = 180 + sh_cm_unity_phase
    echo "hold_cm_unity_mhz = $&hold_cm_unity_mhz"
    echo "hold_cm_pm_deg = $&hold_cm_pm_deg"
  end
end
rusage time
.endc
.end

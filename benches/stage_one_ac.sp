stage_one_ac: loop gain of stage one in amplify, differential and common mode, loaded by stage two sampling

* the levels that the stage one configuration does not list
.include ../cells/bias.sp
.include ../cells/stage_two.sp
.include ../cells/mdac.sp
.include ../cells/ota.sp
.include ../cells/comparator.sp

* supply, references, bias, ramped together for the transient
vsupply vdd_s 0 dc {vdd} pwl(0 0 20n {vdd})
rsupply vdd_s vdd 1
vrefp_source vrefp_s 0 dc {vrefp} pwl(0 0 20n {vrefp})
rrefp vrefp_s vrefp_l 100
lrefp vrefp_l vrefp 1n
vrefn_source vrefn_s 0 dc {vrefn} pwl(0 0 20n {vrefn})
rrefn vrefn_s vrefn_l 100
lrefn vrefn_l vrefn 1n
vcm_source vcm_s 0 dc {vcm} pwl(0 0 20n {vcm})
rvcm vcm_s vcm_l 100
lvcm vcm_l vcm 1n
vcmi_source vcmi_s 0 dc 0.3 pwl(0 0 20n 0.3)
rvcmi vcmi_s vcmi_l 100
lvcmi vcmi_l vcmi 1n
ibias_source 0 ibias 10u
ribias ibias 0 10meg
cibias ibias 0 1p
xbias ibias ib_sh ib_one ib_two vdd 0 bias
rspare_sh vdd ib_sh 1k

* on-chip decoupling, as in the top level
cdecouple_vdd vdd 0 4p
cdecouple_refp vrefp 0 4p
cdecouple_refn vrefn 0 4p
cdecouple_vcm vcm 0 2p
cdecouple_vcmi vcmi 0 2p

* The dc levels are those of amplify. The transient needs no operating point: it
* ramps the supply with both phases high, where the summing nodes sit at vcmi, waits
* there while the bias settles, then runs one sampling phase from 453 ns and one
* amplify phase from 544 ns.
vph1 ph1_s 0 dc {vdd} pwl(0 0 20n {vdd} 453n {vdd} 453.5n 0 543.5n 0 544n {vdd})
vph1e ph1e_s 0 dc {vdd} pwl(0 0 20n {vdd} 452n {vdd} 452.5n 0 543.5n 0 544n {vdd})
vph2 ph2_s 0 dc 0 pwl(0 0 20n {vdd} 540.5n {vdd} 541n 0)
vph2e ph2e_s 0 dc 0 pwl(0 0 20n {vdd} 539.5n {vdd} 540n 0)
rph1 ph1_s ph1 50
rph1e ph1e_s ph1e 50
rph2 ph2_s ph2 50
rph2e ph2e_s ph2e 50

* held input, 50 mV differential; input_step moves it for the perturbed runs
.param input_step=0
vin_p in_p_s 0 dc {vcm+0.025+input_step/2} pwl(0 0 20n {vcm+0.025+input_step/2})
vin_n in_n_s 0 dc {vcm-0.025-input_step/2} pwl(0 0 20n {vcm-0.025-input_step/2})
rin_p in_p_s in_p 500
rin_n in_n_s in_n 500

xone in_p in_n two_p two_n out_p out_n sum_p sum_n gate_p gate_n cms cmg vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e 0 vdd 0 one_hi one_mid one_lo vdd 0 stage_one
xtwo out_p out_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e 0 0 two_hi two_lo vdd 0 stage_two
cwire_out_p out_p 0 10f $ estimate: stage one to stage two, 80 um
cwire_out_n out_n 0 10f $ estimate: stage one to stage two, 80 um
cwire_two_p two_p 0 12f $ estimate: stage two back to stage one, 100 um
cwire_two_n two_n 0 12f $ estimate: stage two back to stage one, 100 um

* While the bias settles, the outputs are held at vcm and each common-mode sense node
* at its amplifier's vbn, which leaves the sense capacitors with the charge of a
* settled refresh. With the phases alone that charge would be set by the amplifiers
* fighting the refresh switches.
vinit init 0 dc 0 pwl(0 0 50n 0 51n {vdd} 450n {vdd} 451n 0)
sinit_out_p out_p vcm init 0 init_switch
sinit_out_n out_n vcm init 0 init_switch
sinit_cms cms xone.xota_vbn init 0 init_switch
sinit_two_p two_p vcm init 0 init_switch
sinit_two_n two_n vcm init 0 init_switch
sinit_two_cm two_cm xtwo.xota.vbn init 0 init_switch
.model init_switch sw vt={vdd/2} ron=100 roff=1e15

* stage two's comparators track in this phase, so their top plates float; in the sweeps
* rshunt alone would set them from the devices' leakage
rfloat_hi_p xtwo.xhi.top_p vrefn 1g
rfloat_hi_n xtwo.xhi.top_n vrefn 1g
rfloat_lo_p xtwo.xlo.top_p vrefn 1g
rfloat_lo_n xtwo.xlo.top_n vrefn 1g

* Stage one's comparators fire in amplify with both plates on vrefn, so at dc each StrongARM
* latch sits on its balanced, unstable point, which the sweeps' operating point cannot solve
* from zero. A 1 Mohm pull on one latch node decides it; the outputs are forced anyway.
rtilt_hi xone.xhi_above 0 1meg
rtilt_mid xone.xmid_above 0 1meg
rtilt_lo xone.xlo_above 0 1meg

* The comparator outputs are forced to the codes of the held input and residue
* (d = 0 in both stages). Stage one's comparators fire with their plates tied in
* amplify, and a latch left metastable at dc would leave the dac switches half on.
vone_hi one_hi 0 0
vone_mid one_mid 0 dc {vdd} pwl(0 0 20n {vdd})
vone_lo one_lo 0 dc {vdd} pwl(0 0 20n {vdd})
vtwo_hi two_hi 0 0
vtwo_lo two_lo 0 dc {vdd} pwl(0 0 20n {vdd})

* loop breaks, voltage and current injection
vbreak_p gate_p sum_p dc 0 ac 0
vbreak_n gate_n sum_n dc 0 ac 0
vbreak_cm cmg cms dc 0 ac 0
ibreak_p 0 gate_p dc 0 ac 0
ibreak_n 0 gate_n dc 0 ac 0
ibreak_cm 0 cmg dc 0 ac 0

* The summing and sense nodes float in amplify, and so does stage two's sense node
* in sampling. For the operating point of the sweeps these paths hold them at the
* values that the transient reaches at the end of amplify. At 1 MH they carry next
* to no current in the transient, and they become 1 TH for the sweeps.
vshift_p shifted_p out_p 0
ldc_p shifted_p sum_p 1e6
vshift_n shifted_n out_n 0
ldc_n shifted_n sum_n 1e6
eaverage average 0 poly(2) out_p 0 out_n 0 0 0.5 0.5
vshift_cm shifted_cm average 0
ldc_cm shifted_cm cms 1e6
eaverage_two average_two 0 poly(2) two_p 0 two_n 0 0 0.5 0.5
vshift_two shifted_two average_two 0
ldc_two shifted_two two_cm 1e6

* The bench (isavex.loop_ac) runs the transient alone first and then starts each sweep's
* operating point from nodesets at its end state, because from zero neither gmin nor source
* stepping finds it on the drawn stage at every corner. keepopinfo keeps the point, and rshunt
* gives the comparators' floating plates a dc path.
.options rshunt=1e12 itl2=200 keepopinfo vntol=1e-8
* bias lines precharged for the transient, which still takes 400 ns to settle them
.ic v(ibias)=0.6 v(xbias.gate_bottom)=0.41

.control
save out_p out_n sum_p sum_n cms two_p two_n two_cm vcm

tran 1n 634n uic
let end_out_p = -1e3
let end_out_n = -1e3
let end_sum_p = -1e3
let end_sum_n = -1e3
let end_cms = -1e3
let end_two_p = -1e3
let end_two_n = -1e3
let end_two_cm = -1e3
meas tran end_out_p find v(out_p) at=633n
meas tran end_out_n find v(out_n) at=633n
meas tran end_sum_p find v(sum_p) at=633n
meas tran end_sum_n find v(sum_n) at=633n
meas tran end_cms find v(cms) at=633n
meas tran end_two_p find v(two_p) at=633n
meas tran end_two_n find v(two_n) at=633n
meas tran end_two_cm find v(two_cm) at=633n
let end_vcm = -1e3
meas tran end_vcm find v(vcm) at=633n
let found = (end_out_p gt -1e3) & (end_out_n gt -1e3) & (end_sum_p gt -1e3) & (end_sum_n gt -1e3)
let found = found & (end_cms gt -1e3) & (end_two_p gt -1e3) & (end_two_n gt -1e3) & (end_two_cm gt -1e3)
let found = found & (end_vcm gt -1e3)
let shift_p = end_sum_p - end_out_p
let shift_n = end_sum_n - end_out_n
let shift_cm = end_cms - (end_out_p + end_out_n)/2
let shift_two = end_two_cm - (end_two_p + end_two_n)/2

* Each sweep starts from a circuit set up afresh, because an operating point solved
* after another keeps its pivot order and then fails to converge at some corners.
* A point left by the transient fallback is no dc solution and shows as a voltage
* across the inductors, so nothing is printed then.
rusage time
reset
setplot tran1
optran 1 1 1 1n 5n 0
alter vshift_p dc = $&shift_p
alter vshift_n dc = $&shift_n
alter vshift_cm dc = $&shift_cm
alter vshift_two dc = $&shift_two
alter ldc_p = 1e12
alter ldc_n = 1e12
alter ldc_cm = 1e12
alter ldc_two = 1e12
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = 0.5
alter @vbreak_n[acphase] = 180
alter @vbreak_cm[acmag] = 1
ac dec 20 10 10g
let gain_db = db((v(out_p) - v(out_n))/(v(gate_n) - v(gate_p)))
let diff_voltage = -(v(sum_p) - v(sum_n))/(v(gate_p) - v(gate_n))
let cm_voltage = -v(cms)/v(cmg)
let low_gain_db = -1e3
meas ac low_gain_db find gain_db at=10

rusage time
reset
setplot tran1
optran 1 1 1 1n 5n 0
alter vshift_p dc = $&shift_p
alter vshift_n dc = $&shift_n
alter vshift_cm dc = $&shift_cm
alter vshift_two dc = $&shift_two
alter ldc_p = 1e12
alter ldc_n = 1e12
alter ldc_cm = 1e12
alter ldc_two = 1e12
alter @ibreak_p[acmag] = 0.5
alter @ibreak_n[acmag] = 0.5
alter @ibreak_n[acphase] = 180
alter @ibreak_cm[acmag] = 1
ac dec 20 10 10g

* Middlebrook's loop gain from the voltage and current injections
let returned = i(vbreak_p) - i(vbreak_n)
let diff_current = returned/(1 - returned)
let diff_loop = (ac1.diff_voltage*diff_current - 1)/(ac1.diff_voltage + diff_current + 2)
let returned = i(vbreak_cm)
let cm_current = returned/(1 - returned)
let cm_loop = (ac1.cm_voltage*cm_current - 1)/(ac1.cm_voltage + cm_current + 2)

let diff_db = db(diff_loop)
let diff_phase = 180/pi*cph(diff_loop)
let diff_phase = diff_phase - 360*floor((diff_phase[0] + 180)/360)
let diff_unity_hz = -1
let diff_unity_phase = -1e3
meas ac diff_unity_hz when diff_db=0
meas ac diff_unity_phase find diff_phase when diff_db=0

let cm_db = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
let cm_phase = cm_phase - 360*floor((cm_phase[0] + 180)/360)
let cm_unity_hz = -1
let cm_unity_phase = -1e3
meas ac cm_unity_hz when cm_db=0
meas ac cm_unity_phase find cm_phase when cm_db=0

* operating points of the two sweeps against the transient
let path = vector(8)
let path[0] = abs(op1.shifted_p - op1.sum_p)
let path[1] = abs(op1.shifted_n - op1.sum_n)
let path[2] = abs(op1.shifted_cm - op1.cms)
let path[3] = abs(op1.shifted_two - op1.two_cm)
let path[4] = abs(op2.shifted_p - op2.sum_p)
let path[5] = abs(op2.shifted_n - op2.sum_n)
let path[6] = abs(op2.shifted_cm - op2.cms)
let path[7] = abs(op2.shifted_two - op2.two_cm)
let shifts = vector(6)
let shifts[0] = abs(op1.out_p - tran1.end_out_p)
let shifts[1] = abs(op1.out_n - tran1.end_out_n)
let shifts[2] = abs(op1.sum_p - tran1.end_sum_p)
let shifts[3] = abs(op1.sum_n - tran1.end_sum_n)
let shifts[4] = abs(op1.cms - tran1.end_cms)
let shifts[5] = abs(op1.two_cm - tran1.end_two_cm)
let sweeps_agree = abs(op1.out_p - op2.out_p) + abs(op1.out_n - op2.out_n)

if tran1.found & (vecmax(path) lt 1e-6) & (sweeps_agree lt 1e-6)
  let op_shift_mv = vecmax(shifts)*1e3
  let residue_mv = (tran1.end_out_p - tran1.end_out_n)*1e3
  let output_cm_mv = ((tran1.end_out_p + tran1.end_out_n)/2 - tran1.end_vcm)*1e3
  echo "residue_mv = $&residue_mv"
  echo "output_cm_mv = $&output_cm_mv"
  echo "op_shift_mv = $&op_shift_mv"
  if ac1.low_gain_db gt -1e3
    let dc_gain_db = ac1.low_gain_db
    echo "dc_gain_db = $&dc_gain_db"
  end
  if (diff_unity_hz gt 0) & (diff_unity_phase gt -1e3)
    let unity_mhz = diff_unity_hz/1e6
    let phase_margin_deg = 180 + diff_unity_phase
    echo "unity_mhz = $&unity_mhz"
    echo "phase_margin_deg = $&phase_margin_deg"
  end
  if (cm_unity_hz gt 0) & (cm_unity_phase gt -1e3)
    let cm_unity_mhz = cm_unity_hz/1e6
    let cm_phase_margin_deg = 180 + cm_unity_phase
    echo "cm_unity_mhz = $&cm_unity_mhz"
    echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
  end
end
let voltage_db = db(ac1.diff_voltage)
let current_db = db(diff_current)
wrdata loop.txt diff_db diff_phase cm_db cm_phase voltage_db current_db
rusage time
.endc
.end

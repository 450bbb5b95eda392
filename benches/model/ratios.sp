* model: capacitor ratios of both stages' mdacs, from the ac charge of each pair in amplify
.options method=gear reltol=1e-4 rshunt=1e12

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vvcmi vcmi 0 0.3

* amplify with d = 0, inputs parked at vcm
vamp amp 0 {vdd}
vlow low 0 0
vexch exch 0 0
vparked parked 0 {vcm}

* The outputs carry the ac drive and the summing nodes sit at vcmi through current probes,
* so each probe reads the feedback pair alone.
vone_p one_out_p 0 dc {vcm} ac 1
vone_n one_out_n 0 dc {vcm} ac 1
vone_sum_p one_sum_p vcmi 0
vone_sum_n one_sum_n vcmi 0
xone parked parked parked parked one_sum_p one_sum_n one_out_p one_out_n vrefp vrefn vcmi low low amp low vdd vss exch low low vdd vss mdac

vtwo_p two_out_p 0 dc {vcm} ac 1
vtwo_n two_out_n 0 dc {vcm} ac 1
vtwo_sum_p two_sum_p vcmi 0
vtwo_sum_n two_sum_n vcmi 0
xtwo parked parked parked parked two_sum_p two_sum_n two_out_p two_out_n vrefp vrefn vcmi low low amp low vdd vss exch low low vdd vss mdac

.csparam supply_level={vdd}
.control
op
ac lin 1 1meg 1meg
let scale = 1e15/(2*pi*1e6)
let one_a_p_ff = mag(i(vone_sum_p))*scale
let one_a_n_ff = mag(i(vone_sum_n))*scale
let two_a_p_ff = mag(i(vtwo_sum_p))*scale
let two_a_n_ff = mag(i(vtwo_sum_n))*scale
alter vexch dc = $&supply_level
op
ac lin 1 1meg 1meg
let scale = 1e15/(2*pi*1e6)
let one_b_p_ff = mag(i(vone_sum_p))*scale
let one_b_n_ff = mag(i(vone_sum_n))*scale
let two_b_p_ff = mag(i(vtwo_sum_p))*scale
let two_b_n_ff = mag(i(vtwo_sum_n))*scale
let one_a_p_ff = ac1.one_a_p_ff
let one_a_n_ff = ac1.one_a_n_ff
let two_a_p_ff = ac1.two_a_p_ff
let two_a_n_ff = ac1.two_a_n_ff
echo "one_a_p_ff = $&one_a_p_ff"
echo "one_a_n_ff = $&one_a_n_ff"
echo "one_b_p_ff = $&one_b_p_ff"
echo "one_b_n_ff = $&one_b_n_ff"
echo "two_a_p_ff = $&two_a_p_ff"
echo "two_a_n_ff = $&two_a_n_ff"
echo "two_b_p_ff = $&two_b_p_ff"
echo "two_b_n_ff = $&two_b_n_ff"
.endc

* model: every capacitor unit of stage two's mdac, from the ac charge that each unit takes from its reference
.options method=gear reltol=1e-4 rshunt=1e12

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vvcmi vcmi 0 0.3

* amplify with d = 0, inputs parked at vcm, so the dac's first unit sits on vrefp and its second
* on vrefn (on the n side the other way round); pair b is the dac in normal roles, pair a exchanged
vamp amp 0 {vdd}
vlow low 0 0
vexch exch 0 0
vparked parked 0 {vcm}

* The outputs are quiet and the summing nodes sit at vcmi through current probes, so with the ac
* drive on one reference each probe reads the one unit of its side on that reference.
vout_p out_p 0 {vcm}
vout_n out_n 0 {vcm}
vsum_p sum_p vcmi 0
vsum_n sum_n vcmi 0
xtwo parked parked parked parked sum_p sum_n out_p out_n vrefp vrefn vcmi low low amp low vdd vss exch low low vdd vss mdac

.csparam supply_level={vdd}
.control
let scale = 1e15/(2*pi*1e6)
op
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let two_b1_p_ff = mag(i(vsum_p))*scale
let two_b2_n_ff = mag(i(vsum_n))*scale
echo "two_b1_p_ff = $&two_b1_p_ff"
echo "two_b2_n_ff = $&two_b2_n_ff"
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let two_b2_p_ff = mag(i(vsum_p))*scale
let two_b1_n_ff = mag(i(vsum_n))*scale
echo "two_b2_p_ff = $&two_b2_p_ff"
echo "two_b1_n_ff = $&two_b1_n_ff"
alter @vrefn[acmag] = 0
alter vexch dc = $&supply_level
op
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let two_a1_p_ff = mag(i(vsum_p))*scale
let two_a2_n_ff = mag(i(vsum_n))*scale
echo "two_a1_p_ff = $&two_a1_p_ff"
echo "two_a2_n_ff = $&two_a2_n_ff"
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let two_a2_p_ff = mag(i(vsum_p))*scale
let two_a1_n_ff = mag(i(vsum_n))*scale
echo "two_a2_p_ff = $&two_a2_p_ff"
echo "two_a1_n_ff = $&two_a1_n_ff"
.endc

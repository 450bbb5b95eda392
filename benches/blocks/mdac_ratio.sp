* mdac capacitor ratio, from the ac charge of each pair in amplify
.options method=gear reltol=1e-4 rshunt=1e12

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vvcmi vcmi 0 0.3

* amplify with d = 0, inputs parked
vamp amp 0 {vdd}
vsample sample 0 0
vsample_e sample_e 0 0
vreset reset 0 0
vsel_a sel_a 0 {vdd}
vsel_b sel_b 0 0
vexch exch 0 0
vup up 0 0
vdown down 0 0
vina_p ina_p 0 {vcm}
vina_n ina_n 0 {vcm}
vinb_p inb_p 0 {vcm}
vinb_n inb_n 0 {vcm}

* The outputs carry the ac drive, and the summing nodes are held at vcmi through current
* probes, so each probe reads the feedback pair alone: the dac pair's bottom plates sit on
* the references.
vout_p out_p 0 dc {vcm} ac 1
vout_n out_n 0 dc {vcm} ac 1
vsum_p sum_p vcmi 0
vsum_n sum_n vcmi 0

xmdac ina_p ina_n inb_p inb_n sum_p sum_n out_p out_n vrefp vrefn vcmi sample sample_e amp reset sel_a sel_b exch up down vdd vss mdac

.csparam supply_level={vdd}
.control
op
ac lin 1 1meg 1meg
let a_p_ff = mag(i(vsum_p))/(2*pi*1e6)*1e15
let a_n_ff = mag(i(vsum_n))/(2*pi*1e6)*1e15
alter vexch dc = $&supply_level
op
ac lin 1 1meg 1meg
let b_p_ff = mag(i(vsum_p))/(2*pi*1e6)*1e15
let b_n_ff = mag(i(vsum_n))/(2*pi*1e6)*1e15
let a_p_ff = ac1.a_p_ff
let a_n_ff = ac1.a_n_ff
let ratio_p_pct = 100*(b_p_ff/a_p_ff - 1)
let ratio_n_pct = 100*(b_n_ff/a_n_ff - 1)
echo "a_p_ff = $&a_p_ff"
echo "b_p_ff = $&b_p_ff"
echo "ratio_p_pct = $&ratio_p_pct"
echo "ratio_n_pct = $&ratio_n_pct"
.endc

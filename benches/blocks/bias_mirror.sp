* bias fan-out, start-up and sink currents
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* bench reference current
iref 0 ref_source dc 10u pwl(0 0 100n 10u)
rref_shunt ref_source 0 10meg
cref_shunt ref_source 0 1p
vref_sense ref_source ibias 0

xbias ibias ib_sh ib_one ib_two vdd vss bias

* amplifier bias diodes on two sinks, a swept source on the third
vsh_sense sh_diode ib_sh 0
vone_sense one_diode ib_one 0
xsh_load sh_diode sh_diode vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xone_load one_diode one_diode vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vtwo_force ib_two 0 0.7

.options method=gear reltol=1e-4
.csparam supply_level={vdd}
.control
save v(ibias) v(ib_sh) v(ib_one) v(xbias.ref_mid) v(xbias.gate_bottom) i(vref_sense) i(vsh_sense) i(vone_sense) i(vtwo_force)
tran 5n 3u
meas tran settle_sh when i(vsh_sense)=9.9u rise=1
meas tran t_ref_on when i(vref_sense)=9.9u rise=1
let startup_us = settle_sh*1e6
echo "startup_us = $&startup_us"
op
let i_ref = i(vref_sense)
let i_sh = i(vsh_sense)
let i_one = i(vone_sense)
let i_two = -i(vtwo_force)
let i_ref_ua = i_ref*1e6
let i_sh_ua = i_sh*1e6
let i_one_ua = i_one*1e6
let i_two_ua = i_two*1e6
let error_sh_pct = (i_sh/i_ref - 1)*100
let error_one_pct = (i_one/i_ref - 1)*100
let error_two_pct = (i_two/i_ref - 1)*100
let v_ibias = v(ibias)
let v_bottom_drain = v(xbias.ref_mid)
let v_ib_sh = v(ib_sh)
let power_uw = i_ref*v(ibias)*1e6
echo "i_ref_ua = $&i_ref_ua"
echo "i_sh_ua = $&i_sh_ua"
echo "i_one_ua = $&i_one_ua"
echo "i_two_ua = $&i_two_ua"
echo "error_sh_pct = $&error_sh_pct"
echo "error_one_pct = $&error_one_pct"
echo "error_two_pct = $&error_two_pct"
echo "v_ibias = $&v_ibias"
echo "v_bottom_drain = $&v_bottom_drain"
echo "v_ib_sh = $&v_ib_sh"
echo "reference_power_uw = $&power_uw"
* compliance: lowest pin voltage with the sink within 1 percent of its value at 0.7 V
dc vtwo_force 0.1 1.0 0.005
let sink = -i(vtwo_force)
let nominal = sink[120]
let low = sink - 0.99*nominal
meas dc compliance_v when low=0 rise=1
let high_end = sink[length(sink)-1]
let slope_pct_per_v = (high_end - nominal)/nominal/0.3*100
echo "compliance_v = $&compliance_v"
echo "sink_slope_pct_per_v = $&slope_pct_per_v"
.endc
.end

* phase generator gaps and leads
vsupply supply 0 dc {vdd} pwl(0 0 20n {vdd})
rsupply supply vdd 1
vground vss 0 0

vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rclock clock_source clk 50

xphases clk ph1 ph1e ph2 ph2e vdd vss phases

* a dozen gate inputs and wire on every phase
.subckt phase_load node vdd vss
xload1 l1 node vdd vss sg13g2_inv_1
xload2 l2 node vdd vss sg13g2_inv_1
xload3 l3 node vdd vss sg13g2_inv_1
xload4 l4 node vdd vss sg13g2_inv_1
xload5 l5 node vdd vss sg13g2_inv_1
xload6 l6 node vdd vss sg13g2_inv_1
xload7 l7 node vdd vdd vss sg13g2_nand2_1
xload8 l8 node vdd vdd vss sg13g2_nand2_1
xload9 l9 node vdd vdd vss sg13g2_nand2_1
xload10 l10 node vdd vdd vss sg13g2_nand2_1
xload11 l11 node vss vdd vss sg13g2_nor2_1
xload12 l12 node vss vdd vss sg13g2_nor2_1
cwire node vss 30f
.ends phase_load
xload1 ph1 vdd vss phase_load
xload1e ph1e vdd vss phase_load
xload2 ph2 vdd vss phase_load
xload2e ph2e vdd vss phase_load

.options method=gear reltol=1e-4
.csparam supply_level={vdd}
.control
save v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) vsupply#branch
tran 0.2n 1220n uic
rusage time
let half = supply_level/2
* clock rises at 420 ns and falls at 520 ns
meas tran t_ph2_fall when v(ph2)=half fall=1 td=415n
meas tran t_ph2e_fall when v(ph2e)=half fall=1 td=415n
meas tran t_ph1_rise when v(ph1)=half rise=1 td=415n
meas tran t_ph1e_rise when v(ph1e)=half rise=1 td=415n
meas tran t_ph1_fall when v(ph1)=half fall=1 td=515n
meas tran t_ph1e_fall when v(ph1e)=half fall=1 td=515n
meas tran t_ph2_rise when v(ph2)=half rise=1 td=515n
meas tran t_ph2e_rise when v(ph2e)=half rise=1 td=515n
meas tran t_ph2_fall_next when v(ph2)=half fall=1 td=615n
meas tran supply_current avg vsupply#branch from=420n to=1220n
let gap_rise_ns = (t_ph1_rise - t_ph2_fall)*1e9
let gap_fall_ns = (t_ph2_rise - t_ph1_fall)*1e9
let lead_ph1_ns = (t_ph1_fall - t_ph1e_fall)*1e9
let lead_ph2_ns = (t_ph2_fall - t_ph2e_fall)*1e9
let skew_ph1_rise_ns = (t_ph1e_rise - t_ph1_rise)*1e9
let skew_ph2_rise_ns = (t_ph2e_rise - t_ph2_rise)*1e9
let ph1_width_ns = (t_ph1_fall - t_ph1_rise)*1e9
let ph2_width_ns = (t_ph2_fall_next - t_ph2_rise)*1e9
let delay_ph1_ns = (t_ph1_rise - 420.5e-9)*1e9
let power_uw = -supply_current*supply_level*1e6
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "lead_ph1_ns = $&lead_ph1_ns"
echo "lead_ph2_ns = $&lead_ph2_ns"
echo "skew_ph1_rise_ns = $&skew_ph1_rise_ns"
echo "skew_ph2_rise_ns = $&skew_ph2_rise_ns"
echo "ph1_width_ns = $&ph1_width_ns"
echo "ph2_width_ns = $&ph2_width_ns"
echo "delay_ph1_ns = $&delay_ph1_ns"
echo "power_uw = $&power_uw"
.endc
.end

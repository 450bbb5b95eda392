* comparator decision time and power
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

vrefp_source refp_source 0 {vrefp}
rrefp refp_source refp_mid 100
lrefp refp_mid vrefp 1n
vrefn_source refn_source 0 {vrefn}
rrefn refn_source refn_mid 100
lrefn refn_mid vrefn 1n
vcm_source cm_source 0 {vcm}
rcm cm_source cm_mid 100
lcm cm_mid vcm 1n

vclock clock_source 0 pulse(0 {vdd} 19.5n 1n 1n 99n 200n)
rclock clock_source clock 50
xtrack track clock vdd vss sg13g2_buf_4
xstrobe strobe track vdd vss sg13g2_inv_2

* overdrive changes sign every cycle, mid-way through tracking
vdiff5 diff5 0 pulse(-5m 5m 70n 1n 1n 199n 400n)
vdiff1 diff1 0 pulse(-1m 1m 70n 1n 1n 199n 400n)

* the comparator under test for power has a supply of its own
vcomp_sense vdd comp_supply 0

.subckt driven_comparator diff vrefp vrefn vcm track strobe outp outn vdd vss th=0
einp source_p vcm diff 0 0.5
einn source_n vcm diff 0 -0.5
rsource_p source_p inp 1k
rsource_n source_n inn 1k
cload_p inp vss 200f
cload_n inn vss 200f
xcomp inp inn vrefp vrefn vcm track strobe outp outn vdd vss comparator th={th}
xload_p loadp outp vdd vss sg13g2_inv_1
xload_n loadn outn vdd vss sg13g2_inv_1
.ends driven_comparator

xfive diff5 vrefp vrefn vcm track strobe outp5 outn5 comp_supply vss driven_comparator th=0
xone diff1 vrefp vrefn vcm track strobe outp1 outn1 vdd vss driven_comparator th=0

.options method=gear reltol=1e-4
.csparam supply_level={vdd}
.control
save v(strobe) v(track) v(outp5) v(outn5) v(outp1) v(outn1) v(xfive.inp) v(xfive.inn) v(diff5) i(vcomp_sense)
tran 0.1n 1.25u
rusage time
let half = supply_level/2
* strobes rise near 520 ns (decision +) and 720 ns (decision -)
meas tran strobe_a when v(strobe)=half rise=1 td=510n
meas tran strobe_b when v(strobe)=half rise=1 td=710n
meas tran out5_a when v(outp5)=half rise=1 td=510n
meas tran out5_b when v(outn5)=half rise=1 td=710n
meas tran out1_a when v(outp1)=half rise=1 td=510n
meas tran out1_b when v(outn1)=half rise=1 td=710n
let decision_5mv_ns = max(out5_a - strobe_a, out5_b - strobe_b)*1e9
let decision_1mv_ns = max(out1_a - strobe_a, out1_b - strobe_b)*1e9
echo "decision_5mv_ns = $&decision_5mv_ns"
echo "decision_1mv_ns = $&decision_1mv_ns"
meas tran comp_current avg i(vcomp_sense) from=420n to=1220n
let power_uw = comp_current*supply_level*1e6
echo "power_uw = $&power_uw"
let input_error = v(xfive.inp) - v(xfive.inn) - v(diff5)
let strobe_end = strobe_a + 30n
meas tran kick_max max input_error from=$&strobe_a to=$&strobe_end
meas tran kick_min min input_error from=$&strobe_a to=$&strobe_end
let kickback_mv = max(abs(kick_max), abs(kick_min))*1000
echo "kickback_mv = $&kickback_mv"
meas tran track_a when v(track)=half rise=1 td=600n
let track_end = track_a + 30n
meas tran step_max max input_error from=$&track_a to=$&track_end
meas tran step_min min input_error from=$&track_a to=$&track_end
let sampling_step_mv = max(abs(step_max), abs(step_min))*1000
echo "sampling_step_mv = $&sampling_step_mv"
.endc
.end

* comparator thresholds from a ramp
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* references through 100 ohm and 1 nH
vrefp_source refp_source 0 {vrefp}
rrefp refp_source refp_mid 100
lrefp refp_mid vrefp 1n
vrefn_source refn_source 0 {vrefn}
rrefn refn_source refn_mid 100
lrefn refn_mid vrefn 1n
vcm_source cm_source 0 {vcm}
rcm cm_source cm_mid 100
lcm cm_mid vcm 1n

* early phase and its complement, as a stage makes them
vclock clock_source 0 pulse(0 {vdd} 19.5n 1n 1n 99n 200n)
rclock clock_source clock 50
xtrack track clock vdd vss sg13g2_buf_4
xstrobe strobe track vdd vss sg13g2_inv_2

* each comparator gets its own ramp, 2 mV a cycle over 48 mV around its nominal threshold
* strobes rise at 120 ns plus multiples of 200 ns
.param span=48m cycles=24
vdiff1 diff1 0 pwl(0 {0.125-span/2} 200n {0.125-span/2} {200n+cycles*200n} {0.125+span/2})
vdiff0 diff0 0 pwl(0 {-span/2} 200n {-span/2} {200n+cycles*200n} {span/2})
vdiffm1 diffm1 0 pwl(0 {-0.125-span/2} 200n {-0.125-span/2} {200n+cycles*200n} {-0.125+span/2})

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

xhigh diff1 vrefp vrefn vcm track strobe outp1 outn1 vdd vss driven_comparator th=1
xmiddle diff0 vrefp vrefn vcm track strobe outp0 outn0 vdd vss driven_comparator th=0
xlow diffm1 vrefp vrefn vcm track strobe outpm1 outnm1 vdd vss driven_comparator th=-1

.options method=gear reltol=1e-4
.csparam supply_level={vdd}
.control
save v(track) v(outp1) v(outp0) v(outpm1) v(xhigh.inp) v(xhigh.inn) v(xmiddle.inp) v(xmiddle.inn) v(xlow.inp) v(xlow.inn)
tran 0.2n 5.2u
rusage time
let half = supply_level/2
let diff_high = v(xhigh.inp) - v(xhigh.inn)
let diff_middle = v(xmiddle.inp) - v(xmiddle.inn)
let diff_low = v(xlow.inp) - v(xlow.inn)
meas tran flip_high when v(outp1)=half rise=1 td=130n
meas tran flip_middle when v(outp0)=half rise=1 td=130n
meas tran flip_low when v(outpm1)=half rise=1 td=130n
let strobe_high = 120n + floor((flip_high - 120n)/200n)*200n
let strobe_middle = 120n + floor((flip_middle - 120n)/200n)*200n
let strobe_low = 120n + floor((flip_low - 120n)/200n)*200n
let at1 = strobe_high - 1n
let at0 = strobe_middle - 1n
let atm1 = strobe_low - 1n
let before1 = strobe_high - 201n
let before0 = strobe_middle - 201n
let beforem1 = strobe_low - 201n
meas tran above_high find diff_high at=$&at1
meas tran below_high find diff_high at=$&before1
meas tran above_middle find diff_middle at=$&at0
meas tran below_middle find diff_middle at=$&before0
meas tran above_low find diff_low at=$&atm1
meas tran below_low find diff_low at=$&beforem1
let threshold_high_mv = (above_high + below_high)/2*1000
let threshold_middle_mv = (above_middle + below_middle)/2*1000
let threshold_low_mv = (above_low + below_low)/2*1000
let error_high_mv = threshold_high_mv - 125
let error_middle_mv = threshold_middle_mv
let error_low_mv = threshold_low_mv + 125
let worst = max(abs(error_high_mv), max(abs(error_middle_mv), abs(error_low_mv)))
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_middle_mv = $&threshold_middle_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "threshold_error_mv = $&worst"
.endc
.end
